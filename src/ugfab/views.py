"""The committed views of a cell, under views/<cell>/: LEF, CDL, Verilog, Liberty per corner."""
from __future__ import annotations

import difflib
import re
import shutil
from pathlib import Path

from . import build, netlist
from .kit import UgfabError
from .tech import view_dir



def default_cells() -> list[str]:
    return build.all_cells()


def write_views(cell: str, outdir: Path | None = None, jobs: int = 2, liberty: bool = True) -> list[Path]:
    """Regenerate every view of a cell into outdir (default: the committed views/<cell>/)."""
    out = (outdir or view_dir(cell)).resolve()
    out.mkdir(parents=True, exist_ok=True)
    b = build.build(build.stick_path(cell), out / "_build", signoff=False)
    written = [out / f"{cell}.lef", out / f"{cell}.cdl"]
    shutil.copyfile(b.lef, written[0])
    written[1].write_text(netlist.cdl([cell]))
    st = b.geometry.stick
    if liberty and st.pins:
        from . import chain, char, corners, datasheet, inversion, latchchar, slowfast, verilog
        # a latch's Liberty has its own characteriser (latch group, constraints)
        characterise = latchchar.characterise if st.latch else char.characterise
        libs = characterise(cell, list(corners.LIBERTY_CORNERS), out, jobs=jobs,
                            workdir=out / "_build" / "char")
        written += libs
        written.append(verilog.write(cell, out))
        if cell == chain.CELL:
            written.append(chain.write(cell, chain.report_path(cell, out),
                                       out / "_build" / "chain", jobs, libdir=out)[0])
        written.append(slowfast.write(cell, out, out))
        if st.latch is None:
            written.append(inversion.write_csv(inversion.invert(cell, jobs=jobs, workdir=out / "_build" / "invert"),
                                               out / inversion.file_name(cell)))
        else:
            from . import writemargin
            rec = out / writemargin.file_name(cell)
            rec.write_text(writemargin.record(jobs, out / "_build" / "writemargin", libdir=out))
            written.append(rec)
        written.append(datasheet.write(cell, out, out))
    shutil.rmtree(out / "_build")
    return written


def text_differences(committed: Path, regenerated: Path) -> list[str]:
    """A committed text view against a regenerated one: the differing lines, none if equal."""
    try:
        a = Path(committed).read_text().splitlines()
    except OSError as e:
        raise UgfabError(f"{committed}: cannot read: {e.strerror}") from None
    b = Path(regenerated).read_text().splitlines()
    return list(difflib.unified_diff(a, b, str(committed), str(regenerated), lineterm="", n=0))


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e-?\d+)?")


def figure_differences(a: str, b: str, rel: float) -> list[str]:
    """Lines of two generated pages that differ in words, or in a figure by more than rel
    of it (or one unit of its last printed digit, which rounding can move)."""
    la, lb = a.splitlines(), b.splitlines()
    if len(la) != len(lb):
        return [f"{len(la)} lines against {len(lb)}"]
    out = []
    for x, y in zip(la, lb):
        if _NUM.sub("#", x) != _NUM.sub("#", y):
            out.append(f"{x!r} != {y!r}")
            continue
        for p, q in zip(_NUM.findall(x), _NUM.findall(y)):
            unit = 10.0 ** -(len(p.split(".")[1].split("e")[0]) if "." in p else 0)
            if abs(float(p) - float(q)) > max(rel * abs(float(p)), unit * 1.0001):
                out.append(f"{x!r} != {y!r}")
                break
    return out


def compare(cell: str, regenerated: Path) -> list[str]:
    """Differences between the committed views of a cell and a regenerated set."""
    from . import inversion, slowfast
    committed = view_dir(cell)
    out: list[str] = []
    from . import writemargin
    for name in (f"{cell}.lef", f"{cell}.cdl", f"{cell}.v", f"{cell}.md", f"{cell}.chain.md",
                 slowfast.file_name(cell), inversion.file_name(cell), writemargin.file_name(cell)):
        a, b = committed / name, regenerated / name
        if not b.exists() and not a.exists():
            continue
        if not a.exists() or not b.exists():
            out.append(f"{cell}: {name} missing from {'views' if not a.exists() else 'the regenerated set'}")
        else:
            out += text_differences(a, b)
    libs = sorted(committed.glob(f"{cell}__*.lib"))
    if libs:
        from . import liberty
        for a in libs:
            b = regenerated / a.name
            out += [f"{a.name}: {d}" for d in liberty.compare_liberty(a, b)] if b.exists() \
                else [f"{cell}: {a.name} not regenerated"]
    return out
