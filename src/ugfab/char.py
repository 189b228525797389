"""Characterisation: NLDM Liberty of a cell at named corners from our own ngspice runs on
the Magic-extracted netlist with parasitic C. What every entry means is docs/liberty.md.

One ngspice session per corner loads that corner's models once; every vector of the
corner (the slew x load grid of every arc with the charge of every source, the quiet
toggles of the input-pin power, the pin capacitances, the leakage states) runs inside it
with `alter` in control-language loops. Corners run in parallel, at most `jobs` at once,
one core each.

Arcs come from the stick's function, not from a list: for every free input, every state
of the other free inputs in which toggling it toggles the output is simulated. States
are grouped by sense, one timing group per (related pin, sense), as the kit writes its
mux2_1; a group names its states in `when` when the sense depends on them. A complementary
input (SB of S) switches with its partner at the same instant with the same ramp, so its
arc is the partner's event measured from the partner's 50 % crossing, which is also its own.

Drive and load: inputs come from ideal voltage ramps; the 20-80 % slew of the Liberty
index is 60 % of the ramp's 0-100 % time (slew_derate_from_library 1.0). For a pass-gate
cell the table therefore holds the gate's own delay from an ideal source; the upstream
driver's resistance in series with the pass gate is not in it (chain.py measures what
that leaves out).
"""
from __future__ import annotations

import itertools
import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import boolexpr, corners as _corners, liberty, spicebench
from .kit import UgfabError
from .spicebench import Dut, node
from .tech import ROOT

# The kit's limit on every input transition (its default_max_transition); the grid ends there.
MAX_TRANSITION = 1.5
# NLDM grid, the only copy: 20-80 % input slew (ns) x output load (pF). A pass gate's
# output transition is close to max(k x input slew, R x load), a ridge that runs
# diagonally through the grid and that bilinear interpolation cuts across; steps of at
# most ~1.5x on both axes keep every grid cell's centre within the 5 % check at every
# corner (steps of 1.7x missed it by 6 % at ss_n40C_1v60). The loads run past the one at
# which the output transition reaches MAX_TRANSITION at every corner (90 fF at
# ff_100C_1v95), so max_capacitance is read inside the tables. REF_SLEW / REF_LOAD (the point the
# Verilog specify block and the datasheet quote) are table points.
SLEWS = (0.01, 0.02, 0.035, 0.05, 0.075, 0.1, 0.15, 0.2, 0.28, 0.4, 0.55, 0.75, 1.0, 1.25,
         MAX_TRANSITION)
LOADS = (0.0005, 0.001, 0.002, 0.0035, 0.005, 0.0075, 0.011, 0.016, 0.023, 0.033, 0.047,
         0.068, 0.1, 0.15)
REF_SLEW, REF_LOAD = 0.1, 0.005
SLEW_LOW, SLEW_HIGH = 0.2, 0.8          # slew thresholds (fractions of VDD), as the kit
DELAY_AT = 0.5                          # delay threshold
RAMP_PER_SLEW = 1.0 / (SLEW_HIGH - SLEW_LOW)

# Time plan of one transient: first edge at T_START; each level is held long enough for
# the output to settle: T_HOLD + one ramp + (R_SETTLE + SETTLE_PER_DRIVER x the data
# inputs' driver resistance) x load. R_SETTLE is several times the pass gate's
# on-resistance at the slowest corner, T_HOLD covers the cell's own nodes behind a
# driver; the bench verifies the settling (SETTLE_TOL) instead of trusting it.
T_START = 5e-11
T_HOLD = 6e-10
R_SETTLE = 6e4
SETTLE_PER_DRIVER = 6
SETTLE_TOL = 0.02
STEPS = 1000                            # print step = stop time / STEPS; bounds the time step


@dataclass(frozen=True)
class TimePlan:
    """How long the arcs' levels are held (T_HOLD + ...), the time step (stop time /
    steps) and how close to its rail an output must be before each edge (fraction of VDD).
    An output a fraction f short of its rail when the next edge starts crosses 50 % early,
    by about f/2 of its delay."""
    hold: float = T_HOLD
    steps: int = STEPS
    settle_tol: float = SETTLE_TOL


PLAN = TimePlan()

CAP_SLEW = 0.1                          # ns; input ramps of the pin-capacitance runs
C_OPEN = 1e-18                          # F; "no load" (ngspice wants a capacitor value)

# ngspice's default gmin (1e-12 S) across each reverse-biased junction adds up to 27x the
# cell's own leakage at ss_n40C_1v60; at 1e-21 S a thousandfold lower gmin moves no state
# of tgmux2 at any corner (tests/test_leakage.py holds every figure to 1 % of that).
LEAK_GMIN = 1e-21
# nW. The simulator resolves a state's leakage to about 1e-16 W: the quietest states of
# tgmux2 (a few attoamps at the cold corners) move by that much when an unrelated part
# of the deck changes. A state below a hundred times that is written as LEAK_FLOOR, an
# upper bound, so that a 1 % comparison of every figure holds on any machine.
LEAK_FLOOR = 1e-5
# States share a timing group while the smallest lies within this fraction of the largest
# at every entry (1 ps at least: a delay crossing zero has no relative spread).
SPREAD_MAX = 0.02
SPREAD_FLOOR = 0.001

# A data input (one that reaches a transistor's source or drain, such as a pass gate's D0)
# passes its driver's current on to the output, so the driver's resistance is part of the
# path, and the driver sees the load behind the gate, which no table of the driver can
# know. Such an input is driven like a CMOS stage: through DRIVER's pull-up resistance
# while its ideal source is high and its pull-down resistance while low (blended linearly
# with the source's voltage), both measured at the start of each corner's session on the
# kit's own netlist of DRIVER (the slope of its rise and of its fall delay against load
# between DRIVER_LOADS at REF_SLEW). DRIVER is the kit's weakest common driver, so behind
# any stronger one the tables are pessimistic; a pass gate behind a pass gate sees more,
# which is the chain rule of chain.py. The input's delays run from its source. Inputs
# that only reach gates get ideal sources.
DRIVER = "sky130_fd_sc_hd__inv_1"
DRIVER_LOADS = (0.01, 0.05)

DEFAULT_WORK = ROOT / "build" / "char"
TIMING = liberty.TABLES
POWER = liberty.POWER_TABLES


@dataclass(frozen=True)
class Experiment:
    pin: str                  # free input that switches (its complement follows)
    state: tuple              # ((pin, level), ...) of every other free input
    out: str | None           # None: a quiet toggle, no output moves
    follows: bool = True      # output rises when the pin rises


@dataclass
class Group:
    """One timing group (and its internal_power group): a related pin and a sense."""
    pin: str
    out: str
    sense: str                # positive_unate / negative_unate
    states: list              # the states of the other free inputs it holds
    conditional: bool         # written with when/sdf_cond naming its states
    tables: dict              # TIMING and POWER names -> [[...]] (slew x load), largest state
    per_state: dict = field(default_factory=dict)   # state -> {TIMING name: [[...]]}

    @property
    def spread(self) -> float:
        """Largest (largest - smallest) / |largest| over the states, of any timing entry."""
        worst = 0.0
        for name in TIMING:
            rows = [self.per_state[s][name] for s in self.states]
            for i, j in itertools.product(range(len(rows[0])), range(len(rows[0][0]))):
                vals = [r[i][j] for r in rows]
                hi = max(vals)
                worst = max(worst, (hi - min(vals)) / max(abs(hi), SPREAD_FLOOR))
        return worst


@dataclass
class PinPower:
    """Internal energy of a quiet toggle of an input (no output moves), per input slew."""
    pin: str
    state: tuple
    rise: list                # pJ per slew, the pin rising
    fall: list


@dataclass
class CornerResult:
    cell: str
    corner: _corners.Corner
    slews: tuple
    loads: tuple
    groups: list
    caps: dict                # pin -> (rise pF, fall pF)
    leakage: list             # (when, nW)
    pin_power: list           # PinPower
    drivers: dict             # data input -> driver (pull-up, pull-down) resistance (ohm)
    seconds: float = 0.0

    def max_capacitance(self, out: str) -> float:
        """docs/liberty.md, Limits: the load at which the slowest output transition of any
        group, at the fastest input slew, reaches MAX_TRANSITION; the grid's end if never."""
        worst = [max(g.tables[n][0][j] for g in self.groups if g.out == out
                     for n in ("rise_transition", "fall_transition"))
                 for j in range(len(self.loads))]
        for j, t in enumerate(worst):
            if t >= MAX_TRANSITION:
                if j == 0:
                    return self.loads[0]
                f = (MAX_TRANSITION - worst[j - 1]) / (t - worst[j - 1])
                return self.loads[j - 1] + f * (self.loads[j] - self.loads[j - 1])
        return self.loads[-1]


# ----------------------------------------------------------------------------- vectors

def levels(d: Dut, free: dict[str, bool]) -> dict[str, bool]:
    """All inputs from the free ones, complements filled in."""
    out = dict(free)
    for a, b in d.stick.complements.items():
        if b in free:
            out[a] = not free[b]
    return out


def free_states(d: Dut) -> list[dict[str, bool]]:
    free = d.independent_inputs()
    return [dict(zip(free, bits)) for bits in itertools.product((False, True), repeat=len(free))]


def function_of(d: Dut, out: str) -> str:
    try:
        return d.stick.functions[out]
    except KeyError:
        raise UgfabError(f"cell {d.cell}: output {out} has no function in its stick") from None


def data_inputs(d: Dut) -> list[str]:
    """Inputs that reach a source or drain of a transistor in the extracted netlist."""
    text = Path(d.pex).read_text().replace("\n+", " ")
    nodes = set()
    for line in text.splitlines():
        w = line.split()
        if len(w) > 5 and w[0][:1] in "Xx" and "fet" in w[5]:
            nodes |= {w[1], w[3]}              # X d g s b model
    return [p for p in d.inputs if p in nodes]


def _toggles(d: Dut, pins: list[str] | None):
    """(pin, state of the other free inputs, {output: (level with pin low, with pin high)})."""
    free = d.independent_inputs()
    fs = {o: boolexpr.parse_function(function_of(d, o)) for o in d.outputs}
    for pin in free:
        if pins is not None and pin not in pins:
            continue
        others = [p for p in free if p != pin]
        for bits in itertools.product((False, True), repeat=len(others)):
            st = dict(zip(others, bits))
            yield pin, tuple(st.items()), {
                o: (boolexpr.evaluate(f, levels(d, {**st, pin: False})),
                    boolexpr.evaluate(f, levels(d, {**st, pin: True}))) for o, f in fs.items()}


def experiments(d: Dut, pins: list[str] | None = None) -> list[Experiment]:
    """Every (pin, state, output) in which toggling the pin toggles the output."""
    return [Experiment(pin, st, o, outs[o][1]) for o in d.outputs for pin, st, outs in _toggles(d, pins)
            if outs[o][0] != outs[o][1]]


def quiet_toggles(d: Dut) -> list[Experiment]:
    """Every (pin, state) in which toggling the pin moves no output (input-pin power)."""
    return [Experiment(pin, st, None) for pin, st, outs in _toggles(d, None)
            if all(lo == hi for lo, hi in outs.values())]


def condition(d: Dut, state) -> str:
    """Liberty condition of a state of free inputs, complements included."""
    lv = levels(d, dict(state)) if state else {}
    names = [p for p in d.inputs if p in lv]
    return "&".join(p if lv[p] else f"!{p}" for p in names)


def sdf_condition(d: Dut, state) -> str:
    """The same condition in Verilog, as sdf_cond and the specify block's `if` write it."""
    lv = levels(d, dict(state)) if state else {}
    return " && ".join(f"{p} == 1'b{int(lv[p])}" for p in d.inputs if p in lv)


def group_when(d: Dut, g: Group) -> tuple[str, str] | None:
    """(when, sdf_cond) of a conditional group, None for a group that carries none."""
    if not g.conditional:
        return None
    if len(g.states) == 1:
        return condition(d, g.states[0]), sdf_condition(d, g.states[0])
    return (" | ".join(f"({condition(d, s)})" for s in g.states),
            " || ".join(f"({sdf_condition(d, s)})" for s in g.states))


# ----------------------------------------------------------------------------- deck

def src(d: Dut, pin: str, driven: list[str]) -> str:
    """The node of pin's ideal source: before the driver resistance if it has one."""
    return f"{node(pin)}_drv" if pin in driven else node(pin)


def _sources(d: Dut, driven: list[str], vdd: float) -> list[str]:
    lines = []
    if driven:
        # the driver's resistances as voltages of two nodes, so `alter` can set them
        # once the probe has measured them; nothing draws current from these nodes
        lines += ["Vrup rup 0 1k", "Vrdn rdn 0 1k"]
    for p in d.inputs:
        lines.append(f"V{node(p)} {src(d, p, driven)} 0 {spicebench.pulse(0, 0, 0, 1e-9, 1e-9)}")
        if p in driven:
            s, n = src(d, p, driven), node(p)
            lines.append(f"B{n}_drv {s} {n} I=(v({s})-v({n}))/(v(rdn)+(v(rup)-v(rdn))*v({s})/{vdd:g})")
    return lines


def _driver_probe(c: _corners.Corner) -> tuple[list[str], list[str]]:
    """Netlist and control lines that measure DRIVER's pull-up and pull-down resistance at
    the corner, set the driven inputs' driver to them, echo them, and leave the larger in
    the control variable `rdrv` (ohm) for the settling time. The probe has a supply of its
    own, so no leakage or energy of the cell's sources includes it, and it is held still
    after."""
    vdd, mid = c.vdd, DELAY_AT * c.vdd
    ports, text = spicebench.kit_subckt(DRIVER)
    conn = {"A": "dp_a", "Y": "dp_y", "VPWR": "dp_vdd", "VPB": "dp_vdd", "VGND": "0", "VNB": "0"}
    net = [text.rstrip(), f"Vdp_vdd dp_vdd 0 {vdd:g}",
           f"Vdp_a dp_a 0 {spicebench.pulse(0, 0, 0, 1e-9, 1e-9)}",
           "Xdp " + " ".join(conn[p] for p in ports) + f" {DRIVER}", "Cdp dp_y 0 1f"]
    ramp = REF_SLEW * 1e-9 * RAMP_PER_SLEW
    pw = T_HOLD + ramp + R_SETTLE * DRIVER_LOADS[-1] * 1e-12
    tstop = T_START + 2 * ramp + 2 * pw
    ctl = [f"alter @vdp_a[pulse] = [ 0 {vdd:g} {T_START:g} {ramp:.6e} {ramp:.6e} {pw:.6e} 0 ]"]
    for n, cl in enumerate(DRIVER_LOADS):
        # control variables (set) outlive the plot that `destroy all` removes
        ctl += [f"alter cdp = {cl * 1e-12:.6e}",
                f"tran {tstop / STEPS:.6e} {tstop:.6e}",
                # an inverter: Y rises after A falls
                f"meas tran dpr trig v(dp_a) val={mid:g} fall=1 targ v(dp_y) val={mid:g} rise=1",
                f"meas tran dpf trig v(dp_a) val={mid:g} rise=1 targ v(dp_y) val={mid:g} fall=1",
                f'set dpr{n} = "$&dpr"', f'set dpf{n} = "$&dpf"', "destroy all"]
    dl = (DRIVER_LOADS[1] - DRIVER_LOADS[0]) * 1e-12
    ctl += [f"let rup = ($dpr1 - $dpr0) / {dl:.6e}",
            f"let rdn = ($dpf1 - $dpf0) / {dl:.6e}",
            "let rdrv = rup",
            "if rdn > rup",
            "  let rdrv = rdn",
            "end",
            'set rup = "$&rup"', 'set rdn = "$&rdn"', 'set rdrv = "$&rdrv"',
            'echo "DRIVER $rup $rdn $dpr0 $dpr1 $dpf0 $dpf1"',
            "alter vrup dc = $rup", "alter vrdn dc = $rdn",
            "alter @vdp_a[pulse] = [ 0 0 0 1e-9 1e-9 1 0 ]"]
    return net, ctl


def charge_sources(d: Dut, vdd: float) -> list[str]:
    """Sources whose delivered energy counts: the non-zero rails and every input."""
    return [p for p, v in spicebench.supply_nodes(d, vdd).items() if v] + list(d.inputs)


def _alter_inputs(d: Dut, vdd: float, static: dict[str, bool], moving: dict[str, bool],
                  delay: str, ramp: str, width: str) -> list[str]:
    """static: pin -> level; moving: pin -> True if it rises first (else falls first)."""
    lines = []
    for p in d.inputs:
        if p in moving:
            a, b = (0, vdd) if moving[p] else (vdd, 0)
            lines.append(f"alter @v{node(p)}[pulse] = [ {a:g} {b:g} {delay} {ramp} {ramp} {width} 0 ]")
        else:
            v = vdd if static[p] else 0
            lines.append(f"alter @v{node(p)}[pulse] = [ {v:g} {v:g} 0 1e-9 1e-9 1 0 ]")
    return lines


def _moving(d: Dut, pin: str) -> dict[str, bool]:
    m = {pin: True}
    c = d.complement_of(pin)
    if c is not None:
        m[c] = False
    return m


def _charges(srcs: list[str]) -> tuple[list[str], list[str]]:
    """meas lines integrating each source's current over window a (first edge until the
    second) and b (second edge until the end), and the echo fields that print them."""
    lines, fields = [], []
    for w, (t0, t1) in (("a", (f"{T_START:g}", "$&t2")), ("b", ("$&t2", "$&tsb"))):
        for s in srcs:
            lines.append(f"  meas tran q{w}_{node(s)} integ i(v{node(s)}) from={t0} to={t1}")
            fields.append(f"$&q{w}_{node(s)}")
    return lines, fields


def _time_plan(ramps: str, cls: str, driven, plan: TimePlan) -> list[str]:
    r = f"({R_SETTLE:g} + {SETTLE_PER_DRIVER}*$rdrv)" if driven else f"{R_SETTLE:g}"
    return [f"foreach ramp {ramps}",
            f" foreach cl {cls}",
            f"  let pw = {plan.hold:g} + $ramp + {r}*$cl",
            f"  let tstop = {T_START:g} + 2*$ramp + 2*pw",
            f"  let tstep = tstop/{plan.steps}",
            f"  let t2 = {T_START:g} + $ramp + pw",
            "  let tsb = tstop - tstep"]


def deck(d: Dut, c: _corners.Corner, slews, loads, exps: list[Experiment],
         quiet: list[Experiment] = (), caps: bool = True, leakage: bool = True,
         leak_gmin: float = LEAK_GMIN, driven: list[str] = (), plan: TimePlan = PLAN) -> str:
    """driven: the data inputs, behind DRIVER's resistance measured in the session;
    plan: the arcs' time plan."""
    vdd = c.vdd
    lo, mid, hi = SLEW_LOW * vdd, DELAY_AT * vdd, SLEW_HIGH * vdd
    outs = d.outputs
    srcs = charge_sources(d, vdd)
    meas_q, q_fields = _charges(srcs)
    L = spicebench.header(d, c, f"ugfab characterisation of {d.cell} at {c.name}")
    L += _sources(d, driven, vdd)
    L.append(spicebench.instance(d))
    L += [f"C{node(o)} {node(o)} 0 1f" for o in outs]
    probe_net, probe_ctl = _driver_probe(c) if driven else ([], [])
    L += probe_net
    L.append(".control")
    L += probe_ctl
    ramps = " ".join(f"{s * 1e-9 * RAMP_PER_SLEW:.6e}" for s in slews)
    if exps:
        L += _time_plan(ramps, " ".join(f"{x * 1e-12:.6e}" for x in loads), driven, plan)
        for k, e in enumerate(exps):
            z, p = node(e.out), src(d, e.pin, driven)
            rise_edge, fall_edge = ("rise", "fall") if e.follows else ("fall", "rise")
            L += [f"  alter c{node(o)} = $cl" for o in outs]
            L += ["  " + s for s in _alter_inputs(d, vdd, levels(d, dict(e.state)), _moving(d, e.pin),
                                                   f"{T_START:g}", "$ramp", "$&pw")]
            L += ["  tran $&tstep $&tstop",
                  # output rises: after the pin's rise if it follows the pin, else after its fall
                  f"  meas tran dr trig v({p}) val={mid:g} {rise_edge}=1 targ v({z}) val={mid:g} rise=1",
                  f"  meas tran df trig v({p}) val={mid:g} {fall_edge}=1 targ v({z}) val={mid:g} fall=1",
                  f"  meas tran tr trig v({z}) val={lo:g} rise=1 targ v({z}) val={hi:g} rise=1",
                  f"  meas tran tf trig v({z}) val={hi:g} fall=1 targ v({z}) val={lo:g} fall=1",
                  f"  meas tran va find v({z}) at=$&t2",
                  f"  meas tran vb find v({z}) at=$&tsb"]
            L += meas_q
            L += [f'  echo "ARC {k} $ramp $cl $&dr $&df $&tr $&tf $&va $&vb {" ".join(q_fields)}"',
                  "  destroy all"]
        L += [" end", "end"]
    if quiet:
        # no output moves: the load is a typical one, the settling that of a small load
        L += _time_plan(ramps, f"{REF_LOAD * 1e-12:.6e}", driven, plan)
        for k, e in enumerate(quiet):
            L += [f"  alter c{node(o)} = $cl" for o in outs]
            L += ["  " + s for s in _alter_inputs(d, vdd, levels(d, dict(e.state)), _moving(d, e.pin),
                                                   f"{T_START:g}", "$ramp", "$&pw")]
            L.append("  tran $&tstep $&tstop")
            vs = []
            for o in outs:
                L += [f"  meas tran va_{node(o)} find v({node(o)}) at=$&t2",
                      f"  meas tran vb_{node(o)} find v({node(o)}) at=$&tsb"]
                vs += [f"$&va_{node(o)}", f"$&vb_{node(o)}"]
            L += meas_q
            L += [f'  echo "PIN {k} $ramp {" ".join(vs)} {" ".join(q_fields)}"', "  destroy all"]
        L += [" end", "end"]
    if caps:
        ramp = CAP_SLEW * 1e-9 * RAMP_PER_SLEW
        pw = T_HOLD + ramp
        t1 = T_START + ramp + pw
        tstop = T_START + 2 * ramp + 2 * pw
        L += [f"alter c{node(o)} = {C_OPEN:g}" for o in outs]
        for k, (pin, st) in enumerate(_cap_runs(d)):
            mv = _moving(d, pin)
            L += _alter_inputs(d, vdd, levels(d, st), mv, f"{T_START:g}", f"{ramp:.6e}", f"{pw:.6e}")
            L.append(f"tran {tstop / STEPS:.6e} {tstop:.6e}")
            fields = []
            for q in mv:
                L += [f"meas tran qr_{node(q)} integ i(v{node(q)}) from={T_START:g} to={t1:.6e}",
                      f"meas tran qf_{node(q)} integ i(v{node(q)}) from={t1:.6e} to={tstop:.6e}"]
                fields += [f"$&qr_{node(q)}", f"$&qf_{node(q)}"]
            # pad to two pins so every CAP line has the same width
            fields += ["0", "0"] * (2 - len(mv))
            L += [f'echo "CAP {k} {" ".join(fields)}"', "destroy all"]
    if leakage:
        L.append(f"option gmin={leak_gmin:g}")
        supplies = {p: v for p, v in spicebench.supply_nodes(d, vdd).items() if v}
        for k, st in enumerate(free_states(d)):
            L += _alter_inputs(d, vdd, levels(d, st), {}, "0", "1e-9", "1")
            L.append("op")
            # power delivered by every source = power the cell dissipates
            terms = [f"{v:g}*v{node(p)}#branch" for p, v in supplies.items()]
            terms += [f"v({src(d, p, driven)})*v{node(p)}#branch" for p in d.inputs]
            L += [f"let pleak = -({' + '.join(terms)})", f'echo "LEAK {k} $&pleak"', "destroy all"]
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def _cap_runs(d: Dut) -> list[tuple[str, dict]]:
    runs = []
    for pin in d.independent_inputs():
        others = [p for p in d.independent_inputs() if p != pin]
        for bits in itertools.product((False, True), repeat=len(others)):
            runs.append((pin, {**dict(zip(others, bits)), pin: False}))
    return runs


# ----------------------------------------------------------------------------- results

def _index(value: float, grid, scale: float) -> int:
    for k, g in enumerate(grid):
        if math.isclose(value, g * scale, rel_tol=1e-5):
            return k
    raise UgfabError(f"characterisation: result for {value:g} is on no grid point")


def edge_energy(d: Dut, vdd: float, q: dict[str, float], after: dict[str, bool],
                rose: list[str], caps: dict, load_pf: float) -> float:
    """docs/liberty.md, Internal power: pJ of one edge from the charge (C) each source of
    charge_sources delivered, the inputs' levels after the edge, the inputs that rose."""
    e = sum(vdd * q[s] for s in q if s not in after)              # the rails
    e += sum(vdd * q[p] for p in after if after[p])               # drivers tied to VDD
    e *= 1e12
    e -= 0.5 * load_pf * vdd ** 2
    e -= sum(caps[r][0] for r in rose) * vdd ** 2
    return e


def _window_energies(d: Dut, vdd: float, e: Experiment, qs: list[float], caps: dict,
                     load_pf: float) -> tuple[float, float]:
    """Energies (pJ) of window a (the pin's first edge: it rises) and window b (it falls)."""
    srcs = charge_sources(d, vdd)
    n = len(srcs)
    # a source's delivered charge is minus the integral of its branch current
    qa = {s: -x for s, x in zip(srcs, qs[:n])}
    qb = {s: -x for s, x in zip(srcs, qs[n:])}
    static = levels(d, dict(e.state))
    mv = _moving(d, e.pin)
    after_a = {p: static[p] if p not in mv else mv[p] for p in d.inputs}
    after_b = {p: static[p] if p not in mv else not mv[p] for p in d.inputs}
    ea = edge_energy(d, vdd, qa, after_a, [p for p in mv if mv[p]], caps, load_pf)
    eb = edge_energy(d, vdd, qb, after_b, [p for p in mv if not mv[p]], caps, load_pf)
    return ea, eb


def simulate(d: Dut, c: _corners.Corner, rundir: Path, slews=SLEWS, loads=LOADS,
             pins: list[str] | None = None, caps: bool = True, leakage: bool = True,
             power: bool = True, leak_gmin: float = LEAK_GMIN, plan: TimePlan = PLAN) -> CornerResult:
    """One corner in one ngspice session. Internal power needs the capacitances, so
    `power` implies `caps`. `plan` times the arcs (NotSettled says when an output did not
    reach its rail within it)."""
    t0 = time.monotonic()
    caps = caps or power
    exps = experiments(d, pins)
    quiet = quiet_toggles(d) if power else []
    driven = data_inputs(d) if exps or quiet else []
    out = spicebench.run(deck(d, c, slews, loads, exps, quiet, caps, leakage, leak_gmin, driven, plan),
                         rundir, f"char_{c.name}")
    where = f"ngspice {rundir}/char_{c.name}.log"
    vdd = c.vdd
    nq = 2 * len(charge_sources(d, vdd))
    capres = _caps(d, vdd, out, where) if caps else {}
    rdrv = {}
    if driven:
        rows = spicebench.records(out, "DRIVER", 6, where)
        if len(rows) != 1 or not min(rows[0][:2]) > 0:
            raise UgfabError(f"{where}: no output resistance of {DRIVER} came back")
        rdrv = {p: tuple(rows[0][:2]) for p in driven}
    raw = {}
    for row in spicebench.records(out, "ARC", 9 + nq, where):
        k, ramp, cl, dr, df, tr, tf, va, vb = row[:9]
        e = exps[int(k)]
        i = _index(ramp, slews, 1e-9 * RAMP_PER_SLEW)
        j = _index(cl, loads, 1e-12)
        want_a, want_b = (vdd, 0.0) if e.follows else (0.0, vdd)
        _settled(where, f"{e.pin}->{e.out} at slew {slews[i]} ns, load {loads[j]} pF", vdd,
                 (va, vb), (want_a, want_b), plan.settle_tol)
        vals = {"cell_rise": dr * 1e9, "cell_fall": df * 1e9,
                "rise_transition": tr * 1e9, "fall_transition": tf * 1e9}
        if power:
            ea, eb = _window_energies(d, vdd, e, row[9:], capres, loads[j])
            vals["rise_power"], vals["fall_power"] = (ea, eb) if e.follows else (eb, ea)
        raw[(int(k), i, j)] = vals
    need = len(exps) * len(slews) * len(loads)
    if len(raw) != need:
        raise UgfabError(f"{where}: {len(raw)} of {need} arc measurements came back")
    groups = _groups(d, exps, raw, slews, loads)
    pin_power = _pin_power(d, vdd, out, where, quiet, slews, capres) if power else []
    leak = []
    if leakage:
        states = free_states(d)
        rows = spicebench.records(out, "LEAK", 2, where)
        if len(rows) != len(states):
            raise UgfabError(f"{where}: {len(rows)} of {len(states)} leakage states came back")
        for k, p in rows:
            leak.append((condition(d, states[int(k)].items()), max(p * 1e9, LEAK_FLOOR)))
    return CornerResult(d.cell, c, tuple(slews), tuple(loads), groups, capres, leak, pin_power,
                        rdrv, time.monotonic() - t0)


class NotSettled(UgfabError):
    """An output did not reach its rail within the time plan."""


def _settled(where: str, what: str, vdd: float, got, want, tol: float = SETTLE_TOL):
    if any(abs(g - w) > tol * vdd for g, w in zip(got, want)):
        raise NotSettled(f"{where}: {what} does not settle "
                         f"({', '.join(f'{g:.3f} V' for g in got)}); raise R_SETTLE")


def _caps(d: Dut, vdd: float, out: str, where: str) -> dict:
    capres: dict = {}
    runs = _cap_runs(d)
    rows = spicebench.records(out, "CAP", 5, where)
    if len(rows) != len(runs):
        raise UgfabError(f"{where}: {len(rows)} of {len(runs)} capacitance runs came back")
    for row in rows:
        pin, _st = runs[int(row[0])]
        for q, (qr, qf) in zip(_moving(d, pin), (row[1:3], row[3:5])):
            # a rising pin draws charge from its source (negative branch current)
            cr, cf = -qr / vdd * 1e12, qf / vdd * 1e12
            if q != pin:   # the complement falls first
                cr, cf = -qf / vdd * 1e12, qr / vdd * 1e12
            r0, f0 = capres.get(q, (0.0, 0.0))
            capres[q] = (max(r0, cr), max(f0, cf))
    return capres


def _pin_power(d: Dut, vdd: float, out: str, where: str, quiet: list[Experiment], slews,
               caps: dict) -> list[PinPower]:
    rows = spicebench.records(out, "PIN", 2 + 2 * len(d.outputs) + 2 * len(charge_sources(d, vdd)), where)
    if len(rows) != len(quiet) * len(slews):
        raise UgfabError(f"{where}: {len(rows)} of {len(quiet) * len(slews)} input-pin power runs came back")
    res = {k: PinPower(e.pin, e.state, [0.0] * len(slews), [0.0] * len(slews)) for k, e in enumerate(quiet)}
    nv = 2 * len(d.outputs)
    for row in rows:
        k, i = int(row[0]), _index(row[1], slews, 1e-9 * RAMP_PER_SLEW)
        e = quiet[k]
        lv = levels(d, dict(e.state) | {e.pin: False})
        for n, o in enumerate(d.outputs):
            level = vdd if boolexpr.evaluate(function_of(d, o), lv) else 0.0
            _settled(where, f"quiet toggle of {e.pin} in {condition(d, e.state)} at slew {slews[i]} ns",
                     vdd, row[2 + 2 * n:4 + 2 * n], (level, level))
        # no output moves, so no output net's switching energy to take out
        res[k].rise[i], res[k].fall[i] = _window_energies(d, vdd, e, row[2 + nv:], caps, 0.0)
    return list(res.values())


def _largest(tabs: list[list[list[float]]]) -> list[list[float]]:
    return [[max(t[i][j] for t in tabs) for j in range(len(tabs[0][0]))] for i in range(len(tabs[0]))]


def _groups(d: Dut, exps, raw, slews, loads) -> list[Group]:
    if not raw:
        return []
    names = [n for n in TIMING + POWER if n in raw[next(iter(raw))]]
    groups = []
    for out in d.outputs:
        for pin in d.independent_inputs():
            ks = [k for k, e in enumerate(exps) if e.pin == pin and e.out == out]
            if not ks:
                continue
            senses = sorted({exps[k].follows for k in ks}, reverse=True)
            for follows in senses:
                mine = [k for k in ks if exps[k].follows == follows]
                per = {exps[k].state: {n: [[raw[(k, i, j)][n] for j in range(len(loads))]
                                           for i in range(len(slews))] for n in names} for k in mine}
                sense = "positive_unate" if follows else "negative_unate"
                g = _group(pin, out, sense, list(per), len(senses) > 1, per, names)
                if len(per) > 1 and g.spread > SPREAD_MAX:
                    groups += [_group(pin, out, sense, [s], True, per, names) for s in per]
                else:
                    groups.append(g)
    for g in list(groups):
        comp = d.complement_of(g.pin)
        if comp is not None:
            flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[g.sense]
            groups.append(Group(comp, g.out, flip, g.states, g.conditional, g.tables, g.per_state))
    order = {p: n for n, p in enumerate(d.inputs)}
    return sorted(groups, key=lambda g: (g.out, order[g.pin], g.sense != "positive_unate"))


def _group(pin, out, sense, states, conditional, per, names) -> Group:
    tables = {n: _largest([per[s][n] for s in states]) for n in names}
    return Group(pin, out, sense, states, conditional, tables,
                 {s: {n: per[s][n] for n in TIMING} for s in states})


def states_record(d: Dut, r: CornerResult) -> dict:
    """Every state's own timing tables, per group: what the group's table is the largest of."""
    return {"cell": d.cell, "corner": r.corner.name, "slews": list(r.slews), "loads": list(r.loads),
            "groups": [{"pin": g.pin, "out": g.out, "sense": g.sense,
                        "when": (group_when(d, g) or ("", ""))[0],
                        "states": {condition(d, s): g.per_state[s] for s in g.states}}
                       for g in r.groups]}


# ----------------------------------------------------------------------------- Liberty

def library_name(corner: str, cell: str) -> str:
    """One library per cell and corner, named as its file: OpenSTA refuses a second
    library of a name it has read (Warning 1140) when a design's cells are read together."""
    return f"ugfab_{cell}__{corner}"


def _index_template(n: int) -> str:
    return '"' + ", ".join(str(k + 1) for k in range(n)) + '"'


def library_header(w: liberty.Writer, d: Dut, c: _corners.Corner, templates) -> None:
    """Open the library group of corner c and write what precedes its cell: units,
    thresholds, operating conditions, voltage maps and the table templates, each
    (kind, name, variables, sizes). Shared by every characteriser of ugfab."""
    w.open("library", f'"{library_name(c.name, d.cell)}"')
    w.cattr("technology", '"cmos"')
    w.attr("delay_model", "table_lookup", True)
    w.attr("time_unit", liberty.TIME_UNIT, True)
    w.attr("voltage_unit", "1V", True)
    w.attr("current_unit", "1mA", True)
    w.attr("leakage_power_unit", liberty.LEAKAGE_UNIT, True)
    w.attr("pulling_resistance_unit", "1kohm", True)
    w.cattr("capacitive_load_unit", f"{liberty.CAP_UNIT[0]:g}", f'"{liberty.CAP_UNIT[1]}"')
    for k, v in liberty.THRESHOLDS.items():
        w.attr(k, float(v))
    w.attr("nom_process", 1.0)
    w.attr("nom_temperature", float(c.temp))
    w.attr("nom_voltage", float(c.vdd))
    w.attr("default_max_transition", float(MAX_TRANSITION))
    w.attr("default_operating_conditions", c.name, True)
    w.open("operating_conditions", f'"{c.name}"')
    w.attr("voltage", float(c.vdd))
    w.attr("process", 1.0)
    w.attr("temperature", float(c.temp))
    w.attr("tree_type", "balanced_tree", True)
    w.close()
    for p, v in spicebench.supply_nodes(d, c.vdd).items():
        w.cattr("voltage_map", f'"{p}"', fmt_v(v))
    for kind, name, variables, sizes in templates:
        w.open(kind, f'"{name}"')
        for n, v in enumerate(variables, 1):
            w.attr(f"variable_{n}", v, True)
        for n, size in enumerate(sizes, 1):
            w.cattr(f"index_{n}", _index_template(size))
        w.close()


def pg_pins(w: liberty.Writer, st) -> None:
    """The cell's pg_pin groups, as the kit writes them."""
    pg = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
          "VPB": ("nwell", None), "VNB": ("pwell", None)}
    for p in sorted(st.supply_pins):
        w.open("pg_pin", f'"{p}"')
        w.attr("pg_type", pg[p][0], True)
        if pg[p][1] and pg[p][1] in st.supply_pins:
            w.attr("related_bias_pin", pg[p][1], True)
        elif pg[p][1] is None:
            w.attr("physical_connection", "device_layer", True)
        w.attr("voltage_name", p, True)
        w.close()


def liberty_text(d: Dut, r: CornerResult) -> str:
    c = r.corner
    st = d.stick
    w = liberty.Writer()
    tmpl = f"del_1_{len(r.slews)}_{len(r.loads)}"
    w.comment(f"""Ugfab cell library {library_name(c.name, d.cell)}: {d.cell}, generated by ugfab.char; do not edit.
Our own ngspice runs (ngspice, models {c.process} from the kit's combined sky130.lib.spice,
{c.temp:g} C, {c.vdd:.2f} V) on the Magic extraction with parasitic C. Every entry is
defined in docs/liberty.md.
Inputs are ideal linear ramps: a 20-80 % slew s is a 0-100 % ramp of s/{SLEW_HIGH - SLEW_LOW:g}.
{_driver_note(r)}
Internal power is in pJ (1 V x 1 pF), leakage at gmin {LEAK_GMIN:g} S.""")
    sizes = (len(r.slews), len(r.loads))
    library_header(w, d, c, [(kind, name, variables, sizes[:len(variables)]) for kind, name, variables in (
        ("power_lut_template", liberty.POWER_INPUTS, ("input_transition_time",)),
        ("power_lut_template", liberty.POWER_OUTPUTS, ("input_transition_time", "total_output_net_capacitance")),
        ("lu_table_template", tmpl, ("input_net_transition", "total_output_net_capacitance")))])
    cell_head(w, d.cell, st, r.leakage)
    pg_pins(w, st)
    for p in d.inputs:
        w.open("pin", f'"{p}"')
        comp = d.complement_of(p)
        if comp is not None:
            w.comment(f"{p} and {comp} are complements, driven together (e.g. a latch's Q and QB):\n"
                      f"both switch at the same instant with the same ramp. Capacitance is\n"
                      f"measured with the partner switching; arcs from {p} are that joint event.")
            if p not in d.independent_inputs():
                w.comment(f"The pair's internal energy when no output moves is on {comp}: one event.")
        input_pin(w, r.caps[p], [(condition(d, pp.state), pp) for pp in r.pin_power if pp.pin == p], r.slews)
        w.close()
    for o in d.outputs:
        w.open("pin", f'"{o}"')
        w.attr("direction", "output", True)
        w.attr("function", function_of(d, o), True)
        w.attr("max_capacitance", r.max_capacitance(o))
        w.attr("related_power_pin", RAILS[0], True)
        w.attr("related_ground_pin", RAILS[1], True)
        mine = [g for g in r.groups if g.out == o]
        for g in mine:
            if not all(n in g.tables for n in POWER):
                continue
            w.open("internal_power")
            w.attr("related_pin", g.pin, True)
            cond = group_when(d, g)
            if cond:
                w.attr("when", cond[0], True)
            for n in POWER:
                w.table(n, liberty.POWER_OUTPUTS, r.slews, r.loads, g.tables[n])
            w.close()
        for g in mine:
            w.open("timing")
            w.comment(_group_note(d, g))
            w.attr("related_pin", g.pin, True)
            w.attr("timing_sense", g.sense)
            w.attr("timing_type", "combinational")
            cond = group_when(d, g)
            if cond:
                w.attr("when", cond[0], True)
                w.attr("sdf_cond", cond[1], True)
            for name in TIMING:
                w.table(name, tmpl, r.slews, r.loads, g.tables[name])
            w.close()
        w.close()
    w.close()
    w.close()
    return w.text()


def cell_head(w: liberty.Writer, name: str, st, leakage: list) -> None:
    """Open the cell group: its area, one leakage_power per (when, nW) and their mean.
    Shared by every characteriser of ugfab."""
    w.open("cell", f'"{name}"')
    w.attr("area", st.width * st.height / 1e6)
    for when, value in leakage:
        w.open("leakage_power")
        w.attr("value", value)
        w.attr("when", when, True)
        w.close()
    w.attr("cell_leakage_power", sum(v for _, v in leakage) / len(leakage))


RAILS = ("VPWR", "VGND")    # every pin's related power and ground pin


def input_pin(w: liberty.Writer, caps: tuple, quiet: list, slews) -> None:
    """An input pin's figures once its group is open: capacitance (rise, fall pF), limits,
    rails, and one internal_power group per (when, PinPower) toggle that moves no output."""
    cr, cf = caps
    w.attr("capacitance", max(cr, cf))
    w.attr("rise_capacitance", cr)
    w.attr("fall_capacitance", cf)
    w.attr("direction", "input", True)
    w.attr("max_transition", float(MAX_TRANSITION))
    w.attr("related_power_pin", RAILS[0], True)
    w.attr("related_ground_pin", RAILS[1], True)
    for when, pp in quiet:
        w.open("internal_power")
        w.comment("a toggle that moves no output")
        w.attr("when", when, True)
        w.table("rise_power", liberty.POWER_INPUTS, slews, None, pp.rise)
        w.table("fall_power", liberty.POWER_INPUTS, slews, None, pp.fall)
        w.close()


def _driver_note(r: CornerResult) -> str:
    if not r.drivers:
        return "Every input is driven by an ideal source."
    pins = ", ".join(r.drivers)
    up, dn = next(iter(r.drivers.values()))
    return (f"Data inputs {pins} are driven through the kit's {DRIVER} at this corner:\n"
            f"pull-up {up / 1e3:.4g} kOhm, pull-down {dn / 1e3:.4g} kOhm; their delays run from"
            f" the source.\nOther inputs have ideal sources.")


def _group_note(d: Dut, g: Group) -> str:
    conds = ", ".join(condition(d, s) or "always" for s in g.states)
    note = f"states {conds}"
    if len(g.states) > 1:
        note += f": each entry is the largest; the smallest lies within {g.spread * 100:.4f} %"
    comp = d.complement_of(g.pin)
    if comp is not None:
        note += (f";\n{g.pin} and {comp} switch together as complements (same instant, same"
                 f" ramp):\ndelays run from their common 50 % crossing")
    return note


def fmt_v(v: float) -> str:
    return liberty.fmt(float(v))


# ----------------------------------------------------------------------------- API

def characterise(cell: str, corners: list[str], outdir: Path, jobs: int = 2,
                 workdir: Path | None = None, pex: Path | None = None) -> list[Path]:
    """Write <cell>__<corner>.lib into outdir for each corner; returns the paths.
    Simulation files go to workdir (default build/char/<cell>), with each corner's
    per-state record (states.json) beside its deck."""
    cs = [_corners.parse(n) for n in corners]
    if not cs:
        raise UgfabError("corners: empty list")
    work = Path(workdir) if workdir else DEFAULT_WORK / cell
    d = spicebench.dut(cell, work, pex)
    if not d.outputs:
        raise UgfabError(f"cell {cell}: no output pin, nothing to characterise")
    results = spicebench.parallel(lambda c: simulate(d, c, work / c.name), cs, jobs)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    for r in results:
        (work / r.corner.name / "states.json").write_text(json.dumps(states_record(d, r)))
        p = outdir / f"{cell}__{r.corner.name}.lib"
        p.write_text(liberty_text(d, r))
        paths.append(p)
    return paths


# The interpolation check (docs/liberty.md): 5 % or 2 ps, whichever is larger.
CHECK_REL, CHECK_ABS = 0.05, 0.002


def coarsest_cells(slews=SLEWS, loads=LOADS) -> list[tuple[float, float]]:
    """Centres of the grid cells with the largest slew step x load step (all, if tied)."""
    cells = [((s0 + s1) / 2, (l0 + l1) / 2, (s1 - s0) * (l1 - l0))
             for s0, s1 in zip(slews, slews[1:]) for l0, l1 in zip(loads, loads[1:])]
    top = max(a for _, _, a in cells)
    return [(s, l) for s, l, a in cells if math.isclose(a, top, rel_tol=1e-9)]


def cell_centres(slews=SLEWS, loads=LOADS) -> tuple[list[float], list[float]]:
    return ([(a + b) / 2 for a, b in zip(slews, slews[1:])],
            [(a + b) / 2 for a, b in zip(loads, loads[1:])])


def resimulate(cell: str, corner: str, workdir: Path, slews, loads,
               pex: Path | None = None) -> CornerResult:
    """Every group's timing tables on a grid of its own (e.g. between table points), with
    the same bench, states and largest-state rule as the Liberty tables."""
    c = _corners.parse(corner)
    d = spicebench.dut(cell, Path(workdir), pex)
    return simulate(d, c, Path(workdir) / f"resim_{c.name}", tuple(slews), tuple(loads),
                    caps=False, leakage=False, power=False)


def within(sim: float, lut: float) -> bool:
    return abs(sim - lut) <= max(CHECK_REL * abs(sim), CHECK_ABS)


def interpolation_misses(lib: Path, d_or_cell, r: CornerResult) -> list[str]:
    """Each group's simulated timing at r's points against the bilinear interpolation of
    the matching group (related pin and when) in lib."""
    d = spicebench.logical(d_or_cell) if isinstance(d_or_cell, str) else d_or_cell
    L = liberty.read(lib)
    misses = []
    for g in r.groups:
        cond = group_when(d, g)
        tables = liberty.arc_tables(L, d.cell, g.out, g.pin, cond[0] if cond else None)
        for name in TIMING:
            for i, s in enumerate(r.slews):
                for j, ld in enumerate(r.loads):
                    sim, lut = g.tables[name][i][j], tables[name].at(s, ld)
                    if not within(sim, lut):
                        misses.append(f"{Path(lib).name}: {g.pin}->{g.out} {g.sense} {name} at {s:.4g} ns, "
                                      f"{ld:.4g} pF: simulated {sim:.5f} ns, table {lut:.5f} ns")
    return misses
