"""Every leakage figure is the power delivered by every source and does
not depend on the simulator's gmin. Lowering gmin a thousandfold below char.LEAK_GMIN
moves no state at any corner by more than 1 %; at ngspice's default gmin the same check
fails, because there gmin across the reverse-biased junctions is most of the figure."""
from __future__ import annotations

import pytest

from ugfab import char, corners, liberty, spicebench, tech

CELL = "tgmux2"
TOL = 0.01
DEFAULT_GMIN = 1e-12          # ngspice's


def gmin_moves(a: list, b: list, tol: float = TOL) -> list[str]:
    """States whose leakage at one gmin (a) and another (b) differ by more than tol."""
    assert [w for w, _ in a] == [w for w, _ in b]
    return [f"{w}: {x:.6g} nW against {y:.6g} nW" for (w, x), (_, y) in zip(a, b)
            if abs(x - y) > tol * abs(x)]


def _leak(d, corner: str, rundir, gmin: float) -> list:
    return char.simulate(d, corners.parse(corner), rundir, pins=[], caps=False, power=False,
                         leak_gmin=gmin).leakage


@pytest.fixture(scope="module")
def dut(kit, tmp_path_factory):
    return spicebench.dut(CELL, tmp_path_factory.mktemp("leak_dut"))


@pytest.fixture(scope="module")
def leakage(dut, tmp_path_factory):
    work = tmp_path_factory.mktemp("leak")

    def one(c):
        return (_leak(dut, c, work / c / "used", char.LEAK_GMIN),
                _leak(dut, c, work / c / "lower", char.LEAK_GMIN / 1000))
    return dict(zip(corners.LIBERTY_CORNERS, spicebench.parallel(one, list(corners.LIBERTY_CORNERS), 2)))


@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_leakage_does_not_depend_on_gmin(leakage, corner):
    used, lower = leakage[corner]
    assert len(used) == 8
    assert gmin_moves(used, lower) == []


@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_committed_leakage_is_the_gmin_free_one(leakage, corner):
    used, _ = leakage[corner]
    cell = liberty.cell(liberty.read(tech.liberty_path(CELL, corner)), CELL)
    committed = {g.get("when"): float(g.get("value")) for g in cell.all("leakage_power")}
    assert gmin_moves(used, [(w, committed[w]) for w, _ in used]) == []
    assert float(cell.get("cell_leakage_power")) == pytest.approx(sum(v for _, v in used) / len(used), rel=TOL)


def test_default_gmin_fails_the_check(dut, tmp_path):
    """At ngspice's own gmin the figures are the artefact: lowering it a thousandfold
    moves every state at the cold slow corner by far more than 1 %."""
    corner = "ss_n40C_1v60"
    hi = _leak(dut, corner, tmp_path / "default", DEFAULT_GMIN)
    lo = _leak(dut, corner, tmp_path / "lower", DEFAULT_GMIN / 1000)
    assert len(gmin_moves(hi, lo)) == len(hi)


def test_gmin_gate_just_past_one_percent():
    base = [("A", 1.0), ("!A", 2.5e-8)]
    for f, caught in ((1.012, True), (0.988, True), (1.008, False), (0.992, False)):
        for k in range(len(base)):
            moved = [(w, v * (f if n == k else 1.0)) for n, (w, v) in enumerate(base)]
            assert bool(gmin_moves(base, moved)) == caught, (f, k)
