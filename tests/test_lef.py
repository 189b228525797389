"""Check 4, LEF: Magic's LEF is a row cell of our site with typed pins and abutting rails;
its pins lie on their own drawn shapes; the committed LEF equals the regenerated one."""
import pytest

from ugfab import build, lefcheck, views


@pytest.mark.parametrize("cell", build.all_cells())
def test_lef_is_a_placeable_row_cell(cell, built):
    b = built[cell]
    st = b.geometry.stick
    errs = lefcheck.check(b.lef, b.gds, cell, st.width / 1000, st.kind,
                          {p.name: p.direction for p in st.pins})
    assert errs == []


@pytest.mark.parametrize("cell", build.all_cells())
def test_committed_lef_equals_regenerated(cell, built):
    committed = views.view_dir(cell) / f"{cell}.lef"
    assert committed.exists(), f"{committed} missing: run `ugfab views {cell}`"
    assert lefcheck.differences(committed, built[cell].lef) == []


def test_committed_cdl_equals_regenerated():
    from ugfab import netlist
    for cell in build.all_cells():
        assert (views.view_dir(cell) / f"{cell}.cdl").read_text() == netlist.cdl([cell])
