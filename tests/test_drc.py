"""Check 1: Magic drc(full) and the kit's KLayout deck report nothing on tap|cell|tap and
on two abutted rows (the second mirrored, sharing its rails) of tap|cell x3|tap."""
import pytest

from ugfab import build, signoff

CORE = [c for c in build.all_cells() if c != signoff.TAP]


def _clean(res):
    assert res.magic == [], [b.why for b in res.magic]
    # the deck runs no rule without feol/beol/offgrid: prove the rules ran
    assert res.klayout.categories >= 200, res.klayout.categories
    assert res.klayout.count == 0, res.klayout.by_rule


@pytest.mark.parametrize("cell", CORE)
def test_cell_between_taps(cell, kit, tmp_path):
    _clean(signoff.drc_array(f"ctx_{cell}", signoff.context_rows(cell), tmp_path))


@pytest.mark.parametrize("cell", CORE)
def test_two_mirrored_rows_abut(cell, kit, tmp_path):
    rows = signoff.array_rows(cell, per_row=3, rows=2)
    assert len(rows) >= 2 and rows[0] == ["tap", cell, cell, cell, "tap"]
    _clean(signoff.drc_array(f"arr_{cell}", rows, tmp_path))


@pytest.mark.parametrize("cell", CORE)
def test_mirrored_rows_abut_at_every_offset(cell, kit, tmp_path):
    rows = signoff.offset_rows(cell)
    sites = build.geometry(cell).stick.sites
    # every shift from one site to the cell's width less one, each across a shared rail
    assert sorted({r.count(signoff.SHIM) for r in rows[1::2]}) == list(range(1, max(sites, 2)))
    _clean(signoff.drc_array(f"off_{cell}", rows, tmp_path))


def test_lone_core_cell_shows_the_tap_faults(kit, tmp_path):
    """Full DRC is live: without taps the same cell is flagged (nwell.4 / LU)."""
    res = signoff.drc_array("lone", [[CORE[0]]], tmp_path, with_klayout=False)
    rules = {b.why.rsplit("(", 1)[-1].rstrip(")") for b in res.magic}
    assert {"nwell.4", "LU.2", "LU.3"} <= rules


def test_rows_shared_with_kit_cells(kit, tmp_path):
    """Our cells share rows with sky130_fd_sc_hd: kit cells beside ours and across the
    shared rails from our tap, tgmux2 and cfg_latch, as a placer mixes them."""
    k = "sky130_fd_sc_hd__"
    rows = [["tap", "tgmux2", k + "inv_1", k + "mux2_1", "tgmux2", "cfg_latch", k + "dlxtp_1", "tap"],
            [k + "inv_1", k + "mux2_1", "tap", "cfg_latch", "tgmux2", k + "inv_1", "cfg_latch", "tap"]]
    _clean(signoff.drc_array("mixed", rows, tmp_path))


def test_latch_abuts_the_tgmux2_it_drives(kit, tmp_path):
    """cfg_latch's Q/QB drive a tgmux2's S/SB: the two abut in a row, either order, and
    across a shared rail from a mirrored row, as a LUT or switch box tiles them."""
    rows = [["tap", "cfg_latch", "tgmux2", "cfg_latch", "tgmux2", "tap"],
            ["tap", "tgmux2", "cfg_latch", "tgmux2", "cfg_latch", "tap"]]
    _clean(signoff.drc_array("latch_mux", rows, tmp_path))
