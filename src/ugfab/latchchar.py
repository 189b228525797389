"""Characterisation of a latch cell (a stick with `latch Q QB enable WE data D`): NLDM
Liberty at named corners from our own ngspice runs on the Magic extraction with parasitic
C, written as the kit writes its sky130_fd_sc_hd__dlxtp_1. What every entry means is
docs/liberty.md (its last section covers what a latch adds).

One ngspice session per corner loads that corner's models once and runs every vector of
the corner inside it: the transparent arcs (D -> Q and QB, the enable high), the write
arcs (the enable rising while D holds the new value), the quiet toggles of the input-pin
power, the pin capacitances, the setup, hold and minimum-pulse-width searches (bisections
in the control language, one transient per step) and the leakage states. Corners run in
parallel, at most `jobs` at once, one core each.

Drive and load are those of char.py: the data inputs (D and its complement DB reach the
write devices' sources and drains) are driven through the kit inv_1's resistance measured
at the start of the session, the enable (gates only) by an ideal source; a complement
switches with its partner at the same instant with the same ramp (one event). Q and QB are
the storage nodes themselves, so the load on one slows the other's edge: as char.py does
for a cell of several outputs, every output carries the same load in a run (the table's
index), which is how the latch is used (Q and QB drive the two gates of a pair).

A latch with no data complement and no complement output, such as the kit's
sky130_fd_sc_hd__dlxtp_1 (ugfab.kitlatch), runs through the same decks: its data pin, if
it reaches gates only, gets an ideal source like any such input, and every criterion
reads Q alone.
"""
from __future__ import annotations

import itertools
import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import char, corners as _corners, liberty, spicebench
from .char import (C_OPEN, CAP_SLEW, DELAY_AT, LEAK_FLOOR, LEAK_GMIN, MAX_TRANSITION,
                   RAMP_PER_SLEW, REF_LOAD, REF_SLEW, R_SETTLE, SETTLE_PER_DRIVER,
                   SLEW_HIGH, SLEW_LOW, STEPS, T_HOLD, T_START)
from .kit import UgfabError
from .spicebench import Dut, node

# NLDM grid of the latch's arcs, the only copy: 20-80 % input slew (ns) x load on each
# output (pF). Q and QB are regenerative storage nodes: past the flip an edge is the hvt
# pull-up or the storage nfet charging the load, close to linear in load and in the input
# slew, except the fall transition at slow inputs and light loads, which sets the grid: on
# a dense 13 x 16 grid of all seven corners, 4 slews miss bilinear interpolation by 1.7x
# char.CHECK_REL / CHECK_ABS on their own, 4 x 6 points miss a grid cell's centre by 1.3x
# at ss_n40C_1v60 and 5 x 5 by 1.1x at tt_025C_1v80, while these 6 x 5 keep every centre of
# every corner within 0.83 of the rule (tests/test_latch_liberty.py checks the centres).
# The loads run past the one at which the slowest output transition reaches
# MAX_TRANSITION at every corner (0.124 pF at ff_n40C_1v95), so max_capacitance is read
# inside the tables. REF_SLEW / REF_LOAD are table points.
LATCH_SLEWS = (0.01, 0.05, REF_SLEW, 0.3, 0.7, MAX_TRANSITION)
LATCH_LOADS = (0.0005, REF_LOAD, 0.015, 0.05, 0.15)

# Setup, hold and minimum pulse width, with the kit's violation_delay_degrade_pct. Setup
# and hold are tables over enable slew x data slew, CONSTRAINT_SLEWS (ns) on both axes, the
# only copy (vio_11_11_1); the pulse width is over the enable slew, MPW_SLEWS
# (constraint_4_0_1). The rule (constraint_within): at the centre of every grid cell,
# bilinear interpolation of each table lies within CONSTRAINT_REL of a search run there,
# or within that search's final bracket if it is wider. A search puts the boundary at
# most one bracket (BISECT_STEPS) on the safe side, so a table that keeps the rule is
# within 10 % (at least 4 ps) of the true boundary at every centre: D moved 10 % inside
# the table's value passes the criterion, 10 % outside fails it (the tightest centre, a
# 44 ps hold at ss_125C_1v60, leaves 0.12 of that margin).
# Hold sets the index. It follows D's slew up to a ridge where D's slew is about WE's
# (0.6 of it at tt_100C_1v80 and ss_125C_1v60) and barely moves beyond it; where the ridge
# runs along a cell's diagonal, bilinear interpolation cuts across it by about a quarter
# of the slope lost over the cell, and at ff_n40C_1v95 a slow D's hold moves by a quarter
# between WE slews of 0.01 and 0.02 ns. Searched at every centre, the kit's (0.01, 0.5,
# 1.5) misses the rule by 3.9x (four corners), 9 points with steps of 1.8x to 1.9x past
# 0.04 ns by 1.15x (ff_100C_1v95, the ridge on the diagonal at 0.1 ns) and 10 with steps
# of 1.6x to 1.8x by 1.13x (tt_100C_1v80, the ridge through the centres below the
# diagonal); these 11, with steps of 1.5x to 1.6x past 0.07 ns, keep every centre of every
# corner within 0.91 of it (tests/test_latch_liberty.py searches centres at
# ss_n40C_1v60). The pulse width is smooth in the enable slew: 4 points keep every centre
# within 0.53 of the rule. 0.01 ns is the arcs' fastest slew, 1.5 ns MAX_TRANSITION.
CONSTRAINT_SLEWS = (0.01, 0.02, 0.04, 0.07, 0.11, 0.17, 0.27, 0.42, 0.65, 1.0, MAX_TRANSITION)
MPW_SLEWS = (0.01, 0.05, 0.3, MAX_TRANSITION)
CONSTRAINT_REL = 0.07
CONSTRAINT_LOAD = REF_LOAD              # pF on Q and on QB in every constraint run
DEGRADE = 0.10
# Setup passes when Q takes D's new value and crosses 50 % no later than the D -> Q delay
# with ample setup plus DEGRADE of it, and Q and QB end within RAIL_TOL of their rails.
# Hold passes when neither Q nor QB leaves its captured rail by more than HOLD_GLITCH x
# VDD. A pulse of the enable writes on the kit's terms (violation_delay_degrade_pct): Q
# and QB each cross 50 % no later than their delay from the enable with an ample pulse
# plus DEGRADE of it, and both end within RAIL_TOL of the new rails. Near the bound at
# which a pulse merely flips the cell, the pair is left at its balance point when the
# enable falls and regenerates late, without limit: whether such a write is called done
# then hangs on when it is judged (at ss_n40C_1v60 one finished 1.45 ns after the enable
# fell), and a pulse just past that bound is no margin at a hotter or skewed corner. The
# slow side is the output pulled up by its hvt pfet (QB in a write of 0), so both
# outputs are bound. Every verdict is taken one time step before the run's end, T_HOLD
# plus the load's settling after the later of the enable's fall and the latest crossing
# allowed: passing writes are on their rails well before, and verdicts taken 5 ns later
# give the same pulse width at every corner and move no setup or hold by more than 9.4 ps
# (3.1 %), well inside CONSTRAINT_REL (docs/liberty.md).
HOLD_GLITCH = 0.10
RAIL_TOL = 0.10
# Every search is a bisection of exactly BISECT_STEPS steps over a bracket that opens
# BRACKET_MARGIN (ns) beyond the two ramps on either side of the enable's 50 % fall (setup
# and hold), or from zero to one enable ramp plus BRACKET_MARGIN (pulse width); both ends
# are simulated first and must fall on their sides. The final bracket is the resolution:
# 2 x 1.02 ns / 2^13 = 0.25 ps at the fastest slews, 0.85 ps at the slowest, fine enough
# beside CONSTRAINT_REL for its 10 % margin (with 12 steps the 44 ps hold above would
# use all of it).
BISECT_STEPS = 13
BRACKET_MARGIN = 1.0
# Maximum time step of a search run (s). Each run starts at its first edge and stops once
# the cell has settled, so its cost grows with its length over this step; at
# tt_025C_1v80, 10 ps instead of 40 ps moves no setup or hold by more than 5.1 ps (1.1 %)
# and no pulse width by more than 7.1 ps (2 %), at the cost of 1.7x the time.
SEARCH_STEP = 40e-12
# Preparatory edges (storing a value before the measured edge) use REF_SLEW ramps.
PREP_SLEW = REF_SLEW
# Leakage of a stored state: the state is written, then held LEAK_HOLD (s) with time steps
# growing to LEAK_LAST of it; the last point is the DC solution continued from the stored
# state (a capacitor's current over such a step is below 1e-18 A); nodeset_leakage, an
# operating point with a .nodeset on Q and QB, agrees to 0.05 % (docs/liberty.md).
LEAK_HOLD = 1.0
LEAK_LAST = 0.1
# significant digits of a number ngspice's echo prints ($&vector)
ECHO_DIGITS = 6

TIMING = liberty.TABLES
POWER = liberty.POWER_TABLES
DEFAULT_WORK = char.DEFAULT_WORK
LATCH_VARS = ("IQ", "IQN")


# ----------------------------------------------------------------------------- results

@dataclass
class Arc:
    """One timing group of an output: related pin, sense, timing type and its tables."""
    pin: str
    out: str
    sense: str                # positive_unate / negative_unate / non_unate
    kind: str                 # combinational / rising_edge
    tables: dict              # TIMING (and, on the latch's Q, POWER) names -> [[...]]


@dataclass
class Search:
    """A bisection's final bracket (ns, in the constraint's own sign): `value` is the
    passing end, written to the Liberty; `width` is the bracket's width."""
    value: float
    width: float


@dataclass
class LatchResult:
    cell: str
    corner: _corners.Corner
    slews: tuple
    loads: tuple
    groups: list              # Arc
    caps: dict                # pin -> (rise pF, fall pF)
    leakage: list             # (when, nW)
    pin_power: list           # char.PinPower with its `when` as state
    drivers: dict             # data input -> driver (pull-up, pull-down) resistance (ohm)
    constraint_slews: tuple = ()                 # enable slews of the setup/hold searches (ns)
    data_slews: tuple = ()                       # data slews of the setup/hold searches (ns)
    mpw_slews: tuple = ()                        # enable slews of the pulse-width searches (ns)
    setup: dict = field(default_factory=dict)    # "rise"/"fall" of D -> [[Search]] (enable x data slew)
    hold: dict = field(default_factory=dict)
    mpw: list = field(default_factory=list)      # Search per enable slew
    mpw_write: dict = field(default_factory=dict)  # value written "1"/"0" -> [Search per enable slew]
    mpw_d0: dict = field(default_factory=dict)   # value written "1"/"0" -> [{output: ns}]: enable -> output with an ample pulse
    d0: dict = field(default_factory=dict)       # "rise"/"fall" -> [[ns]]: D -> Q with ample setup
    seconds: float = 0.0

    def max_capacitance(self, out: str) -> float:
        """docs/liberty.md, Limits (as char.CornerResult.max_capacitance)."""
        return char.CornerResult.max_capacitance(self, out)

    def arc(self, pin: str, out: str) -> Arc:
        hits = [g for g in self.groups if g.pin == pin and g.out == out]
        if len(hits) != 1:
            raise UgfabError(f"{self.cell}: {len(hits)} arcs {pin} -> {out}")
        return hits[0]


def _latch(d: Dut):
    """The stick's latch and the data pin's complement (None if it has none). A latch's
    complement output (la.qn) may be None too: a buffered latch such as the kit's."""
    la = d.stick.latch
    if la is None:
        raise UgfabError(f"cell {d.cell}: no latch in its stick")
    # a data pin's complement (cfg_latch's DB) switches with it as one event; a latch
    # without one (the kit's dlxtp_1) is benched with its data pin alone
    comp = d.complement_of(la.data)
    if comp is not None and comp in d.independent_inputs():
        raise UgfabError(f"cell {d.cell}: the latch's data pin {la.data} must be the free one of its "
                         f"pair (complement {comp} {la.data})")
    if d.complement_of(la.enable) is not None:
        raise UgfabError(f"cell {d.cell}: an enable with a complement is not characterised")
    return la, comp


def leakage_states(d: Dut) -> list[dict]:
    """{data, enable, q: level}: every consistent state (enable high: Q = D)."""
    la, _ = _latch(d)
    return [{la.data: dv, la.enable: ev, la.q: qv}
            for dv, ev, qv in itertools.product((False, True), repeat=3) if not ev or qv == dv]


def when(state: dict) -> str:
    """Liberty condition over the data pin, the enable and Q, as the kit writes "D&!GATE&Q"."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


# ----------------------------------------------------------------------------- deck pieces

@dataclass(frozen=True)
class Lin:
    """A time a + b x rset (s): rset (ohm, a control variable) is the settling resistance
    R_SETTLE + SETTLE_PER_DRIVER x the driver's, b a capacitance (F)."""
    a: float
    b: float = 0.0

    def __add__(self, o):
        o = o if isinstance(o, Lin) else Lin(o)
        return Lin(self.a + o.a, self.b + o.b)

    def expr(self) -> str:
        return f"{self.a:.6e}" if self.b == 0 else f"{self.a:.6e} + {self.b:.6e}*$rset"


def _ramp(slew_ns: float) -> float:
    return slew_ns * 1e-9 * RAMP_PER_SLEW


def _settle(load_pf: float) -> Lin:
    """How long a level is held after an edge's ramp: char.py's time plan."""
    return Lin(T_HOLD, load_pf * 1e-12)


class _Wave:
    """A source's PWL from an initial level and edges (start, ramp, new level). A start is
    a Lin or a control-language expression (str); a ramp or a level may be one too."""

    def __init__(self, level: float):
        self.level = level
        self.edges: list = []

    def edge(self, t, ramp, level):
        self.edges.append((t if isinstance(t, (Lin, str)) else Lin(t), ramp, level))
        return self


def _num(x) -> str:
    return x if isinstance(x, str) else f"{x:.6e}"


def _waves_lines(d: Dut, vdd: float, waves: dict[str, _Wave], tag: str) -> list[str]:
    """`let` lines for the edge times and one `alter @v..[pwl]` per input; the data pin's
    complement mirrors it (same instant, same ramp, opposite level)."""
    lines = []
    la, comp = _latch(d)
    allw = dict(waves)
    if comp is not None and la.data in allw and comp not in allw:
        w = allw[la.data]
        m = _Wave(vdd - w.level)
        m.edges = [(t, r, vdd - v) for t, r, v in w.edges]
        allw[comp] = m
    for p in d.inputs:
        w = allw[p]
        pts = [("0", _lvl(w.level))]
        for k, (t, r, v) in enumerate(w.edges):
            name = f"{tag}{node(p)}{k}"
            lines.append(f"let {name} = {t if isinstance(t, str) else t.expr()}")
            lines.append(f"let {name}e = {name} + {_num(r)}")
            pts += [(f"$&{name}", pts[-1][1]), (f"$&{name}e", _lvl(v))]
        if len(pts) == 1:
            pts.append(("1", pts[0][1]))
        lines.append(f"alter @v{node(p)}[pwl] = [ " + " ".join(f"{a} {b}" for a, b in pts) + " ]")
    return lines


def _lvl(v) -> str:
    return v if isinstance(v, str) else f"{v:g}"


def _meas_delay(name, trig, tedge, tn, targ, oedge, on, mid) -> str:
    return (f"meas tran {name} trig v({trig}) val={mid:g} {tedge}={tn} "
            f"targ v({targ}) val={mid:g} {oedge}={on}")


def _meas_trans(name, z, edge, n, lo, hi) -> str:
    a, b = (lo, hi) if edge == "rise" else (hi, lo)
    return f"meas tran {name} trig v({z}) val={a:g} {edge}={n} targ v({z}) val={b:g} {edge}={n}"


def _out_meas(tag: str, trig: str, for_rise: tuple, for_fall: tuple, out: str, mid, lo, hi) -> list[str]:
    """Delays dr/df (+tag) from trig's (edge, crossing) to out's first rise and fall, and
    out's rise and fall transitions tr/tf (+tag)."""
    return [_meas_delay(f"dr{tag}", trig, *for_rise, out, "rise", 1, mid),
            _meas_delay(f"df{tag}", trig, *for_fall, out, "fall", 1, mid),
            _meas_trans(f"tr{tag}", out, "rise", 1, lo, hi), _meas_trans(f"tf{tag}", out, "fall", 1, lo, hi)]


def _charges(srcs, windows: list[tuple[str, str]]) -> tuple[list[str], list[str]]:
    """meas lines integrating each source's current over each window (control
    expressions), and the echo fields that print them."""
    lines, fields = [], []
    for k, (t0, t1) in enumerate(windows):
        for s in srcs:
            lines.append(f"meas tran q{k}_{node(s)} integ i(v{node(s)}) from={t0} to={t1}")
            fields.append(f"$&q{k}_{node(s)}")
    return lines, fields


def _tran(tstop: str) -> list[str]:
    return [f"let tstop = {tstop}", f"let tstep = tstop/{STEPS}", "let tsb = tstop - tstep",
            "tran $&tstep $&tstop"]


# ----------------------------------------------------------------------------- deck

def _arc_keys(d: Dut) -> tuple[str, ...]:
    """The measurements of an arc run, as echoed: Q's delays and transitions, then QB's
    (if the latch has it)."""
    la, _ = _latch(d)
    return ("dr", "df", "tr", "tf") + (("drb", "dfb", "trb", "tfb") if la.qn else ())


def _arc_shots(d: Dut, vdd: float, driven, slews, loads, srcs) -> list[str]:
    """Transparent arcs (tag DARC) and write arcs (tag WARC), one transient each per
    (slew, load)."""
    la, _ = _latch(d)
    lo, mid, hi = SLEW_LOW * vdd, DELAY_AT * vdd, SLEW_HIGH * vdd
    q, p, we = node(la.q), char.src(d, la.data, driven), node(la.enable)
    qb = node(la.qn) if la.qn else None
    names = " ".join(f"$&{k}" for k in _arc_keys(d))
    L = []
    for i, s in enumerate(slews):
        R = _ramp(s)
        for j, ld in enumerate(loads):
            cl = ld * 1e-12
            # transparent: D rises, holds, falls, holds (the enable high)
            pw = _settle(ld) + R
            t1 = Lin(T_START + R) + pw
            L += [f"alter c{node(o)} = {cl:.6e}" for o in d.outputs]
            L += _waves_lines(d, vdd, {la.enable: _Wave(vdd),
                                       la.data: _Wave(0).edge(T_START, R, vdd).edge(t1, R, 0)}, "a")
            L += _tran((t1 + R + pw).expr())
            L += [f"let t1 = {t1.expr()}"] + _out_meas("", p, ("rise", 1), ("fall", 1), q, mid, lo, hi)
            if qb:
                L += _out_meas("b", p, ("fall", 1), ("rise", 1), qb, mid, lo, hi)
            L += [f"meas tran va find v({q}) at=$&t1", f"meas tran vb find v({q}) at=$&tsb"]
            mq, fq = _charges(srcs, [(f"{T_START:g}", "$&t1"), ("$&t1", "$&tstop")])
            L += mq
            L += [f'echo "DARC {i} {j} {names} $&va $&vb {" ".join(fq)}"', "destroy all"]
            # write: the enable falls (a fast preparatory edge), D rises, the enable rises
            # (Q rises), holds, falls, D falls, the enable rises (Q falls), holds
            Rp, gap = _ramp(PREP_SLEW), T_HOLD
            tA = T_START + Rp + gap + Rp + gap
            tB = Lin(tA + R) + pw
            tC = tB + (Rp + gap + Rp + gap)
            wew = (_Wave(vdd).edge(T_START, Rp, 0).edge(tA, R, vdd)
                   .edge(tB, Rp, 0).edge(tC, R, vdd))
            dw = _Wave(0).edge(T_START + Rp + gap, Rp, vdd).edge(tB + (Rp + gap), Rp, 0)
            L += _waves_lines(d, vdd, {la.enable: wew, la.data: dw}, "w")
            L += _tran((tC + R + pw).expr())
            L += [f"let tb = {tB.expr()}", f"let tc = {tC.expr()}"]
            L += _out_meas("", we, ("rise", 1), ("rise", 2), q, mid, lo, hi)
            if qb:
                L += _out_meas("b", we, ("rise", 2), ("rise", 1), qb, mid, lo, hi)
            L += [f"meas tran va find v({q}) at=$&tb", f"meas tran vb find v({q}) at=$&tsb"]
            mq, fq = _charges(srcs, [(f"{tA:.6e}", "$&tb"), ("$&tc", "$&tstop")])
            L += mq
            L += [f'echo "WARC {i} {j} {names} $&va $&vb {" ".join(fq)}"', "destroy all"]
    return L


def quiet_runs(d: Dut) -> list[tuple[str, bool]]:
    """(pin, stored level): D toggling with the enable low and Q stored; the enable
    toggling with D equal to Q. No output moves."""
    la, _ = _latch(d)
    return [(la.data, False), (la.data, True), (la.enable, False), (la.enable, True)]


def quiet_when(d: Dut, pin: str, level: bool) -> str:
    la, _ = _latch(d)
    if pin == la.data:
        return when({la.enable: False, la.q: level})
    return when({la.data: level, la.q: level})


def _quiet_waves(d: Dut, vdd: float, pin: str, level: bool, R: float, settle: Lin):
    """Waves of a quiet toggle: window a holds the pin's first edge, b its second."""
    la, _ = _latch(d)
    v = vdd if level else 0.0
    if pin == la.data:
        Rp = _ramp(PREP_SLEW)
        t1 = T_START + Rp + T_HOLD
        t2 = Lin(t1 + R) + settle + R
        waves = {la.enable: _Wave(vdd).edge(T_START, Rp, 0),
                 la.data: _Wave(v).edge(t1, R, vdd - v).edge(t2, R, v)}
    else:
        t1 = T_START
        t2 = Lin(t1 + R) + settle + R
        waves = {la.data: _Wave(v), la.enable: _Wave(vdd).edge(t1, R, 0).edge(t2, R, vdd)}
    return waves, Lin(t1), t2, t2 + R + settle + R


def _quiet_shots(d: Dut, vdd: float, slews, srcs) -> list[str]:
    L = [f"alter c{node(o)} = {REF_LOAD * 1e-12:.6e}" for o in d.outputs]
    for k, (pin, level) in enumerate(quiet_runs(d)):
        for i, s in enumerate(slews):
            R = _ramp(s)
            waves, t1, t2, tstop = _quiet_waves(d, vdd, pin, level, R, _settle(REF_LOAD))
            L += _waves_lines(d, vdd, waves, "q")
            L += _tran(tstop.expr())
            L += [f"let t2 = {t2.expr()}"]
            vs = []
            for o in d.outputs:
                L += [f"meas tran va_{node(o)} find v({node(o)}) at=$&t2",
                      f"meas tran vb_{node(o)} find v({node(o)}) at=$&tsb"]
                vs += [f"$&va_{node(o)}", f"$&vb_{node(o)}"]
            mq, fq = _charges(srcs, [(t1.expr(), "$&t2"), ("$&t2", "$&tstop")])
            L += mq
            L += [f'echo "PIN {k} {i} {" ".join(vs)} {" ".join(fq)}"', "destroy all"]
    return L


def cap_runs(d: Dut) -> list[tuple[str, str, bool]]:
    """(pin, kind, level) of the pin-capacitance runs: D with the enable low and Q stored
    low or high ("hold"); the enable with D equal to Q ("quiet") and with D the opposite
    of Q, a write ("write").

    D (and its complement) is measured with the enable low only: a configuration write
    sets D up before the enable rises and changes it after the enable falls. An edge of D
    while the enable is high is the transparent D -> Q arc, whose delay already carries
    what the write loads D with (the storage node and the fight against its pull-up,
    through the driver's resistance); counted as capacitance, that fight current, which
    stores no charge, made D's figure twenty times its capacitance with the enable low."""
    la, _ = _latch(d)
    return [(la.data, "hold", False), (la.data, "hold", True),
            (la.enable, "quiet", False), (la.enable, "quiet", True),
            (la.enable, "write", False), (la.enable, "write", True)]


def _cap_shots(d: Dut, vdd: float) -> list[str]:
    """Each run's charge from its pin's source (and a complement's) over window a (the
    pin's first edge) and b (its second). Outputs open."""
    la, comp = _latch(d)
    R = _ramp(CAP_SLEW)
    settle = Lin(T_HOLD)
    L = [f"alter c{node(o)} = {C_OPEN:g}" for o in d.outputs]
    for k, (pin, kind, level) in enumerate(cap_runs(d)):
        v = vdd if level else 0.0
        if kind in ("hold", "quiet"):
            waves, t1, t2, tstop = _quiet_waves(d, vdd, pin, level, R, settle)
        else:
            # stored `level`, D turned to the opposite, then the enable rises (window a,
            # Q flips) and falls (window b)
            Rp = _ramp(PREP_SLEW)
            t1 = Lin(T_START + Rp + T_HOLD + Rp + T_HOLD)
            t2 = t1 + R + settle + R
            waves = {la.data: _Wave(v).edge(T_START + Rp + T_HOLD, Rp, vdd - v),
                     la.enable: _Wave(vdd).edge(T_START, Rp, 0).edge(t1, R, vdd).edge(t2, R, 0)}
            tstop = t2 + R + settle + R
        L += _waves_lines(d, vdd, waves, "c")
        L += _tran(tstop.expr())
        pins = [pin] + ([comp] if pin == la.data and comp else [])
        mq, fq = _charges(pins, [(t1.expr(), t2.expr()), (t2.expr(), "$&tstop")])
        L += mq
        fq += ["0", "0"] * (2 - len(pins))
        L += [f'echo "CAP {k} {" ".join(fq)}"', "destroy all"]
    return L


def _inc(var: str) -> list[str]:
    return [f"let {var}_n = ${var} + 1", f'set {var} = "$&{var}_n"']


@dataclass(frozen=True)
class _Window:
    """The bracket of one setup/hold point: half-width B (s) around the enable's 50 % fall;
    a run at offset x puts D's 50 % crossing x after it."""
    B: float
    Rw: float
    Rd: float


def _window(sw: float, sd: float) -> _Window:
    """The bracket at enable slew sw and data slew sd (ns)."""
    Rw, Rd = _ramp(sw), _ramp(sd)
    return _Window(BRACKET_MARGIN * 1e-9 + (Rw + Rd) / 2, Rw, Rd)


def _search_tran(last: str) -> list[str]:
    """A search run: stops once the cell has settled after its last event (`last`, a
    control expression), with a time step of at most SEARCH_STEP."""
    return [f"let tstop = {last} + {_settle(CONSTRAINT_LOAD).expr()}",
            f"let tstep = {SEARCH_STEP:.6e}", "let tsb = tstop - tstep",
            "tran $&tstep $&tstop"]


def _setup_shot(d: Dut, vdd: float, driven, sw: float, sd: float, up: bool, first: bool, tag: str) -> list[str]:
    """One run of a setup/hold point at offset $x, leaving the flags sp (setup passes:
    Q takes the new value, crossing 50 % no later than $d0 + DEGRADE x |$d0| after D's
    50 % crossing, and Q and QB end within RAIL_TOL of the new rails) and hp (hold
    passes: Q and QB never leave the old rails by more than HOLD_GLITCH x VDD). The
    first run of a point (ample setup) measures $d0, D -> Q with ample setup. Each run
    starts with its first edge and ends T_HOLD (plus the load's settling) after the last
    of D's edge, the enable's and the latest crossing the setup criterion allows."""
    la, _ = _latch(d)
    mid = DELAY_AT * vdd
    q, p = node(la.q), char.src(d, la.data, driven)
    qb = node(la.qn) if la.qn else None
    g = _window(sw, sd)
    old, new = (0.0, vdd) if up else (vdd, 0.0)
    edge = "rise" if up else "fall"
    hi, lo = (1 - RAIL_TOL) * vdd, RAIL_TOL * vdd
    ghi, glo = (1 - HOLD_GLITCH) * vdd, HOLD_GLITCH * vdd
    if up:
        sp = f"(qx ge {mid:g}) and (qe ge {hi:g})" + (f" and (qbe le {lo:g})" if qb else "")
        hp = f"(qext le {glo:g})" + (f" and (qbext ge {ghi:g})" if qb else "")
        ext, bext = "max", "min"
    else:
        sp = f"(qx le {mid:g}) and (qe le {lo:g})" + (f" and (qbe ge {hi:g})" if qb else "")
        hp = f"(qext ge {ghi:g})" + (f" and (qbext le {glo:g})" if qb else "")
        ext, bext = "min", "max"
    S = []
    if first:
        S.append("set d0 = 0")
    # tw: the enable's 50 % fall, late enough for both edges to start at T_START or after
    S += [f"let tw = {T_START + g.Rw / 2:.6e}", f"let tw2 = {T_START + g.Rd / 2:.6e} - $x",
          "if tw2 gt tw", "let tw = tw2", "end",
          f"let tx = tw + $x + $d0 + {DEGRADE:g}*abs($d0)",
          f"let tlast = tw + {g.Rw / 2:.6e}",
          f"let tde = tw + $x + {g.Rd / 2:.6e}",
          "if tde gt tlast", "let tlast = tde", "end",
          "if tx gt tlast", "let tlast = tx", "end"]
    S += _waves_lines(d, vdd, {la.enable: _Wave(vdd).edge(f"tw - {g.Rw / 2:.6e}", g.Rw, 0),
                               la.data: _Wave(old).edge(f"tw + $x - {g.Rd / 2:.6e}", g.Rd, new)}, "s")
    S += _search_tran("tlast")
    if first:
        S += [_meas_delay("d0", p, edge, 1, q, edge, 1, mid), 'set d0 = "$&d0"',
              f"let tx = tw + $x + $d0 + {DEGRADE:g}*abs($d0)"]
    S += ["if tx gt tsb", "let tx = tsb", "end",
          f"meas tran qx find v({q}) at=$&tx",
          f"meas tran qe find v({q}) at=$&tsb",
          f"meas tran qext {ext} v({q}) from=0 to=$&tstop"]
    if qb:
        S += [f"meas tran qbe find v({qb}) at=$&tsb", f"meas tran qbext {bext} v({qb}) from=0 to=$&tstop"]
    S += [f"let sp = {sp}", f"let hp = {hp}",
          f'echo "{tag} $x $&sp $&hp $&qx $&qe $&qext' + (' $&qbext"' if qb else '"')]
    return S


def _constraint_blocks(d: Dut, vdd: float, driven, we_slews, data_slews, cells=None) -> list[str]:
    """Setup and hold of D against the enable's fall, per (enable slew, D slew, D's
    direction): the two ends of the bracket first, then one search shared by setup and
    hold until a step passes neither (it then lies between the two bounds), then each
    bound alone: BISECT_STEPS halvings of each bracket. `cells`, if given, are the (i, j)
    of we_slews x data_slews to search, else every one."""
    n = BISECT_STEPS
    L = [f"alter c{node(o)} = {CONSTRAINT_LOAD * 1e-12:.6e}" for o in d.outputs]
    for (i, sw), (j, sd), up in itertools.product(enumerate(we_slews), enumerate(data_slews), (True, False)):
        if cells is not None and (i, j) not in cells:
            continue
        tag = f"{i} {j} {int(up)}"
        B = _window(sw, sd).B

        def shot(first=False):
            return _setup_shot(d, vdd, driven, sw, sd, up, first, f"SHOT {tag}")

        L += [f'set x = "{-B:.6e}"'] + shot(True)
        L += ['set sp0 = "$&sp"', 'set hp0 = "$&hp"', "destroy all", f'set x = "{B:.6e}"'] + shot()
        L += ['set sp1 = "$&sp"', 'set hp1 = "$&hp"', "destroy all",
              f'set sl = "{-B:.6e}"', f'set sh = "{B:.6e}"', f'set hl = "{-B:.6e}"', f'set hh = "{B:.6e}"',
              "set ns = 0", "set nh = 0", "set shared = 1",
              f"repeat {2 * n}",
              f"let both = ($shared eq 1) and ($ns lt {n})",
              f"let alone_s = ($shared eq 0) and ($ns lt {n})",
              f"let alone_h = ($shared eq 0) and ($ns ge {n}) and ($nh lt {n})",
              'set both = "$&both"', 'set alone_s = "$&alone_s"', 'set alone_h = "$&alone_h"',
              "let go = $both or $alone_s or $alone_h", 'set go = "$&go"',
              "if $go",
              "let m = ($sl + $sh)/2",
              "if $alone_h", "let m = ($hl + $hh)/2", "end",
              'set x = "$&m"']
        L += shot()
        L += ["if $both",
              "if sp", "set sl = $x", "set hl = $x",
              "else",
              "if hp", "set sh = $x", "set hh = $x",
              "else", "set sh = $x", "set hl = $x", "set shared = 0", "end",
              "end"]
        L += _inc("ns") + _inc("nh")
        L += ["end",
              "if $alone_s", "if sp", "set sl = $x", "else", "set sh = $x", "end"]
        L += _inc("ns")
        L += ["end",
              "if $alone_h", "if hp", "set hh = $x", "else", "set hl = $x", "end"]
        L += _inc("nh")
        L += ["end", "destroy all", "end", "end",
              f'echo "SH {tag} $sl $sh $hl $hh $ns $nh $d0 $sp0 $hp0 $sp1 $hp1"']
    return L


def _mpw_outputs(d: Dut) -> list[tuple[str, str]]:
    """(output, control-variable suffix) of the pulse-width criterion: Q, and QB if the
    latch has it (its own enable -> QB arc, the slow side of a write of 0)."""
    la, _ = _latch(d)
    return [(la.q, "")] + ([(la.qn, "b")] if la.qn else [])


def _mpw_shot(d: Dut, vdd: float, sw: float, up: bool, first: bool, tag: str) -> list[str]:
    """One run of a pulse-width search at the 50 %-50 % width $w, leaving the flag ok (the
    pulse writes: Q crosses 50 % no later than $dw + DEGRADE x |$dw| after the enable's
    50 % rise, QB no later than $dwb + DEGRADE x |$dwb|, and both end within RAIL_TOL of
    the new rails). The first run of a search (the ample pulse, the bracket's upper end)
    measures $dw and $dwb, the enable -> Q and -> QB delays with that pulse. Below one
    ramp the pulse is a triangle (same slopes) that peaks short of VDD; its 50 % rise is
    at the same instant. The run ends T_HOLD (plus the load's settling) after the later of
    the enable's fall and the latest crossing allowed."""
    la, _ = _latch(d)
    we = node(la.enable)
    mid = DELAY_AT * vdd
    Rw, Rp = _ramp(sw), _ramp(PREP_SLEW)
    old, new = (0.0, vdd) if up else (vdd, 0.0)
    tD = T_START + Rp + T_HOLD
    tP = tD + Rp + T_HOLD
    tw = tP + Rw / 2                                        # the enable's 50 % rise
    outs = _mpw_outputs(d)
    # (node, its edge in the write, the suffix of its control variables)
    spec = [(node(o), ("rise" if up == (o == la.q) else "fall"), s) for o, s in outs]
    S = [f"set dw{s} = 0" for _, _, s in spec] if first else []
    S += [f"let a = ($w + {Rw:.6e})/2", f"if a gt {Rw:.6e}", f"let a = {Rw:.6e}", "end",
          f"let fl = $w - {Rw:.6e}", "if fl lt 1e-15", "let fl = 1e-15", "end",
          f"let vpk = {vdd:g}*a/{Rw:.6e}",
          f"let tlast = {tP:.6e} + 2*a + fl"]
    for _, _, s in spec:
        S += [f"let tx{s} = {tw:.6e} + $dw{s} + {DEGRADE:g}*abs($dw{s})",
              f"if tx{s} gt tlast", f"let tlast = tx{s}", "end"]
    pulse = (_Wave(vdd).edge(T_START, Rp, 0).edge(f"{tP:.6e}", "a", "$&vpk")
             .edge(f"{tP:.6e} + a + fl", "a", 0))
    S += _waves_lines(d, vdd, {la.data: _Wave(old).edge(tD, Rp, new), la.enable: pulse}, "m")
    S += _search_tran("tlast")
    ok = []
    for n, edge, s in spec:
        if first:
            S += [_meas_delay(f"dw{s}", we, "rise", 1, n, edge, 1, mid), f'set dw{s} = "$&dw{s}"',
                  f"let tx{s} = {tw:.6e} + $dw{s} + {DEGRADE:g}*abs($dw{s})"]
        S += [f"if tx{s} gt tsb", f"let tx{s} = tsb", "end",
              f"meas tran x{s} find v({n}) at=$&tx{s}", f"meas tran e{s} find v({n}) at=$&tsb"]
        if edge == "rise":
            ok += [f"(x{s} ge {mid:g})", f"(e{s} ge {(1 - RAIL_TOL) * vdd:g})"]
        else:
            ok += [f"(x{s} le {mid:g})", f"(e{s} le {RAIL_TOL * vdd:g})"]
    S += [f"let ok = {' and '.join(ok)}",
          f'echo "{tag} $w $&ok ' + " ".join(f"$&x{s} $&e{s}" for _, _, s in spec) + '"']
    return S


def _mpw_blocks(d: Dut, vdd: float, slews) -> list[str]:
    """Minimum high pulse of the enable, per (enable slew, direction): the ample pulse
    first (it measures the reference delays and must pass), then no pulse (must fail),
    then BISECT_STEPS halvings of [0, ample]."""
    n = BISECT_STEPS
    refs = " ".join(f"$dw{s}" for _, s in _mpw_outputs(d))
    L = [f"alter c{node(o)} = {CONSTRAINT_LOAD * 1e-12:.6e}" for o in d.outputs]
    for (i, sw), up in itertools.product(enumerate(slews), (True, False)):
        tag = f"{i} {int(up)}"
        W = _ramp(sw) + BRACKET_MARGIN * 1e-9

        def shot(first=False) -> list[str]:
            return _mpw_shot(d, vdd, sw, up, first, f"MSHOT {tag}")

        L += [f'set w = "{W:.6e}"'] + shot(True) + ['set ok1 = "$&ok"', "destroy all", 'set w = "0"']
        L += shot() + ['set ok0 = "$&ok"', "destroy all",
                       'set lo = "0"', f'set hi = "{W:.6e}"',
                       f"repeat {n}", "let m = ($lo + $hi)/2", 'set w = "$&m"']
        L += shot() + ["if ok", "set hi = $w", "else", "set lo = $w", "end", "destroy all", "end",
                       f'echo "MPW {tag} $lo $hi $ok0 $ok1 {refs}"']
    return L


def _leak_lines(d: Dut, vdd: float, gmin: float) -> list[str]:
    """Each state written (the enable high with D at the stored value, then the enable
    falls and D takes the state's value) and held for LEAK_HOLD: the run's last step,
    up to LEAK_LAST of LEAK_HOLD long, is the DC solution continued from the stored state (an
    operating point of its own would find either state of the bistable cell)."""
    la, _ = _latch(d)
    driven = char.data_inputs(d)
    Rp = _ramp(PREP_SLEW)
    L = [f"option gmin={gmin:g}"]
    supplies = {p: v for p, v in spicebench.supply_nodes(d, vdd).items() if v}
    for k, st in enumerate(leakage_states(d)):
        qv, dv = (vdd if st[la.q] else 0.0), (vdd if st[la.data] else 0.0)
        enable = _Wave(vdd) if st[la.enable] else _Wave(vdd).edge(T_START, Rp, 0)
        data = _Wave(qv) if dv == qv else _Wave(qv).edge(T_START + Rp + T_HOLD, Rp, dv)
        L += _waves_lines(d, vdd, {la.data: data, la.enable: enable}, "l")
        L += [f"tran {LEAK_HOLD / STEPS:.6e} {LEAK_HOLD:.6e} 0 {LEAK_HOLD * LEAK_LAST:.6e}",
              "let n = length(time) - 1"]
        # power delivered by every source at the last point
        terms = [f"{v:g}*v{node(p)}#branch[n]" for p, v in supplies.items()]
        terms += [f"v({char.src(d, p, driven)})[n]*v{node(p)}#branch[n]" for p in d.inputs]
        L += [f"let pleak = -({' + '.join(terms)})", f"let vq = v({node(la.q)})[n]",
              f'echo "LEAK {k} $&pleak $&vq"', "destroy all"]
    return L


def nodeset_leakage(d: Dut, corner: str, rundir: Path, q: bool, gmin: float = LEAK_GMIN) -> list[tuple[str, float]]:
    """The leakage states that store q, each by an operating point with `.nodeset` on Q
    and QB (the other way of holding a bistable cell): what the written figures are
    checked against."""
    la, _ = _latch(d)
    if not la.qn:
        raise UgfabError(f"cell {d.cell}: .nodeset needs both storage nodes as outputs; {la.q}'s complement is internal")
    c = _corners.parse(corner)
    vdd = c.vdd
    driven = char.data_inputs(d)
    nodeset = f".nodeset v({node(la.q)})={vdd if q else 0:g} v({node(la.qn)})={0 if q else vdd:g}"
    L = _preamble(d, c, f"ugfab latch leakage of {d.cell} at {c.name} by .nodeset", False, [nodeset])
    L.append(f"option gmin={gmin:g}")
    if driven:
        # the driver's resistance carries no current at DC; any value will do
        L += ["alter vrup dc = 1k", "alter vrdn dc = 1k"]
    supplies = {p: v for p, v in spicebench.supply_nodes(d, vdd).items() if v}
    states = [st for st in leakage_states(d) if st[la.q] == q]
    for k, st in enumerate(states):
        L += _waves_lines(d, vdd, {la.data: _Wave(vdd if st[la.data] else 0.0),
                                   la.enable: _Wave(vdd if st[la.enable] else 0.0)}, "n")
        terms = [f"{v:g}*v{node(p)}#branch" for p, v in supplies.items()]
        terms += [f"v({char.src(d, p, driven)})*v{node(p)}#branch" for p in d.inputs]
        L += ["op", f"let pleak = -({' + '.join(terms)})", f"let vq = v({node(la.q)})",
              f'echo "NLEAK {k} $&pleak $&vq"', "destroy all"]
    L += ["quit", ".endc", ".end", ""]
    where = f"ngspice {rundir}/nodeset_{c.name}.log"
    rows = spicebench.records(spicebench.run("\n".join(L), rundir, f"nodeset_{c.name}"), "NLEAK", 3, where)
    if len(rows) != len(states):
        raise UgfabError(f"{where}: {len(rows)} of {len(states)} states came back")
    out = []
    for (k, p, vq), st in zip(rows, states):
        if abs(vq - (vdd if q else 0.0)) > RAIL_TOL * vdd:
            raise UgfabError(f"{where}: {when(st)}: the operating point did not keep Q ({vq:.3f} V)")
        out.append((when(st), max(p * 1e9, LEAK_FLOOR)))
    return out


def deck(d: Dut, c: _corners.Corner, slews=LATCH_SLEWS, loads=LATCH_LOADS, arcs: bool = True,
         power: bool = True, constraints: bool = True, leakage: bool = True,
         leak_gmin: float = LEAK_GMIN, constraint_slews=CONSTRAINT_SLEWS, data_slews=None,
         mpw_slews=MPW_SLEWS, constraint_cells=None) -> str:
    """One corner's session. The setup/hold searches run over enable slews
    `constraint_slews` x data slews `data_slews` (by default the same), or only at the
    (i, j) of `constraint_cells` if given; the pulse-width searches over `mpw_slews` (none
    if empty)."""
    vdd = c.vdd
    driven = char.data_inputs(d)
    srcs = char.charge_sources(d, vdd)
    L = _preamble(d, c, f"ugfab latch characterisation of {d.cell} at {c.name}")
    if arcs:
        L += _arc_shots(d, vdd, driven, slews, loads, srcs)
    if power:
        L += _cap_shots(d, vdd)
        L += _quiet_shots(d, vdd, slews, srcs)
    if constraints:
        L += _constraint_blocks(d, vdd, driven, constraint_slews,
                                constraint_slews if data_slews is None else data_slews, constraint_cells)
        L += _mpw_blocks(d, vdd, mpw_slews)
    if leakage:
        L += _leak_lines(d, vdd, leak_gmin)
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def trial_deck(d: Dut, c: _corners.Corner, trials) -> str:
    """Single setup/hold runs at given offsets (enable slew, data slew, up, x; all in ns,
    x D's 50 % crossing minus the enable's 50 % fall), each after the ample-setup run
    that measures its reference delay: what the searches decide, at points of one's
    choosing (table points or not)."""
    vdd = c.vdd
    driven = char.data_inputs(d)
    L = _preamble(d, c, f"ugfab latch setup/hold trials of {d.cell} at {c.name}")
    L += [f"alter c{node(o)} = {CONSTRAINT_LOAD * 1e-12:.6e}" for o in d.outputs]
    for k, (sw, sd, up, x) in enumerate(trials):
        L += [f'set x = "{-_window(sw, sd).B:.6e}"']
        L += _setup_shot(d, vdd, driven, sw, sd, up, True, f"REF {k}") + ["destroy all", f'set x = "{x * 1e-9:.6e}"']
        L += _setup_shot(d, vdd, driven, sw, sd, up, False, f"TRIAL {k}") + ["destroy all"]
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def pulse_trials(d: Dut, corner: str, rundir: Path, points) -> list[tuple[bool, bool]]:
    """(writes by the criterion, flips the cell) of each (enable slew, up, w) pulse (ns),
    each after the ample pulse that measures its reference delays: what the pulse-width
    searches decide, at slews and widths of one's choosing. Flipping is the rail half of
    the criterion alone: Q and QB end within RAIL_TOL of the new rails, however late they
    got there."""
    c = _corners.parse(corner)
    vdd = c.vdd
    points = list(points)
    L = _preamble(d, c, f"ugfab latch pulse-width trials of {d.cell} at {c.name}")
    L += [f"alter c{node(o)} = {CONSTRAINT_LOAD * 1e-12:.6e}" for o in d.outputs]
    for k, (sw, up, w) in enumerate(points):
        W = _ramp(sw) + BRACKET_MARGIN * 1e-9
        L += [f'set w = "{W:.6e}"'] + _mpw_shot(d, vdd, sw, up, True, f"PREF {k}") + ["destroy all"]
        L += [f'set w = "{w * 1e-9:.6e}"'] + _mpw_shot(d, vdd, sw, up, False, f"PTRIAL {k}") + ["destroy all"]
    L += ["quit", ".endc", ".end", ""]
    out = spicebench.run("\n".join(L), rundir, f"ptrial_{c.name}")
    la, _ = _latch(d)
    outs = _mpw_outputs(d)
    rows = spicebench.records(out, "PTRIAL", 3 + 2 * len(outs), f"ngspice {rundir}/ptrial_{c.name}.log")
    if len(rows) != len(points):
        raise UgfabError(f"{rundir}: {len(rows)} of {len(points)} pulse trials came back")
    res = []
    for row, (_sw, up, _w) in zip(rows, points):
        ends = row[4::2]
        flips = all(abs(e - (vdd if up == (o == la.q) else 0.0)) <= RAIL_TOL * vdd
                    for (o, _), e in zip(outs, ends))
        res.append((row[2] > 0.5, flips))
    return res


def trials(d: Dut, corner: str, rundir: Path, points) -> list[tuple[bool, bool]]:
    """(setup passes, hold passes) of each (enable slew, data slew, up, x) run (ns), by
    trial_deck."""
    c = _corners.parse(corner)
    points = list(points)
    out = spicebench.run(trial_deck(d, c, points), rundir, f"trial_{c.name}")
    la, _ = _latch(d)
    rows = spicebench.records(out, "TRIAL", 8 if la.qn else 7, f"ngspice {rundir}/trial_{c.name}.log")
    if len(rows) != len(points):
        raise UgfabError(f"{rundir}: {len(rows)} of {len(points)} trials came back")
    return [(r[2] > 0.5, r[3] > 0.5) for r in rows]


def _preamble(d: Dut, c: _corners.Corner, title: str, probe: bool = True, cards=()) -> list[str]:
    """The deck up to and into its control script: models, cell, sources (the data
    inputs behind the driver), output loads, `cards`; with `probe`, the driver's
    measurement and the settling resistance $rset it sets."""
    driven = char.data_inputs(d)
    L = spicebench.header(d, c, title)
    L += char._sources(d, driven, c.vdd)
    L.append(spicebench.instance(d))
    L += [f"C{node(o)} {node(o)} 0 1f" for o in d.outputs]
    L += list(cards)
    if not probe:
        return L + [".control"]
    net, ctl = char._driver_probe(c) if driven else ([], [])
    if driven:
        ctl = ctl + [f"let rset = {R_SETTLE:g} + {SETTLE_PER_DRIVER}*$rdrv", 'set rset = "$&rset"']
    else:
        ctl = [f'set rset = "{R_SETTLE:g}"']
    return L + net + [".control"] + ctl


# ----------------------------------------------------------------------------- results

def _energy(d: Dut, vdd: float, qs, after: dict, rose: list, caps: dict, load_pf: float) -> float:
    """char.edge_energy of one window from its echoed charges (integrals of branch current)."""
    srcs = char.charge_sources(d, vdd)
    q = {s: -x for s, x in zip(srcs, qs)}
    return char.edge_energy(d, vdd, q, after, rose, caps, load_pf)


def _rose(pin: str | None) -> list[str]:
    """The pins that rose in an edge: the pin, or none for an absent complement."""
    return [pin] if pin else []


def _after(d: Dut, data: bool, enable: bool) -> dict:
    la, comp = _latch(d)
    after = {la.data: data, la.enable: enable}
    if comp:
        after[comp] = not data
    return after


def simulate(d: Dut, c: _corners.Corner, rundir: Path, slews=LATCH_SLEWS, loads=LATCH_LOADS,
             arcs: bool = True, power: bool = True, constraints: bool = True,
             leakage: bool = True, leak_gmin: float = LEAK_GMIN, constraint_slews=CONSTRAINT_SLEWS,
             data_slews=None, mpw_slews=MPW_SLEWS, constraint_cells=None) -> LatchResult:
    """One corner in one ngspice session. Internal power needs the capacitances, which
    `power` measures. The constraint searches run at the slews of `deck`; entries of
    cells not in `constraint_cells` (if given) are None."""
    t0 = time.monotonic()
    la, _ = _latch(d)
    vdd = c.vdd
    driven = char.data_inputs(d)
    constraint_slews = tuple(constraint_slews)
    data_slews = constraint_slews if data_slews is None else tuple(data_slews)
    cells = None if constraint_cells is None else sorted(set(constraint_cells))
    out = spicebench.run(deck(d, c, slews, loads, arcs, power, constraints, leakage, leak_gmin,
                              constraint_slews, data_slews, tuple(mpw_slews), cells),
                         rundir, f"latch_{c.name}")
    where = f"ngspice {rundir}/latch_{c.name}.log"
    rdrv = {}
    if driven:
        rows = spicebench.records(out, "DRIVER", 6, where)
        if len(rows) != 1 or not min(rows[0][:2]) > 0:
            raise UgfabError(f"{where}: no output resistance of {char.DRIVER} came back")
        rdrv = {p: tuple(rows[0][:2]) for p in driven}
    caps = _caps(d, vdd, out, where) if power else {}
    groups = _arcs(d, vdd, out, where, slews, loads, caps, power) if arcs else []
    pin_power = _pin_power(d, vdd, out, where, slews, caps) if power else []
    r = LatchResult(d.cell, c, tuple(slews), tuple(loads), groups, caps, [], pin_power, rdrv)
    if constraints:
        r.constraint_slews, r.data_slews, r.mpw_slews = constraint_slews, data_slews, tuple(mpw_slews)
        _constraints(d, r, out, where, cells)
    if leakage:
        states = leakage_states(d)
        rows = spicebench.records(out, "LEAK", 3, where)
        if len(rows) != len(states):
            raise UgfabError(f"{where}: {len(rows)} of {len(states)} leakage states came back")
        for k, p, vq in rows:
            st = states[int(k)]
            if abs(vq - (vdd if st[la.q] else 0.0)) > RAIL_TOL * vdd:
                raise UgfabError(f"{where}: leakage state {when(st)} did not hold Q ({vq:.3f} V)")
            r.leakage.append((when(st), max(p * 1e9, LEAK_FLOOR)))
    r.seconds = time.monotonic() - t0
    return r


def _arcs(d: Dut, vdd: float, out: str, where: str, slews, loads, caps: dict, power: bool) -> list[Arc]:
    la, comp = _latch(d)
    ns = len(char.charge_sources(d, vdd))
    nl = len(d.outputs) * 1.0
    keys = _arc_keys(d)
    nk = len(keys)
    tabs = {}
    for tag in ("DARC", "WARC"):
        rows = spicebench.records(out, tag, 4 + nk + 2 * ns, where)
        if len(rows) != len(slews) * len(loads):
            raise UgfabError(f"{where}: {len(rows)} of {len(slews) * len(loads)} {tag} runs came back")
        t = {k: [[0.0] * len(loads) for _ in slews] for k in keys + ("ea", "eb")}
        for row in rows:
            i, j = int(row[0]), int(row[1])
            va, vb = row[2 + nk], row[3 + nk]
            char._settled(where, f"{tag} at slew {slews[i]} ns, load {loads[j]} pF", vdd, (va, vb), (vdd, 0.0))
            for k, v in zip(keys, row[2:2 + nk]):
                t[k][i][j] = v * 1e9
            if power:
                qa, qb = row[4 + nk:4 + nk + ns], row[4 + nk + ns:4 + nk + 2 * ns]
                # every output toggles: each load's 1/2 C V^2 is a tool's switching power
                ld = loads[j] * nl
                if tag == "DARC":
                    t["ea"][i][j] = _energy(d, vdd, qa, _after(d, True, True), [la.data], caps, ld)
                    t["eb"][i][j] = _energy(d, vdd, qb, _after(d, False, True), _rose(comp), caps, ld)
                else:
                    t["ea"][i][j] = _energy(d, vdd, qa, _after(d, True, True), [la.enable], caps, ld)
                    t["eb"][i][j] = _energy(d, vdd, qb, _after(d, False, True), [la.enable], caps, ld)
        tabs[tag] = t
    groups = []
    for o in d.outputs:
        for pin in d.inputs:
            t = tabs["WARC" if pin == la.enable else "DARC"]
            isq = o == la.q
            tables = ({"cell_rise": t["dr"], "cell_fall": t["df"], "rise_transition": t["tr"],
                       "fall_transition": t["tf"]} if isq else
                      {"cell_rise": t["drb"], "cell_fall": t["dfb"], "rise_transition": t["trb"],
                       "fall_transition": t["tfb"]})
            if power and isq:
                tables |= {"rise_power": t["ea"], "fall_power": t["eb"]}
            if pin == la.enable:
                sense, kind = "non_unate", "rising_edge"
            else:
                follows = (pin == la.data) == isq
                sense, kind = ("positive_unate" if follows else "negative_unate"), "combinational"
            groups.append(Arc(pin, o, sense, kind, tables))
    return groups


def _caps(d: Dut, vdd: float, out: str, where: str) -> dict:
    la, comp = _latch(d)
    runs = cap_runs(d)
    rows = spicebench.records(out, "CAP", 5, where)
    if len(rows) != len(runs):
        raise UgfabError(f"{where}: {len(rows)} of {len(runs)} capacitance runs came back")
    res: dict = {}
    for row in rows:
        pin, kind, level = runs[int(row[0])]
        if pin == la.data:
            # windows a, b of the pin and of its complement: (qa_p, qa_c, qb_p, qb_c)
            per = {pin: (row[1], row[3])}
            if comp:
                per[comp] = (row[2], row[4])
            # D starts at Q's stored level (the enable low): its first edge rises if Q is low
            first_rise = {pin: not level, comp: level}
        else:
            per = {pin: (row[1], row[2])}
            first_rise = {pin: kind == "write"}
        for p, (qa, qb) in per.items():
            qr, qf = (qa, qb) if first_rise[p] else (qb, qa)
            # a rising pin draws charge from its source (negative branch current)
            cr, cf = -qr / vdd * 1e12, qf / vdd * 1e12
            r0, f0 = res.get(p, (0.0, 0.0))
            res[p] = (max(r0, cr), max(f0, cf))
    return res


def _pin_power(d: Dut, vdd: float, out: str, where: str, slews, caps: dict) -> list:
    la, comp = _latch(d)
    ns = len(char.charge_sources(d, vdd))
    runs = quiet_runs(d)
    nv = 2 * len(d.outputs)
    rows = spicebench.records(out, "PIN", 2 + nv + 2 * ns, where)
    if len(rows) != len(runs) * len(slews):
        raise UgfabError(f"{where}: {len(rows)} of {len(runs) * len(slews)} input-pin power runs came back")
    res = {k: char.PinPower(pin, quiet_when(d, pin, lv), [0.0] * len(slews), [0.0] * len(slews))
           for k, (pin, lv) in enumerate(runs)}
    for row in rows:
        k, i = int(row[0]), int(row[1])
        pin, lv = runs[k]
        for n, o in enumerate(d.outputs):
            level = vdd if (lv if o == la.q else not lv) else 0.0
            char._settled(where, f"quiet toggle of {pin} in {quiet_when(d, pin, lv)} at slew {slews[i]} ns",
                          vdd, row[2 + 2 * n:4 + 2 * n], (level, level))
        qa, qb = row[2 + nv:2 + nv + ns], row[2 + nv + ns:2 + nv + 2 * ns]
        if pin == la.data:
            ea = _energy(d, vdd, qa, _after(d, not lv, False), _rose(comp if lv else la.data), caps, 0.0)
            eb = _energy(d, vdd, qb, _after(d, lv, False), _rose(la.data if lv else comp), caps, 0.0)
            # the pin's first edge: a rise if Q (= its level before) is low
            rise, fall = (eb, ea) if lv else (ea, eb)
        else:
            fall = _energy(d, vdd, qa, _after(d, lv, False), [], caps, 0.0)
            rise = _energy(d, vdd, qb, _after(d, lv, True), [la.enable], caps, 0.0)
        res[k].rise[i], res[k].fall[i] = rise, fall
    return list(res.values())


def _constraints(d: Dut, r: LatchResult, out: str, where: str, cells=None) -> None:
    """The searches' results, at r's constraint_slews x data_slews (only `cells`, if
    given) and mpw_slews."""
    n1, n2, nm = len(r.constraint_slews), len(r.data_slews), len(r.mpw_slews)
    for dirn in ("rise", "fall"):
        r.setup[dirn] = [[None] * n2 for _ in range(n1)]
        r.hold[dirn] = [[None] * n2 for _ in range(n1)]
        r.d0[dirn] = [[None] * n2 for _ in range(n1)]
    rows = spicebench.records(out, "SH", 14, where)
    want = 2 * (n1 * n2 if cells is None else len(cells))
    if len(rows) != want:
        raise UgfabError(f"{where}: {len(rows)} of {want} setup/hold searches came back")
    for i, j, up, sl, sh, hl, hh, ns, nh, d0, sp0, hp0, sp1, hp1 in rows:
        i, j = int(i), int(j)
        dirn = "rise" if up else "fall"
        what = f"D {dirn} at enable slew {r.constraint_slews[i]} ns, D slew {r.data_slews[j]} ns"
        if not (sp0 > 0.5 and hp0 < 0.5 and sp1 < 0.5 and hp1 > 0.5):
            raise UgfabError(f"{where}: {what}: the bracket's ends do not fall on their sides "
                             f"(early: setup {sp0:g} hold {hp0:g}; late: setup {sp1:g} hold {hp1:g}); "
                             "raise BRACKET_MARGIN")
        if int(ns) != BISECT_STEPS or int(nh) != BISECT_STEPS:
            raise UgfabError(f"{where}: {what}: {int(ns)} and {int(nh)} of {BISECT_STEPS} steps ran")
        # x = D minus the enable: setup is -x at its passing end, hold +x at its own
        r.setup[dirn][i][j] = Search(-sl * 1e9, (sh - sl) * 1e9)
        r.hold[dirn][i][j] = Search(hh * 1e9, (hh - hl) * 1e9)
        r.d0[dirn][i][j] = d0 * 1e9
    outs = [o for o, _ in _mpw_outputs(d)]
    rows = spicebench.records(out, "MPW", 6 + len(outs), where)
    if len(rows) != 2 * nm:
        raise UgfabError(f"{where}: {len(rows)} of {2 * nm} pulse-width searches came back")
    per = {}
    for i, up, lo, hi, ok0, ok1, *refs in rows:
        i = int(i)
        what = f"pulse width at enable slew {r.mpw_slews[i]} ns, writing {int(up)}"
        if not (ok0 < 0.5 and ok1 > 0.5):
            raise UgfabError(f"{where}: {what}: the bracket's ends do not fall on their sides; "
                             "raise BRACKET_MARGIN")
        # a reference is the delay of a pulse that lasts: the output crosses 50 % before
        # the enable starts to fall, so a wider pulse would give the same delay
        ample = _ramp(r.mpw_slews[i]) / 2 + BRACKET_MARGIN * 1e-9
        for o, dw in zip(outs, refs):
            if not 0 < dw < ample:
                raise UgfabError(f"{where}: {what}: {o} crosses 50 % {dw * 1e9:.4g} ns after the enable's "
                                 f"50 % rise, not before it falls; raise BRACKET_MARGIN")
        per.setdefault(i, []).append(Search(hi * 1e9, (hi - lo) * 1e9))
        r.mpw_write.setdefault(str(int(up)), [None] * nm)[i] = per[i][-1]
        r.mpw_d0.setdefault(str(int(up)), [None] * nm)[i] = {o: dw * 1e9 for o, dw in zip(outs, refs)}
    # the worse of writing 1 over 0 and 0 over 1
    r.mpw = [max(per[i], key=lambda s: s.value) for i in range(nm)]


def resolution(sw: float, sd: float | None = None) -> float:
    """ns: the widest final bracket of a setup/hold search at enable slew sw and data slew
    sd, or of a pulse-width search at enable slew sw (sd None): the first bracket halved
    BISECT_STEPS times, plus what ngspice's printing of the bracket's ends to ECHO_DIGITS
    significant digits may add."""
    first = _ramp(sw) + BRACKET_MARGIN * 1e-9 if sd is None else 2 * _window(sw, sd).B
    return first * 1e9 * (2.0 ** -BISECT_STEPS + 10.0 ** (1 - ECHO_DIGITS))


# ----------------------------------------------------------------------------- Liberty

def vio_template(n1: int = len(CONSTRAINT_SLEWS), n2: int | None = None) -> str:
    """The setup/hold template, named by its size as the kit names its own (vio_3_3_1):
    n1 enable slews x n2 data slews (n1 if None)."""
    return f"vio_{n1}_{n1 if n2 is None else n2}_1"


def mpw_template(n: int = len(MPW_SLEWS)) -> str:
    """The pulse-width template over n enable slews, named as the kit's constraint_3_0_1."""
    return f"constraint_{n}_0_1"


def _swap(dirn: str) -> str:
    return {"rise": "fall", "fall": "rise"}[dirn]


def liberty_text(d: Dut, r: LatchResult) -> str:
    c = r.corner
    st = d.stick
    la, comp = _latch(d)
    w = liberty.Writer()
    tmpl = f"del_1_{len(r.slews)}_{len(r.loads)}"
    n1, n2, nm = len(r.constraint_slews), len(r.data_slews), len(r.mpw_slews)
    worst = max(s.width for tab in (r.setup, r.hold) for rows in tab.values() for row in rows for s in row)
    w.comment(f"""Ugfab cell library {char.library_name(c.name, d.cell)}: {d.cell}, generated by ugfab.latchchar; do not edit.
Our own ngspice runs (ngspice, models {c.process} from the kit's combined sky130.lib.spice,
{c.temp:g} C, {c.vdd:.2f} V) on the Magic extraction with parasitic C. Every entry is
defined in docs/liberty.md.
Inputs are ideal linear ramps: a 20-80 % slew s is a 0-100 % ramp of s/{SLEW_HIGH - SLEW_LOW:g}.
{char._driver_note(r)}
Both outputs carry the table's load in every run. Setup, hold and pulse width are
bisections of {BISECT_STEPS} steps, written at the passing end of the final bracket
(at most {worst * 1e3:.3g} ps wide), outputs loaded with {CONSTRAINT_LOAD * 1e3:g} fF each.
Internal power is in pJ (1 V x 1 pF), leakage at gmin {LEAK_GMIN:g} S.""")
    sizes = (len(r.slews), len(r.loads))
    char.library_header(w, d, c, [
        ("power_lut_template", liberty.POWER_INPUTS, ("input_transition_time",), sizes[:1]),
        ("power_lut_template", liberty.POWER_OUTPUTS, ("input_transition_time", "total_output_net_capacitance"), sizes),
        ("lu_table_template", mpw_template(nm), ("related_pin_transition",), (nm,)),
        ("lu_table_template", tmpl, ("input_net_transition", "total_output_net_capacitance"), sizes),
        ("lu_table_template", vio_template(n1, n2), ("related_pin_transition", "constrained_pin_transition"),
         (n1, n2))])
    char.cell_head(w, d.cell, st, r.leakage)
    w.open("latch", ", ".join(f'"{v}"' for v in LATCH_VARS))
    w.attr("data_in", la.data, True)
    w.attr("enable", la.enable, True)
    w.close()
    char.pg_pins(w, st)
    for p in d.inputs:
        w.open("pin", f'"{p}"')
        if p == comp:
            w.comment(f"{p} and {la.data} are complements, driven together: both switch at the same\n"
                      f"instant with the same ramp. Capacitance is measured with {la.data} switching;\n"
                      f"arcs from {p} are that joint event, so its rise is {la.data}'s fall. The pair's\n"
                      f"internal energy when no output moves is on {la.data}: one event.")
        if p == la.enable:
            w.attr("clock", "true", True)
        char.input_pin(w, r.caps[p], [(pp.state, pp) for pp in r.pin_power if pp.pin == p], r.slews)
        if p in (la.data, comp):
            for kind, tab, note in (
                    ("setup_falling", r.setup,
                     f"{la.data}'s 50 % crossing before {la.enable}'s 50 % fall at which {la.q} still takes the new\n"
                     f"value, crossing 50 % no more than {DEGRADE * 100:g} % later than with ample setup, and {la.q}, {la.qn}\n"
                     f"end within {RAIL_TOL * 100:g} % of their rails"),
                    ("hold_falling", r.hold,
                     f"{la.data}'s 50 % crossing after {la.enable}'s 50 % fall from which neither {la.q} nor {la.qn}\n"
                     f"leaves its captured rail by more than {HOLD_GLITCH * 100:g} % of VDD")):
                w.open("timing")
                wid = max(s.width for rows in tab.values() for row in rows for s in row)
                w.comment(f"{note};\nthe passing end of a bisection bracket at most {wid * 1e3:.3g} ps wide")
                w.attr("related_pin", la.enable, True)
                w.attr("timing_type", kind)
                w.attr("violation_delay_degrade_pct", DEGRADE * 100)
                for name in ("rise_constraint", "fall_constraint"):
                    dirn = name.split("_")[0]
                    if p == comp:
                        dirn = _swap(dirn)
                    vals = [[s.value for s in row] for row in tab[dirn]]
                    w.table(name, vio_template(n1, n2), r.constraint_slews, r.data_slews, vals)
                w.close()
        if p == la.enable:
            w.open("timing")
            w.comment(f"the narrowest high pulse of {la.enable} (50 %-50 %) that writes the opposite value: {la.q} and\n"
                      f"{la.qn} each cross 50 % no more than {DEGRADE * 100:g} % later after {la.enable}'s 50 % rise than with\n"
                      f"an ample pulse, and end within {RAIL_TOL * 100:g} % of their rails; the worse of 0 over 1 and\n"
                      f"1 over 0; bracket at most {max(s.width for s in r.mpw) * 1e3:.3g} ps")
            w.attr("related_output_pin", la.q, True)
            w.attr("related_pin", la.enable, True)
            w.attr("timing_type", "min_pulse_width")
            w.attr("violation_delay_degrade_pct", DEGRADE * 100)
            w.table("rise_constraint", mpw_template(nm), r.mpw_slews, None, [s.value for s in r.mpw])
            w.close()
        w.close()
    for o in d.outputs:
        w.open("pin", f'"{o}"')
        w.attr("direction", "output", True)
        w.attr("function", LATCH_VARS[0] if o == la.q else LATCH_VARS[1], True)
        w.attr("max_capacitance", r.max_capacitance(o))
        w.attr("related_power_pin", char.RAILS[0], True)
        w.attr("related_ground_pin", char.RAILS[1], True)
        mine = [g for g in r.groups if g.out == o]
        if o == la.qn:
            w.comment(f"{la.q} and {la.qn} switch in one event; its internal energy is on {la.q}")
        for g in mine:
            if not all(n in g.tables for n in POWER):
                continue
            w.open("internal_power")
            w.attr("related_pin", g.pin, True)
            for n in POWER:
                w.table(n, liberty.POWER_OUTPUTS, r.slews, r.loads, g.tables[n])
            w.close()
        for g in mine:
            w.open("timing")
            if g.kind == "combinational":
                w.comment(f"transparent ({la.enable} high)" + (
                    f";\n{g.pin} and {la.data} switch together as complements: delays run from\n"
                    f"their common 50 % crossing" if g.pin == comp else ""))
            else:
                w.comment(f"{la.enable} rises while {la.data} already holds the value to be written")
            w.attr("related_pin", g.pin, True)
            w.attr("timing_sense", g.sense)
            w.attr("timing_type", g.kind)
            for name in TIMING:
                w.table(name, tmpl, r.slews, r.loads, g.tables[name])
            w.close()
        w.close()
    w.close()
    w.close()
    return w.text()


# ----------------------------------------------------------------------------- API

def record(d: Dut, r: LatchResult) -> dict:
    """What the Liberty file rounds or leaves out: every search's bracket, the reference
    delays of the setup and pulse-width criteria, the run's time."""
    return {"cell": d.cell, "corner": r.corner.name, "seconds": r.seconds,
            "constraint_slews": list(r.constraint_slews), "data_slews": list(r.data_slews),
            "mpw_slews": list(r.mpw_slews), "steps": BISECT_STEPS,
            "setup": {k: [[s and vars(s) for s in row] for row in v] for k, v in r.setup.items()},
            "hold": {k: [[s and vars(s) for s in row] for row in v] for k, v in r.hold.items()},
            "d0": r.d0, "mpw": [vars(s) for s in r.mpw],
            "mpw_write": {k: [vars(s) for s in v] for k, v in r.mpw_write.items()}, "mpw_d0": r.mpw_d0}


def characterise(cell: str, corners: list[str], outdir: Path, jobs: int = 2,
                 workdir: Path | None = None, pex: Path | None = None) -> list[Path]:
    """Write <cell>__<corner>.lib into outdir for each corner; returns the paths.
    Simulation files go to workdir (default build/char/<cell>), one folder per corner,
    with its searches' record (latch.json) beside its deck."""
    from . import tech
    cs = [_corners.parse(n) for n in corners]
    if not cs:
        raise UgfabError("corners: empty list")
    work = Path(workdir) if workdir else DEFAULT_WORK / cell
    d = spicebench.dut(cell, work, pex)
    _latch(d)
    results = spicebench.parallel(lambda c: simulate(d, c, work / c.name), cs, jobs)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    for r in results:
        (work / r.corner.name / "latch.json").write_text(json.dumps(record(d, r)))
        p = tech.liberty_path(cell, r.corner.name, outdir)
        p.write_text(liberty_text(d, r))
        paths.append(p)
    return paths


def resimulate(cell: str, corner: str, workdir: Path, slews, loads, pex: Path | None = None) -> LatchResult:
    """Every arc's timing tables on a grid of its own (e.g. the grid cells' centres),
    with the same bench as the Liberty tables."""
    c = _corners.parse(corner)
    d = spicebench.dut(cell, Path(workdir), pex)
    return simulate(d, c, Path(workdir) / f"resim_{c.name}", tuple(slews), tuple(loads),
                    power=False, constraints=False, leakage=False)


def resimulate_constraints(cell: str, corner: str, workdir: Path, slews, mpw_slews,
                           pex: Path | None = None, jobs: int = 1, cells=None) -> LatchResult:
    """The setup, hold and pulse-width searches at slews of one's choosing (e.g. the grid
    cells' centres), with the same bench as the Liberty tables: setup and hold at every
    (enable slew, data slew) of `slews` x `slews`, or only at the (i, j) of `cells` (the
    others None), the pulse width at `mpw_slews`. The searches are shared out among
    `jobs` sessions run at once, the pulse widths going with the first."""
    c = _corners.parse(corner)
    d = spicebench.dut(cell, Path(workdir), pex)
    slews, mpw_slews = tuple(slews), tuple(mpw_slews)
    todo = sorted(set(cells)) if cells is not None else list(itertools.product(range(len(slews)), repeat=2))
    parts = [todo[k::jobs] for k in range(max(1, min(jobs, len(todo))))]

    def run(k: int) -> LatchResult:
        return simulate(d, c, Path(workdir) / f"resim_constraints_{c.name}_{k}", (), (), arcs=False,
                        power=False, leakage=False, constraint_slews=slews, mpw_slews=mpw_slews if k == 0 else (),
                        constraint_cells=parts[k])

    done = spicebench.parallel(run, list(range(len(parts))), jobs)
    r = done[0]
    r.mpw_slews = mpw_slews
    for x in done[1:]:
        for tab in ("setup", "hold", "d0"):
            for dirn, rows in getattr(x, tab).items():
                for i, row in enumerate(rows):
                    for j, v in enumerate(row):
                        if v is not None:
                            getattr(r, tab)[dirn][i][j] = v
        r.seconds = max(r.seconds, x.seconds)
    return r


def constraint_within(sim: Search, lut: float) -> bool:
    """The constraint tables' interpolation rule: within CONSTRAINT_REL of the simulated
    boundary or within the final bracket of its search, whichever is larger."""
    return abs(sim.value - lut) <= max(CONSTRAINT_REL * abs(sim.value), sim.width)


def constraint_misses(lib: Path, d_or_cell, r: LatchResult) -> list[str]:
    """The setup and hold (each data edge) and pulse-width searches of r against the
    bilinear interpolation of the data pin's and the enable's tables in lib, by
    constraint_within."""
    d = spicebench.logical(d_or_cell) if isinstance(d_or_cell, str) else d_or_cell
    la, _ = _latch(d)
    cg = liberty.cell(liberty.read(lib), d.cell)

    def group(pin: str, kind: str):
        hits = [t for t in cg.one("pin", pin).all("timing")
                if t.get("related_pin") == la.enable and t.get("timing_type") == kind]
        if len(hits) != 1:
            raise UgfabError(f"{lib}: {len(hits)} {kind} groups on pin {pin}, expected 1")
        return hits[0]

    misses = []
    for kind, tab in (("setup_falling", r.setup), ("hold_falling", r.hold)):
        g = group(la.data, kind)
        for dirn, rows in tab.items():
            lut = liberty.table(g.one(f"{dirn}_constraint"))
            for i, sw in enumerate(r.constraint_slews):
                for j, sd in enumerate(r.data_slews):
                    if rows[i][j] is None:
                        continue
                    sim, at = rows[i][j], lut.at(sw, sd)
                    if not constraint_within(sim, at):
                        misses.append(f"{Path(lib).name}: {kind} {dirn} at enable slew {sw:.4g} ns, "
                                      f"{la.data} slew {sd:.4g} ns: simulated {sim.value:.5f} ns "
                                      f"(bracket {sim.width:.5f}), table {at:.5f} ns")
    if r.mpw:
        lut = liberty.table(group(la.enable, "min_pulse_width").one("rise_constraint"))
        for sw, sim in zip(r.mpw_slews, r.mpw):
            at = lut.at(sw)
            if not constraint_within(sim, at):
                misses.append(f"{Path(lib).name}: min_pulse_width at enable slew {sw:.4g} ns: simulated "
                              f"{sim.value:.5f} ns (bracket {sim.width:.5f}), table {at:.5f} ns")
    return misses


def interpolation_misses(lib: Path, d_or_cell, r: LatchResult) -> list[str]:
    """Each arc's simulated timing at r's points against the bilinear interpolation of
    the matching group (output, related pin) in lib: char.within's rule."""
    d = spicebench.logical(d_or_cell) if isinstance(d_or_cell, str) else d_or_cell
    L = liberty.read(lib)
    misses = []
    for g in r.groups:
        tables = liberty.arc_tables(L, d.cell, g.out, g.pin)
        for name in TIMING:
            for i, s in enumerate(r.slews):
                for j, ld in enumerate(r.loads):
                    sim, lut = g.tables[name][i][j], tables[name].at(s, ld)
                    if not char.within(sim, lut):
                        misses.append(f"{Path(lib).name}: {g.pin}->{g.out} {name} at {s:.4g} ns, "
                                      f"{ld:.4g} pF: simulated {sim:.5f} ns, table {lut:.5f} ns")
    return misses
