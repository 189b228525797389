"""The slow (setup-critical) and the fast (hold-critical) corner of each
arc and edge of tgmux2, chosen from its Liberty views.

(1) the committed views/tgmux2/tgmux2.corners.csv is the one written again from the
    committed Liberty, the datasheet's section says the same, and views.compare covers it;
(2) the choice follows the measurements: a corner made slowest (fastest) in one table
    becomes the answer there and nowhere else; the grid check fails at a point just past
    a tie and holds at the tie; swapped files swap the answer;
(3) ties go to the corner listed first; a missing file, differing groups or a differing
    grid are one-line errors naming the file;
(4) the CSV against the Liberty as the independent reader of tests/independent reads it.
"""
from __future__ import annotations

import csv
import importlib.util
import re
import shutil
import sys
from pathlib import Path

import pytest

from ugfab import char, corners, datasheet, liberty, slowfast, tech, views
from ugfab.kit import UgfabError

CELL = "tgmux2"
VIEWS = tech.view_dir(CELL)
CSV = VIEWS / slowfast.file_name(CELL)
FIRST = corners.LIBERTY_CORNERS[0]
# a grid point that is not the reference one, for the grid check
OFF_REF = (len(char.SLEWS) - 1, 0)
NUDGE = 1e-6    # ns: the smallest step the Liberty's ten decimals hold with room


def _libread():
    """tests/independent/libread.py loaded by its path: tests/ is no package, and a `tests`
    package installed in site-packages would shadow it under that name."""
    path = Path(__file__).resolve().parent / "independent" / "libread.py"
    spec = importlib.util.spec_from_file_location("slowfast_libread", path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod     # dataclasses look their module up while it loads
    spec.loader.exec_module(mod)
    return mod


L = _libread()


def _copy(tmp_path: Path) -> Path:
    tmp_path.mkdir(parents=True, exist_ok=True)
    for c in corners.LIBERTY_CORNERS:
        shutil.copy(tech.liberty_path(CELL, c), tmp_path)
    return tmp_path


def _timing(lib, related: str, when: str | None):
    pin = lib.one("cell", CELL).one("pin", "Z")
    hits = [g for g in pin.sub("timing") if g.attr("related_pin") == related and g.attr("when") == when]
    assert len(hits) == 1, (related, when)
    return hits[0]


def _ltable(text: str, related: str, when: str | None, kind: str):
    t = L.table(_timing(L.parse(text), related, when).sub(kind)[0])
    assert t.index_1 == list(char.SLEWS) and t.index_2 == list(char.LOADS)
    return t


def _rewrite(path: Path, related: str, when: str | None, kind: str, f) -> None:
    """One table of a Liberty file rewritten in place: entry (i, j) becomes f(i, j, old)."""
    text = path.read_text()
    t = _ltable(text, related, when, kind)
    rows = t.group.cattr("values").args
    edits = [(a.span, ", ".join(liberty.fmt(f(i, j, v)) for j, v in enumerate(vals)))
             for i, (a, vals) in enumerate(zip(rows, t.values))]
    path.write_text(L.replace_spans(text, edits))
    assert path.read_text() != text


def _key(r: slowfast.Row) -> tuple:
    return (r.related, r.out, r.when, r.edge)


def _by_key(rows) -> dict:
    return {_key(r): r for r in rows}


@pytest.fixture(scope="module")
def base() -> dict:
    return _by_key(slowfast.rows(CELL, VIEWS))


# ============================================================================ (1) committed

def test_committed_csv_is_regenerated_from_committed_liberty():
    assert CSV.read_text() == slowfast.csv_text(slowfast.rows(CELL, VIEWS))


def _section(md: str) -> list[list[str]]:
    sec = md[md.index("## Slow and fast corner per arc"):]
    sec = sec[:sec.index("\n## ", 3)]
    return [[c.strip() for c in ln.strip("|").split("|")] for ln in sec.splitlines()
            if ln.startswith("| ") and not ln.startswith("| arc ")]


_NOTE = re.compile(r"^no: (\d+) of (\d+) points, (.+) (slower|faster) by up to (-?[0-9.]+) ps$")


def _agrees(note: str, r: dict, side: str, than: str) -> None:
    if r[f"{side}_everywhere"] == "true":
        assert note == "yes" and r[f"{side}_misses"] == "0" and r[f"{side}_elsewhere"] == ""
        return
    assert r[f"{side}_everywhere"] == "false"
    m = _NOTE.match(note)
    assert m, note
    assert (m[1], m[2], m[3].split(" "), m[4]) == (r[f"{side}_misses"], r["grid_points"],
                                                   r[f"{side}_elsewhere"].split(slowfast.LIST_SEP), than)
    # the page rounds to 0.1 ps what the file holds to 1 fs
    assert abs(float(m[5]) - float(r[f"{side}_by_ps"])) <= 0.05 + 1e-9


def test_datasheet_section_says_what_the_csv_says():
    rows = list(csv.DictReader(CSV.open()))
    md = _section((VIEWS / f"{CELL}.md").read_text())
    arcs = liberty.timing_groups(liberty.read(tech.liberty_path(CELL, FIRST)), CELL, "Z")
    assert len(md) == len(rows) == len(arcs) * len(slowfast.EDGES)
    for page, r in zip(md, rows):
        rel, out = r["arc"].split("->")
        assert page[0] == datasheet.arc_label(rel, out, r["when"] or None)
        assert page[1] == r["edge"] and page[2] == r["slowest"] and page[5] == r["fastest"]
        assert abs(float(page[3]) - float(r["slowest_ps"])) <= 0.05 + 1e-9
        assert abs(float(page[6]) - float(r["fastest_ps"])) <= 0.05 + 1e-9
        _agrees(page[4], r, "slowest", "slower")
        _agrees(page[7], r, "fastest", "faster")
    assert "machine-readable: `tgmux2.corners.csv`" in (VIEWS / f"{CELL}.md").read_text()


def test_views_compare_covers_the_csv(tmp_path):
    for p in VIEWS.iterdir():
        if p.is_file():
            shutil.copy(p, tmp_path)
    assert views.compare(CELL, tmp_path) == []
    regen = tmp_path / CSV.name
    text = regen.read_text()
    # one fs on one figure: the file is compared character for character
    m = re.search(r",(\d+\.\d{3}),", text)
    regen.write_text(text[:m.start(1)] + f"{float(m[1]) + 0.001:.3f}" + text[m.end(1):])
    assert any(CSV.name in d for d in views.compare(CELL, tmp_path))
    regen.unlink()
    assert views.compare(CELL, tmp_path) == [f"{CELL}: {CSV.name} missing from the regenerated set"]


# ============================================================================ (2) measured

def test_a_corner_made_slower_becomes_the_slowest_there_only(tmp_path, base):
    d = _copy(tmp_path)
    lib = tech.liberty_path(CELL, FIRST, d)
    ref = liberty.arc_tables(liberty.read(lib), CELL, "Z", "D0")["cell_rise"].at(char.REF_SLEW, char.REF_LOAD)
    assert base[("D0", "Z", None, "rise")].slowest.corner != FIRST
    _rewrite(lib, "D0", None, "cell_rise", lambda i, j, v: 3 * v)
    got = _by_key(slowfast.rows(CELL, d))
    changed = got.pop(("D0", "Z", None, "rise"))
    was = base[("D0", "Z", None, "rise")]
    assert changed.slowest.corner == FIRST
    assert changed.slowest.delay == pytest.approx(3 * ref)
    assert changed.fastest == was.fastest
    assert got == {k: r for k, r in base.items() if k != ("D0", "Z", None, "rise")}


@pytest.mark.parametrize("side, kind, far, worse", [("slowest", "cell_rise", 10.0, max),
                                                    ("fastest", "cell_fall", -10.0, min)])
def test_grid_check_just_inside_and_just_past_a_tie(tmp_path, base, side, kind, far, worse):
    """FIRST made the extreme everywhere by far, except at one grid point where it equals
    the other corners' extreme (a tie: still everywhere) or lies NUDGE behind it (one miss,
    by NUDGE, naming the corner that is ahead there)."""
    edge = kind.split("_")[1]
    texts = {c: tech.liberty_path(CELL, c).read_text() for c in corners.LIBERTY_CORNERS}
    at = {c: _ltable(texts[c], "S", "!D0&D1", kind).values[OFF_REF[0]][OFF_REF[1]]
          for c in corners.LIBERTY_CORNERS if c != FIRST}
    ahead = worse(at, key=at.get)
    behind = 1.0 if worse is max else -1.0
    for step, misses in ((0.0, 0), (NUDGE, 1)):
        d = _copy(tmp_path / f"step{step}")
        _rewrite(tech.liberty_path(CELL, FIRST, d), "S", "!D0&D1", kind,
                 lambda i, j, v: at[ahead] - behind * step if (i, j) == OFF_REF else far)
        got = _by_key(slowfast.rows(CELL, d))
        row = got.pop(("S", "Z", "!D0&D1", edge))
        s = getattr(row, side)
        assert (s.corner, s.delay, s.misses, s.everywhere) == (FIRST, pytest.approx(far), misses, misses == 0)
        assert s.elsewhere == ((ahead,) if misses else ())
        assert s.by == pytest.approx(step, abs=1e-12)
        other = "fastest" if side == "slowest" else "slowest"
        assert getattr(row, other) == getattr(base[("S", "Z", "!D0&D1", edge)], other)
        assert got == {k: r for k, r in base.items() if k != ("S", "Z", "!D0&D1", edge)}


def test_swapped_files_swap_the_answer(tmp_path, base):
    a, b = base[("D0", "Z", None, "rise")].slowest.corner, FIRST
    assert a != b
    d = _copy(tmp_path)
    pa, pb = tech.liberty_path(CELL, a, d), tech.liberty_path(CELL, b, d)
    pa.rename(d / "x.lib")
    pb.rename(pa)
    (d / "x.lib").rename(pb)
    swap = {a: b, b: a}
    got = _by_key(slowfast.rows(CELL, d))
    assert got[("D0", "Z", None, "rise")].slowest.corner == b
    for k, r in base.items():
        for side in ("slowest", "fastest"):
            was, now = getattr(r, side), getattr(got[k], side)
            assert now.corner == swap.get(was.corner, was.corner)
            assert (now.delay, now.misses, now.by) == (was.delay, was.misses, was.by)
            assert set(now.elsewhere) == {swap.get(c, c) for c in was.elsewhere}


# ============================================================================ (3) ties, errors

@pytest.mark.parametrize("first_wins", [True, False])
def test_a_tie_goes_to_the_corner_listed_first(tmp_path, base, first_wins):
    was = base[("D0", "Z", None, "rise")].slowest
    order = corners.LIBERTY_CORNERS
    twin = next(c for c in (order if first_wins else reversed(order)) if c != was.corner)
    assert (order.index(twin) < order.index(was.corner)) == first_wins
    d = _copy(tmp_path)
    src = _ltable(tech.liberty_path(CELL, was.corner).read_text(), "D0", None, "cell_rise").values
    _rewrite(tech.liberty_path(CELL, twin, d), "D0", None, "cell_rise", lambda i, j, v: src[i][j])
    now = _by_key(slowfast.rows(CELL, d))[("D0", "Z", None, "rise")].slowest
    assert now.corner == (twin if first_wins else was.corner)
    assert (now.delay, now.misses, now.elsewhere) == (was.delay, was.misses, was.elsewhere)


def _one_line_error(d: Path, path: Path, what: str):
    with pytest.raises(UgfabError) as e:
        slowfast.rows(CELL, d)
    assert str(e.value).startswith(f"{path}: {what}") and "\n" not in str(e.value), str(e.value)


@pytest.mark.parametrize("corner", [corners.LIBERTY_CORNERS[0], corners.LIBERTY_CORNERS[-1]])
def test_a_missing_corner_is_a_one_line_error_naming_the_file(tmp_path, corner):
    d = _copy(tmp_path)
    assert len(slowfast.rows(CELL, d)) > 0      # all present: no error
    path = tech.liberty_path(CELL, corner, d)
    path.unlink()
    _one_line_error(d, path, "missing")


def test_differing_groups_are_a_one_line_error(tmp_path):
    d = _copy(tmp_path)
    path = tech.liberty_path(CELL, "ff_100C_1v95", d)
    text = path.read_text()
    g = _timing(L.parse(text), "S", "D0&!D1")
    path.write_text(L.replace_spans(text, [(g.span, "")]))
    _one_line_error(d, path, "timing groups of tgmux2 differ")


def test_a_differing_grid_is_a_one_line_error(tmp_path):
    d = _copy(tmp_path)
    path = tech.liberty_path(CELL, "ss_125C_1v60", d)
    text = path.read_text()
    t = _ltable(text, "D1", None, "cell_fall")
    idx = t.group.cattr("index_2").args[0]
    last = idx.text.split(",")[-1].strip()
    moved = liberty.fmt(float(last) + NUDGE)
    path.write_text(L.replace_spans(text, [(idx.span, idx.text[:idx.text.rindex(last)] + moved)]))
    _one_line_error(d, path, "D1->Z cell_fall grid differs")


# ============================================================================ (4) independent

def test_csv_against_the_independent_reader():
    """Every arc and edge of the Liberty has its row; each named corner's delay at the
    reference point, read and interpolated by libread, is the CSV's figure within 0.1 %
    and the largest (smallest) of all corners within 0.1 %; the grid columns are what
    libread's tables say point by point."""
    libs = {c: L.read(tech.liberty_path(CELL, c)) for c in corners.LIBERTY_CORNERS}
    rows = list(csv.DictReader(CSV.open()))
    pins = [p for p in libs[FIRST].one("cell", CELL).sub("pin") if p.sub("timing")]
    want = [(f"{t.attr('related_pin')}->{p.args[0]}", t.attr("when") or "", edge)
            for p in pins for t in p.sub("timing") for edge in ("rise", "fall")]
    assert [(r["arc"], r["when"], r["edge"]) for r in rows] == want
    for r in rows:
        assert r["cell"] == CELL
        rel, out = r["arc"].split("->")
        tabs = {c: L.table(_timing(lib, rel, r["when"] or None).sub(f"cell_{r['edge']}")[0])
                for c, lib in libs.items()}
        # loads every corner allows: up to the smallest max_capacitance of the output
        limit = min(float(lib.one("cell", CELL).one("pin", out).attr("max_capacitance")) for lib in libs.values())
        n = sum(1 for x in tabs[FIRST].index_2 if x <= limit)
        for side, worse in (("slowest", max), ("fastest", min)):
            ref = {c: t.at(char.REF_SLEW, char.REF_LOAD) * 1000 for c, t in tabs.items()}
            named = ref[r[side]]
            assert float(r[f"{side}_ps"]) == pytest.approx(named, rel=1e-3), (r["arc"], side)
            assert worse(ref.values()) == pytest.approx(named, rel=1e-3), (r["arc"], side)
            own = tabs[r[side]].values
            beyond = [(c, abs(t.values[i][j] - own[i][j]) * 1000)
                      for i in range(len(own)) for j in range(n)
                      for c, t in tabs.items() if worse(t.values[i][j], own[i][j]) != own[i][j]]
            points = {(i, j) for i in range(len(own)) for j in range(n)
                      if any(worse(t.values[i][j], own[i][j]) != own[i][j] for t in tabs.values())}
            assert int(r["grid_points"]) == len(char.SLEWS) * n
            assert int(r[f"{side}_misses"]) == len(points)
            assert (r[f"{side}_everywhere"] == "true") == (not points)
            assert set(filter(None, r[f"{side}_elsewhere"].split(slowfast.LIST_SEP))) == {c for c, _ in beyond}
            assert float(r[f"{side}_by_ps"]) == pytest.approx(max((x for _, x in beyond), default=0.0), abs=6e-4)
