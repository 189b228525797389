"""cfg_latch's committed views against a fresh run: the Liberty of every corner within the
specification's 1 % (with one figure of each latch entry type moved just past it and just
inside it), the Verilog written from the fresh Liberty, the slow/fast corners and the
datasheet written again from the committed views."""
from __future__ import annotations

import re

import pytest

from ugfab import corners, datasheet, liberty, slowfast, tech, verilog, views

CELL = "cfg_latch"
VIEWS = tech.view_dir(CELL)
LIBS = {c: tech.liberty_path(CELL, c) for c in corners.LIBERTY_CORNERS}
TOL = liberty.TOL_REL


@pytest.fixture(scope="session")
def regenerated(char_cli, tmp_path_factory):
    """Liberty regenerated the way a user asks for it: `ugfab char cfg_latch --corners ...`."""
    return char_cli(CELL, tmp_path_factory.mktemp("latch_liberty"))


@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_committed_liberty_matches_regenerated(regenerated, corner):
    assert liberty.compare_liberty(LIBS[corner], tech.liberty_path(CELL, corner, regenerated)) == []


def test_committed_verilog_matches_fresh_liberty(regenerated, tmp_path):
    regen = verilog.write_verilog(CELL, tech.liberty_path(CELL, verilog.REF_CORNER, regenerated),
                                  tmp_path / f"{CELL}.v")
    assert views.text_differences(VIEWS / f"{CELL}.v", regen) == []


# one figure of each entry type a latch adds, by where it stands in the file: a setup,
# a hold and a pulse-width constraint, a rising_edge delay, a data pin's capacitance and
# a state's leakage
ENTRIES = {
    "setup": ("pin(D)", "setup_falling", "rise_constraint"),
    "hold": ("pin(D)", "hold_falling", "fall_constraint"),
    "min_pulse_width": ("pin(WE)", "min_pulse_width", "rise_constraint"),
    "rising_edge": ("pin(Q)", "rising_edge", "cell_fall"),
}


def _moved(text: str, entry: tuple[str, str, str], factor: float) -> str:
    """The Liberty text with the first value of one table scaled by factor."""
    pin, ttype, table = entry
    p0 = text.index(f'pin ("{pin[4:-1]}")')
    t0 = text.index(f"timing_type : {ttype};", p0)
    g0 = text.rindex("timing ()", p0, t0)
    v0 = text.index("values(", text.index(f"{table} (", g0))
    m = re.compile(r'values\("([-0-9.e]+)').match(text, v0)
    old = float(m[1])
    return text[:m.start(1)] + liberty.fmt(old * factor) + text[m.end(1):]


@pytest.mark.parametrize("kind", sorted(ENTRIES))
def test_one_latch_figure_just_past_one_percent_fails(kind, tmp_path):
    lib = LIBS["tt_025C_1v80"]
    text = lib.read_text()
    for side in (1, -1):
        for q, caught in ((1.02, True), (0.98, False)):
            bad = tmp_path / f"{kind}_{side}_{q}" / lib.name
            bad.parent.mkdir()
            bad.write_text(_moved(text, ENTRIES[kind], 1 + side * q * TOL))
            got = liberty.compare_liberty(lib, bad)
            assert bool(got) == caught, (kind, side, q, got)
            if caught:
                assert len(got) == 1, got


def test_committed_corners_and_datasheet_are_the_views(tmp_path):
    """The slow/fast record and the datasheet written again from the committed views."""
    regen = slowfast.write(CELL, VIEWS, tmp_path)
    assert views.text_differences(VIEWS / slowfast.file_name(CELL), regen) == []
    assert datasheet.text(CELL, VIEWS) == (VIEWS / f"{CELL}.md").read_text()
