"""Issue 2, check 6 (second half): ORFS on sky130hd places and routes a block of tgmux2
with our tap as its well tap; its merged GDS passes Magic drc(full), the kit's KLayout
deck and netgen LVS of Magic's extraction against the routed netlist."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ugfab import corners, flow, lvs, tech

CASES = Path(__file__).parent / "cases" / "block"
TOP = "mux8"


@pytest.fixture(scope="module")
def block(kit, tmp_path_factory):
    work = tmp_path_factory.mktemp("block")
    lib = tech.liberty_path("tgmux2", corners.LIBERTY_CORNERS[0])
    assert lib.exists(), f"{lib} missing: the Liberty views of check 4 come first"
    return flow.run_block(CASES / f"{TOP}.v", TOP, work, [lib])


@pytest.fixture(scope="module")
def signed(block):
    return flow.signoff(block, block.work / "signoff")


def final_netlist(block):
    return flow.read_verilog(block.verilog.read_text())


def test_tree_is_placed_whole(block):
    counts = block.counts()
    mod = final_netlist(block)
    data_bits = [p for p in mod.ports if p.startswith("d[")]
    # a binary tree over the data bits has one mux fewer than it has leaves
    assert counts.get("tgmux2", 0) == len(data_bits) - 1, counts
    assert sum(m == "tgmux2" for m, _, _ in mod.instances) == counts["tgmux2"]


def test_every_row_has_our_tap_and_no_kit_tap(block):
    counts = block.counts()
    assert not any("tapvpwrvgnd" in m for m in counts), counts
    text = (block.results / "6_final.def").read_text()
    rows = {int(m[1]) for m in re.finditer(r"^ROW \S+ \S+ \d+ (\d+)", text, re.M)}
    tapped = {int(m[1]) for m in re.finditer(rf"^\s*- \S+ {block.tap} .*?\( \d+ (\d+) \)", text, re.M)}
    assert rows and rows == tapped, sorted(rows - tapped)


def test_timing_is_met(block):
    assert block.wns() >= 0, block.wns()


def test_lvs_netlist_is_the_routed_netlist(block, signed):
    """The netlist with supplies carries the same logic as 6_final.v, plus taps and fill."""
    pwr = flow.read_verilog((block.work / "signoff" / "lvs" / f"{TOP}_pwr.v").read_text())
    logic = {(m, n) for m, n, _ in final_netlist(block).instances}
    extra = {(m, n) for m, n, _ in pwr.instances} - logic
    assert logic <= {(m, n) for m, n, _ in pwr.instances}
    assert extra and all(m == block.tap or "__fill_" in m for m, _ in extra), sorted(extra)[:5]


def test_magic_drc_clean(signed):
    assert signed.magic_drc == [], signed.magic_drc[:10]


def test_klayout_drc_clean(signed):
    k = signed.klayout
    assert k.categories > 0, "no rule category ran (feol/beol/offgrid missing?)"
    assert k.count == 0, k.by_rule


def test_lvs_matches(signed):
    r = signed.lvs
    assert r.ok, f"{r.why} ({r.report})"
    assert "tgmux2" in r.report.read_text()


def test_lvs_catches_swapped_data(block, signed, tmp_path):
    """The same comparison fails when one tgmux2 of the schematic has D0 and D1 swapped."""
    lvs_dir = block.work / "signoff" / "lvs"
    sch = (lvs_dir / f"{TOP}_sch.spice").read_text()
    mod = final_netlist(block)
    _, name, pins = next(i for i in mod.instances if i[0] == "tgmux2")
    card = re.search(rf"^X{re.escape(name)} .*$", sch, re.M)[0]
    swapped = card.replace(f" {pins['D0']} ", " @D0@ ").replace(f" {pins['D1']} ", f" {pins['D0']} ") \
                  .replace(" @D0@ ", f" {pins['D1']} ")
    assert swapped != card
    bad = tmp_path / "bad_sch.spice"
    bad.write_text(sch.replace(card, swapped))
    layout = next((lvs_dir / "ext_lvs").glob(f"{TOP}.spice"))
    r = lvs.lvs(layout, bad, TOP, tmp_path)
    assert not r.ok, r.why
