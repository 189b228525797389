"""Characterisation: NLDM Liberty of a cell at named corners from our own ngspice runs on
the Magic-extracted netlist with parasitic C.

One ngspice session per corner loads that corner's models once; every vector of the
corner (the slew x load grid of every arc, the pin capacitances, the leakage states)
runs inside it with `alter` in control-language loops. Corners run in parallel, at most
`jobs` at once, one core each.

Arcs come from the stick's function, not from a list: for every free input, every state
of the other free inputs in which toggling it toggles the output is simulated, and each
table entry is the worst (largest) of those states. A complementary input (SB of S)
switches with its partner at the same instant with the same ramp, so its arc is the
partner's event measured from the partner's 50 % crossing, which is also its own.

Drive and load: inputs come from ideal voltage ramps; the 20-80 % slew of the Liberty
index is 60 % of the ramp's 0-100 % time (slew_derate_from_library 1.0). For a pass-gate
cell the table therefore holds the gate's own delay from an ideal source; the upstream
driver's resistance in series with the pass gate is not in it.
"""
from __future__ import annotations

import itertools
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import corners as _corners, liberty, spicebench
from .kit import UgfabError
from .spicebench import Dut, node
from .tech import ROOT

# NLDM grid, the only copy: 20-80 % input slew (ns) x output load (pF). A pass gate's
# output transition is close to max(input slew, R x load), a kink that bilinear
# interpolation cuts across; steps of at most ~1.5x around the working point keep the
# interpolation within the 5 % check there (steps of 2x missed it by 7 % on fall_transition).
# REF_SLEW / REF_LOAD (the point the Verilog specify block quotes) are table points.
SLEWS = (0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.3, 0.7, 1.5)
LOADS = (0.0005, 0.001, 0.002, 0.0035, 0.005, 0.0075, 0.015, 0.04, 0.15)
REF_SLEW, REF_LOAD = 0.1, 0.005
SLEW_LOW, SLEW_HIGH = 0.2, 0.8          # slew thresholds (fractions of VDD), as the kit
DELAY_AT = 0.5                          # delay threshold
RAMP_PER_SLEW = 1.0 / (SLEW_HIGH - SLEW_LOW)

# Time plan of one transient: first edge at T_START; each level is held long enough for
# the output to settle: T_HOLD + one ramp + R_SETTLE x load. R_SETTLE is several times
# the pass gate's on-resistance at the slowest corner; the bench verifies the settling
# (SETTLE_TOL) instead of trusting it.
T_START = 5e-11
T_HOLD = 3e-10
R_SETTLE = 6e4
SETTLE_TOL = 0.02
STEPS = 2000                            # print step = stop time / STEPS; bounds the time step

CAP_SLEW = 0.1                          # ns; input ramps of the pin-capacitance runs
C_OPEN = 1e-18                          # F; "no load" (ngspice wants a capacitor value)

DEFAULT_WORK = ROOT / "build" / "char"


@dataclass(frozen=True)
class Experiment:
    pin: str                  # free input that switches (its complement follows)
    state: tuple              # ((pin, level), ...) of every other free input
    out: str
    follows: bool             # output rises when the pin rises


@dataclass
class Arc:
    pin: str
    out: str
    sense: str                # positive_unate / negative_unate / non_unate
    tables: dict = field(default_factory=dict)   # cell_rise ... -> [[ns]] (slew x load)
    states: list = field(default_factory=list)   # the conditions it was simulated in


@dataclass
class CornerResult:
    cell: str
    corner: _corners.Corner
    slews: tuple
    loads: tuple
    arcs: list
    caps: dict                # pin -> (rise pF, fall pF)
    leakage: list             # (when, nW)
    seconds: float = 0.0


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


def experiments(d: Dut, pins: list[str] | None = None) -> list[Experiment]:
    exps = []
    free = d.independent_inputs()
    for out in d.outputs:
        f = liberty.parse_function(function_of(d, out))
        for pin in free:
            if pins is not None and pin not in pins:
                continue
            others = [p for p in free if p != pin]
            for bits in itertools.product((False, True), repeat=len(others)):
                st = dict(zip(others, bits))
                lo = liberty.evaluate(f, levels(d, {**st, pin: False}))
                hi = liberty.evaluate(f, levels(d, {**st, pin: True}))
                if lo != hi:
                    exps.append(Experiment(pin, tuple(st.items()), out, hi))
    return exps


def condition(d: Dut, state) -> str:
    """Liberty condition of a state of free inputs, complements included."""
    lv = levels(d, dict(state)) if state else {}
    names = [p for p in d.inputs if p in lv]
    return "&".join(p if lv[p] else f"!{p}" for p in names)


# ----------------------------------------------------------------------------- deck

def _sources(d: Dut, vdd: float) -> list[str]:
    return [f"V{node(p)} {node(p)} 0 {spicebench.pulse(0, 0, 0, 1e-9, 1e-9)}" for p in d.inputs]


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


def deck(d: Dut, c: _corners.Corner, slews, loads, exps: list[Experiment],
         caps: bool = True, leakage: bool = True) -> str:
    vdd = c.vdd
    lo, mid, hi = SLEW_LOW * vdd, DELAY_AT * vdd, SLEW_HIGH * vdd
    outs = sorted({e.out for e in exps}) or d.outputs
    L = spicebench.header(d, c, f"ugfab characterisation of {d.cell} at {c.name}")
    L += _sources(d, vdd)
    L.append(spicebench.instance(d))
    L += [f"C{node(o)} {node(o)} 0 1f" for o in outs]
    L.append(".control")
    ramps = " ".join(f"{s * 1e-9 * RAMP_PER_SLEW:.6e}" for s in slews)
    cls = " ".join(f"{x * 1e-12:.6e}" for x in loads)
    if exps:
        L += [f"foreach ramp {ramps}",
              f" foreach cl {cls}",
              f"  let pw = {T_HOLD:g} + $ramp + {R_SETTLE:g}*$cl",
              f"  let tstop = {T_START:g} + 2*$ramp + 2*pw",
              f"  let tstep = tstop/{STEPS}",
              f"  let tsa = {T_START:g} + $ramp + pw",
              "  let tsb = tstop - tstep"]
        for k, e in enumerate(exps):
            z, p = node(e.out), node(e.pin)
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
                  f"  meas tran va find v({z}) at=$&tsa",
                  f"  meas tran vb find v({z}) at=$&tsb",
                  f'  echo "ARC {k} $ramp $cl $&dr $&df $&tr $&tf $&va $&vb"',
                  "  destroy all"]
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
        supplies = {p: v for p, v in spicebench.supply_nodes(d, vdd).items() if v}
        for k, st in enumerate(free_states(d)):
            L += _alter_inputs(d, vdd, levels(d, st), {}, "0", "1e-9", "1")
            L.append("op")
            # power delivered by every source = power the cell dissipates
            terms = [f"{v:g}*v{node(p)}#branch" for p, v in supplies.items()]
            terms += [f"v({node(p)})*v{node(p)}#branch" for p in d.inputs]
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


def simulate(d: Dut, c: _corners.Corner, rundir: Path, slews=SLEWS, loads=LOADS,
             pins: list[str] | None = None, caps: bool = True, leakage: bool = True) -> CornerResult:
    t0 = time.monotonic()
    exps = experiments(d, pins)
    out = spicebench.run(deck(d, c, slews, loads, exps, caps, leakage), rundir, f"char_{c.name}")
    where = f"ngspice {rundir}/char_{c.name}.log"
    vdd = c.vdd
    raw = {}
    for row in spicebench.records(out, "ARC", 9, where):
        k, ramp, cl, dr, df, tr, tf, va, vb = row
        e = exps[int(k)]
        i = _index(ramp, slews, 1e-9 * RAMP_PER_SLEW)
        j = _index(cl, loads, 1e-12)
        want_a, want_b = (vdd, 0.0) if e.follows else (0.0, vdd)
        if abs(va - want_a) > SETTLE_TOL * vdd or abs(vb - want_b) > SETTLE_TOL * vdd:
            raise UgfabError(f"{where}: {e.pin}->{e.out} at slew {slews[i]} ns, load {loads[j]} pF "
                             f"does not settle ({va:.3f} V, {vb:.3f} V); raise R_SETTLE")
        raw[(int(k), i, j)] = (dr * 1e9, df * 1e9, tr * 1e9, tf * 1e9)
    need = len(exps) * len(slews) * len(loads)
    if len(raw) != need:
        raise UgfabError(f"{where}: {len(raw)} of {need} arc measurements came back")
    arcs = _arcs(d, exps, raw, slews, loads)
    capres = {}
    if caps:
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
    leak = []
    if leakage:
        states = free_states(d)
        rows = spicebench.records(out, "LEAK", 2, where)
        if len(rows) != len(states):
            raise UgfabError(f"{where}: {len(rows)} of {len(states)} leakage states came back")
        for k, p in rows:
            leak.append((condition(d, states[int(k)].items()), p * 1e9))
    return CornerResult(d.cell, c, tuple(slews), tuple(loads), arcs, capres, leak,
                        time.monotonic() - t0)


def _arcs(d: Dut, exps, raw, slews, loads) -> list[Arc]:
    arcs = []
    for out in d.outputs:
        for pin in d.independent_inputs():
            ks = [k for k, e in enumerate(exps) if e.pin == pin and e.out == out]
            if not ks:
                continue
            senses = {exps[k].follows for k in ks}
            sense = ("non_unate" if len(senses) == 2 else
                     "positive_unate" if True in senses else "negative_unate")
            tables = {}
            for n, name in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
                tables[name] = [[max(raw[(k, i, j)][n] for k in ks) for j in range(len(loads))]
                                for i in range(len(slews))]
            a = Arc(pin, out, sense, tables, [exps[k].state for k in ks])
            arcs.append(a)
            comp = d.complement_of(pin)
            if comp is not None:
                flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate",
                        "non_unate": "non_unate"}[sense]
                arcs.append(Arc(comp, out, flip, tables, a.states))
    order = {p: n for n, p in enumerate(d.inputs)}
    return sorted(arcs, key=lambda a: (a.out, order[a.pin]))


# ----------------------------------------------------------------------------- Liberty

def library_name(corner: str) -> str:
    return f"ugfab_{corner}"


def liberty_text(d: Dut, r: CornerResult) -> str:
    c = r.corner
    st = d.stick
    w = liberty.Writer()
    tmpl = f"del_1_{len(r.slews)}_{len(r.loads)}"
    w.comment(f"""Ugfab cell library {library_name(c.name)}: {d.cell}, generated by ugfab.char; do not edit.
Our own ngspice runs (ngspice, models {c.process} from the kit's combined sky130.lib.spice,
{c.temp:g} C, {c.vdd:.2f} V) on the Magic extraction with parasitic C.
Inputs are ideal linear ramps: a 20-80 % slew s is a 0-100 % ramp of s/{SLEW_HIGH - SLEW_LOW:g}.
Table entries are the worst over every state of the other inputs that sensitises the arc.
Inputs are driven by ideal sources: for a pass-gate path the driver's own resistance,
which is in series with the gate, is not in these tables.""")
    w.open("library", f'"{library_name(c.name)}"')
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
    w.attr("default_max_transition", float(r.slews[-1]))
    w.attr("default_operating_conditions", c.name, True)
    w.open("operating_conditions", f'"{c.name}"')
    w.attr("voltage", float(c.vdd))
    w.attr("process", 1.0)
    w.attr("temperature", float(c.temp))
    w.attr("tree_type", "balanced_tree", True)
    w.close()
    for p, v in spicebench.supply_nodes(d, c.vdd).items():
        w.cattr("voltage_map", f'"{p}"', fmt_v(v))
    w.open("lu_table_template", f'"{tmpl}"')
    w.attr("variable_1", "input_net_transition", True)
    w.attr("variable_2", "total_output_net_capacitance", True)
    w.cattr("index_1", '"' + ", ".join(str(n + 1) for n in range(len(r.slews))) + '"')
    w.cattr("index_2", '"' + ", ".join(str(n + 1) for n in range(len(r.loads))) + '"')
    w.close()

    w.open("cell", f'"{d.cell}"')
    w.attr("area", st.width * st.height / 1e6)
    for when, value in r.leakage:
        w.open("leakage_power")
        w.attr("value", value)
        w.attr("when", when, True)
        w.close()
    w.attr("cell_leakage_power", sum(v for _, v in r.leakage) / len(r.leakage))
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
    rails = ("VPWR", "VGND")
    for p in d.inputs:
        cr, cf = r.caps[p]
        w.open("pin", f'"{p}"')
        comp = d.complement_of(p)
        if comp is not None:
            w.comment(f"{p} and {comp} are complements, driven together (e.g. a latch's Q and QB):\n"
                      f"both switch at the same instant with the same ramp. Capacitance is\n"
                      f"measured with the partner switching; arcs from {p} are that joint event.")
        w.attr("capacitance", max(cr, cf))
        w.attr("rise_capacitance", cr)
        w.attr("fall_capacitance", cf)
        w.attr("direction", "input", True)
        w.attr("max_transition", float(r.slews[-1]))
        w.attr("related_power_pin", rails[0], True)
        w.attr("related_ground_pin", rails[1], True)
        w.close()
    for o in d.outputs:
        w.open("pin", f'"{o}"')
        w.attr("direction", "output", True)
        w.attr("function", function_of(d, o), True)
        w.attr("max_capacitance", float(r.loads[-1]))
        w.attr("related_power_pin", rails[0], True)
        w.attr("related_ground_pin", rails[1], True)
        for a in (a for a in r.arcs if a.out == o):
            w.open("timing")
            conds = " or ".join(condition(d, s) or "always" for s in a.states)
            why = f"worst of {conds}"
            comp = d.complement_of(a.pin)
            if comp is not None:
                why += (f";\n{a.pin} and {comp} switch together as complements (same instant, same"
                        f" ramp):\ndelays run from their common 50 % crossing")
            w.comment(why)
            w.attr("related_pin", a.pin, True)
            w.attr("timing_sense", a.sense)
            w.attr("timing_type", "combinational")
            for name in liberty.TABLES:
                w.table(name, tmpl, r.slews, r.loads, a.tables[name])
            w.close()
        w.close()
    w.close()
    w.close()
    return w.text()


def fmt_v(v: float) -> str:
    return liberty.fmt(float(v))


# ----------------------------------------------------------------------------- API

def characterise(cell: str, corners: list[str], outdir: Path, jobs: int = 2,
                 workdir: Path | None = None, pex: Path | None = None) -> list[Path]:
    """Write <cell>__<corner>.lib into outdir for each corner; returns the paths.
    Simulation files go to workdir (default build/char/<cell>)."""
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
        p = outdir / f"{cell}__{r.corner.name}.lib"
        p.write_text(liberty_text(d, r))
        paths.append(p)
    return paths


# The point of the interpolation check: inside the grid cell nearest the Verilog's
# reference point, at the geometric middle of both axes (furthest from every table point).
CHECK_ARC = ("D0", "Z")
CHECK_SLEW = math.sqrt(SLEWS[SLEWS.index(REF_SLEW) - 1] * REF_SLEW)
CHECK_LOAD = math.sqrt(REF_LOAD * LOADS[LOADS.index(REF_LOAD) + 1])
CHECK_REL, CHECK_ABS = 0.05, 0.002       # 5 % or 2 ps, whichever is larger


def resimulate_arc(cell: str, corner: str, workdir: Path, pin: str = CHECK_ARC[0],
                   out: str = CHECK_ARC[1], slew: float = CHECK_SLEW, load: float = CHECK_LOAD,
                   pex: Path | None = None) -> dict[str, float]:
    """One arc's four table quantities (ns) simulated at one (slew, load), with the same
    bench, states and worst-case rule as the tables."""
    c = _corners.parse(corner)
    d = spicebench.dut(cell, Path(workdir), pex)
    r = simulate(d, c, Path(workdir) / f"interp_{c.name}", (slew,), (load,), [pin], False, False)
    arc = next(a for a in r.arcs if a.pin == pin and a.out == out)
    return {name: arc.tables[name][0][0] for name in liberty.TABLES}


def interpolation_misses(lib: Path, cell: str, simulated: dict[str, float], pin: str = CHECK_ARC[0],
                         out: str = CHECK_ARC[1], slew: float = CHECK_SLEW,
                         load: float = CHECK_LOAD) -> list[str]:
    """Each simulated quantity against the bilinear interpolation of lib's table."""
    tables = liberty.arc_tables(liberty.read(lib), cell, out, pin)
    misses = []
    for name, sim in simulated.items():
        lut = tables[name].at(slew, load)
        if abs(sim - lut) > max(CHECK_REL * abs(sim), CHECK_ABS):
            misses.append(f"{Path(lib).name}: {pin}->{out} {name} at {slew:.4g} ns, {load:.4g} pF: "
                          f"simulated {sim:.5f} ns, table {lut:.5f} ns")
    return misses


def check_interpolation(lib: Path, cell: str, corner: str, workdir: Path,
                        pin: str = CHECK_ARC[0], out: str = CHECK_ARC[1],
                        slew: float = CHECK_SLEW, load: float = CHECK_LOAD,
                        pex: Path | None = None) -> list[str]:
    """Re-simulate one arc at (slew, load) between table points and compare every table
    of that arc with its bilinear interpolation (5 % or 2 ps). Returns the misses."""
    sim = resimulate_arc(cell, corner, workdir, pin, out, slew, load, pex)
    return interpolation_misses(lib, cell, sim, pin, out, slew, load)
