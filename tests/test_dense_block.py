"""A dense eFPGA-like block (tests/cases/block/fabric.v: 40 tgmux2 hand-placed
among synthesised kit flops, muxes and XORs) placed by ORFS at a fixed seed routes with no
violation, passes Magic and KLayout DRC and LVS; the router's first pass over it is split
into violations inside our cells and inside kit cells, and held to docs/dense-block.md.

One ORFS run (1.5 to 2.5 minutes), the first pass again (about 30 s) and the block's
sign-off (about 10 s): about 3 minutes on 2 cores."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from ugfab import corners, flow, tech
from ugfab.kit import UgfabError

CASES = Path(__file__).parent / "cases" / "block"
TOP = "fabric"
DOC = tech.ROOT / "docs" / "dense-block.md"
# the flow's settings for the block; the dense block's figures follow (a spec, held to the flow)
UTILIZATION = 0.60
PLACE_DENSITY = 0.70
MIN_UTILIZATION = 0.65
MIN_TGMUX2 = 32


@pytest.fixture(scope="module")
def block(kit, tmp_path_factory):
    work = tmp_path_factory.mktemp("dense")
    lib = tech.liberty_path("tgmux2", corners.LIBERTY_CORNERS[0])
    assert lib.exists(), f"{lib} missing: the Liberty views come first"
    return flow.run_block(CASES / f"{TOP}.v", TOP, work, [lib], utilization=UTILIZATION,
                          place_density=PLACE_DENSITY)


@pytest.fixture(scope="module")
def signed(block):
    return flow.signoff(block, block.work / "signoff")


@pytest.fixture(scope="module")
def first(block):
    return flow.first_pass(block, block.work / "first_pass")


def report(block, fp) -> str:
    """The figures docs/dense-block.md quotes, as a markdown table."""
    m = block.metrics()
    rows = [("tgmux2 placed", block.counts().get("tgmux2", 0)),
            ("utilisation (6_report.json, taps in, fill out)", f"{m['finish__design__instance__utilization']:.3f}"),
            ("first pass: violations", fp.count),
            ("first pass: inside our cells (tgmux2, tap)", fp.ours),
            ("first pass: inside tgmux2", fp.masters.get("tgmux2", 0)),
            ("first pass: inside kit cells", fp.kit),
            ("first pass: in no cell", fp.outside),
            ("final route: violations", route_violations(block))]
    return "| figure | value |\n|---|---|\n" + "".join(f"| {k} | {v} |\n" for k, v in rows)


def route_violations(block) -> int:
    """The router's count at its last iteration, checked against its final report."""
    n = int(json.loads((block.logs / "5_2_route.json").read_text())["detailedroute__route__drc_errors"])
    listed = (block.reports / "5_route_drc.rpt").read_text().count("violation type:")
    assert listed == n, (listed, n)
    return n


def too_sparse(tgmux2: int, util: float) -> list[str]:
    """What keeps a routed block from being the dense block the specification asks for."""
    out = []
    if tgmux2 < MIN_TGMUX2:
        out.append(f"{tgmux2} tgmux2, fewer than {MIN_TGMUX2}")
    if util < MIN_UTILIZATION:
        out.append(f"utilisation {util:.3f}, below {MIN_UTILIZATION}")
    return out


def test_block_is_dense_as_the_flow_measures_it(block):
    util = block.metrics()["finish__design__instance__utilization"]
    assert too_sparse(block.counts().get("tgmux2", 0), util) == [], block.counts()


def test_density_gate_just_either_side():
    assert too_sparse(MIN_TGMUX2, MIN_UTILIZATION) == []
    assert too_sparse(MIN_TGMUX2 - 1, MIN_UTILIZATION) == [f"{MIN_TGMUX2 - 1} tgmux2, fewer than {MIN_TGMUX2}"]
    assert len(too_sparse(MIN_TGMUX2, MIN_UTILIZATION - 0.001)) == 1
    assert too_sparse(MIN_TGMUX2, MIN_UTILIZATION + 0.001) == []


def test_routes_with_no_violation(block):
    assert route_violations(block) == 0


def test_signed_off(signed, cell_kdrc):
    """Magic drc(full) and the kit deck (with a cell's rule categories) clean, LVS matches."""
    assert signed.problems(cell_kdrc) == []
    assert "tgmux2" in signed.lvs.report.read_text()


def test_first_pass_is_split_by_cell(block, first):
    assert first.count == first.ours + first.kit + first.outside
    assert first.ours == sum(n for m, n in first.masters.items() if m in block.cells)


def test_first_pass_figures_are_the_documented_ones(block, first):
    fresh = report(block, first)
    (block.work / "dense-block-figures.md").write_text(fresh)
    print("\n" + fresh)
    doc = DOC.read_text()
    m = re.search(r"<!-- figures -->\n(.*?)<!-- /figures -->", doc, re.S)
    assert m, f"{DOC}: no <!-- figures --> table"
    assert m[1] == fresh, f"{DOC} differs from this run:\n{fresh}"


# --------------------------------------------------------------------------- the gates, without a flow

BOXES = [("tgmux2", 1000, 1000, 3300, 3720), ("sky130_fd_sc_hd__inv_1", 3300, 1000, 4680, 3720)]


def _viol(x0, y0, x1, y1):
    return f"violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ({x0}, {y0}) - ({x1}, {y1}) on Layer met1\n"


def test_a_violation_counts_where_its_centre_lies():
    fp = flow.classify(_viol(1.0, 1.0, 1.2, 1.2) + _viol(3.2, 2.0, 3.4, 2.2) + _viol(0.5, 0.5, 0.9, 0.9),
                       BOXES, 1000, {"tgmux2"})
    assert (fp.count, fp.ours, fp.kit, fp.outside) == (3, 1, 1, 1)
    assert fp.masters == {"tgmux2": 1, "sky130_fd_sc_hd__inv_1": 1}


def test_a_centre_on_a_shared_edge_counts_for_the_cell_it_opens():
    """Boxes are closed at their low edges and open at their high ones."""
    on_edge = flow.classify(_viol(3.29, 2.0, 3.31, 2.1), BOXES, 1000, {"tgmux2"})
    assert (on_edge.ours, on_edge.kit) == (0, 1)
    inside = flow.classify(_viol(3.28, 2.0, 3.30, 2.1), BOXES, 1000, {"tgmux2"})
    assert (inside.ours, inside.kit) == (1, 0)
    past_top = flow.classify(_viol(2.0, 3.71, 2.1, 3.73), BOXES, 1000, {"tgmux2"})
    assert past_top.outside == 1


def test_a_first_pass_must_be_the_flows_iteration_0(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors__iter:0": 5}')
    flow.check_first_pass(flow.FirstPass(count=5), metrics)
    for n in (4, 6):
        with pytest.raises(UgfabError, match="iteration 0 had 5"):
            flow.check_first_pass(flow.FirstPass(count=n), metrics)


def test_a_utilisation_needs_a_place_density_above_it():
    flow.check_density("b", 0.69, 0.7)
    flow.check_density("b", 0.69, 1.0)
    for u, d in ((0.7, 0.7), (0.69, 1.01), (0.0, 0.5), (0.69, None)):
        with pytest.raises(UgfabError, match="place density above it"):
            flow.check_density("b", u, d)
