"""The Liberty limits follow their stated rule and equal the
README's sign-off table; the Liberty corners are the kit's, and every temperature pair
of the reference article at the supplies we ship can be read from our files."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ugfab import char, corners, kitinv1, liberty, tech
from ugfab.kit import UgfabError

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).parent / "fixtures"
ARTICLE = FIXTURES / "pvt-corners-signoff-sky130-article.ko.txt"     # copied from shared/references
CELL = "tgmux2"
LIBS = {c: tech.liberty_path(CELL, c) for c in corners.LIBERTY_CORNERS}
# the supplies whose temperature pairs we ship
PAIR_SUPPLIES = {"ss": 1.60, "tt": 1.80, "ff": 1.95}


def spec_table() -> dict[str, list[str]]:
    """The README's sign-off table: first cell -> the other cells of its row."""
    text = (ROOT / "README.md").read_text()
    sec = text[text.index("## Sign-off spec"):]
    sec = sec[:sec.index("\n## ", 4)] if "\n## " in sec[4:] else sec
    rows = {}
    for line in sec.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and not set(cells[0]) <= set("-") and len(cells) > 1:
            rows[cells[0]] = cells[1:]
    return rows


def test_readme_spec_names_the_liberty_corners():
    row = spec_table()["Liberty corners"]
    assert [c.strip("` ") for c in row[0].split(",")] == list(corners.LIBERTY_CORNERS)


def test_max_transition_is_the_spec_on_every_input():
    value = spec_table()["max_transition, every input pin"][0]
    spec = float(re.match(r"([0-9.]+) ns", value)[1])
    assert char.MAX_TRANSITION == spec == char.SLEWS[-1]
    for name in sorted({c for c, _ in OUTPUTS}):
        for c in corners.LIBERTY_CORNERS:
            cell = liberty.cell(liberty.read(tech.liberty_path(name, c)), name)
            for pin in cell.all("pin"):
                if pin.get("direction") == "input":
                    assert float(pin.get("max_transition")) == spec, (name, c, pin.args)


# every output of every cell with Liberty views: its max_capacitance is a row of the spec
OUTPUTS = [("tgmux2", "Z"), ("cfg_latch", "Q"), ("cfg_latch", "QB")]


def _worst_transition(lib, load: float, cell: str = CELL, out: str = "Z") -> float:
    """The slowest output transition of any delay group of the output at the fastest
    input slew."""
    vals = []
    for t in liberty.timing_groups(lib, cell, out):
        tabs = {g.kind: liberty.table(g) for g in t.groups if g.kind in ("rise_transition", "fall_transition")}
        vals += [tb.at(tb.index_1[0], load) for tb in tabs.values()]
    return max(vals)


def test_every_output_has_a_spec_row():
    from ugfab import build, spicebench
    have = [(c, o) for c in build.all_cells() for o in spicebench.logical(c).outputs]
    assert sorted(have) == sorted(OUTPUTS)
    for cell, out in OUTPUTS:
        assert f"max_capacitance, {cell} {out} (fF)" in spec_table()


@pytest.mark.parametrize("cell,out", OUTPUTS)
@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_max_capacitance_follows_its_rule_and_the_spec(corner, cell, out):
    lib = liberty.read(tech.liberty_path(cell, corner))
    cap = float(liberty.cell(lib, cell).one("pin", out).get("max_capacitance"))
    first = liberty.timing_groups(lib, cell, out)[0]
    loads = liberty.table(next(g for g in first.groups if g.kind == "cell_rise")).index_2
    if cap < loads[-1]:
        # just below the limit the slowest transition is under max_transition, just above over it
        assert (_worst_transition(lib, cap * 0.99, cell, out) < char.MAX_TRANSITION
                < _worst_transition(lib, cap * 1.01, cell, out))
    else:
        assert cap == loads[-1] and _worst_transition(lib, cap, cell, out) <= char.MAX_TRANSITION
    row = spec_table()[f"max_capacitance, {cell} {out} (fF)"]
    spec = dict(zip(spec_table()["corner"], row))
    assert float(spec[corner]) == pytest.approx(cap * 1000, rel=0.01), (corner, spec[corner], cap)


def _result(transitions: list[float], loads: tuple) -> char.CornerResult:
    tabs = {n: [transitions, [t * 2 for t in transitions]] for n in ("rise_transition", "fall_transition")}
    g = char.Group("D0", "Z", "positive_unate", [()], False, tabs)
    return char.CornerResult(CELL, corners.parse("tt_025C_1v80"), (0.01, 1.5), loads, [g], {}, [], [], {})


def test_max_capacitance_rule_at_its_edges():
    loads = (0.1, 0.2, 0.3)
    # crosses max_transition half-way between the second and third load
    assert _result([1.0, 1.4, 1.6], loads).max_capacitance("Z") == pytest.approx(0.25)
    # reaches it exactly at a table point
    assert _result([1.0, 1.5, 1.6], loads).max_capacitance("Z") == pytest.approx(0.2)
    # just short of it at the grid's end: the grid's end
    assert _result([1.0, 1.4, 1.49], loads).max_capacitance("Z") == pytest.approx(0.3)
    # already past it at the first load: the first load
    assert _result([1.51, 1.6, 1.7], loads).max_capacitance("Z") == pytest.approx(0.1)


def test_every_kit_corner_at_our_supplies_has_ours_beside_it(kit):
    kit_corners = set()
    libdir = kit / "libs.ref/sky130_fd_sc_hd/lib"
    for p in libdir.glob("sky130_fd_sc_hd__*.lib"):
        try:
            c = corners.parse(p.stem.removeprefix("sky130_fd_sc_hd__"))
        except UgfabError:
            continue            # *_ccsnoise
        if any(c.process == proc and abs(c.vdd - v) < 1e-9 for proc, v in PAIR_SUPPLIES.items()):
            kit_corners.add(c.name)
    assert len(kit_corners) == 6
    assert kit_corners <= set(corners.LIBERTY_CORNERS), kit_corners - set(corners.LIBERTY_CORNERS)
    for c in corners.LIBERTY_CORNERS:
        assert LIBS[c].exists()


def article_pairs() -> list[tuple[str, float, float, float]]:
    """(process, supply, cold C, hot C) of the reference article's temperature pairs."""
    return [(p.process, p.vdd, p.cold, p.hot) for p in kitinv1.published(ARTICLE).pairs]


def test_reference_temperature_pairs_can_be_read_from_our_files():
    pairs = article_pairs()
    assert len(pairs) == 5
    ours = {(c.process, round(c.vdd, 2), c.temp) for c in map(corners.parse, corners.LIBERTY_CORNERS)}
    wanted = [p for p in pairs if round(p[1], 2) == PAIR_SUPPLIES.get(p[0])]
    assert len(wanted) == 3
    for proc, vdd, cold, hot in wanted:
        for t in (cold, hot):
            assert (proc, round(vdd, 2), t) in ours, (proc, vdd, t)
