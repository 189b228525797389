"""`ugfab invert` says which temperature is slower per arc, edge and
supply, by measurement, on our cells and the kit's, and agrees with our Liberty."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from ugfab import char, corners, inversion, liberty, spicebench, tech
from ugfab.kit import UgfabError

CELL = "tgmux2"
KIT_INV = "sky130_fd_sc_hd__inv_1"
# our Liberty corners at the supply where both exist
LIB_CORNERS = {-40.0: "ss_n40C_1v60", 125.0: "ss_125C_1v60"}


@pytest.fixture(scope="module")
def at_160(kit, tmp_path_factory):
    work = tmp_path_factory.mktemp("invert")
    return inversion.invert(CELL, (1.60,), "ss", (-40, 125), jobs=2, workdir=work), work


def liberty_misses(rows: list[inversion.Row], libdir: Path) -> list[str]:
    """Each row's cold and hot delay against the largest of our Liberty's groups for that
    arc at the same point, within inversion.AGREE_REL."""
    out = []
    for r in rows:
        pin, o = r.arc.split("->")
        for t, ps in ((r.temp_cold, r.cold_ps), (r.temp_hot, r.hot_ps)):
            lib = liberty.read(tech.liberty_path(CELL, LIB_CORNERS[t], libdir))
            lut = max(liberty.table(g.one(f"cell_{r.edge}")).at(char.REF_SLEW, char.REF_LOAD)
                      for g in liberty.timing_groups(lib, CELL, o, pin)) * 1000
            if abs(ps - lut) > inversion.AGREE_REL * lut:
                out.append(f"{r.arc} {r.edge} {t:g} C: invert {ps:.3f} ps, Liberty {lut:.3f} ps")
    return out


def test_invert_agrees_with_our_liberty(at_160):
    rows, _ = at_160
    assert {r.arc for r in rows} == {"D0->Z", "D1->Z", "S->Z", "SB->Z"}
    assert len(rows) == 4 * 2
    assert liberty_misses(rows, None) == []


def _scaled(rows, k):
    return [inversion.Row(r.cell, r.arc, r.edge, r.process, r.vdd, r.temp_cold, r.temp_hot,
                       r.cold_ps * k, r.hot_ps) for r in rows]


@pytest.mark.parametrize("k, misses", [(1.0099, False), (1.0101, True), (0.9901, False), (0.9899, True)])
def test_liberty_agreement_gate(at_160, k, misses):
    rows, _ = at_160
    assert bool(liberty_misses(_scaled(rows, k), None)) is misses


def test_one_session_per_corner_runs_every_vector(at_160):
    """Each (process, supply, temperature) loads its models once, in one deck whose
    control loop runs every arc."""
    _, work = at_160
    decks = sorted(work.glob("ss_*/char_*.sp"))
    assert [d.parent.name for d in decks] == ["ss_125C_1v60", "ss_n40C_1v60"]
    for d in decks:
        text = d.read_text()
        assert len(re.findall(r"^\.lib ", text, re.M)) == 1
        log = (d.parent / d.name.replace(".sp", ".log")).read_text()
        # every free input in every sensitising state: D0 (2 states of D1), D1, S
        assert len(re.findall(r"^ARC ", log, re.M)) == len(char.experiments(spicebench.logical(CELL)))


@pytest.mark.parametrize("cold, hot, want", [
    (100.0, 100.99, "tie"), (100.0, 101.02, "hot"),          # hot just inside / past 1 %
    (100.99, 100.0, "tie"), (101.02, 100.0, "cold")])
def test_tie_gate(cold, hot, want):
    assert inversion.slower(cold, hot) == want


def test_kit_inverter_by_name_inverts_as_the_article_says(kit, tmp_path):
    rows = inversion.invert(KIT_INV, (1.60,), "ss", (-40, 100), jobs=2, workdir=tmp_path)
    got = {(r.arc, r.edge): r.slower for r in rows}
    assert got == {("A->Y", "rise"): "cold", ("A->Y", "fall"): "hot"}
    # the kit's netlist, not an extraction of ours
    assert (tmp_path / f"{KIT_INV}.spice").read_text().count("sky130_fd_pr__") == 2


@pytest.mark.parametrize("vdd, ok", [(1.19, False), (1.20, True), (2.00, True), (2.01, False)])
def test_supply_range_gate(vdd, ok):
    if ok:
        assert inversion.corner_set("ss", (vdd,), (-40, 125))[0].vdd == pytest.approx(vdd)
    else:
        with pytest.raises(UgfabError, match="outside 1.20..2.00 V"):
            inversion.corner_set("ss", (vdd,), (-40, 125))


@pytest.mark.parametrize("temps, ok", [((-41, 125), False), ((-40, 125), True), ((-40, 126), False),
                                       ((25, 25), False), ((-40, 25, 125), False)])
def test_temperature_gate(temps, ok):
    if ok:
        assert [c.temp for c in inversion.corner_set("ss", (1.6,), temps)] == [-40.0, 125.0]
    else:
        with pytest.raises(UgfabError):
            inversion.corner_set("ss", (1.6,), temps)


def test_corner_names_are_the_kits():
    assert [c.name for c in inversion.corner_set("ff", (1.95,), (100, -40))] == ["ff_n40C_1v95", "ff_100C_1v95"]
    assert corners.make("tt", 25, 1.8) == corners.parse("tt_025C_1v80")


def _cli(*args, cwd):
    return subprocess.run([sys.executable, "-m", "ugfab.cli", *args], capture_output=True, text=True, cwd=cwd)


@pytest.mark.parametrize("args, says", [
    (["nosuchcell"], "cell 'nosuchcell': unknown"),
    (["sky130_fd_sc_hd__nosuch_1"], "cell 'sky130_fd_sc_hd__nosuch_1': unknown"),
    ([KIT_INV, "--vdd", "1.6,2.1"], "supply 2.1 V outside 1.20..2.00 V"),
    ([KIT_INV, "--vdd", "1.6;1.8"], "--vdd '1.6;1.8': not a comma-separated list"),
    ([KIT_INV, "--process", "xs"], "process 'xs': unknown"),
    ([KIT_INV, "--temps", "-40"], "--temps: two different temperatures"),
    (["sky130_fd_sc_hd__dfxtp_1"], "sequential"),
    (["tap"], "no output pin"),
])
def test_bad_requests_are_one_line_errors_and_write_nothing(kit, tmp_path, args, says):
    out = tmp_path / "inv.csv"
    p = _cli("invert", *args, "--csv", str(out), cwd=tmp_path)
    assert p.returncode != 0
    assert p.stderr.strip().count("\n") == 0 and says in p.stderr, p.stderr
    assert not out.exists()


def test_cli_writes_the_records_columns(kit, tmp_path):
    out = tmp_path / "inv.csv"
    p = _cli("invert", KIT_INV, "--vdd", "1.40,1.80", "--temps", "-40,125", "--csv", str(out), cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    head, *lines = out.read_text().splitlines()
    assert head == "cell,arc,edge,process,vdd,temp_cold,temp_hot,delay_cold_ps,delay_hot_ps,slower"
    rows = inversion.read_csv(out)
    assert [(r.arc, r.edge, r.vdd) for r in rows] == [("A->Y", e, v) for e in ("rise", "fall") for v in (1.4, 1.8)]
    assert all(r.process == "ss" and (r.temp_cold, r.temp_hot) == (-40, 125) for r in rows)
    # the printed table says the same
    printed = {tuple(w[:3]): w[3:] for w in map(str.split, p.stdout.splitlines()) if w and w[0] == "A->Y"}
    assert len(printed) == len(rows)
    for r in rows:
        cold, hot, verdict = printed[(r.arc, r.edge, f"{r.vdd:.2f}")][:3]
        assert float(cold) == pytest.approx(r.cold_ps, abs=0.006)
        assert float(hot) == pytest.approx(r.hot_ps, abs=0.006)
        assert verdict == r.slower


def test_a_csv_whose_verdict_contradicts_its_delays_is_refused(tmp_path):
    p = tmp_path / "x.csv"
    p.write_text(",".join(inversion.COLUMNS) + "\ntgmux2,D0->Z,rise,ss,1.60,-40,125,191.0,129.0,hot\n")
    with pytest.raises(UgfabError, match=r"x.csv:2: says hot slower, its delays say cold"):
        inversion.read_csv(p)


@pytest.fixture(scope="module")
def fresh_record(kit, tmp_path_factory):
    return inversion.invert(CELL, jobs=2, workdir=tmp_path_factory.mktemp("invert_rec"))


def test_committed_record_equals_a_fresh_run(fresh_record):
    committed = inversion.read_csv(tech.view_dir(CELL) / inversion.file_name(CELL))
    assert [(r.vdd, r.process, r.temp_cold, r.temp_hot) for r in committed][:3] == [
        (1.40, "ss", -40, 125), (1.60, "ss", -40, 125), (1.80, "ss", -40, 125)]
    assert inversion.differences(committed, fresh_record) == []


@pytest.mark.parametrize("k, differs", [(1.00099, False), (1.00101, True), (0.99901, False), (0.99899, True)])
def test_record_comparison_gate(fresh_record, k, differs):
    assert bool(inversion.differences(_scaled(fresh_record, k), fresh_record)) is differs


def test_record_comparison_catches_a_changed_verdict_and_a_missing_row(fresh_record):
    assert inversion.differences(fresh_record[1:], fresh_record)
    row = lambda hot: inversion.Row(CELL, "D0->Z", "fall", "ss", 1.8, -40, 125, 100.0, hot)  # noqa: E731
    # 0.02 % apart, inside RECORD_REL, but one is past the tie limit and one inside it
    assert row(101.02).slower == "hot" and row(101.0).slower == "tie"
    assert inversion.differences([row(101.02)], [row(101.0)]) == ["D0->Z fall 1.80 V: hot committed, tie fresh"]


def test_readme_says_what_the_record_says():
    """README, "Which temperature is slower": every rise of tgmux2 is slower cold at each
    supply; S -> Z fall is cold-slower at 1.40 V and hot-slower at 1.60 V."""
    text = (tech.ROOT / "README.md").read_text()
    assert "every rise is slower cold at every supply from 1.40 to\n1.80 V" in text
    assert "S -> Z fall turns from cold-slower at 1.40 V to hot-slower at 1.60 V" in text
    rows = inversion.read_csv(tech.view_dir(CELL) / inversion.file_name(CELL))
    assert {r.vdd for r in rows} == {1.40, 1.60, 1.80}
    assert all(r.slower == "cold" for r in rows if r.edge == "rise")
    s_fall = {r.vdd: r.slower for r in rows if (r.arc, r.edge) == ("S->Z", "fall")}
    assert (s_fall[1.40], s_fall[1.60]) == ("cold", "hot")


def test_python_twins_are_the_commands_functions():
    import ugfab
    from ugfab import probing
    assert ugfab.invert is inversion.invert and ugfab.probe is probing.probe


@pytest.mark.parametrize("tol", [char.SETTLE_TOL, inversion.SETTLE_TOL])
@pytest.mark.parametrize("sign", [1, -1])
def test_settle_gate(tol, sign):
    """An output within tol x VDD of its rail passes, just past it fails, on either side."""
    vdd = 1.6
    for rail in (0.0, vdd):
        char._settled("w", "x", vdd, (rail + sign * 0.99 * tol * vdd,), (rail,), tol)
        with pytest.raises(char.NotSettled):
            char._settled("w", "x", vdd, (rail + sign * 1.01 * tol * vdd,), (rail,), tol)


def test_unsettled_corner_is_retried_with_longer_holds_then_refused(monkeypatch, tmp_path):
    plans = []

    def never(d, c, rundir, slews, loads, **kw):
        plans.append(kw["plan"])
        raise char.NotSettled("does not settle")
    monkeypatch.setattr(char, "simulate", never)
    with pytest.raises(char.NotSettled):
        inversion.delays(None, corners.make("ss", -40, 1.4), tmp_path, 0.1, 5.0)
    assert len(plans) == inversion.HOLD_TRIES + 1
    for k, p in enumerate(plans):
        assert p.hold == pytest.approx(char.T_HOLD * inversion.HOLD_GROWTH ** k)
        assert p.steps == char.STEPS * inversion.HOLD_GROWTH ** k          # the same time step per hold
        assert p.settle_tol == inversion.SETTLE_TOL
