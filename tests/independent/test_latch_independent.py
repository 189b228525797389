"""The independent bench of cfg_latch's Liberty (latch_bench.py).

One session fixture runs every simulation once, at the corners of CORNERS (a typical, a
slow and a fast one; two ngspice processes per corner, at most 2 at once), for the
committed text and for every damaged copy below at the same time (their setup, hold and
pulse trials differ from the committed file's and join its constraint deck); then
(a) the committed Liberty of each corner passes every check of latch_bench.check_corner;
(b) damaged copies, each made here from the committed text, each fail on the entry that
    was damaged, where the committed text passes that same check (the gross ones of
    EVERY_CORNER at every corner of CORNERS);
(c) nothing of the characteriser is imported.
"""
from __future__ import annotations

import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from . import bench as B
from . import latch_bench as LB
from . import libread as L
from .test_independent import FORBIDDEN as COMBINATIONAL_FORBIDDEN

CELL = LB.CELL
CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95")
# the combinational bench's list, and the latch's characteriser and its write-margin probe
FORBIDDEN = COMBINATIONAL_FORBIDDEN + ("ugfab.latchchar", "ugfab.writemargin")
# every entry type a committed file must have been compared on
KINDS = ("driver", "header", "function", "timing", "timing_type", "timing_sense", "max_capacitance",
         "internal_power", "capacitance", "capacitance_ac", "max_transition", "input_internal_power",
         "setup", "hold", "min_pulse_width", "criterion", "leakage_power", "cell_leakage_power")


# ============================================================================ damaged copies

def _cell(text: str) -> L.Group:
    return L.parse(text).one("cell", CELL)


def _timing(text: str, pin: str, kind: str, related: str) -> L.Group:
    found = [g for g in _cell(text).one("pin", pin).sub("timing")
             if g.attr("timing_type") == kind and g.attr("related_pin") == related]
    assert len(found) == 1, f"{len(found)} {kind} groups on {pin} related to {related}"
    return found[0]


def _values_span(tg: L.Group, table: str) -> tuple[int, int]:
    v = tg.sub(table)[0].cattr("values")
    return v.args[0].span[0], v.args[-1].span[1]


def _scaled(text: str, tg: L.Group, table: str, f: float) -> str:
    vals = tg.sub(table)[0].cattr("values")
    return L.replace_spans(text, [(a.span, ", ".join(f"{x * f:.10f}" for x in L.floats(a.text)))
                                  for a in vals.args])


def _swapped(text: str, a: tuple[L.Group, str], b: tuple[L.Group, str]) -> str:
    sa, sb = _values_span(*a), _values_span(*b)
    return L.replace_spans(text, [(sa, text[sb[0]:sb[1]]), (sb, text[sa[0]:sa[1]])])


def _on(kind: str, pin: str, entries=None, related: str | None = None, when: str | None = None):
    return lambda c: (c.kind == kind and c.pin == pin and (entries is None or c.entry in entries)
                      and (related is None or c.related == related) and (when is None or c.when == when))


def d_setup_halved(text):
    tg = _timing(text, "D", "setup_falling", "WE")
    return _scaled(text, tg, "rise_constraint", 0.5), _on("setup", "D", ("rise_constraint",))


def d_hold_halved(text):
    tg = _timing(text, "D", "hold_falling", "WE")
    return _scaled(text, tg, "rise_constraint", 0.5), _on("hold", "D", ("rise_constraint",))


def d_setup_hold_swapped(text):
    s, h = _timing(text, "D", "setup_falling", "WE"), _timing(text, "D", "hold_falling", "WE")
    bad = _swapped(text, (s, "rise_constraint"), (h, "rise_constraint"))
    return bad, lambda c: c.kind in ("setup", "hold") and c.pin == "D" and c.entry == "rise_constraint"


def d_constraint_rise_fall_swapped(text):
    # setup, where D's two edges differ most (by 10-15 % at the first grid cell's centre)
    tg = _timing(text, "D", "setup_falling", "WE")
    return _swapped(text, (tg, "rise_constraint"), (tg, "fall_constraint")), _on("setup", "D")


def d_min_pulse_width_halved(text):
    tg = _timing(text, "WE", "min_pulse_width", "WE")
    return _scaled(text, tg, "rise_constraint", 0.5), _on("min_pulse_width", "WE")


def d_min_pulse_width_shortened(text):
    """A fifth off: pulses that still flip the cell but late, which the kit's criterion
    (the outputs' push-out against an ample pulse) refuses and the rails alone would not."""
    tg = _timing(text, "WE", "min_pulse_width", "WE")
    return _scaled(text, tg, "rise_constraint", 0.8), _on("min_pulse_width", "WE")


def d_cell_rise_halved(text):
    tg = _timing(text, "Q", "combinational", "D")
    return _scaled(text, tg, "cell_rise", 0.5), _on("timing", "Q", ("cell_rise",), "D")


def d_cell_rise_fall_swapped(text):
    tg = _timing(text, "Q", "combinational", "D")
    return _swapped(text, (tg, "cell_rise"), (tg, "cell_fall")), _on("timing", "Q", ("cell_rise", "cell_fall"), "D")


def d_write_arc_for_transparent(text):
    """Q's D group carries the rising_edge (WE) group's four tables."""
    tg, we = _timing(text, "Q", "combinational", "D"), _timing(text, "Q", "rising_edge", "WE")
    edits = [(_values_span(tg, t), text[slice(*_values_span(we, t))]) for t in B.TIMING_TABLES]
    return L.replace_spans(text, edits), _on("timing", "Q", B.TIMING_TABLES, "D")


def d_leakage_moved(text):
    lg = _cell(text).sub("leakage_power")[0]
    a, when = lg.attr_obj("value"), lg.attr("when")
    return (L.replace_spans(text, [(a.value.span, f"{1.2 * float(a.value.text):.10f}")]),
            lambda c: c.kind == "leakage_power" and c.when == when)


def d_capacitance_doubled(text):
    a = _cell(text).one("pin", "D").attr_obj("capacitance")
    return (L.replace_spans(text, [(a.value.span, f"{2 * float(a.value.text):.10f}")]),
            _on("capacitance", "D", ("capacitance",)))


DAMAGES = {f.__name__[2:]: f for f in (
    d_setup_halved, d_hold_halved, d_setup_hold_swapped, d_constraint_rise_fall_swapped,
    d_min_pulse_width_halved, d_min_pulse_width_shortened, d_cell_rise_halved, d_cell_rise_fall_swapped,
    d_write_arc_for_transparent, d_leakage_moved, d_capacitance_doubled)}
# gross damages, to be shown at every corner: the committed text must pass their checks
# everywhere (hold: only once the constraint grid is fine enough to interpolate)
EVERY_CORNER = ("setup_halved", "hold_halved", "min_pulse_width_halved", "capacitance_doubled")


# ============================================================================ the run

@dataclass
class Run:
    dut: LB.Dut
    sims: dict
    texts: dict               # corner -> committed text
    damaged: dict             # (corner, damage) -> (text, names_it)
    checks: dict              # corner -> checks of the committed text
    wall: float
    report: Path


@pytest.fixture(scope="session")
def latch_run(kit, tmp_path_factory) -> Run:
    missing = [c for c in CORNERS if not LB.lib_path(c).exists()]
    if missing:
        pytest.fail(f"no Liberty of {CELL} for {missing} under {LB.VIEWS}")
    work = tmp_path_factory.mktemp("latch_independent")
    t0 = time.monotonic()
    dut = LB.make_dut(work)
    texts = {c: LB.lib_path(c).read_text() for c in CORNERS}
    damaged = {(c, d): f(texts[c]) for c in CORNERS for d, f in DAMAGES.items()}
    sims = LB.simulate(dut, {c: [texts[c]] + [damaged[(c, d)][0] for d in DAMAGES] for c in CORNERS},
                       work / "sims")
    wall = time.monotonic() - t0
    checks = {c: LB.check_corner(texts[c], sims[c], dut) for c in CORNERS}
    rep = work / "report.txt"
    procs = sum(s.processes for s in sims.values())
    rep.write_text(f"independent latch bench, {CELL}, corners {', '.join(CORNERS)}, Liberty from "
                   f"{LB.VIEWS}: {procs} ngspice processes, extraction and simulation {wall:.1f} s wall ("
                   + ", ".join(f"{c} {s.seconds:.0f} s, {len(s.trials)} constraint trials" for c, s in sims.items())
                   + ")\n"
                   + B.report([c for cs in checks.values() for c in cs]) + "\n")
    # every check with its figures and notes (the summary above gives only the worst)
    (work / "checks.txt").write_text("\n".join(str(c) for cs in checks.values() for c in cs) + "\n")
    print("\n" + rep.read_text())
    return Run(dut, sims, texts, damaged, checks, wall, rep)


def _key(c: B.Check) -> tuple:
    return (c.corner, c.kind, c.pin, c.related, c.when, c.entry, c.point)


# ============================================================================ (a) committed

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_passes(latch_run, corner):
    checks = latch_run.checks[corner]
    kinds = {c.kind for c in checks}
    assert not [k for k in KINDS if k not in kinds], f"{corner}: no check of {[k for k in KINDS if k not in kinds]}"
    timing = [c for c in checks if c.kind == "timing"]
    assert len(timing) == 2 * 3 * 2 * len(B.TIMING_TABLES), "2 outputs x 3 groups x 2 points x 4 tables"
    assert len([c for c in checks if c.kind in ("setup", "hold")]) == 2 * 2 * 2 * 2, \
        "D and DB x setup and hold x rise and fall x 2 points"
    assert len([c for c in checks if c.kind == "min_pulse_width"]) == 2, "2 enable slews"
    assert len([c for c in checks if c.kind == "capacitance"]) == 3 * 3, "3 pins x 3 attributes"
    bad = B.misses(checks)
    assert not bad, f"{corner}: {len(bad)} misses (report {latch_run.report}):\n" + "\n".join(map(str, bad))


def test_points_inside_the_grids(latch_run):
    for corner in CORNERS:
        cg = L.parse(latch_run.texts[corner]).one("cell", CELL)
        pts = latch_run.sims[corner].pts
        t = L.table(_timing(latch_run.texts[corner], "Q", "combinational", "D").sub("cell_rise")[0])
        for s, l in pts.timing:
            assert t.index_1[0] < s < t.index_1[-1] and t.index_2[0] < l < t.index_2[-1]
            assert min(abs(s - x) for x in t.index_1) > 1e-6 and min(abs(l - x) for x in t.index_2) > 1e-9
        # constraints: between grid points of every setup and hold table, whatever its index
        assert len(set(pts.constraint)) == 2
        for pin in ("D", "DB"):
            for kind in ("setup_falling", "hold_falling"):
                for entry in ("rise_constraint", "fall_constraint"):
                    v = L.table(_timing(latch_run.texts[corner], pin, kind, "WE").sub(entry)[0])
                    for we, d in pts.constraint:
                        assert v.index_1[0] < we < v.index_1[-1] and v.index_2[0] < d < v.index_2[-1]
                        assert min(abs(we - x) for x in v.index_1) > 1e-6
                        assert min(abs(d - x) for x in v.index_2) > 1e-6
        m = L.table(_timing(latch_run.texts[corner], "WE", "min_pulse_width", "WE").sub("rise_constraint")[0])
        assert len(set(pts.pulse)) == 2
        assert all(m.index_1[0] < s < m.index_1[-1] and min(abs(s - x) for x in m.index_1) > 1e-6
                   for s in pts.pulse)
        assert cg.one("pin", "Q")


def test_leakage_does_not_depend_on_gmin(latch_run):
    for corner in CORNERS:
        ses = latch_run.sims[corner].session
        for st, p in ses.leak.items():
            q = ses.leak_check[st]
            a, b = B.leak_figure(p), B.leak_figure(q)
            assert abs(a - b) <= LB.GMIN_AGREE * max(a, b), (corner, st, p, q)


# ============================================================================ (b) damaged copies

@pytest.mark.parametrize("damage", list(DAMAGES))
def test_damaged_copy_fails(latch_run, damage):
    """At every corner where the committed text passes a check of the damaged entry, the
    damaged copy misses one of them. (Where the committed text already misses every such
    check, test (a) reports it and a damage there cannot be told from it.)"""
    shown = []
    for corner in CORNERS:
        bad, names_it = latch_run.damaged[(corner, damage)]
        assert bad != latch_run.texts[corner]
        L.parse(bad)                                     # still a Liberty file
        passed = {_key(c) for c in latch_run.checks[corner] if c.ok and names_it(c)}
        if not passed:
            continue
        got = B.misses(LB.check_corner(bad, latch_run.sims[corner], latch_run.dut))
        hits = [c for c in got if names_it(c) and _key(c) in passed]
        assert hits, (f"{corner}: damage {damage} not caught on an entry the committed file passes; "
                      "misses of the damaged copy:\n" + "\n".join(map(str, got)))
        shown.append(corner)
    assert shown, f"{damage}: the committed text misses every check of the damaged entry at every corner"
    if damage in EVERY_CORNER:
        assert len(shown) == len(CORNERS), f"{damage}: shown only at {shown} of {list(CORNERS)}"
    print(f"\n{damage}: caught at {', '.join(shown)}")


# ============================================================================ (c) what is imported

def test_nothing_of_the_characteriser_is_imported():
    here = Path(__file__).resolve().parent
    code = ("import sys; sys.path.insert(0, %r)\n"
            "import independent.latch_bench\n"
            "import ugfab.build, ugfab.magic, ugfab.kit\n"      # what make_dut imports when it runs
            "print(' '.join(sorted(m for m in sys.modules if m.startswith('ugfab'))))\n" % str(here.parent))
    loaded = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout.split()
    assert "ugfab.build" in loaded
    assert not [m for m in loaded if m in FORBIDDEN], loaded
    for f in (here / "latch_bench.py", Path(__file__)):
        for m in FORBIDDEN:
            short = m.split(".")[1]
            assert not re.search(rf"^\s*(from\s+ugfab(\.{short}\b|\s+import\s+.*\b{short}\b)|import\s+{re.escape(m)}\b)",
                                 f.read_text(), re.M), (f.name, m)


def test_reading_the_stick():
    la = LB.read_latch(B.CELLS / f"{CELL}.stk")
    assert (la.q, la.qb, la.enable, la.data, la.data_b) == ("Q", "QB", "WE", "D", "DB")
    assert len(la.states()) == 6 and la.cond(True, False, True) == "D&!WE&Q"
