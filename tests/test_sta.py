"""OpenSTA reads each of our Liberty files and times a
netlist of our cells with kit cells around them, with no unknown cell or pin;
any Warning line fails a timing run."""
from __future__ import annotations

from pathlib import Path

import pytest

from ugfab import corners, flow, tech, timing

CASES = Path(__file__).parent / "cases" / "block"
CHAIN = CASES / "chain.v"
THROUGH = ["m0/Z", "m1/Z"]


def chain_libs(corner: str) -> list[Path]:
    ours = tech.liberty_path("tgmux2", corner)
    assert ours.exists(), f"{ours} missing: the Liberty views of check 4 come first"
    return [timing.kit_liberty_for(corner), ours]


@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_chain_times_through_tgmux2(kit, corner, tmp_path):
    r = timing.sta(CHAIN, "chain", chain_libs(corner), tmp_path, THROUGH, name=corner)
    assert "Warning" not in r.log.read_text(), r.log
    assert r.ok, f"{corner}: {r.why} ({r.log})"
    # m1/Z lies after m0's Z -> m1's D0 -> Z arc, so its arrival includes a tgmux2 delay
    (m0r, m0f), (m1r, m1f) = r.arrivals["m0/Z"], r.arrivals["m1/Z"]
    assert m1r > m0r and m1f > m0f, r.arrivals


def test_misspelled_pin_is_caught(kit, tmp_path):
    corner = corners.LIBERTY_CORNERS[0]
    bad = tmp_path / "chain_badpin.v"
    bad.write_text(CHAIN.read_text().replace(".SB(sb), .Z(y)", ".SBB(sb), .Z(y)"))
    r = timing.sta(bad, "chain", chain_libs(corner), tmp_path, THROUGH)
    assert not r.ok
    assert r.why.startswith("Warning 201") and "SBB" in r.why, r.why


def test_unknown_cell_is_caught(kit, tmp_path):
    corner = corners.LIBERTY_CORNERS[0]
    bad = tmp_path / "chain_badcell.v"
    bad.write_text(CHAIN.read_text().replace("tgmux2 m1", "tgmux3 m1"))
    r = timing.sta(bad, "chain", chain_libs(corner), tmp_path, ["m0/Z"])
    assert not r.ok
    assert r.why.startswith("Warning 198") and "tgmux3" in r.why, r.why


def test_any_warning_fails_a_timing_run(kit, tmp_path):
    """Not only 198 and 201: an SDC naming a port the design lacks is Warning 366."""
    corner = corners.LIBERTY_CORNERS[0]
    bad = tmp_path / "nosuch.sdc"
    bad.write_text(flow.FLOW_DIR.joinpath("block.sdc").read_text() + "set_load 0.005 [get_ports nosuch]\n")
    r = timing.sta(CHAIN, "chain", chain_libs(corner), tmp_path, THROUGH, sdc=bad)
    assert not r.ok
    assert r.why.startswith("Warning") and "nosuch" in r.why, r.why
    assert not r.why.startswith(("Warning 198", "Warning 201")), r.why
    r = timing.sta(CHAIN, "chain", chain_libs(corner), tmp_path, THROUGH)
    assert r.ok and r.warnings == [], r.why


def test_kit_liberty_stands_in_by_nearest_temperature(kit):
    assert timing.kit_liberty_for("tt_025C_1v80").name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    # the kit has no 125 C slow corner at 1.60 V
    assert timing.kit_liberty_for("ss_125C_1v60").name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
