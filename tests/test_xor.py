"""Kit copy check: no cell of ours equals a sky130_fd_sc_hd cell."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from ugfab import build, kit as _kit, layout, xor
from ugfab import layers as L
from ugfab.layers import DIFF

INV1, INV2 = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"


@pytest.fixture(scope="module")
def ours(kit, tmp_path_factory) -> Path:
    p = tmp_path_factory.mktemp("xor") / "ours.gds"
    layout.write_gds(list(build.gds_cells(build.all_cells()).values()), p)
    return p


@pytest.mark.parametrize("cell", build.all_cells())
def test_no_kit_cell_equals_ours(ours, cell):
    matches = xor.scan(ours, cell)
    print(f"best: {matches[0]}")
    assert len(matches) > 400  # the whole kit library was compared
    assert matches[0].score < xor.THRESHOLD
    assert not xor.is_copy(ours, cell)


def _disguised_inv1(path: Path, grow_diff_um: float = 0.0) -> Path:
    """inv_1, renamed, mirrored and moved; optionally its n-diff pulled down by grow_diff_um
    (the edit the probe in signoff-recipes §7 made: a real transistor resize, which keeps
    the poly endcap and so the alignment box)."""
    src = kdb.Layout()
    src.read(str(_kit.hd_gds()))
    out = kdb.Layout()
    out.dbu = src.dbu
    top = out.create_cell("mine")
    cell = src.cell(INV1)
    t = kdb.Trans(kdb.Trans.M90, 12345, -6789)
    for li in src.layer_indexes():
        info = src.get_info(li)
        r = kdb.Region(cell.begin_shapes_rec(li))
        if grow_diff_um and (info.layer, info.datatype) == DIFF:
            ndiff = kdb.Region(min(r.each(), key=lambda p: p.bbox().bottom))
            r = (r + ndiff.moved(0, -round(grow_diff_um / src.dbu))).merged()
        top.shapes(out.layer(info)).insert(r.transformed(t))
    out.write(str(path))
    return path


def test_disguised_kit_cell_is_a_copy(kit, tmp_path):
    m = xor.scan(_disguised_inv1(tmp_path / "mine.gds"), "mine")
    print(m[0])
    assert m[0].kit_cell == INV1 and m[0].copy and m[0].score > 0.999
    assert [c.kit_cell for c in xor.is_copy(tmp_path / "mine.gds", "mine")] == [INV1]


def test_edited_kit_cell_is_a_copy(kit, tmp_path):
    m = xor.scan(_disguised_inv1(tmp_path / "mine.gds", grow_diff_um=0.1), "mine")
    print(m[0])
    assert m[0].kit_cell == INV1 and m[0].copy
    assert m[0].similarity["diff"] < 1.0  # the edit is seen, and still judged a copy


def test_different_kit_cells_are_not_copies(kit):
    m = xor.compare(_kit.hd_gds(), INV2, _kit.hd_gds(), INV1)
    print(m)
    assert not m.copy


def _block_pair(tmp_path: Path, layer: str, similarity: float) -> tuple[Path, float]:
    """Two cells with one 2 x 1 um rectangle on every compared layer; on `layer` the second
    has a hole inside it, sized so that 1 - XOR/union = similarity there (the alignment
    box, and every other layer, stay as they are). The second cell is drawn moved.
    Returns the GDS and the similarity as built, from the areas."""
    w, h = 2000, 1000                                  # nm
    hole_h = h // 2
    hole_w = round((1 - similarity) * w * h / hole_h)
    ly = kdb.Layout()
    ly.dbu = 0.001
    for name, (dx, dy) in (("a", (0, 0)), ("b", (3210, -987))):
        c = ly.create_cell(name)
        for k, ld in L.XOR_LAYERS.items():
            r = kdb.Region(kdb.Box(0, 0, w, h))
            if name == "b" and k == layer:
                r -= kdb.Region(kdb.Box(w // 4, h // 4, w // 4 + hole_w, h // 4 + hole_h))
            c.shapes(ly.layer(*ld)).insert(r.moved(dx, dy))
    path = tmp_path / "pair.gds"
    ly.write(str(path))
    return path, (w * h - hole_w * hole_h) / (w * h)


@pytest.mark.parametrize("layer", list(L.XOR_LAYERS))
@pytest.mark.parametrize("margin", [0.005, -0.005], ids=["inside", "past"])
def test_similarity_just_either_side_of_the_threshold(layer, margin, tmp_path):
    """On each compared layer alone, THRESHOLD + 0.005 is a copy and THRESHOLD - 0.005 is not."""
    want = xor.THRESHOLD + margin
    gds, built = _block_pair(tmp_path, layer, want)
    assert built == pytest.approx(want, abs=1e-9)
    m = xor.compare(gds, "a", gds, "b")
    assert m.similarity[layer] == pytest.approx(built, abs=1e-6), m
    assert all(v == 1.0 for k, v in m.similarity.items() if k != layer), m
    assert m.copy is (margin > 0), m
