"""Issue 2, check 3: ngspice on the Magic extraction with parasitic C, at tt_025C_1v80,
ss_n40C_1v60 and ss_100C_1v60, gives the Verilog model's value for every input
combination and every single-input transition, within 10 % of the rails."""
from __future__ import annotations

import itertools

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
