"""`ugfab all` (the default `make`): every cell under cells/ through layout, sign-off and
views, then one table. Views are regenerated under build/views/ and compared with the
committed ones; nothing under views/ is overwritten (that is `ugfab views`)."""
from __future__ import annotations

from . import build, lefcheck, signoff, views

COLUMNS = ("cell", "sites", "area um2", "magic drc", "klayout drc", "array drc", "lvs", "lef", "views")


def check_cell(cell: str, jobs: int) -> dict:
    b = build.build(build.stick_path(cell))
    st = b.geometry.stick
    row = {"cell": cell, "sites": st.sites, "area um2": f"{st.width * st.height / 1e6:.3f}"}
    ctx = signoff.drc_array(f"{cell}_ctx", signoff.context_rows(cell), b.dir / "drc")
    row["magic drc"] = len(ctx.magic)
    row["klayout drc"] = f"{ctx.klayout.count} ({ctx.klayout.categories} rules)"
    if st.kind == "core":
        arr = signoff.drc_array(f"{cell}_arr", signoff.array_rows(cell), b.dir / "drc")
        row["array drc"] = len(arr.magic) + arr.klayout.count
    else:
        row["array drc"] = "-"
    row["lvs"] = "match" if b.lvs.ok else b.lvs.why
    errs = lefcheck.check(b.lef, b.gds, cell, st.width / 1000, st.kind,
                          {p.name: p.direction for p in st.pins})
    row["lef"] = "ok" if not errs else f"{len(errs)} faults"
    regen = build.BUILD / "views" / cell
    views.write_views(cell, regen, jobs=jobs)
    diffs = views.compare(cell, regen)
    row["views"] = "= committed" if not diffs else f"{len(diffs)} differ"
    row["_problems"] = errs + diffs + ([] if b.lvs.ok else [b.lvs.why])
    row["_ok"] = (row["magic drc"] == 0 and ctx.klayout.count == 0 and row["array drc"] in (0, "-")
                  and b.lvs.ok and not errs and not diffs)
    return row


def main(jobs: int = 2) -> int:
    rows = [check_cell(c, jobs) for c in build.all_cells()]
    widths = [max(len(k), *(len(str(r[k])) for r in rows)) for k in COLUMNS]
    line = lambda vals: "| " + " | ".join(str(v).ljust(w) for v, w in zip(vals, widths)) + " |"  # noqa: E731
    print(line(COLUMNS))
    print("|" + "|".join("-" * (w + 2) for w in widths) + "|")
    for r in rows:
        print(line([r[k] for k in COLUMNS]))
    for r in rows:
        for p in r["_problems"]:
            print(f"{r['cell']}: {p}")
    return 0 if all(r["_ok"] for r in rows) else 1
