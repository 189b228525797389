"""ORFS on sky130hd places and routes a block of tgmux2
with our tap as its well tap; its merged GDS passes Magic drc(full), the kit's KLayout
deck and netgen LVS of Magic's extraction against the routed netlist."""
from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import klayout.db as kdb
import pytest

import blockfaults as bf
from ugfab import corners, flow, kdrc, lvs, magic, tech, timing
from ugfab import layers as L
from ugfab.stick import nm

CASES = Path(__file__).parent / "cases" / "block"
TOP = "mux8"
CELLS = ("tgmux2", "cfg_latch", "tap")   # the selects are cfg_latches
TIMED = tuple(c for c in CELLS if c != "tap")   # ours with Liberty views, read at every corner


@pytest.fixture(scope="module")
def block(kit, tmp_path_factory):
    work = tmp_path_factory.mktemp("block")
    libs = [tech.liberty_path(c, corners.LIBERTY_CORNERS[0]) for c in TIMED]
    for lib in libs:
        assert lib.exists(), f"{lib} missing: the Liberty views come first"
    return flow.run_block(CASES / f"{TOP}.v", TOP, work, libs, cells=CELLS)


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
    # one cfg_latch per select bit, its Q and QB on a level's S and SB
    sel_bits = [p for p in mod.ports if p.startswith("sel_d[")]
    latches = [(n, pins) for m, n, pins in mod.instances if m == "cfg_latch"]
    assert counts.get("cfg_latch", 0) == len(sel_bits) == len(latches) == 3, counts
    selects = {(pins["S"], pins["SB"]) for m, _, pins in mod.instances if m == "tgmux2"}
    assert {(pins["Q"], pins["QB"]) for _, pins in latches} == selects


def test_every_row_has_our_tap_and_no_kit_tap(block):
    counts = block.counts()
    assert not any("tapvpwrvgnd" in m for m in counts), counts
    text = (block.results / "6_final.def").read_text()
    rows = {int(m[1]) for m in re.finditer(r"^ROW \S+ \S+ \d+ (\d+)", text, re.M)}
    tapped = {int(m[1]) for m in re.finditer(rf"^\s*- \S+ {block.tap} .*?\( \d+ (\d+) \)", text, re.M)}
    assert rows and rows == tapped, sorted(rows - tapped)


@pytest.fixture(scope="module")
def timed(block):
    """The routed block at every corner of docs/signoff.md, each with the SPEF OpenRCX
    extracts with its RC corner's rule file."""
    work = block.work / "timing"
    cs = timing.signoff_corners(cells=TIMED)
    return timing.time_corners(block.verilog, TOP, cs, timing.rc_extract(block.odb, TOP, [c.rules for c in cs], work),
                             work)


def test_timing_is_met_at_every_corner(timed):
    assert timed.ok and timed.warnings == [], f"{timed.why} ({timed.report})"
    assert timing.spec_mismatches(timed, timing.signoff_table(), ours=TIMED) == []
    report = timed.report.read_text()
    for c in timed.corners:
        assert f"| {c.corner.name} | {c.corner.check} | {c.corner.rules.name} |" in report
    assert "the kit has no ss_125C_1v60: its ss_100C_1v60 stands in" in report


def test_rc_corners_order_the_wire_capacitance(timed):
    total = {c.corner.rc: sum(c.wire_cap.values()) for c in timed.corners}
    assert total["max"] > total["nom"] > total["min"] > 0, total


@pytest.mark.parametrize("margin", [-0.01, 0.01], ids=["just_failing", "just_met"])
def test_slack_gate_at_the_worst_setup_corner(block, timed, tmp_path, margin):
    """The clock tightened until the worst setup slack is -0.01 ns fails the block's
    timing gate, and at +0.01 ns passes; the io delays are a fixed 1.0 ns, so slack moves
    one for one with the period."""
    worst = timed.worst("setup")
    period = timed.clocks["clk"][0] - worst.setup + margin
    text = (flow.FLOW_DIR / "block.sdc").read_text()
    sdc = tmp_path / "block.sdc"
    sdc.write_text(re.sub(r"^set clk_period \S+$", f"set clk_period {period!r}", text, count=1, flags=re.M))
    assert sdc.read_text() != text
    t = timing.time_corners(block.verilog, TOP, [worst.corner], timed.spefs, tmp_path, sdc=sdc)
    assert t.clocks["clk"][0] == pytest.approx(period, abs=1e-6)
    assert t.corners[0].setup == pytest.approx(margin, abs=1e-6)
    assert t.ok == (margin > 0), t.why
    if margin < 0:
        assert t.why == f"{worst.corner.name}: worst setup slack {margin:.4f} ns", t.why


@pytest.mark.parametrize("limit,margin", [("max_transition", -0.01), ("max_transition", 0.01),
                                          ("max_capacitance", -0.0001), ("max_capacitance", 0.0001)],
                         ids=["slew_just_over", "slew_just_under", "cap_just_over", "cap_just_under"])
def test_limit_gate_at_the_largest_slew_and_load(block, timed, tmp_path, limit, margin):
    """A design-wide limit set just below the block's largest slew (or load) at any corner
    fails the timing gate there, and just above passes."""
    rows = [(c, r) for c in timed.corners for r in (c.max_slew if limit == "max_transition" else c.max_cap)]
    corner, worst = max(rows, key=lambda cr: cr[1].value)
    sdc = tmp_path / "block.sdc"
    sdc.write_text((flow.FLOW_DIR / "block.sdc").read_text() + f"set_{limit} {worst.value + margin!r} [current_design]\n")
    t = timing.time_corners(block.verilog, TOP, [corner.corner], timed.spefs, tmp_path, sdc=sdc)
    assert t.ok == (margin > 0), t.why
    if margin < 0:
        assert t.why.startswith(f"{corner.corner.name}: {limit} violated at "), t.why


def test_lvs_netlist_is_the_routed_netlist(block, signed):
    """The netlist with supplies carries the same logic as 6_final.v, plus taps and fill."""
    pwr = flow.read_verilog((block.work / "signoff" / "lvs" / f"{TOP}_pwr.v").read_text())
    logic = {(m, n) for m, n, _ in final_netlist(block).instances}
    extra = {(m, n) for m, n, _ in pwr.instances} - logic
    assert logic <= {(m, n) for m, n, _ in pwr.instances}
    assert extra and all(m == block.tap or "__fill_" in m for m, _ in extra), sorted(extra)[:5]


def test_signed_off(signed, cell_kdrc):
    """Magic drc(full) and the kit deck (with a cell's rule categories) clean, LVS matches."""
    assert signed.problems(cell_kdrc) == []
    assert "tgmux2" in signed.lvs.report.read_text()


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


# --------------------------------------------------------------------------- gates
# Each sign-off check of the block fails on a copy of its merged GDS with one fault drawn
# in, placed against this run's routing; the same shape just inside its rule passes.

def test_klayout_ran_as_many_rules_as_on_a_cell(signed, cell_kdrc):
    assert kdrc.missing_rules(signed.klayout, cell_kdrc) is None


@pytest.mark.parametrize("off", [-1, 1], ids=["one_fewer", "one_more"])
def test_one_category_off_a_cells_fails_the_gate(signed, cell_kdrc, off):
    run = dataclasses.replace(signed.klayout, categories=cell_kdrc.categories + off)
    assert kdrc.missing_rules(run, cell_kdrc)


def test_klayout_without_a_rule_group_fails_the_gate(block, cell_kdrc, tmp_path):
    """offgrid, the smallest of the deck's groups, left off: the run still reports nothing
    on the block, and only the category gate tells it short."""
    gds, _ = flow.pins_drawn(block.gds, tmp_path / f"{TOP}_pins_drawn.gds")
    run = kdrc.run(gds, TOP, tmp_path, groups=tuple(g for g in kdrc.GROUPS if g != "offgrid"))
    assert run.count == 0, run.by_rule
    assert run.categories < cell_kdrc.categories
    assert kdrc.missing_rules(run, cell_kdrc)


def _beside_a_wire(block, steps: int) -> kdb.Box:
    """A met1 box m1_space + steps grid from a routed met1 wire; as short as m1.6 allows."""
    R = tech.rules()
    grid = R.mfg_grid
    length = math.ceil(round(R.m1_area / R.m1_width / grid, 6)) * grid
    return bf.beside(block.gds, L.MET1, R.m1_width, length, R.m1_space + steps * grid, R.m1_space, grid)


def _both_drcs(gds: Path, work: Path):
    """Magic drc(full) on the GDS and the deck on its copy with pins drawn, as flow.signoff."""
    boxes = magic.drc(gds, TOP, work / "drc")
    pins, _ = flow.pins_drawn(gds, work / "kdrc" / f"{TOP}_pins_drawn.gds")
    return boxes, kdrc.run(pins, TOP, work / "kdrc")


def test_met1_one_grid_too_close_to_a_wire_is_caught_by_both_drcs(block, cell_kdrc, tmp_path):
    R = tech.rules()
    rule = R.id("m1_space")
    box = _beside_a_wire(block, -1)
    boxes, k = _both_drcs(bf.add_box(block.gds, tmp_path / "fault.gds", L.MET1, box), tmp_path)
    assert boxes and all(f"({rule})" in b.why for b in boxes), [b.why for b in boxes]
    reach = box.enlarged(nm(R.m1_space), nm(R.m1_space))
    assert all(reach.contains(kdb.Point(nm(b.x0), nm(b.y0))) and reach.contains(kdb.Point(nm(b.x1), nm(b.y1)))
               for b in boxes), (box, boxes)
    assert kdrc.missing_rules(k, cell_kdrc) is None
    # the deck names metal rules short: met1.2 is its m1.2
    assert k.by_rule == {rule.replace("met", "m", 1): 1}, k.by_rule


def test_met1_at_its_spacing_from_a_wire_is_clean(block, cell_kdrc, tmp_path):
    boxes, k = _both_drcs(bf.add_box(block.gds, tmp_path / "edge.gds", L.MET1, _beside_a_wire(block, 0)), tmp_path)
    assert boxes == [], [b.why for b in boxes]
    assert kdrc.missing_rules(k, cell_kdrc) is None
    assert k.count == 0, k.by_rule


def _nets(spice: Path) -> set[str]:
    """The nets of the top cell of an extracted netlist: its pins and every X-card terminal."""
    pins, text = lvs.subckts(spice.read_text())[TOP]
    nets = set(pins)
    for card in text.splitlines()[1:-1]:
        w = card.split()
        if w and w[0][0] in "Xx":
            nets |= {t for t in w[1:-1] if "=" not in t}
    return nets


def _block_lvs(block, gds: Path, work: Path) -> tuple[set[str], lvs.LvsResult]:
    """flow.signoff's LVS of a GDS against the schematic it wrote for the block."""
    layout = magic.extract(gds, TOP, work, "lvs")
    sch = block.work / "signoff" / "lvs" / f"{TOP}_sch.spice"
    return _nets(layout), lvs.lvs(layout, sch, TOP, work)


def _routed_nets(block) -> set[str]:
    return _nets(block.work / "signoff" / "lvs" / "ext_lvs" / f"{TOP}.spice")


def test_short_between_two_routed_nets_is_caught_by_lvs(block, signed, tmp_path):
    R = tech.rules()
    box, _, _ = bf.bridge(block.gds, L.MET1, R.m1_width, R.mfg_grid)
    nets, r = _block_lvs(block, bf.add_box(block.gds, tmp_path / "short.gds", L.MET1, box), tmp_path)
    # the bridge really joins two of the extraction's nets
    assert len(nets) == len(_routed_nets(block)) - 1, sorted(_routed_nets(block) ^ nets)
    assert not r.ok, r.why


def test_bridge_stopped_at_spacing_is_no_short(block, signed, tmp_path):
    """The same bridge ending m1_space short of the second wire: a stub on one net, no fault."""
    R = tech.rules()
    s = nm(R.m1_space)
    box, _, b = bf.bridge(block.gds, L.MET1, R.m1_width, R.mfg_grid)
    stub = (kdb.Region(box) - kdb.Region(b.enlarged(s, s))).bbox()
    assert stub != box and not stub.empty()
    nets, r = _block_lvs(block, bf.add_box(block.gds, tmp_path / "stub.gds", L.MET1, stub), tmp_path)
    assert nets == _routed_nets(block)
    assert r.ok, r.why


def test_open_in_a_routed_net_is_caught_by_lvs(block, signed, tmp_path):
    R = tech.rules()
    gds = tmp_path / "open.gds"
    bf.cut(block.gds, gds, L.MET1, R.m1_width, R.m1_space, R.mfg_grid)
    nets, r = _block_lvs(block, gds, tmp_path)
    # the cut net's two sides are two nets of the extraction
    assert len(nets) == len(_routed_nets(block)) + 1, sorted(_routed_nets(block) ^ nets)
    assert not r.ok, r.why
