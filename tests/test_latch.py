"""cfg_latch's own function: the latch walk writes and holds both values, the Verilog model
is a latch whose specify block is its Liberty's, and the extracted cell follows the model
at the typical and the slow functional corners."""
from __future__ import annotations

import re

import pytest

from ugfab import char, corners, functional, liberty, spicebench, tech, verilog

CELL = "cfg_latch"
MODEL = tech.view_dir(CELL) / f"{CELL}.v"
REF_LIB = tech.liberty_path(CELL, verilog.REF_CORNER)


def test_walk_writes_holds_and_follows_both_values():
    d = spicebench.logical(CELL)
    vecs = functional.vectors(d)
    ref = functional.reference(d, vecs)
    lt = d.stick.latch
    held = {True: set(), False: set()}     # stored bit -> data levels seen while it was held
    follows = set()
    for v, r in zip(vecs, ref):
        assert r[lt.qn] is (None if r[lt.q] is None else not r[lt.q])
        if v[lt.enable]:
            assert r[lt.q] == v[lt.data]
            follows.add(v[lt.data])
        elif r[lt.q] is not None:
            held[r[lt.q]].add(v[lt.data])
    # each value held while the data input stood at both levels, each value written
    assert held == {True: {True, False}, False: {True, False}}
    assert follows == {True, False}
    # the walk takes every single-input transition of (WE, D)
    steps = {(tuple(a.values()), tuple(b.values())) for a, b in zip(vecs, vecs[1:])}
    assert len(steps) == 8


def test_model_is_the_latch(tmp_path):
    rep = functional.check_model(spicebench.logical(CELL), MODEL, tmp_path)
    assert rep.failures == []


@pytest.mark.parametrize("edit", [
    ("if (WE) IQ =", "IQ ="),                          # transparent always: no hold
    ("if (WE) IQ =", "if (!WE) IQ ="),                 # open while WE is low
    ("assign QB = ~IQ;", "assign QB = IQ;"),           # QB not the inverse
], ids=["no-hold", "inverted-enable", "qb"])
def test_model_check_catches_a_wrong_latch(edit, tmp_path):
    text = MODEL.read_text()
    assert edit[0] in text
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(edit[0], edit[1]))
    rep = functional.check_model(spicebench.logical(CELL), bad, tmp_path)
    assert any("the latch" in f for f in rep.failures), rep.failures


def test_extracted_latch_follows_its_model(kit, tmp_path):
    """Write while WE = 1, hold while WE = 0 with D toggling, Q and QB within 10 % of the
    rails, on Magic's extraction with parasitic C at tt and the slow corners."""
    rep = functional.functional(CELL, list(corners.FUNCTIONAL_CORNERS), tmp_path)
    assert [c.corner for c in rep.corners] == list(corners.FUNCTIONAL_CORNERS)
    assert rep.ok, rep.text()
    assert all(c.vectors == len(functional.LATCH_WALK) for c in rep.corners)


def _specify(text: str) -> dict[str, tuple[float, ...]]:
    body = text[text.index("specify"):text.index("endspecify")]
    out = {}
    for m in re.finditer(r"^\s*(.*?)\s*=\s*\(([-0-9.]+), ([-0-9.]+)\);$", body, re.M):
        out[m[1]] = (float(m[2]), float(m[3]))
    for m in re.finditer(r"^\s*\$setuphold\((.*), ([-0-9.]+), ([-0-9.]+), notifier\);$", body, re.M):
        out[f"$setuphold({m[1]})"] = (float(m[2]), float(m[3]))
    for m in re.finditer(r"^\s*\$width\((.*), ([-0-9.]+), 0, notifier\);$", body, re.M):
        out[f"$width({m[1]})"] = (float(m[2]),)
    return out


def test_specify_block_is_the_liberty():
    """Each path and check of the model against the reference Liberty, read here with the
    Liberty reader: the transparent and enable paths, a $setuphold per data edge against
    WE's fall, and $width of WE's pulse."""
    spec = _specify(MODEL.read_text())
    lib = liberty.read(REF_LIB)
    cl = liberty.cell(lib, CELL)

    def at(g, kind, slew2=None):
        t = liberty.table(next(x for x in g.groups if x.kind == kind))
        i = min(range(len(t.index_1)), key=lambda k: abs(t.index_1[k] - char.REF_SLEW))
        if not t.index_2:
            return t.values[i][0]
        j = min(range(len(t.index_2)), key=lambda k: abs(t.index_2[k] - slew2))
        return t.values[i][j]

    want = {}
    for o in ("Q", "QB"):
        for g in cl.one("pin", o).all("timing"):
            r, f = at(g, "cell_rise", char.REF_LOAD), at(g, "cell_fall", char.REF_LOAD)
            rel = g.get("related_pin")
            if g.get("timing_type") == "rising_edge":
                key = f"(posedge {rel} => ({o} {'+' if o == 'Q' else '-'}: D))"
            else:
                key = f"({rel} {verilog.POLARITY[g.get('timing_sense')]}=> {o})"
            want[key] = (round(r, 3), round(f, 3))
    for p in ("D", "DB"):
        setup, hold = ({g.get("timing_type"): g for g in cl.one("pin", p).all("timing")}[k]
                       for k in ("setup_falling", "hold_falling"))
        for kind, e in verilog.EDGE.items():
            want[f"$setuphold(negedge WE, {e} {p})"] = (round(at(setup, kind, char.REF_SLEW), 3),
                                                        round(at(hold, kind, char.REF_SLEW), 3))
    g = next(x for x in cl.one("pin", "WE").all("timing") if x.get("timing_type") == "min_pulse_width")
    want["$width(posedge WE)"] = (round(at(g, "rise_constraint"), 3),)
    assert spec == want
    kinds = {k.split("(")[0] for k in spec}
    assert {"$setuphold", "$width"} <= kinds
