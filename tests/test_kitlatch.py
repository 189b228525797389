"""docs/cfg-latch-vs-kit.md: the kit's dlxtp_1 on cfg_latch's bench (ugfab.kitlatch).

(1) the kit cell runs through latchchar's own deck, unchanged (no second bench): its
    deck is latchchar.deck of its Dut, and kitlatch writes no deck of its own;
(2) its figures are physical: delays, setup, pulse width, leakage, energy and
    capacitance positive, the sampling window open;
(3) the committed page's figures equal a fresh run at tt_025C_1v80 within PAGE_REL, and
    that gate reports a figure moved just past it and not one moved just inside it.
"""
from __future__ import annotations

import inspect
import re

import pytest

from ugfab import corners, kitlatch, latchchar

TT = "tt_025C_1v80"
PAGE_REL = 0.01
# a planted page figure is moved this many times PAGE_REL off the fresh value, up and
# down: just past the gate and just inside it (the page prints 4 digits, which can move a
# figure by up to 0.05 % of itself, so 5 % of the gate either side stays clear of it)
PLANT = (1.05, 0.95)


@pytest.fixture(scope="module")
def fresh(kit, tmp_path_factory):
    work = tmp_path_factory.mktemp("kitlatch")
    return kitlatch.compare([TT], jobs=2, workdir=work), work


def _row(rows, cell):
    hits = [r for r in rows if r.cell == cell]
    assert len(hits) == 1, [(r.corner, r.cell) for r in rows]
    return hits[0]


# ----------------------------------------------------------------------------- (1)

def test_the_kit_cell_runs_through_latchchars_deck(fresh):
    rows, work = fresh
    c = corners.parse(TT)
    d = kitlatch.dut(work / "kit")
    la = d.stick.latch
    # the kit's pins as latchchar reads them: no complement on either side
    assert (la.q, la.qn, la.enable, la.data) == ("Q", None, "GATE", "D")
    assert d.inputs == ["D", "GATE"] and d.outputs == ["Q"]
    assert d.complement_of("D") is None
    deck = (work / kitlatch.KIT_CELL / TT / f"latch_{TT}.sp").read_text()
    assert deck == latchchar.deck(d, c, (kitlatch.SLEW,), (kitlatch.LOAD,))
    ours = (work / kitlatch.CELL / TT / f"latch_{TT}.sp").read_text()
    # the same sections of the one deck: arcs, power, constraints, leakage
    for tag in ("DARC", "WARC", "CAP", "PIN", "SH", "MPW", "LEAK"):
        assert f'echo "{tag} ' in deck and f'echo "{tag} ' in ours, tag
    # D reaches gates only, so it has an ideal source as the enable does; cfg_latch's D
    # is behind the driver
    assert "Bd_drv" not in deck and "Bd_drv" in ours
    src = inspect.getsource(kitlatch)
    assert not re.search(r"\btran\b|\bmeas\b|\.control|spicebench\.run\(", src)


# ----------------------------------------------------------------------------- (2)

@pytest.mark.parametrize("cell", [kitlatch.CELL, kitlatch.KIT_CELL])
def test_figures_are_physical(fresh, cell):
    f = _row(fresh[0], cell).figures
    for key in ("dq_rise", "dq_fall", "eq_rise", "eq_fall", "setup_rise", "setup_fall", "mpw",
                "leakage", "e_write1", "e_write0", "c_data", "c_enable", "area"):
        assert f[key] > 0, (cell, key, f[key])
    for dirn in ("rise", "fall"):
        assert f[f"setup_{dirn}"] + f[f"hold_{dirn}"] > 0, (cell, dirn, f)


# ----------------------------------------------------------------------------- (3)

def test_committed_page_equals_a_fresh_run(fresh):
    rows, _ = fresh
    text = kitlatch.PAGE.read_text()
    assert kitlatch.differences(text, rows, PAGE_REL) == []
    page = kitlatch.read_table(text)
    assert sorted({c for c, _ in page}) == sorted(kitlatch.CORNERS)


def test_page_comparison_gate(fresh):
    rows, _ = fresh
    row = _row(rows, kitlatch.KIT_CELL)
    key = "mpw"
    for factor in PLANT:
        for sign in (1, -1):
            moved = kitlatch.Row(row.corner, row.cell,
                                 {**row.figures, key: row.figures[key] * (1 + sign * factor * PAGE_REL)})
            text = kitlatch.table([_row(rows, kitlatch.CELL), moved])
            got = kitlatch.differences(text, rows, PAGE_REL)
            if factor > 1:
                assert len(got) == 1 and key in got[0], (sign, got)
            else:
                assert got == [], (sign, got)
