"""Issue 5, points 5 and 6: the Liberty limits follow their stated rule and equal the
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
ARTICLE = FIXTURES / "000_8ba5c964f78b9903.txt"     # copied from shared/references
CELL = "tgmux2"
LIBS = {c: tech.liberty_path(CELL, c) for c in corners.LIBERTY_CORNERS}
# the supplies whose temperature pairs issue 5 asks us to ship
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
    for c, p in LIBS.items():
        cell = liberty.cell(liberty.read(p), CELL)
        for pin in cell.all("pin"):
            if pin.get("direction") == "input":
                assert float(pin.get("max_transition")) == spec, (c, pin.args)


def _worst_transition(lib, load: float) -> float:
    """The slowest output transition of any group of Z at the fastest input slew."""
    out = []
    for t in liberty.timing_groups(lib, CELL, "Z"):
        tabs = liberty.arc_tables(lib, CELL, "Z", t.get("related_pin"), t.get("when"))
        out += [tabs[n].at(tabs[n].index_1[0], load) for n in ("rise_transition", "fall_transition")]
    return max(out)


@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_max_capacitance_follows_its_rule_and_the_spec(corner):
    lib = liberty.read(LIBS[corner])
    cap = float(liberty.cell(lib, CELL).one("pin", "Z").get("max_capacitance"))
    loads = liberty.arc_tables(lib, CELL, "Z", "D0")["cell_rise"].index_2
    if cap < loads[-1]:
        # just below the limit the slowest transition is under max_transition, just above over it
        assert _worst_transition(lib, cap * 0.99) < char.MAX_TRANSITION < _worst_transition(lib, cap * 1.01)
    else:
        assert cap == loads[-1] and _worst_transition(lib, cap) <= char.MAX_TRANSITION
    row = spec_table()["max_capacitance, tgmux2 Z (fF)"]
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
