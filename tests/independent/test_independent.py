"""An independent bench for tgmux2's Liberty.

One session fixture runs every simulation once (every corner whose Liberty is committed,
at most 2 ngspice processes at once); then
(a) the committed Liberty of every corner passes every check of bench.check_corner;
(b) damaged copies, each made here from the committed text, each fail on the entry that
    was damaged;
(c) the check that a shared group holds its largest state fires where states differ:
    on tgmux2's own D0 -> Z internal power (its states differ by ~3 %), and on timing
    given a 25 % slower state in Python (tgmux2's states differ there by 0.1 % at most,
    below what reading a table between its points resolves);
plus the reader, the interpolation and the condition parsers on small inputs of our own,
and the rule that nothing of the characteriser is imported.
"""
from __future__ import annotations

import dataclasses
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from . import bench as B
from . import libread as L

CELL = "tgmux2"
CORNERS = B.lib_corners(CELL)
# every writer of what the independent benches check: the characteriser and what it
# writes, the device probe, `ugfab invert` and the kit-inv1 report
FORBIDDEN = ("ugfab.char", "ugfab.spicebench", "ugfab.functional", "ugfab.views",
             "ugfab.verilog", "ugfab.datasheet", "ugfab.liberty", "ugfab.probing",
             "ugfab.inversion", "ugfab.kitinv1", "ugfab.slowfast")


@dataclass
class Run:
    dut: B.Dut
    sims: dict
    texts: dict
    checks: dict
    wall: float
    report: Path


@pytest.fixture(scope="session")
def run(kit, tmp_path_factory) -> Run:
    work = tmp_path_factory.mktemp("independent")
    dut = B.make_dut(work, CELL)
    t0 = time.monotonic()
    sims = B.simulate(dut, CORNERS, work / "sims", jobs=2)
    wall = time.monotonic() - t0
    texts = {c: B.lib_path(CELL, c).read_text() for c in CORNERS}
    checks = {c: B.check_corner(texts[c], sims[c], dut) for c in CORNERS}
    decks = sum(s.decks for s in sims.values())
    rep = work / "report.txt"
    rep.write_text(f"independent bench, {CELL}, corners {', '.join(CORNERS)}: {decks} ngspice "
                   f"decks in {wall:.1f} s wall on 2 processes\n"
                   + B.report([c for cs in checks.values() for c in cs]) + "\n")
    print("\n" + rep.read_text())
    return Run(dut, sims, texts, checks, wall, rep)


def _id(c: B.Check) -> tuple:
    return (c.corner, c.kind, c.pin, c.related, c.when, c.entry, c.point, c.lib)


def new_misses(r: Run, corner: str, text: str) -> list[B.Check]:
    """Misses of a damaged copy that the committed file does not have (same entry, same value)."""
    old = {_id(c) for c in B.misses(r.checks[corner])}
    return [c for c in B.misses(B.check_corner(text, r.sims[corner], r.dut)) if _id(c) not in old]


# ============================================================================ (a) committed

KIT_CORNERS = ("tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ss_n40C_1v60", "ss_125C_1v60",
               "ff_n40C_1v95", "ff_100C_1v95")


def test_corners_found():
    assert set(KIT_CORNERS) <= set(CORNERS), f"Liberty views found for {CORNERS}"
    for c in CORNERS:
        B.corner(c)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_passes(run, corner):
    checks = run.checks[corner]
    kinds = {c.kind for c in checks}
    # every entry type was compared, not skipped
    for k in ("function", "timing", "timing_sense", "sdf_cond", "largest_state", "capacitance",
              "leakage_power", "cell_leakage_power", "internal_power", "input_internal_power",
              "max_transition", "max_capacitance", "driver"):
        assert k in kinds, f"{corner}: no {k} check ran"
    timing = [c for c in checks if c.kind == "timing" and c.sim is not None]
    groups = {(c.pin, c.related, c.when) for c in timing}
    assert len(timing) == len(groups) * 2 * len(B.TIMING_TABLES), "two points x four tables per group"
    bad = B.misses(checks)
    assert not bad, f"{corner}: {len(bad)} misses (report {run.report}):\n" + "\n".join(map(str, bad))


def test_timing_points_are_inside_the_grid(run):
    for corner in CORNERS:
        lib = L.parse(run.texts[corner])
        pts = B.points(lib, CELL)
        t = L.table(lib.one("cell", CELL).one("pin", "Z").sub("timing")[0].sub("cell_rise")[0])
        assert len(pts.timing) == 2
        (s0, l0), (s1, l1) = pts.timing
        assert s0 < s1 and l0 < l1, "one small, one large"
        for s, l in pts.timing:
            assert t.index_1[0] < s < t.index_1[-1] and t.index_2[0] < l < t.index_2[-1]
            assert all(abs(s - x) > 1e-6 for x in t.index_1) and all(abs(l - x) > 1e-9 for x in t.index_2)


def test_leakage_does_not_depend_on_gmin(run):
    """simulate() already refuses a figure that moves with gmin; show the two runs here
    (as figures: below LEAK_FLOOR a state is written as the floor)."""
    for corner, s in run.sims.items():
        assert s.leak and set(s.leak) == set(s.leak_check)
        above = 0
        for st, p in s.leak.items():
            q = s.leak_check[st]
            assert p > 0 and q > 0, (corner, st, p, q)
            a, b = B.leak_figure(p), B.leak_figure(q)
            assert abs(a - b) <= B.GMIN_AGREE * a, (corner, st, p, q)
            above += p > B.LEAK_FLOOR
        assert above >= len(s.leak) // 2, f"{corner}: most states lie above the floor"


# ============================================================================ (b) damaged copies

def _group(text: str, pin: str, kind: str, related: str, nth: int = 0) -> L.Group:
    g = L.parse(text).one("cell", CELL).one("pin", pin)
    found = [x for x in g.sub(kind) if x.attr("related_pin") == related]
    assert len(found) > nth, f"no {kind} group {nth} on {pin} related to {related}"
    return found[nth]


def _scale_values(text: str, tg: L.Group, table: str, f: float) -> str:
    vals = tg.sub(table)[0].cattr("values")
    edits = [(a.span, ", ".join(f"{x * f:.10f}" for x in L.floats(a.text))) for a in vals.args]
    return L.replace_spans(text, edits)


def _swap_tables(text: str, tg: L.Group, a: str, b: str) -> str:
    va, vb = tg.sub(a)[0].cattr("values"), tg.sub(b)[0].cattr("values")
    span_a = (va.args[0].span[0], va.args[-1].span[1])
    span_b = (vb.args[0].span[0], vb.args[-1].span[1])
    return L.replace_spans(text, [(span_a, text[span_b[0]:span_b[1]]), (span_b, text[span_a[0]:span_a[1]])])


def d_table_x2(text):
    tg = _group(text, "Z", "timing", "D0")
    return _scale_values(text, tg, "cell_rise", 2.0), \
        lambda c: c.kind == "timing" and c.related == "D0" and c.entry == "cell_rise"


def d_table_x05(text):
    tg = _group(text, "Z", "timing", "D0")
    return _scale_values(text, tg, "cell_rise", 0.5), \
        lambda c: c.kind == "timing" and c.related == "D0" and c.entry == "cell_rise"


def d_rise_fall_swapped(text):
    tg = _group(text, "Z", "timing", "S")
    when = tg.attr("when") or ""
    return _swap_tables(text, tg, "cell_rise", "cell_fall"), \
        lambda c: c.kind == "timing" and c.related == "S" and c.when == when and c.entry in ("cell_rise", "cell_fall")


def d_transitions_swapped(text):
    tg = _group(text, "Z", "timing", "D0")
    return _swap_tables(text, tg, "rise_transition", "fall_transition"), \
        lambda c: c.kind == "timing" and c.related == "D0" and c.entry in ("rise_transition", "fall_transition")


def d_s_groups_swapped(text):
    """S's two groups trade when and sdf_cond: each now claims the other's sense."""
    gs = [g for g in L.parse(text).one("cell", CELL).one("pin", "Z").sub("timing")
          if g.attr("related_pin") == "S" and g.attr("when")]
    assert len(gs) == 2, ("the committed Liberty has no two S groups with when "
                          "(the new structure of docs/liberty.md): this damage cannot be made")
    a, b = gs
    edits = []
    for attr in ("when", "sdf_cond"):
        x, y = a.attr_obj(attr), b.attr_obj(attr)
        assert x is not None and y is not None, f"an S group without {attr}"
        edits += [(x.value.span, y.value.text), (y.value.span, x.value.text)]
    return L.replace_spans(text, edits), lambda c: c.kind == "timing_sense" and c.related == "S"


def d_capacitance_x2(text):
    a = L.parse(text).one("cell", CELL).one("pin", "D0").attr_obj("capacitance")
    return L.replace_spans(text, [(a.value.span, f"{2 * float(a.value.text):.10f}")]), \
        lambda c: c.kind == "capacitance" and c.pin == "D0" and c.entry == "capacitance"


def d_leakage_x2(text):
    lg = L.parse(text).one("cell", CELL).sub("leakage_power")[0]
    a, when = lg.attr_obj("value"), lg.attr("when")
    return L.replace_spans(text, [(a.value.span, f"{2 * float(a.value.text):.10f}")]), \
        lambda c: c.kind == "leakage_power" and c.when == when


def _power_group(text):
    gs = L.parse(text).one("cell", CELL).one("pin", "Z").sub("internal_power")
    assert gs, ("the committed Liberty has no internal_power on Z "
                "(the new structure of docs/liberty.md): this damage cannot be made")
    return next((g for g in gs if g.attr("related_pin") == "D0"), gs[0])


def d_power_x2(text):
    g = _power_group(text)
    rel, when = g.attr("related_pin"), g.attr("when") or ""
    return _scale_values(text, g, "rise_power", 2.0), \
        lambda c: c.kind == "internal_power" and c.related == rel and c.when == when and c.entry == "rise_power"


def d_power_sign(text):
    g = _power_group(text)
    rel, when = g.attr("related_pin"), g.attr("when") or ""
    return _scale_values(text, g, "fall_power", -1.0), \
        lambda c: c.kind == "internal_power" and c.related == rel and c.when == when and c.entry == "fall_power"


# ---- beyond the damaged copies above: every other kind of check fails on its own damage too

def d_sdf_cond_swapped(text):
    gs = [g for g in L.parse(text).one("cell", CELL).one("pin", "Z").sub("timing")
          if g.attr("related_pin") == "S" and g.attr("sdf_cond")]
    assert len(gs) == 2, "no two S groups with sdf_cond"
    x, y = gs[0].attr_obj("sdf_cond"), gs[1].attr_obj("sdf_cond")
    return L.replace_spans(text, [(x.value.span, y.value.text), (y.value.span, x.value.text)]), \
        lambda c: c.kind == "sdf_cond" and c.related == "S"


def d_input_power_x2(text):
    gs = L.parse(text).one("cell", CELL).one("pin", "D0").sub("internal_power")
    assert gs, "D0 has no internal_power"
    when = gs[0].attr("when") or ""
    return _scale_values(text, gs[0], "rise_power", 2.0), \
        lambda c: c.kind == "input_internal_power" and c.pin == "D0" and c.when == when and c.entry == "rise_power"


def d_driver_header(text):
    m = re.search(r"pull-down\s+([0-9.]+)\s*kOhm", text[:L.parse(text).span[0]])
    assert m, "the header states no pull-down"
    return text[:m.start(1)] + f"{1.2 * float(m[1]):.4g}" + text[m.end(1):], \
        lambda c: c.kind == "driver" and c.entry == "pull-down"


def d_max_transition(text):
    a = L.parse(text).one("cell", CELL).one("pin", "S").attr_obj("max_transition")
    return L.replace_spans(text, [(a.value.span, "1.0000000000")]), \
        lambda c: c.kind == "max_transition" and c.pin == "S"


def d_max_capacitance(text):
    a = L.parse(text).one("cell", CELL).one("pin", "Z").attr_obj("max_capacitance")
    return L.replace_spans(text, [(a.value.span, f"{0.8 * float(a.value.text):.10f}")]), \
        lambda c: c.kind == "max_capacitance" and c.pin == "Z"


def d_function(text):
    a = L.parse(text).one("cell", CELL).one("pin", "Z").attr_obj("function")
    return L.replace_spans(text, [(a.value.span, "(S&D0) | (!S&D1)")]), \
        lambda c: c.kind == "function" and c.pin == "Z"


def d_leakage_group_dropped(text):
    lg = L.parse(text).one("cell", CELL).sub("leakage_power")[-1]
    when = lg.attr("when")
    return L.replace_spans(text, [(lg.span, "")]), \
        lambda c: c.kind == "coverage" and c.entry == "leakage_power" and c.when == when


def d_timing_group_dropped(text):
    tg = _group(text, "Z", "timing", "SB")
    return L.replace_spans(text, [(tg.span, "")]), \
        lambda c: c.kind == "coverage" and c.related == "SB"


DAMAGES = {f.__name__[2:]: f for f in (d_table_x2, d_table_x05, d_rise_fall_swapped, d_transitions_swapped,
                                       d_s_groups_swapped, d_capacitance_x2, d_leakage_x2,
                                       d_power_x2, d_power_sign,
                                       d_sdf_cond_swapped, d_input_power_x2, d_driver_header,
                                       d_max_transition, d_max_capacitance, d_function,
                                       d_leakage_group_dropped, d_timing_group_dropped)}


@pytest.mark.parametrize("damage", list(DAMAGES))
def test_damaged_copy_fails(run, damage):
    for corner in CORNERS:
        text = run.texts[corner]
        bad, names_it = DAMAGES[damage](text)
        assert bad != text
        L.parse(bad)                                     # still a Liberty file
        new = new_misses(run, corner, bad)
        hits = [c for c in new if names_it(c)]
        assert hits, (f"{corner}: damage {damage} not caught on its entry; new misses:\n"
                      + "\n".join(map(str, new)))


# ============================================================================ (c) largest state

def _slower(cr: B.CopyResult, o: str, f: float) -> B.CopyResult:
    """The same copy with every output crossing moved so that delays and transitions grow by f."""
    out = {}
    for w, t in cr.out_t[o].items():
        pin_t = next(iter(cr.pin_t.values()))[w]
        out[w] = {k: pin_t + (v - pin_t) * f for k, v in t.items()}
    return dataclasses.replace(cr, out_t={**cr.out_t, o: out})


def test_largest_state_check_fires_where_states_differ(run):
    corner = CORNERS[0]
    sims = run.sims[corner]
    cell = run.dut.cell
    # tgmux2 as it is: D0 -> Z shares two states (D1 = 0, 1) that differ by a few ppm
    spreads = [c for c in run.checks[corner] if c.kind == "timing" and c.related == "D0" and c.spread is not None]
    assert spreads and max(abs(c.spread / c.sim) for c in spreads) < 0.01
    # give the state D1 = 1 a 25 % slower arc: the committed table now holds the smaller state
    tran = dict(sims.tran)
    hit = 0
    for (s, l, cp), cr in sims.tran.items():
        if cp.pin == "D0" and dict(cp.state).get("D1") and (s, l) in {
                (B.key(a), B.key(b)) for a, b in B.points(L.parse(run.texts[corner]), CELL).timing}:
            tran[(s, l, cp)] = _slower(cr, "Z", 1.25)
            hit += 1
    assert hit == 2
    fake = dataclasses.replace(sims, tran=tran)
    checks = B.check_corner(run.texts[corner], fake, run.dut)
    smallest = [c for c in B.misses(checks) if c.related == "D0" and "holds the smallest state" in c.note]
    assert smallest, "the largest-state check did not fire"
    assert all("D1" in c.note for c in smallest)
    assert [c for c in B.misses(checks) if c.kind == "largest_state" and c.related == "D0"]
    # the check itself, on numbers: passes on the largest, fails on the smallest
    a, b = ("D1", False), ("D1", True)
    ok, hi, tol, spread, note = B.compare_states({a: 0.100, b: 0.130}, 0.130, 0.05, 0.002)
    assert ok and hi == 0.130 and abs(spread - 0.03) < 1e-12
    ok, *_, note = B.compare_states({a: 0.100, b: 0.130}, 0.100, 0.05, 0.002)
    assert not ok and "smallest" in note
    # within the bench's resolution the two cannot be told apart, and are not
    ok, *_ = B.compare_states({a: 0.100, b: 0.1001}, 0.100, 0.05, 0.002)
    assert ok
    print(f"\n{corner}: D0 -> Z states differ by at most "
          f"{100 * max(abs(c.spread / c.sim) for c in spreads):.4f} %; the smallest-state copy "
          f"cannot be told from the committed file there, the 25 % case gives {len(smallest)} misses")


def test_group_holding_its_smallest_state_fails(run):
    """Where tgmux2's states do differ: D0 -> Z internal power, D1 = 0 against D1 = 1, by
    about 3 % (D1's level sets what its coupling to Z returns). A copy whose D0 group holds
    the smaller state (its tables scaled onto it at the checked point) is caught by the
    largest-state check, which the 10 % comparison alone could not do."""
    for corner in CORNERS:
        checks = run.checks[corner]
        bad = run.texts[corner]
        for tname in B.POWER_TABLES:
            c = next(c for c in checks if c.kind == "largest_state" and c.pin == "Z"
                     and c.related == "D0" and c.entry == tname)
            assert c.ok and abs(c.spread) > 2 * B.POWER_RES * abs(c.sim), (corner, str(c))
            smallest = c.sim - c.spread
            g = next(g for g in L.parse(bad).one("cell", CELL).one("pin", "Z").sub("internal_power")
                     if g.attr("related_pin") == "D0")
            bad = _scale_values(bad, g, tname, smallest / c.lib)
        new = new_misses(run, corner, bad)
        hits = [m for m in new if m.kind == "largest_state" and m.related == "D0"]
        assert {m.entry for m in hits} == set(B.POWER_TABLES), "\n".join(map(str, new))
        assert not [m for m in new if m.kind == "internal_power"], "the 10 % check saw it too"


def test_benchmark_function(run, tmp_path):
    secs = B.time_timing_decks(CORNERS[0], 2, tmp_path, pex=run.dut.netlist, jobs=2)
    assert 0 < secs < 1e4
    assert len(list(tmp_path.glob("bench*/deck.log"))) == 2


# ============================================================================ no kit needed

SNIPPET = r'''/* a comment
   over lines */
library ( "x" ) {
  time_unit : "1ns" ;
  bare : 1.5
  // a line comment
  capacitive_load_unit (1, "pf");
  lu_table_template ("t") { variable_1 : input_net_transition; index_1 ("1, 2"); index_2 ("1, 2"); }
  power_lut_template ("t2") { variable_1 : total_output_net_capacitance;
                              variable_2 : input_transition_time; }
  cell ("c") {
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("Z") {
      function : "A B' + !C";
      timing () {
        related_pin : "A";
        when : "!B&C" ;
        sdf_cond : "B == 1'b0 && C == 1'b1";
        cell_rise ("t") {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, \
                    0.03");
          values ("1.0, 2.0", \
                  "3.0, 4.0");
        }
        rise_power ("t") { values ("1, 2", "3, 4"); }
        fall_power ("t2") { index_1 ("0.01, 0.03"); index_2 ("0.1, 0.3"); values ("1, 2", "3, 4"); }
      }
    }
  }
}
'''


def test_reader_on_our_own_text():
    lib = L.parse(SNIPPET)
    assert lib.type == "library" and lib.args == ["x"]
    assert lib.attr("time_unit") == "1ns" and lib.num("bare") == 1.5
    assert [a.text for a in lib.cattr("capacitive_load_unit").args] == ["1", "pf"]
    c = lib.one("cell", "c")
    assert c.one("pin", "A").num("capacitance") == 0.002
    z = c.one("pin", "Z")
    tg = z.sub("timing")[0]
    assert tg.attr("when") == "!B&C" and tg.attr("sdf_cond") == "B == 1'b0 && C == 1'b1"
    t = L.table(tg.sub("cell_rise")[0])
    assert t.index_1 == [0.1, 0.3] and t.index_2 == [0.01, 0.03] and t.values == [[1.0, 2.0], [3.0, 4.0]]
    tp = L.table(tg.sub("rise_power")[0])               # indices from the template
    assert tp.index_1 == [1.0, 2.0] and tp.index_2 == [1.0, 2.0]
    tf = L.table(tg.sub("fall_power")[0])               # a load x slew template comes back slew x load
    assert tf.index_1 == [0.1, 0.3] and tf.index_2 == [0.01, 0.03] and tf.values == [[1.0, 3.0], [2.0, 4.0]]
    # spans point at the values in the source
    a = c.one("pin", "A").attr_obj("capacitance")
    assert SNIPPET[a.value.span[0]:a.value.span[1]] == "0.002"
    w = tg.attr_obj("when")
    assert SNIPPET[w.value.span[0]:w.value.span[1]] == "!B&C"
    with pytest.raises(L.LibertyError):
        L.parse("library (x) { a : 1; ")


def test_bilinear_as_opensta():
    ax1, ax2, v = [0.1, 0.3], [0.01, 0.03], [[1.0, 2.0], [3.0, 4.0]]
    assert L.bilinear(ax1, ax2, v, 0.1, 0.01) == pytest.approx(1.0)
    assert L.bilinear(ax1, ax2, v, 0.2, 0.02) == pytest.approx(2.5)
    assert L.bilinear(ax1, ax2, v, 0.3, 0.02) == pytest.approx(3.5)
    # linear extrapolation outside, on both axes
    assert L.bilinear(ax1, ax2, v, 0.5, 0.01) == pytest.approx(5.0)
    assert L.bilinear(ax1, ax2, v, 0.0, 0.0) == pytest.approx(1.0 - 1.0 - 0.5)
    # a 3-point axis picks the right interval
    assert L.bilinear([0, 1, 3], [0, 1], [[0, 0], [1, 1], [5, 5]], 2.0, 0.5) == pytest.approx(3.0)


def test_conditions():
    f = L.parse_bool("(S&D1) | (!S&D0)")
    for s in (0, 1):
        for d0 in (0, 1):
            for d1 in (0, 1):
                assert L.evaluate(f, {"S": s, "D0": d0, "D1": d1}) == bool(d1 if s else d0)
    g = L.parse_bool("A B' + !C")                       # juxtaposition is AND, ' is NOT
    assert L.evaluate(g, {"A": 1, "B": 0, "C": 1}) and not L.evaluate(g, {"A": 1, "B": 1, "C": 1})
    assert L.evaluate(g, {"A": 0, "B": 1, "C": 0})
    v = L.parse_verilog_cond("D0 == 1'b0 && D1 == 1'b1")
    w = L.parse_bool("!D0&D1")
    for d0 in (0, 1):
        for d1 in (0, 1):
            assert L.evaluate(v, {"D0": d0, "D1": d1}) == L.evaluate(w, {"D0": d0, "D1": d1})
    with pytest.raises(L.ExprError):
        L.parse_bool("A & (B")


def test_cell_and_corner_reading():
    cell = B.read_stick(B.CELLS / f"{CELL}.stk")
    assert cell.inputs == ["D0", "D1", "S", "SB"] and cell.outputs == ["Z"]
    assert cell.complements == {"SB": "S"} and cell.free == ["D0", "D1", "S"]
    assert cell.sensitising("D0") == [(("D1", False), ("S", False)), (("D1", True), ("S", False))]
    assert cell.quiet("S") == [(("D0", False), ("D1", False)), (("D0", True), ("D1", True))]
    assert cell.toggles("S", (("D0", False), ("D1", True))) == {"Z": True}
    assert cell.cond((("D0", True), ("D1", False)), {"S": False}) == "D0&!D1&!S&SB"
    assert B.corner("ss_n40C_1v60") == B.Corner("ss_n40C_1v60", "ss", -40.0, 1.6)
    assert B.corner("ff_100C_1v95").vdd == pytest.approx(1.95)


def test_nothing_of_the_writers_is_imported():
    here = Path(__file__).resolve().parent
    code = ("import sys; sys.path.insert(0, %r)\n"
            "import importlib, pathlib\n"
            "for f in sorted(pathlib.Path(%r).glob('[!_]*.py')):\n"
            "    importlib.import_module('independent.' + f.stem)\n"
            "import ugfab.build, ugfab.magic, ugfab.kit\n"      # what make_dut imports when it runs
            "print(' '.join(sorted(m for m in sys.modules if m.startswith('ugfab'))))\n"
            % (str(here.parent), str(here)))
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout
    loaded = out.split()
    assert "ugfab.build" in loaded
    assert not [m for m in loaded if m in FORBIDDEN], loaded
    for f in here.glob("*.py"):
        for m in FORBIDDEN:
            short = m.split(".")[1]
            assert not re.search(rf"^\s*(from\s+ugfab(\.{short}\b|\s+import\s+.*\b{short}\b)|import\s+{re.escape(m)}\b)",
                                 f.read_text(), re.M), (f.name, m)
