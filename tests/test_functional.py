"""ngspice on the Magic extraction with parasitic C, at tt_025C_1v80,
ss_n40C_1v60 and ss_100C_1v60, gives the Verilog model's value for every input
combination and every single-input transition, within 10 % of the rails."""
from __future__ import annotations

import itertools
import re

import pytest

from ugfab import corners, functional, spicebench, tech

CELL = "tgmux2"
MODEL = tech.view_dir(CELL) / f"{CELL}.v"


def test_vectors_take_every_single_input_transition_once():
    free = ["A", "B", "C"]
    vs = functional.euler_vectors(free)
    steps = list(zip(vs, vs[1:]))
    assert len(steps) == len(free) * 2 ** len(free)
    for a, b in steps:
        assert sum(a[p] != b[p] for p in free) == 1
    assert len({(tuple(a.values()), tuple(b.values())) for a, b in steps}) == len(steps)
    assert {tuple(v.values()) for v in vs} == set(itertools.product((False, True), repeat=3))


def test_model_agrees_with_the_function(tmp_path):
    d = spicebench.logical(CELL)
    rep = functional.check_model(d, MODEL, tmp_path)
    assert rep.failures == []
    # the free inputs of tgmux2 are D0, D1 and the select pair
    assert d.independent_inputs() == ["D0", "D1", "S"]


def test_model_check_catches_a_wrong_model(tmp_path):
    bad = tmp_path / "bad.v"
    text = MODEL.read_text()
    assert "(S & D1) | (~S & D0)" in text
    bad.write_text(text.replace("(S & D1) | (~S & D0)", "(S & D0) | (~S & D1)"))
    rep = functional.check_model(spicebench.logical(CELL), bad, tmp_path)
    assert rep.failures and "Liberty function" in rep.failures[0]


def test_extracted_cell_follows_its_model(kit, tmp_path):
    rep = functional.functional(CELL, list(corners.FUNCTIONAL_CORNERS), tmp_path)
    assert [c.corner for c in rep.corners] == list(corners.FUNCTIONAL_CORNERS)
    assert rep.ok, rep.text()
    assert all(c.vectors == 25 for c in rep.corners)


def test_rail_judgement_just_either_side_of_rail_tol():
    """An expected 1 at 1 - RAIL_TOL - 0.01 of VDD fails and at 1 - RAIL_TOL + 0.01 passes;
    an expected 0 at RAIL_TOL + 0.01 fails and at RAIL_TOL - 0.01 passes; at every
    functional corner's supply."""
    tol = functional.RAIL_TOL
    for name in corners.FUNCTIONAL_CORNERS:
        vdd = corners.parse(name).vdd
        assert functional.off_rail((1 - tol - 0.01) * vdd, True, vdd)
        assert not functional.off_rail((1 - tol + 0.01) * vdd, True, vdd)
        assert functional.off_rail((tol + 0.01) * vdd, False, vdd)
        assert not functional.off_rail((tol - 0.01) * vdd, False, vdd)
        # the rails themselves pass, and each rail fails the other's expectation
        assert not functional.off_rail(vdd, True, vdd) and not functional.off_rail(0.0, False, vdd)
        assert functional.off_rail(0.0, True, vdd) and functional.off_rail(vdd, False, vdd)


def _ideal_cell(path, high: float, low: float):
    """A stand-in for the extracted tgmux2: Z is a behavioural source at high x VPWR where
    the stick's function is 1 and low x VPWR where it is 0 (inputs read at VPWR/2)."""
    d = spicebench.logical(CELL)
    (out,) = d.outputs
    fn = d.stick.functions[out]
    assert set(re.sub(r"\w+", "", fn)) <= set("()!&| "), fn
    logic = re.sub(r"\w+", lambda m: f"(v({m[0]}) > v(VPWR)/2)", fn)
    logic = logic.replace("&", "&&").replace("|", "||")
    ports = d.stick.pin_names() + d.stick.supply_pins
    path.write_text(f"* {CELL} as an ideal source, for the functional check's margins\n"
                    f".subckt {CELL} {' '.join(ports)}\n"
                    f"B{out} {out} VGND V = v(VPWR) * ({logic} ? {high!r} : {low!r})\n"
                    f".ends\n")
    return path


@pytest.mark.parametrize("high_off, low_off", [(-0.01, -0.01), (0.01, -0.01), (-0.01, 0.01)],
                         ids=["both-inside", "one-past", "zero-past"])
def test_functional_judges_the_margins_of_the_simulated_output(kit, tmp_path, high_off, low_off):
    """Through the whole check at one corner: an output 0.01 x VDD inside RAIL_TOL of its
    rail passes; 0.01 x VDD past it fails at every vector that expects that value."""
    tol = functional.RAIL_TOL
    corner = corners.FUNCTIONAL_CORNERS[0]
    vdd = corners.parse(corner).vdd
    pex = _ideal_cell(tmp_path / f"{CELL}.spice", 1 - tol - high_off, tol + low_off)
    rep = functional.functional(CELL, [corner], tmp_path / "sim", pex=pex)
    (c,) = rep.corners
    assert rep.failures == [] and c.vectors == len(rep.expected)
    assert c.worst_high == pytest.approx((1 - tol - high_off) * vdd, abs=1e-6)
    assert c.worst_low == pytest.approx((tol + low_off) * vdd, abs=1e-6)
    ones = sum(e["Z"] for e in rep.expected)
    past = (ones if high_off > 0 else 0) + (len(rep.expected) - ones if low_off > 0 else 0)
    assert len(c.failures) == past, rep.text()
    assert rep.ok is (past == 0)
    assert all(f"model {int(high_off > 0)}" in f for f in c.failures)
