"""cfg_latch's Liberty (docs/liberty.md, Latches), characterised once per module at two
corners by ugfab.latchchar:

(1) the file holds the latch group, the functions, the pins and every group kind the kit
    writes for its dlxtp_1, with DB's groups those of D (senses and constraint edges
    swapped), and OpenSTA reads it without a warning;
(2) setup and the pulse width are positive, the sampling window (setup + hold) is open,
    and every search's final bracket is within its stated resolution;
(3) at the corner where the grid is tightest, every grid cell's centre interpolates
    within char.CHECK_REL / CHECK_ABS of a simulation there, and that gate reports a table
    entry moved just past the limit and not one moved just inside it; likewise the setup
    and hold tables at the centres of the diagonal's grid cells and two more, and the
    pulse-width table at every cell's centre, against searches there
    (latchchar.constraint_within);
(4) the written criterion is the one applied: a D edge at the written setup (hold) passes
    it, one 10 % of the setup later (one bracket earlier than the hold) fails it; a WE
    pulse at the written width writes both values, and the failing end of each pulse
    search fails the criterion although it still flips the cell (the delay bound
    decides, not the flip);
(5) the leakage of a stored state equals an operating point with .nodeset on Q and QB;
(6) D's and DB's capacitance is the hold state's (WE low): the small-signal capacitance
    of D, with DB in opposite phase and either value stored, averaged over D's bias.
"""
from __future__ import annotations

import json
import math
import re
import subprocess

import pytest

from ugfab import char, corners as _corners, kit as _kit, latchchar, liberty, spicebench

CELL = "cfg_latch"
CORNERS = ("tt_025C_1v80", "ss_n40C_1v60")
# the corner where the grid's interpolation is tightest (0.81 of the rule at its worst
# centre); the constraint tables' centres are checked there too
DENSE_CORNER = "ss_n40C_1v60"
# a planted table entry is moved to put the interpolation this far past / inside the rule
PLANT = (1.02, 0.98)
# setup entries whose criterion is re-run: (enable slew index, D slew index, D rising)
TRIALS = ((0, 0, True), (3, 6, False), (8, 2, True))
# grid cells of the setup/hold tables whose centres are searched: the diagonal, where the
# hold's ridge runs at most corners, and the two cells off it where hold interpolates worst
# at DENSE_CORNER (WE 0.02-0.04 ns x D 0.17-0.27 ns, WE 0.65-1 ns x D 1-1.5 ns): 12 of the
# 100 centres, as every centre would add 200 searches to a corner's own 242
CONSTRAINT_CELLS = tuple((k, k) for k in range(len(latchchar.CONSTRAINT_SLEWS) - 1)) + ((1, 5), (8, 9))
# the planted constraint entry: hold of D rising at the centre of grid cell (4, 4)
CONSTRAINT_PLANT = (4, 4)
# the written setup moved later by this fraction of itself must fail
SETUP_LATER = 0.10
# the bench's own spread on a setup: 10 ps instead of 40 ps time steps move one by up to
# 1.1 % (latchchar.SEARCH_STEP); a slower D edge may need that much less
SETUP_SPREAD = 0.011
# leakage by write-and-hold against .nodeset operating points
LEAK_AGREE = 1e-3
# D's capacitance: the ramp's charge against the small-signal C averaged over D's bias
# (trapezoid over AC_STEPS intervals, at AC_FREQ, quasi-static for fF behind kilo-ohms);
# they agree to 0.1 % at tt_025C_1v80
AC_FREQ = 1e6
AC_STEPS = 8
CAP_AGREE = 0.01


@pytest.fixture(scope="module")
def latch(kit, tmp_path_factory):
    """(dut, {corner: Liberty path}, {corner: search record}) of one characterisation."""
    work = tmp_path_factory.mktemp("latch")
    d = spicebench.dut(CELL, work)
    paths = latchchar.characterise(CELL, list(CORNERS), work / "lib", jobs=2, workdir=work, pex=d.pex)
    libs = {p.name.split("__")[1].removesuffix(".lib"): p for p in paths}
    records = {c: json.loads((work / c / "latch.json").read_text()) for c in CORNERS}
    return d, libs, records, work


def _pin(lib, name):
    return liberty.cell(lib, CELL).one("pin", name)


def _timing(pin, related, kind):
    hits = [t for t in pin.all("timing") if t.get("related_pin") == related and t.get("timing_type") == kind]
    assert len(hits) == 1, (pin.args, related, kind, len(hits))
    return hits[0]


def _constraint(lib, pin, kind, edge):
    return liberty.table(_timing(_pin(lib, pin), "WE", kind).one(f"{edge}_constraint"))


# ----------------------------------------------------------------------------- (1)

@pytest.mark.parametrize("corner", CORNERS)
def test_latch_groups_and_kinds(latch, corner):
    d, libs, _records, _ = latch
    lib = liberty.read(libs[corner])
    assert lib.args == [char.library_name(corner, CELL)]
    c = liberty.cell(lib, CELL)
    la = c.one("latch")
    assert la.args == list(latchchar.LATCH_VARS) and la.get("enable") == "WE" and la.get("data_in") == "D"
    assert [p.args[0] for p in c.all("pin")] == ["D", "DB", "WE", "Q", "QB"]
    assert _pin(lib, "Q").get("function") == "IQ" and _pin(lib, "QB").get("function") == "IQN"
    assert _pin(lib, "WE").get("clock") == "true"
    for p in ("D", "DB", "WE"):
        pin = _pin(lib, p)
        assert pin.get("direction") == "input"
        assert float(pin.get("max_transition")) == char.MAX_TRANSITION
        assert 0.0002 < float(pin.get("capacitance")) < 0.005, p
    # with WE low, D sees a pass nfet's junction and overlap: less than WE's two gates
    for p in ("D", "DB"):
        assert float(_pin(lib, p).get("capacitance")) < float(_pin(lib, "WE").get("capacitance")), p
    # output arcs: kinds, senses, grid, and DB's tables those of D (one event)
    want = {"Q": [("D", "positive_unate", "combinational"), ("DB", "negative_unate", "combinational"),
                  ("WE", "non_unate", "rising_edge")],
            "QB": [("D", "negative_unate", "combinational"), ("DB", "positive_unate", "combinational"),
                   ("WE", "non_unate", "rising_edge")]}
    for out, arcs in want.items():
        got = [(t.get("related_pin"), t.get("timing_sense"), t.get("timing_type")) for t in _pin(lib, out).all("timing")]
        assert got == arcs
        tabs = {rel: liberty.arc_tables(lib, CELL, out, rel) for rel, _, _ in arcs}
        for rel in tabs:
            assert set(tabs[rel]) == set(liberty.TABLES)
            for t in tabs[rel].values():
                assert t.index_1 == list(latchchar.LATCH_SLEWS) and t.index_2 == list(latchchar.LATCH_LOADS)
                assert all(v > 0 for row in t.values for v in row)
        assert tabs["DB"]["cell_rise"].values == tabs["D"]["cell_rise"].values
        mc = float(_pin(lib, out).get("max_capacitance"))
        assert latchchar.LATCH_LOADS[0] < mc < latchchar.LATCH_LOADS[-1], (out, mc)
    # the event's energy is on Q alone, per related pin
    assert [g.get("related_pin") for g in _pin(lib, "Q").all("internal_power")] == ["D", "DB", "WE"]
    assert not _pin(lib, "QB").all("internal_power")
    for rel in ("D", "WE"):
        assert set(liberty.power_tables(lib, CELL, "Q", rel)) == set(liberty.POWER_TABLES)
    assert [g.get("when") for g in _pin(lib, "D").all("internal_power")] == ["!WE&!Q", "!WE&Q"]
    assert [g.get("when") for g in _pin(lib, "WE").all("internal_power")] == ["!D&!Q", "D&Q"]
    assert not _pin(lib, "DB").all("internal_power")
    # constraints: setup and hold on D and DB against WE's fall, DB's edges swapped; the
    # templates are named by their sizes, as the kit names its own
    n, nm = len(latchchar.CONSTRAINT_SLEWS), len(latchchar.MPW_SLEWS)
    assert latchchar.vio_template() == f"vio_{n}_{n}_1"
    assert latchchar.mpw_template() == f"constraint_{nm}_0_1"
    for p in ("D", "DB"):
        for kind in ("setup_falling", "hold_falling"):
            t = _timing(_pin(lib, p), "WE", kind)
            assert float(t.get("violation_delay_degrade_pct")) == latchchar.DEGRADE * 100
            for edge in ("rise", "fall"):
                assert t.one(f"{edge}_constraint").args == [latchchar.vio_template()]
                tab = liberty.table(t.one(f"{edge}_constraint"))
                assert tab.index_1 == tab.index_2 == list(latchchar.CONSTRAINT_SLEWS)
                assert len(tab.values) == n and all(len(r) == n for r in tab.values)
    for kind in ("setup_falling", "hold_falling"):
        assert (_constraint(lib, "DB", kind, "rise").values == _constraint(lib, "D", kind, "fall").values)
        assert (_constraint(lib, "DB", kind, "fall").values == _constraint(lib, "D", kind, "rise").values)
    mpw = _timing(_pin(lib, "WE"), "WE", "min_pulse_width")
    assert mpw.get("related_output_pin") == "Q"
    assert float(mpw.get("violation_delay_degrade_pct")) == latchchar.DEGRADE * 100
    assert mpw.one("rise_constraint").args == [latchchar.mpw_template()]
    assert liberty.table(mpw.one("rise_constraint")).index_1 == list(latchchar.MPW_SLEWS)
    # leakage: every consistent state of D, WE and Q, the mean as the cell's
    leaks = {g.get("when"): float(g.get("value")) for g in c.all("leakage_power")}
    assert set(leaks) == {latchchar.when(s) for s in latchchar.leakage_states(d)}
    assert len(leaks) == 6 and "D&WE&!Q" not in leaks and "!D&WE&Q" not in leaks
    assert float(c.get("cell_leakage_power")) == pytest.approx(sum(leaks.values()) / len(leaks), rel=1e-6)
    assert all(v >= char.LEAK_FLOOR for v in leaks.values())


def test_opensta_reads_it_without_warning(latch, tmp_path):
    _d, libs, _records, _ = latch
    (tmp_path / "top.v").write_text(
        "module top (d, db, we, q, qb);\n  input d, db, we;\n  output q, qb;\n"
        "  cfg_latch u1 (.D(d), .DB(db), .WE(we), .Q(q), .QB(qb));\nendmodule\n")
    for lib in libs.values():
        (tmp_path / "run.tcl").write_text(
            f"read_liberty {lib}\nread_verilog top.v\nlink_design top\n"
            "create_clock -name we -period 10 [get_ports we]\n"
            "set_input_delay 1 -clock we [get_ports {d db}]\n"
            "set_output_delay 0 -clock we [get_ports {q qb}]\n"
            "set_input_transition 0.1 [all_inputs]\nset_load 0.005 [get_ports {q qb}]\n"
            "report_checks -path_delay min_max\nreport_check_types -min_pulse_width -verbose\n"
            "report_dcalc -from u1/WE -to u1/Q\n")
        proc = subprocess.run([_kit.tool("sta"), "-no_init", "-exit", "run.tcl"], cwd=tmp_path,
                              capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        assert proc.returncode == 0, log
        assert not [ln for ln in log.splitlines() if "Warning" in ln], log
        # OpenSTA took the cell for a latch: D is checked against WE, WE's pulse width too
        assert "positive level-sensitive latch clocked by we" in log, log
        assert "required pulse width (high)" in log, log


# ----------------------------------------------------------------------------- (2)

@pytest.mark.parametrize("corner", CORNERS)
def test_constraints_are_physical_and_resolved(latch, corner):
    _d, libs, records, _ = latch
    lib, rec = liberty.read(libs[corner]), records[corner]
    slews = latchchar.CONSTRAINT_SLEWS
    n = len(slews)
    assert rec["steps"] == latchchar.BISECT_STEPS
    for edge in ("rise", "fall"):
        setup = _constraint(lib, "D", "setup_falling", edge).values
        hold = _constraint(lib, "D", "hold_falling", edge).values
        for i in range(n):
            for j in range(n):
                assert setup[i][j] > 0, (edge, i, j)
                # the sampling window has a width: D must hold still around WE's fall
                assert setup[i][j] + hold[i][j] > 0, (edge, i, j)
                for kind, table in (("setup", setup), ("hold", hold)):
                    s = rec[kind][edge][i][j]
                    assert 0 < s["width"] <= latchchar.resolution(slews[i], slews[j]), (kind, edge, i, j, s)
                    assert table[i][j] == pytest.approx(s["value"], rel=1e-9, abs=1e-9)
    mpw = liberty.table(_timing(_pin(lib, "WE"), "WE", "min_pulse_width").one("rise_constraint"))
    assert len(mpw.values) == len(latchchar.MPW_SLEWS)
    for i, v in enumerate(r[0] for r in mpw.values):
        assert v > 0
        assert 0 < rec["mpw"][i]["width"] <= latchchar.resolution(latchchar.MPW_SLEWS[i])
        assert v == pytest.approx(rec["mpw"][i]["value"], rel=1e-9)
        # the worse of the two writes, each judged on both outputs' reference delays
        assert v == pytest.approx(max(rec["mpw_write"][w][i]["value"] for w in ("0", "1")), rel=1e-9)
        for w in ("0", "1"):
            ref = rec["mpw_d0"][w][i]
            assert set(ref) == {"Q", "QB"} and all(x > 0 for x in ref.values()), (w, i, ref)
    # a slower D edge needs more setup: the storage node follows it later after its 50 %;
    # between D slews 0.01 and 0.02 ns the rise is within the bench's spread
    for edge in ("rise", "fall"):
        setup = _constraint(lib, "D", "setup_falling", edge).values
        for i in range(n):
            for j in range(1, n):
                assert setup[i][j] >= max(setup[i][:j]) * (1 - SETUP_SPREAD), (edge, i, j, setup[i])


# ----------------------------------------------------------------------------- (3)

@pytest.fixture(scope="module")
def centres(latch):
    d, _libs, _records, work = latch
    slews, loads = char.cell_centres(latchchar.LATCH_SLEWS, latchchar.LATCH_LOADS)
    return latchchar.resimulate(CELL, DENSE_CORNER, work, slews, loads, pex=d.pex)


def test_every_grid_cell_centre_interpolates(latch, centres):
    d, libs, _records, _ = latch
    assert len(centres.slews) == len(latchchar.LATCH_SLEWS) - 1
    assert len(centres.loads) == len(latchchar.LATCH_LOADS) - 1
    assert latchchar.interpolation_misses(libs[DENSE_CORNER], d, centres) == []


def _one_point(r: latchchar.LatchResult, arc: latchchar.Arc, i: int, j: int) -> latchchar.LatchResult:
    """r reduced to one arc at one point."""
    g = latchchar.Arc(arc.pin, arc.out, arc.sense, arc.kind,
                      {n: [[arc.tables[n][i][j]]] for n in liberty.TABLES})
    return latchchar.LatchResult(r.cell, r.corner, (r.slews[i],), (r.loads[j],), [g], {}, [], [], {})


def _plant(text: str, out: str, related: str, name: str, i: int, j: int, value: float) -> str:
    """The Liberty text with entry [i][j] of `name` in the timing group related -> out set."""
    grp = text.index("timing () {", text.index(f'pin ("{out}")'))
    while f'related_pin : "{related}";' not in text[grp:text.find("timing () {", grp + 1)]:
        grp = text.index("timing () {", grp + 1)
    return _plant_at(text, grp, name, i, j, value)


def _plant_at(text: str, grp: int, name: str, i: int, j: int, value: float) -> str:
    """The Liberty text with entry [i][j] of the first table `name` after position grp set."""
    tab = text.index(f"{name} (", grp)
    start = text.index("values(", tab)
    end = text.index(");", start)
    rows = [liberty.numbers(r) for r in re.findall(r'"([^"]*)"', text[start:end])]
    rows[i][j] = value
    body = "values(" + ", \\\n".join('"' + ", ".join(liberty.fmt(x) for x in r) + '"' for r in rows)
    return text[:start] + body + text[end:]


def test_interpolation_gate_fails_just_past_the_rule(latch, centres, tmp_path):
    d, libs, _records, _ = latch
    lib = libs[DENSE_CORNER]
    text = lib.read_text()
    arc = centres.arc("D", "Q")
    name, i, j = "cell_rise", 2, 1          # the centre of grid cell (2, 1)
    sim = arc.tables[name][i][j]
    tab = liberty.arc_tables(liberty.read(lib), CELL, "Q", "D")[name]
    lut = tab.at(centres.slews[i], centres.loads[j])
    tol = max(char.CHECK_REL * abs(sim), char.CHECK_ABS)
    point = _one_point(centres, arc, i, j)
    for k, factor in enumerate(PLANT):
        # at a cell's centre each of its four entries weighs a quarter
        entry = tab.values[i][j] + 4 * (sim + factor * tol - lut)
        p = tmp_path / f"planted{k}.lib"
        p.write_text(_plant(text, "Q", "D", name, i, j, entry))
        got = latchchar.interpolation_misses(p, d, point)
        if factor > 1:
            assert len(got) == 1 and f"D->Q {name}" in got[0], got
        else:
            assert got == [], got


@pytest.fixture(scope="module")
def constraint_centres(latch):
    """Setup and hold at the centres of CONSTRAINT_CELLS, the pulse width at the centre of
    every cell of its own table, at DENSE_CORNER: two sessions at once."""
    d, _libs, _records, work = latch
    slews, _ = char.cell_centres(latchchar.CONSTRAINT_SLEWS, ())
    mpw, _ = char.cell_centres(latchchar.MPW_SLEWS, ())
    return latchchar.resimulate_constraints(CELL, DENSE_CORNER, work, slews, mpw, pex=d.pex, jobs=2,
                                            cells=CONSTRAINT_CELLS)


def test_constraint_cell_centres_interpolate(latch, constraint_centres):
    d, libs, _records, _ = latch
    r = constraint_centres
    assert len(r.constraint_slews) == len(r.data_slews) == len(latchchar.CONSTRAINT_SLEWS) - 1
    assert len(r.mpw) == len(latchchar.MPW_SLEWS) - 1
    for tab in (r.setup, r.hold):
        assert set(tab) == {"rise", "fall"}
        for rows in tab.values():
            searched = {(i, j) for i, row in enumerate(rows) for j, s in enumerate(row) if s is not None}
            assert searched == set(CONSTRAINT_CELLS)
    assert latchchar.constraint_misses(libs[DENSE_CORNER], d, r) == []


def test_constraint_gate_fails_just_past_the_rule(latch, constraint_centres, tmp_path):
    d, libs, _records, _ = latch
    lib = libs[DENSE_CORNER]
    text = lib.read_text()
    r = constraint_centres
    i, j = CONSTRAINT_PLANT
    sw, sd = r.constraint_slews[i], r.data_slews[j]
    sim = r.hold["rise"][i][j]
    tab = _constraint(liberty.read(lib), "D", "hold_falling", "rise")
    lut = tab.at(sw, sd)
    tol = max(latchchar.CONSTRAINT_REL * abs(sim.value), sim.width)
    # r reduced to that one search
    point = latchchar.LatchResult(r.cell, r.corner, (), (), [], {}, [], [], {}, (sw,), (sd,), (),
                                  hold={"rise": [[sim]]})
    grp = text.index("timing_type : hold_falling;", text.index('pin ("D")'))
    for k, factor in enumerate(PLANT):
        for sign in (1, -1):
            # at a cell's centre each of its four entries weighs a quarter
            entry = tab.values[i][j] + 4 * (sim.value + sign * factor * tol - lut)
            p = tmp_path / f"planted{k}{sign}.lib"
            p.write_text(_plant_at(text, grp, "rise_constraint", i, j, entry))
            got = latchchar.constraint_misses(p, d, point)
            if factor > 1:
                assert len(got) == 1 and "hold_falling rise" in got[0], (sign, got)
            else:
                assert got == [], (sign, got)


# ----------------------------------------------------------------------------- (4)

def test_the_written_criterion_is_the_applied_one(latch, tmp_path):
    d, libs, records, _ = latch
    lib, rec = liberty.read(libs[DENSE_CORNER]), records[DENSE_CORNER]
    slews = latchchar.CONSTRAINT_SLEWS
    points = []
    for i, j, up in TRIALS:
        edge = "rise" if up else "fall"
        s = _constraint(lib, "D", "setup_falling", edge).values[i][j]
        h = _constraint(lib, "D", "hold_falling", edge).values[i][j]
        hw = rec["hold"][edge][i][j]["width"]
        # the step is wider than the search's bracket, so the verdict is not the search's noise
        assert SETUP_LATER * s > rec["setup"][edge][i][j]["width"]
        sw, sd = slews[i], slews[j]
        points += [(sw, sd, up, -s), (sw, sd, up, -s * (1 - SETUP_LATER)), (sw, sd, up, h), (sw, sd, up, h - hw)]
    got = latchchar.trials(d, DENSE_CORNER, tmp_path, points)
    for k in range(len(TRIALS)):
        (sp_at, _), (sp_later, _), (_, hp_at), (_, hp_earlier) = got[4 * k:4 * k + 4]
        assert sp_at and not sp_later, (TRIALS[k], got[4 * k:4 * k + 4])
        assert hp_at and not hp_earlier, (TRIALS[k], got[4 * k:4 * k + 4])


def test_the_written_pulse_width_criterion_is_the_applied_one(latch, tmp_path):
    d, libs, records, _ = latch
    lib, rec = liberty.read(libs[DENSE_CORNER]), records[DENSE_CORNER]
    written = [r[0] for r in liberty.table(_timing(_pin(lib, "WE"), "WE", "min_pulse_width")
                                           .one("rise_constraint")).values]
    points = []
    for i, sw in enumerate(latchchar.MPW_SLEWS):
        for w in ("1", "0"):
            s = rec["mpw_write"][w][i]
            points += [(sw, w == "1", written[i]), (sw, w == "1", s["value"] - s["width"])]
    got = latchchar.pulse_trials(d, DENSE_CORNER, tmp_path, points)
    for k in range(0, len(points), 2):
        (at_ok, _), (narrow_ok, narrow_flips) = got[k], got[k + 1]
        # the written width writes both values
        assert at_ok, (points[k], got[k])
        # each search's failing end still flips the cell, too late
        assert not narrow_ok and narrow_flips, (points[k + 1], got[k + 1])


# ----------------------------------------------------------------------------- (5)

def test_leakage_of_a_stored_state_is_an_operating_point(latch, tmp_path):
    d, libs, _records, _ = latch
    c = liberty.cell(liberty.read(libs[DENSE_CORNER]), CELL)
    written = {g.get("when"): float(g.get("value")) for g in c.all("leakage_power")}
    runs = spicebench.parallel(lambda q: latchchar.nodeset_leakage(d, DENSE_CORNER, tmp_path / str(q), q),
                               [False, True], 2)
    for wh, nw in runs[0] + runs[1]:
        assert abs(written[wh] - nw) <= LEAK_AGREE * nw, (wh, written[wh], nw)

# ----------------------------------------------------------------------------- (6)

def _ac_capacitance(d, corner: str, rundir, q: bool) -> tuple[float, float]:
    """(mean small-signal C of D over its bias 0..VDD (pF), Q at the first bias (V)): WE
    low, DB in opposite phase, outputs open, the stored value forced by .nodeset."""
    c = _corners.parse(corner)
    vdd = c.vdd
    la = d.stick.latch
    comp = d.complement_of(la.data)
    D, DB, WE, Q, QB = (spicebench.node(p) for p in (la.data, comp, la.enable, la.q, la.qn))
    L = spicebench.header(d, c, f"small-signal capacitance of {la.data} with {la.enable} low")
    L += [f"V{D} {D} 0 DC 0 AC 1", f"V{DB} {DB} 0 DC {vdd:g} AC 1 180", f"V{WE} {WE} 0 0",
          spicebench.instance(d), f"C{Q} {Q} 0 {char.C_OPEN:g}", f"C{QB} {QB} 0 {char.C_OPEN:g}",
          f".nodeset v({Q})={vdd if q else 0:g} v({QB})={0 if q else vdd:g}", ".control",
          "op", f'echo "STATE $&v({Q})"', "destroy all"]
    for k in range(AC_STEPS + 1):
        v = vdd * k / AC_STEPS
        L += [f"alter v{D} dc = {v:g}", f"alter v{DB} dc = {vdd - v:g}", f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
              f"let cd = -imag(i(v{D}))/{2 * math.pi * AC_FREQ:g}", f'echo "AC {k} $&cd"', "destroy all"]
    L += ["quit", ".endc", ".end", ""]
    out = spicebench.run("\n".join(L), rundir, "ac")
    cv = [r[1] for r in spicebench.records(out, "AC", 2, str(rundir))]
    assert len(cv) == AC_STEPS + 1
    vq = spicebench.records(out, "STATE", 1, str(rundir))[0][0]
    return (sum(cv) - (cv[0] + cv[-1]) / 2) / AC_STEPS * 1e12, vq


def test_data_capacitance_is_the_hold_state(latch, tmp_path):
    d, libs, _records, _ = latch
    corner = CORNERS[0]
    vdd = _corners.parse(corner).vdd
    ac = {}
    for q in (False, True):
        ac[q], vq = _ac_capacitance(d, corner, tmp_path / str(q), q)
        assert abs(vq - (vdd if q else 0.0)) < latchchar.RAIL_TOL * vdd, (q, vq)
    want = max(ac.values())
    lib = liberty.read(libs[corner])
    for p in ("D", "DB"):
        got = float(_pin(lib, p).get("capacitance"))
        assert abs(got - want) <= CAP_AGREE * want, (p, got, ac)
