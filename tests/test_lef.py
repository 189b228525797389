"""Check 4, LEF: Magic's LEF is a row cell of our site with typed pins and abutting rails;
its pins lie on their own drawn shapes; the committed LEF equals the regenerated one."""
import pytest

from ugfab import build, lefcheck, tech, views


@pytest.mark.parametrize("cell", build.all_cells())
def test_lef_is_a_placeable_row_cell(cell, built):
    b = built[cell]
    st = b.geometry.stick
    errs = lefcheck.check(b.lef, b.gds, cell, st.width / 1000, st.kind,
                          {p.name: p.direction for p in st.pins})
    assert errs == []


@pytest.mark.parametrize("cell", build.all_cells())
def test_committed_lef_equals_regenerated(cell, built):
    committed = tech.view_dir(cell) / f"{cell}.lef"
    assert committed.exists(), f"{committed} missing: run `ugfab views {cell}`"
    assert views.text_differences(committed, built[cell].lef) == []


def test_committed_cdl_equals_regenerated():
    from ugfab import netlist
    for cell in build.all_cells():
        assert (tech.view_dir(cell) / f"{cell}.cdl").read_text() == netlist.cdl([cell])


def test_pin_the_router_cannot_reach_is_caught(kit, tmp_path):
    """D0's met1 crossing laid over the S pad (column 11, as a first draft had it): S keeps
    its shape but no met1 landing, and the check says so."""
    from ugfab import build as b
    text = b.stick_path("tgmux2").read_text()
    head, met1 = text.split("plane met1")
    rows = met1.strip("\n").splitlines()
    blocked = []
    for ln in rows:
        grid = ln[6:]
        if ln.startswith("p2"):
            grid = grid[:11] + "x" + "." * (len(grid) - 12)
        elif ln.startswith("n1"):
            grid = grid[:3] + "x" + "-" * 7 + "+" + "." * (len(grid) - 12)
        elif grid.strip(".") in ("|", ""):
            grid = "." * 11 + ("|" if "|" in grid else ".") + "." * (len(grid) - 12)
        blocked.append(ln[:6] + grid)
    stk = tmp_path / "tgmux2.stk"
    stk.write_text(head + "plane met1\n" + "\n".join(blocked) + "\n")
    built = b.build(stk, tmp_path / "out")
    assert built.lvs.ok  # the circuit is still right
    st = built.geometry.stick
    errs = lefcheck.check(built.lef, built.gds, "tgmux2", st.width / 1000, st.kind,
                          {p.name: p.direction for p in st.pins})
    assert any("pin S" in e and "router cannot land" in e for e in errs), errs
