"""The independent bench of the configuration latch (cfg_latch): its own ngspice decks for
every entry type of the latch's Liberty (docs/liberty.md), compared with the written file.

Nothing here comes from the characteriser or from what it writes (see FORBIDDEN in the
tests): the pins, the latch's enable and data pin and the data pin's complement are read
from the stick file (bench.read_stick and the `latch` line below), the Liberty by
libread.py, and every deck of the latch is written and read here. bench.py lends only
small pure pieces (corner names, the stick's pins, the extraction as bench.make_dut runs
it, the kit inverter's subcircuit text, one ngspice run, the Check record and its report).

Loading the kit's models costs an ngspice process about 8 s, more than most analyses, so
each corner runs two processes:

- the session deck: the kit inverter that drives the data inputs (docs/liberty.md: the
  slopes of its delay against load give Rup and Rdn, which are then `alter`ed into the
  drivers of the latch's data inputs), leakage (two operating points, LEAK_GMIN and
  LEAK_GMIN_CHECK, each state forced by `.nodeset` and held with the enable low),
  small-signal pin capacitance (`.ac` at AC_FREQ over the pin's DC bias 0..VDD, in the
  states where the pin moves no output: D and DB with the enable low, the enable with
  D = Q) and one transient of the arc copies: per timing point (slew, load) strictly
  inside the grid, a copy with the enable high whose D (DB opposite) rises then falls,
  and two write copies in which the enable rises while D already holds the value Q takes
  (once per value); the input toggles that move no output; the pin-capacitance ramps
  (docs: the charge of a 0.1 ns ramp, outputs open); D -> Q with ample setup at the
  constraint points' data slews, the reference of the setup criterion. Every source's
  charge per edge is measured for internal power.
  The data pins' capacitance is defined with the enable low (hold), where no output
  moves: the small-signal C averaged over the pin's bias is the check against the
  Liberty, and the ramp's charge in the same states must equal it (the cross-check of
  both measurements). The enable's capacitance is the ramp's charge (its largest state
  writes the cell, a current no small-signal C sees); its quiet states cross-check it;
- the constraint deck: setup and hold are not searched but checked as a user checks a
  constraint: D's edge put CONSTRAINT_MARGIN of the Liberty's value inside it must be
  captured cleanly, as far outside must fail the same criterion; a pulse of the enable
  that much wider than min_pulse_width must write both values on the kit's terms (Q and
  QB on their new rails, neither 50 % crossing pushed out by more than DEGRADE against
  an ample pulse, simulated in the same deck), that much narrower must fail that for at
  least one value. The trials come from every text to be checked, planned together, so
  that damaged copies of a file need no process of their own. The check points are
  grid-cell centres of each table's own index, read from the file.

`simulate` runs them (at most JOBS ngspice processes at once); `check_corner` compares one
corner's Liberty text with the results and returns a bench.Check per entry compared;
bench.report sums them up.
"""
from __future__ import annotations

import math
import os
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import bench as B
from . import libread

CELL = "cfg_latch"
ROOT = B.ROOT
# the Liberty files checked: the committed views, or a folder holding <cell>/<cell>__<corner>.lib
# (e.g. candidates not yet committed) named by UGFAB_INDEPENDENT_VIEWS
VIEWS = Path(os.environ.get("UGFAB_INDEPENDENT_VIEWS") or ROOT / "views")
JOBS = B.JOBS                          # ngspice processes at once (2 cores)

# ---- tolerances: the combinational bench's
TIME_REL, TIME_ABS = B.TIME_REL, B.TIME_ABS      # timing tables: 5 % of sim or 2 ps (ns)
CAP_REL = B.CAP_REL
LEAK_REL = B.LEAK_REL
POWER_REL = B.POWER_REL
INPUT_POWER_FLOOR = B.INPUT_POWER_FLOOR
DRIVER_REL = B.DRIVER_REL
KIT_MAX_TRANSITION = B.KIT_MAX_TRANSITION

# ---- the criteria of setup, hold and min_pulse_width (the Liberty header and its groups'
# comments; docs/liberty.md)
DEGRADE = 0.10            # setup: Q crosses 50 % no later than (1 + DEGRADE) x the ample-setup delay;
                          # pulse width: Q and QB each no later than (1 + DEGRADE) x their delay
                          # from the enable's 50 % rise with an ample pulse
RAIL_TOL = 0.10           # setup, pulse width: Q and QB end within this x VDD of the new rails
PULSE_AMPLE = 1.0         # ns: the ample pulse of the pulse-width reference lasts its ramp plus
                          # this; both outputs must cross 50 % before the enable starts to fall
HOLD_GLITCH = 0.10        # hold: neither Q nor QB leaves its captured rail by more than this x VDD
CONSTRAINT_LOAD = 0.005   # pF on Q and on QB in every constraint run (the header states it)
# How a constraint is checked: D's edge (or the pulse's width) CONSTRAINT_MARGIN of the
# Liberty's value inside must pass and as far outside must fail; never less than
# CONSTRAINT_MARGIN_MIN (ns): a trial's crossings move by 0.5 ps between time steps of
# 2 and 5 ps, and the bisection brackets a Liberty states reach 4-14 ps
CONSTRAINT_MARGIN = 0.10
CONSTRAINT_MARGIN_MIN = 0.004
CONSTRAINT_SETTLE = 1.5e-9  # s after a trial's last edge: the same verdicts as after 3 ns

# ---- bench settings (ours)
T0 = 0.1e-9               # s, the first edge
PREP_SLEW = 0.1           # ns, edges that store a value before the measured ones
PREP_HOLD = 0.5e-9        # s after a preparatory ramp (only the data pin's own node moves)
HOLD_BASE = 0.6e-9        # s after a measured ramp, plus R_SETTLE x (load + C_NODE)
R_SETTLE = 1.0e5          # ohm: run_session's settle check passes at ss -40 C, the slowest corner
C_NODE = 3e-15            # F, the storage node's own capacitance, for the settle time only
SETTLE_TOL = 0.005        # outputs within 0.5 % VDD of a rail before each measured edge
MAX_STEP = 5e-12          # s: crossings within 0.4 ps of a 1-2 ps step (20 ps: 2.4 ps off)
TRAN_OPTIONS = ".option method=gear reltol=1e-5"
CAP_SLEW = 0.1            # ns: docs/liberty.md, pin capacitance is the charge of this ramp
C_OPEN = 1e-6             # pF (1 aF), an open output
AC_FREQ = 1e6             # Hz: quasi-static for fF nodes behind kilo-ohms
AC_STEPS = 16             # bias intervals over 0..VDD (trapezoid); quiet states only, C(v) smooth
LEAK_GMIN = 1e-21         # S; the header states it
LEAK_GMIN_CHECK = 1e-24   # S; the leakage must not move with gmin (docs/liberty.md)
GMIN_AGREE = 0.01
LEAK_ABSTOL = 1e-17       # A: the operating point resolves a state's leakage to ~1e-16 W
STATE_TOL = 0.05          # x VDD: a forced state's Q and QB sit on their rails
REF_LOAD = B.REF_LOAD     # pF on each output while an input toggles and no output moves
POWER_LOAD_RANGE = B.POWER_LOAD_RANGE
DRIVER = B.DRIVER         # the kit inverter that drives the data inputs (docs/liberty.md)
DRIVER_LOADS = B.DRIVER_LOADS
DRIVER_SLEW = B.DRIVER_SLEW
DRIVER_HOLD = 1.5e-9      # s between the inverter's edges: > 5 x its pull-down x 50 fF at ss
R_GUESS = 5.0             # kOhm, the drivers' resistance until the inverter has been measured
TIME_GRID = 1e-13         # s: every corner of a source's waveform sits on this grid, so that
                          # corners meant to coincide do (two a rounding error apart made the
                          # time step collapse: "timestep too small")


class BenchError(B.BenchError):
    pass


# ============================================================================ the cell

@dataclass(frozen=True)
class Latch:
    name: str
    inputs: tuple
    outputs: tuple
    q: str
    qb: str
    enable: str
    data: str
    data_b: str               # always !data: one event with it

    def levels(self, d: bool, we: bool, q: bool) -> dict[str, bool]:
        return {self.data: d, self.data_b: not d, self.enable: we, self.q: q, self.qb: not q}

    def states(self) -> list[tuple[bool, bool, bool]]:
        """(D, WE, Q) of every state the latch can sit in: with the enable high, Q = D."""
        return [(d, we, q) for d in (False, True) for we in (False, True) for q in (False, True)
                if not we or q == d]

    def cond(self, d: bool, we: bool, q: bool) -> str:
        lv = {self.data: d, self.enable: we, self.q: q}
        return "&".join(p if lv[p] else "!" + p for p in (self.data, self.enable, self.q))


def read_latch(path: Path) -> Latch:
    """The stick's pins and complement (bench.read_stick) and its `latch` line:
    `latch Q QB enable WE data D`."""
    cell = B.read_stick(path)
    spec = None
    for raw in Path(path).read_text().splitlines():
        w = raw.split("#", 1)[0].split()
        if w and w[0] == "latch":
            spec = w
    if spec is None or len(spec) != 7:
        raise ValueError(f"{path}: no `latch Q QB enable E data D` line")
    kv = dict(zip(spec[3::2], spec[4::2]))
    data = kv["data"]
    comp = [b for b, a in cell.complements.items() if a == data]
    if len(comp) != 1:
        raise ValueError(f"{path}: the latch's data pin {data} has no complement")
    return Latch(cell.name, tuple(cell.inputs), tuple(cell.outputs), spec[1], spec[2],
                 kv["enable"], data, comp[0])


def lib_path(corner_name: str) -> Path:
    return VIEWS / CELL / f"{CELL}__{corner_name}.lib"


def lib_corners() -> list[str]:
    return sorted(p.name[len(CELL) + 2:-4] for p in (VIEWS / CELL).glob(f"{CELL}__*.lib"))


@dataclass
class Dut:
    latch: Latch
    netlist: Path
    ports: list[str]
    driven: list[str]

    def supplies(self, vdd: float) -> dict[str, float]:
        return B.supplies(self.netlist, self.ports, list(self.latch.inputs) + list(self.latch.outputs), vdd)


def make_dut(workdir: Path, pex: Path | None = None) -> Dut:
    """Lay out and extract the latch (Magic, parasitic C), as bench.make_dut does."""
    latch = read_latch(B.CELLS / f"{CELL}.stk")
    d = B.make_dut(workdir, CELL, pex)
    if set(d.driven) != {latch.data, latch.data_b} or latch.enable in d.driven:
        raise BenchError(f"inputs on a source or drain: {d.driven}; the latch's data pins "
                         f"{latch.data}, {latch.data_b} expected, the enable on gates only")
    return Dut(latch, d.netlist, d.ports, d.driven)


# ============================================================================ deck pieces

def _n(name: str, k) -> str:
    return f"{name.lower()}_{k}"


def _f(x: float) -> str:
    return f"{x:.9e}"


def ramp_of(slew_ns: float) -> float:
    """s: the 0-100 % ramp of a 20-80 % slew."""
    return slew_ns * 1e-9 * B.RAMP_PER_SLEW


def on_grid(t: float) -> float:
    return round(t / TIME_GRID) * TIME_GRID


def pwl(v0: float, points: list[tuple[float, float]]) -> str:
    """A source: level v0 from time 0, then straight lines through (t, v) in time order."""
    pts = [(0.0, v0)] + sorted((on_grid(t), v) for t, v in points)
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def edge(start: float, ramp: float, a: float, b: float) -> list[tuple[float, float]]:
    return [(start, a), (start + ramp, b)]


def mirror(points: list[tuple[float, float]], vdd: float) -> list[tuple[float, float]]:
    """The complement's waveform: the same instants, the opposite levels."""
    return [(t, vdd - v) for t, v in points]


def header(c: B.Corner, netlist: Path, title: str, options: str) -> list[str]:
    from ugfab import kit
    return [f"* {title}", f".lib {kit.spice_lib()} {c.process}", f".include {netlist}",
            f".temp {c.temp:g}", options]


# the drivers' resistance in kOhm as the voltage of these nodes, so that the session deck
# can `alter` it once the inverter has been measured
RUP_NODE, RDN_NODE = "lb_rup", "lb_rdn"


def src_node(dut: Dut, p: str, k, rdrv) -> str:
    return f"{p.lower()}src_{k}" if rdrv is not None and p in dut.driven else _n(p, k)


def instance(dut: Dut, k, vdd: float, sources: dict[str, str], rdrv, load_pf: float) -> list[str]:
    """Copy k: supplies, one source per input (its spec), the data inputs' driver (the
    ideal source behind R = Rdn + (Rup - Rdn) Vsrc / VDD, docs/liberty.md; rdrv: (Rup,
    Rdn) ohm, "nodes" for the session deck's altered nodes, None for ideal sources), the
    cell, the load on each output."""
    L = [f"V{_n(p, k)} {_n(p, k)} 0 {v:g}" for p, v in dut.supplies(vdd).items()]
    if rdrv == "nodes":
        up, dn = f"1e3*v({RUP_NODE})", f"1e3*v({RDN_NODE})"
    elif rdrv is not None:
        up, dn = f"{rdrv[0]:.6g}", f"{rdrv[1]:.6g}"
    for p in dut.latch.inputs:
        s = src_node(dut, p, k, rdrv)
        L.append(f"V{_n(p, k)} {s} 0 {sources[p]}")
        if s != _n(p, k):
            L.append(f"B{_n(p, k)} {s} {_n(p, k)} I=(v({s})-v({_n(p, k)}))/"
                     f"({dn}+({up}-{dn})*v({s})/{vdd:g})")
    L.append(f"X{k} " + " ".join(_n(p, k) for p in dut.ports) + f" {dut.latch.name}")
    L += [f"C{_n(o, k)} {_n(o, k)} 0 {load_pf * 1e-12:.6e}" for o in dut.latch.outputs]
    return L


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def results(out: str) -> dict[str, float]:
    """Every `name = number` (meas) and `RES name number` (echo) line; a failed
    measurement (no crossing) is simply absent."""
    got = {}
    for line in out.splitlines():
        m = re.match(rf"^\s*(?:RES\s+)?([a-z]\w*)\s*=?\s*({_NUM})(?:\s|$)", line.strip(), re.I)
        if m and math.isfinite(float(m[2])):
            got[m[1].lower()] = float(m[2])
    return got


def need(r: dict, names: list[str], where: str) -> None:
    missing = [n for n in names if n not in r]
    if missing:
        raise BenchError(f"{where}: {len(missing)} results missing, e.g. {missing[:4]}")


_SLOTS = threading.Semaphore(JOBS)


def run_deck(deck: str, folder: Path) -> dict[str, float]:
    """One deck, one ngspice process (at most JOBS at once over every thread)."""
    with _SLOTS:
        return results(B.run_ngspice(deck, folder))


# ============================================================================ points

def gmid(a: float, b: float) -> float:
    """The geometric middle of a grid cell, rounded as Trial.make rounds (a point is a key)."""
    return round(math.sqrt(a * b) if a > 0 and b > 0 else (a + b) / 2, 9)


@dataclass(frozen=True)
class Points:
    timing: tuple             # ((slew ns, load pF), ...): two grid-cell centres
    power: tuple              # the first of them: its load lies in POWER_LOAD_RANGE
    input_power: float        # slew of the toggles that move no output
    constraint: tuple         # ((enable slew, data slew), ...): two cell centres of the file's
                              # constraint grid (any size: the index is read, never assumed)
    pulse: tuple              # enable slews of min_pulse_width: two cell centres of its index


def _tables(cg: libread.Group, names: tuple, kind: str | None = None) -> list[libread.Table]:
    return [libread.table(t) for pg in cg.sub("pin") for tg in pg.sub("timing")
            if kind is None or tg.attr("timing_type") == kind
            for t in tg.groups if t.type in names]


def points(lib: libread.Group) -> Points:
    """Where to measure, from the Liberty's own index vectors (all delay tables share one
    grid, all constraint tables another). Timing: the centre of the grid cell at fast
    slew and a middling load (also the power point), and the centre of the cell at slow
    slew and small load, where the slow input shapes the edge most and the enable's write
    arc and D's transparent arc differ most (their transitions by ~20 %). Constraints:
    the centres of the first and of the last cell of the diagonal, so that both lie
    between grid points whatever the index (bilinear interpolation is what a tool uses
    there, and where a coarse grid misleads it)."""
    cg = lib.one("cell", CELL)
    tabs = _tables(cg, B.TIMING_TABLES, "combinational")
    if not tabs:
        raise BenchError("no combinational timing table")
    s, l = tabs[0].index_1, tabs[0].index_2
    if len(s) < 3 or len(l) < 3:
        raise BenchError(f"grid {len(s)} x {len(l)} too small for the points")
    j = min(range(len(l) - 1), key=lambda j: abs(math.log(gmid(l[j], l[j + 1]) / 0.02)))
    fast = (gmid(s[0], s[1]), gmid(l[j], l[j + 1]))
    slow = (gmid(s[-2], s[-1]), gmid(l[0], l[1]))
    if not POWER_LOAD_RANGE[0] <= fast[1] <= POWER_LOAD_RANGE[1]:
        raise BenchError(f"no grid cell with a load in {POWER_LOAD_RANGE} pF")
    ip = [libread.table(t).index_1 for pg in cg.sub("pin") if pg.attr("direction") == "input"
          for g in pg.sub("internal_power") for t in g.groups if t.type in B.POWER_TABLES]
    ipow = gmid(ip[0][1], ip[0][2]) if ip and len(ip[0]) >= 3 else gmid(s[1], s[2])
    cons = _tables(cg, ("rise_constraint", "fall_constraint"), "setup_falling")
    if not cons or not cons[0].index_2:
        raise BenchError("no two-index setup_falling table")
    ce, cd = cons[0].index_1, cons[0].index_2
    if len(ce) < 2 or len(cd) < 2:
        raise BenchError(f"constraint grid {len(ce)} x {len(cd)}: no grid cell")
    cpts = ((gmid(ce[0], ce[1]), gmid(cd[0], cd[1])), (gmid(ce[-2], ce[-1]), gmid(cd[-2], cd[-1])))
    mpw = _tables(cg, ("rise_constraint",), "min_pulse_width")
    if not mpw:
        raise BenchError("no min_pulse_width table")
    m = mpw[0].index_1
    if len(m) < 2:
        raise BenchError(f"min_pulse_width index of {len(m)} slews: no grid cell")
    return Points((fast, slow), fast, ipow, cpts, (gmid(m[0], m[1]), gmid(m[-2], m[-1])))


# ============================================================================ arc copies

@dataclass(frozen=True)
class ArcCopy:
    """One copy of the session's transient. kind:
    transparent  the enable high; D (DB opposite) rises in window 1, falls in window 2;
    write        the enable low holds !level, D already at level; the enable rises in
                 window 1 and Q takes level (the rising_edge arc), falls in window 2;
    quiet_data   the enable low holds Q = level; D rises in window 1, falls in window 2;
    quiet_enable D = Q = level; the enable rises in window 1, falls in window 2."""
    kind: str
    slew: float               # ns, of the measured edges
    load: float               # pF on Q and on QB
    level: bool = False


def arc_copies(pts: Points) -> tuple:
    cps = []
    for s, l in pts.timing:
        cps += [ArcCopy("transparent", s, l), ArcCopy("write", s, l, True), ArcCopy("write", s, l, False)]
    cps += [ArcCopy(k, pts.input_power, REF_LOAD, v) for k in ("quiet_data", "quiet_enable")
            for v in (False, True)]
    # the capacitance ramps: D (DB opposite) with the enable low, either value stored; the
    # enable with D = Q and writing the opposite value (docs/liberty.md)
    cps += [ArcCopy(k, CAP_SLEW, C_OPEN, v) for k in ("quiet_data", "quiet_enable", "write")
            for v in (False, True)]
    cps += [ArcCopy("transparent", ds, CONSTRAINT_LOAD) for ds in sorted({d for _, d in pts.constraint})]
    return tuple(dict.fromkeys(cps))


def hold_after(load_pf: float) -> float:
    return HOLD_BASE + R_SETTLE * (load_pf * 1e-12 + C_NODE)


def arc_times(copies) -> tuple[float, float, float, float, float]:
    """(TP1, TP2, TM, TM2, tstop) s: the enable's preparatory fall, the data pin's
    preparatory edge, the measured edges of windows 1 and 2, the end."""
    rp = ramp_of(PREP_SLEW)
    rmax = max(ramp_of(c.slew) for c in copies)
    hold = hold_after(max(c.load for c in copies))
    tp1 = T0
    tp2 = tp1 + rp + PREP_HOLD
    tm = tp2 + rp + PREP_HOLD
    tm2 = tm + rmax + hold
    return tp1, tp2, tm, tm2, tm2 + rmax + hold


def moves(cp: ArcCopy, w: int) -> dict[str, bool]:
    """Role ("D", "DB", "WE") -> rises, for the inputs copy cp moves in window w."""
    if cp.kind in ("transparent", "quiet_data"):
        return {"D": w == 1, "DB": w != 1}
    return {"WE": w == 1}


def q_after(cp: ArcCopy, w: int) -> bool | None:
    """Q's new level if an output moves in window w, else None."""
    if cp.kind == "transparent":
        return w == 1
    if cp.kind == "write" and w == 1:
        return cp.level
    return None


def q_start(cp: ArcCopy) -> bool:
    return {"transparent": False, "write": not cp.level}.get(cp.kind, cp.level)


def roles(la: Latch) -> dict[str, str]:
    return {"D": la.data, "DB": la.data_b, "WE": la.enable}


def arc_sources(la: Latch, cp: ArcCopy, vdd: float, times) -> dict[str, str]:
    tp1, tp2, tm, tm2, _ = times
    r, rp = ramp_of(cp.slew), ramp_of(PREP_SLEW)
    H = lambda b: vdd if b else 0.0  # noqa: E731
    if cp.kind == "transparent":
        d = [*edge(tm, r, 0, vdd), *edge(tm2, r, vdd, 0)]
        return {la.data: pwl(0, d), la.data_b: pwl(vdd, mirror(d, vdd)), la.enable: f"{vdd:g}"}
    if cp.kind == "write":
        d = edge(tp2, rp, H(not cp.level), H(cp.level))
        return {la.data: pwl(H(not cp.level), d), la.data_b: pwl(H(cp.level), mirror(d, vdd)),
                la.enable: pwl(vdd, [*edge(tp1, rp, vdd, 0), *edge(tm, r, 0, vdd), *edge(tm2, r, vdd, 0)])}
    if cp.kind == "quiet_data":
        d = ([*edge(tp2, rp, vdd, 0)] if cp.level else []) + [*edge(tm, r, 0, vdd), *edge(tm2, r, vdd, 0)]
        return {la.data: pwl(H(cp.level), d), la.data_b: pwl(vdd - H(cp.level), mirror(d, vdd)),
                la.enable: pwl(vdd, edge(tp1, rp, vdd, 0))}
    return {la.data: f"{H(cp.level):g}", la.data_b: f"{H(not cp.level):g}",
            la.enable: pwl(vdd, [*edge(tp1, rp, vdd, 0), *edge(tm, r, 0, vdd), *edge(tm2, r, vdd, 0)])}


def arc_meas(dut: Dut, k: int, cp: ArcCopy, vdd: float, times, rdrv) -> tuple[list[str], list[str]]:
    """Control-language `meas` lines of copy k and the names they give back."""
    la = dut.latch
    _, _, tm, tm2, tstop = times
    L, names = [], []

    def m(name, spec):
        L.append(f"meas tran {name} {spec}")
        names.append(name)
    for o in la.outputs:
        for i, t in enumerate((tm, tm2, tstop)):
            m(f"a{k}_{o.lower()}_v{i}", f"find v({_n(o, k)}) at={_f(t)}")
    for w, (a, b) in ((1, (tm, tm2)), (2, (tm2, tstop))):
        qn = q_after(cp, w)
        if qn is not None:
            for o in la.outputs:
                rises = qn if o == la.q else not qn
                for nm, frac in (("50", B.MID), ("20", B.LO), ("80", B.HI)):
                    m(f"a{k}_{o.lower()}_w{w}_{nm}", f"when v({_n(o, k)})={frac * vdd:.6g} "
                      f"{'rise' if rises else 'fall'}=1 td={_f(a)}")
        for role in moves(cp, w):
            pin = roles(la)[role]
            m(f"a{k}_{pin.lower()}_t{w}", f"when v({src_node(dut, pin, k, rdrv)})={B.MID * vdd:.6g} "
              f"cross=1 td={_f(a)}")
        for s in list(dut.supplies(vdd)) + list(la.inputs):
            m(f"a{k}_q{s.lower()}_w{w}", f"integ i(v{_n(s, k)}) from={_f(a)} to={_f(b)}")
    return L, names


@dataclass
class ArcResult:
    """One arc copy, in ns, V and pC (charge delivered into the cell)."""
    levels: dict              # output -> (V at TM, TM2, tstop)
    cross: dict               # (output, window) -> {"50", "20", "80": ns}
    pin_t: dict               # (pin, window) -> 50 % crossing of its source, ns
    charge: dict              # (source, window) -> pC


def arc_result(dut: Dut, k: int, cp: ArcCopy, r: dict, vdd: float, where: str) -> ArcResult:
    la = dut.latch
    lv = {o: tuple(r[f"a{k}_{o.lower()}_v{i}"] for i in range(3)) for o in la.outputs}
    cross, pin_t, ch = {}, {}, {}
    for w in (1, 2):
        if q_after(cp, w) is not None:
            for o in la.outputs:
                cross[(o, w)] = {x: r[f"a{k}_{o.lower()}_w{w}_{x}"] * 1e9 for x in ("50", "20", "80")}
        for role in moves(cp, w):
            pin = roles(la)[role]
            pin_t[(pin, w)] = r[f"a{k}_{pin.lower()}_t{w}"] * 1e9
        for s in list(dut.supplies(vdd)) + list(la.inputs):
            ch[(s, w)] = -r[f"a{k}_q{s.lower()}_w{w}"] * 1e12
    # on the expected rails before each measured edge and at the end
    q0 = q_start(cp)
    q1 = q0 if q_after(cp, 1) is None else q_after(cp, 1)
    q2 = q1 if q_after(cp, 2) is None else q_after(cp, 2)
    for o in la.outputs:
        for v, q in zip(lv[o], (q0, q1, q2)):
            hi = q if o == la.q else not q
            if abs(v - (vdd if hi else 0.0)) > SETTLE_TOL * vdd:
                raise BenchError(f"{where}: {o} of copy {k} ({cp}) at {v:.4f} V, not on its "
                                 f"{'high' if hi else 'low'} rail: raise R_SETTLE")
    return ArcResult(lv, cross, pin_t, ch)


# ============================================================================ the session deck

def leak_copy(dut: Dut, k: str, vdd: float, state) -> tuple[list[str], str]:
    """A leakage copy (ideal sources; docs/liberty.md) and its `.nodeset`."""
    la = dut.latch
    d, we, q = state
    lv = la.levels(d, we, q)
    L = instance(dut, k, vdd, {p: f"{vdd if lv[p] else 0.0:g}" for p in la.inputs}, None, C_OPEN)
    return L, f".nodeset v({_n(la.q, k)})={vdd if q else 0:g} v({_n(la.qb, k)})={0 if q else vdd:g}"


def ac_states(la: Latch) -> list[tuple[str, tuple]]:
    """(pin, (D, WE, Q)) of the small-signal capacitance: the states in which the pin
    moves no output (D with the enable low; the enable with D = Q); the pin's own level
    in the state is swept."""
    return [(la.data, (None, False, q)) for q in (False, True)] + \
           [(la.enable, (v, None, v)) for v in (False, True)]


def ac_copy(dut: Dut, k: str, vdd: float, pin: str, state) -> tuple[list[str], str]:
    la = dut.latch
    d, we, q = state
    if pin == la.data:
        src = {la.data: "DC 0 AC 1 0", la.data_b: f"DC {vdd:g} AC 1 180", la.enable: f"{vdd if we else 0:g}"}
    else:
        src = {la.data: f"{vdd if d else 0:g}", la.data_b: f"{0 if d else vdd:g}", la.enable: "DC 0 AC 1 0"}
    L = instance(dut, k, vdd, src, None, C_OPEN)
    return L, f".nodeset v({_n(la.q, k)})={vdd if q else 0:g} v({_n(la.qb, k)})={0 if q else vdd:g}"


def driver_lines(c: B.Corner) -> tuple[list[str], list[str], float]:
    """The kit inverter at DRIVER_LOADS, one copy each (its own netlist from the kit),
    and the control lines that measure it and `alter` the data inputs' drivers."""
    ports, sub = B.kit_subckt(DRIVER)
    vdd, mid = c.vdd, B.MID * c.vdd
    ramp = ramp_of(DRIVER_SLEW)
    t2 = T0 + ramp + DRIVER_HOLD
    tstop = t2 + ramp + DRIVER_HOLD
    L = [sub.rstrip(), f"Vdrv_vdd drv_vdd 0 {vdd:g}"]
    ctl = []
    for k, cl in enumerate(DRIVER_LOADS):
        conn = {"A": f"dra_{k}", "Y": f"dry_{k}", "VPWR": "drv_vdd", "VPB": "drv_vdd", "VGND": "0", "VNB": "0"}
        L += [f"Vdra_{k} dra_{k} 0 {pwl(0, [*edge(T0, ramp, 0, vdd), *edge(t2, ramp, vdd, 0)])}",
              f"Xdrv{k} " + " ".join(conn[p] for p in ports) + f" {DRIVER}",
              f"Cdry_{k} dry_{k} 0 {cl * 1e-12:.6e}"]
        ctl += [f"meas tran dr{k}_a1 when v(dra_{k})={mid:.6g} rise=1",
                f"meas tran dr{k}_y1 when v(dry_{k})={mid:.6g} fall=1 td={_f(T0)}",
                f"meas tran dr{k}_a2 when v(dra_{k})={mid:.6g} fall=1",
                f"meas tran dr{k}_y2 when v(dry_{k})={mid:.6g} rise=1 td={_f(t2)}"]
    dl = (DRIVER_LOADS[1] - DRIVER_LOADS[0]) * 1e-12
    # Y rises after A falls: the pull-up; Y falls after A rises: the pull-down (ohm)
    ctl += [f"let rup = ((dr1_y2 - dr1_a2) - (dr0_y2 - dr0_a2)) / {dl:.6e}",
            f"let rdn = ((dr1_y1 - dr1_a1) - (dr0_y1 - dr0_a1)) / {dl:.6e}",
            'echo "RES rup $&rup"', 'echo "RES rdn $&rdn"',
            "let rupk = rup / 1000", "let rdnk = rdn / 1000",
            f"alter v{RUP_NODE} dc = $&rupk", f"alter v{RDN_NODE} dc = $&rdnk"]
    return L, ctl, tstop


def session_deck(dut: Dut, c: B.Corner, copies: tuple) -> str:
    la, vdd = dut.latch, c.vdd
    L = header(c, dut.netlist, f"lb session {la.name} {c.name}", TRAN_OPTIONS)
    L += [f"V{RUP_NODE} {RUP_NODE} 0 {R_GUESS:g}", f"V{RDN_NODE} {RDN_NODE} 0 {R_GUESS:g}"]
    drv, drv_ctl, drv_stop = driver_lines(c)
    L += drv
    nodesets = []
    ctl = [".control", f"option gmin={LEAK_GMIN:g} abstol={LEAK_ABSTOL:g} reltol=1e-5"]
    # ---- leakage: power delivered by every source at its level
    leak_ctl = []
    for i, st in enumerate(la.states()):
        k = f"l{i}"
        lines, ns = leak_copy(dut, k, vdd, st)
        L += lines
        nodesets.append(ns)
        lv = la.levels(*st)
        terms = [f"{v:g}*v{_n(p, k)}#branch" for p, v in dut.supplies(vdd).items() if v]
        terms += [f"{vdd:g}*v{_n(p, k)}#branch" for p in la.inputs if lv[p]]
        leak_ctl += [f"let p{i} = -({' + '.join(terms)})", f"let q{i} = v({_n(la.q, k)})",
                     f"let qb{i} = v({_n(la.qb, k)})",
                     f'echo "RES leak{{tag}}{i} $&p{i}"', f'echo "RES lq{{tag}}{i} $&q{i}"',
                     f'echo "RES lqb{{tag}}{i} $&qb{i}"']
    for tag, gmin in (("a", LEAK_GMIN), ("b", LEAK_GMIN_CHECK)):
        ctl += [f"option gmin={gmin:g}", "op"] + [x.replace("{tag}", tag) for x in leak_ctl]
        ctl += ["destroy all"]
    # ---- small-signal capacitance over the pin's bias
    ctl += ["option gmin=1e-12 abstol=1e-12 reltol=1e-6"]
    w = 2 * math.pi * AC_FREQ
    acs = ac_states(la)
    for i, (pin, st) in enumerate(acs):
        lines, ns = ac_copy(dut, f"c{i}", vdd, pin, st)
        L += lines
        nodesets.append(ns)
    for j in range(AC_STEPS + 1):
        v = vdd * j / AC_STEPS
        for i, (pin, st) in enumerate(acs):
            k = f"c{i}"
            ctl.append(f"alter v{_n(pin, k)} dc = {v:.6g}")
            if pin == la.data:
                ctl.append(f"alter v{_n(la.data_b, k)} dc = {vdd - v:.6g}")
        ctl.append(f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}")
        for i, (pin, st) in enumerate(acs):
            k = f"c{i}"
            pins = [(pin, 1)] + ([(la.data_b, -1)] if pin == la.data else [])
            for p, sign in pins:
                nm = f"ac{i}_{p.lower()}_{j}"
                # the branch current flows into the source's + terminal: -I is what it drives
                ctl += [f"let {nm} = {-sign}*imag(v{_n(p, k)}#branch)/{w:.10e}", f'echo "RES {nm} $&{nm}"']
        ctl.append("destroy all")
    # ---- the inverter, then the drivers, then the arc copies
    ctl += ["option gmin=1e-12 abstol=1e-12 reltol=1e-5",
            f"tran {_f(MAX_STEP)} {_f(drv_stop)} 0 {_f(MAX_STEP)}"] + drv_ctl + ["destroy all"]
    times = arc_times(copies)
    for k, cp in enumerate(copies):
        L += instance(dut, k, vdd, arc_sources(la, cp, vdd, times), "nodes", cp.load)
    tstop = times[-1]
    ctl.append(f"tran {_f(MAX_STEP)} {_f(tstop + 10 * MAX_STEP)} 0 {_f(MAX_STEP)}")
    for k, cp in enumerate(copies):
        ctl += arc_meas(dut, k, cp, vdd, times, "nodes")[0]
    L += nodesets + ctl + ["quit", ".endc", ".end", ""]
    return "\n".join(L)


@dataclass
class SessionResult:
    rdrv: tuple                   # (Rup, Rdn) ohm of the data inputs' driver
    arcs: dict                    # ArcCopy -> ArcResult
    ac: dict                      # (pin, state) -> mean C over 0..VDD, pF
    leak: dict                    # (D, WE, Q) -> nW at LEAK_GMIN
    leak_check: dict              # ... at LEAK_GMIN_CHECK


def run_session(dut: Dut, c: B.Corner, copies: tuple, folder: Path) -> SessionResult:
    la, vdd = dut.latch, c.vdd
    r = run_deck(session_deck(dut, c, copies), folder)
    where = str(folder)
    need(r, ["rup", "rdn"], where)
    leak = {}
    for tag in ("a", "b"):
        leak[tag] = {}
        for i, st in enumerate(la.states()):
            need(r, [f"leak{tag}{i}", f"lq{tag}{i}", f"lqb{tag}{i}"], where)
            q, qb = r[f"lq{tag}{i}"], r[f"lqb{tag}{i}"]
            if abs(q - (vdd if st[2] else 0)) > STATE_TOL * vdd or abs(qb - (0 if st[2] else vdd)) > STATE_TOL * vdd:
                raise BenchError(f"{where}: leakage state {la.cond(*st)} not held (Q {q:.3f} V, QB {qb:.3f} V)")
            leak[tag][st] = r[f"leak{tag}{i}"] * 1e9
    ac = {}
    for i, (pin, st) in enumerate(ac_states(la)):
        for p in [pin] + ([la.data_b] if pin == la.data else []):
            cv = [r.get(f"ac{i}_{p.lower()}_{j}") for j in range(AC_STEPS + 1)]
            if None in cv:
                raise BenchError(f"{where}: small-signal C of {p} missing")
            ac[(p, st)] = ((sum(cv) - (cv[0] + cv[-1]) / 2) / AC_STEPS) * 1e12
    arcs = {}
    for k, cp in enumerate(copies):
        need(r, arc_meas(dut, k, cp, vdd, arc_times(copies), "nodes")[1], where)
        arcs[cp] = arc_result(dut, k, cp, r, vdd, where)
    return SessionResult((r["rup"], r["rdn"]), arcs, ac, leak["a"], leak["b"])


# ============================================================================ constraint trials

@dataclass(frozen=True)
class Trial:
    """One copy of the constraint deck. kind:
    setup  D's source crosses 50 % x ns before the enable's 50 % fall (the enable high
           before, Q holding !new);
    hold   D's source crosses 50 % x ns after the enable's 50 % fall (x < 0: before);
    pulse  a high pulse of the enable x ns wide (50 %-50 %) while D holds new and Q !new.
    new: the level D moves to (the value written)."""
    kind: str
    new: bool
    we_slew: float
    d_slew: float
    x: float

    @staticmethod
    def make(kind: str, new: bool, we_slew: float, d_slew: float, x: float) -> "Trial":
        # rounded so that the same trial planned by two texts is run once
        return Trial(kind, bool(new), round(we_slew, 9), round(d_slew, 9), round(x, 7))


def pulse_points(t0: float, r: float, w: float, vdd: float) -> list[tuple[float, float]]:
    """The enable's pulse from 0, starting at t0 with ramps r (s), 50 %-50 % wide w (s):
    a trapezoid, or below one ramp a triangle of the same slopes that peaks short of VDD."""
    if w >= r:
        return [(t0, 0.0), (t0 + r, vdd), (t0 + w, vdd), (t0 + w + r, 0.0)]
    return [(t0, 0.0), (t0 + (r + w) / 2, vdd * (r + w) / (2 * r)), (t0 + r + w, 0.0)]


def _d50(t: Trial, tf: float) -> float:
    return tf - t.x * 1e-9 if t.kind == "setup" else tf + t.x * 1e-9


def trial_times(trials) -> tuple[float, float, float]:
    """(TF, TP, tstop) s: the enable's 50 % fall of the setup and hold trials, the start
    of the pulse trials' pulse, the end."""
    rp = ramp_of(PREP_SLEW)
    lead, lag = [0.0], [0.0]
    for t in trials:
        rw, rd = ramp_of(t.we_slew) / 2, ramp_of(t.d_slew) / 2
        if t.kind != "pulse":
            off = _d50(t, 0.0)
            lead += [rw, rd - off]
            lag += [rw, rd + off]
    tf = T0 + max(lead)
    tp = T0 + 2 * (rp + PREP_HOLD)
    ends = [tf + max(lag)] + [tp + 2 * ramp_of(t.we_slew) + max(t.x, 0) * 1e-9
                              for t in trials if t.kind == "pulse"]
    return tf, tp, max(ends) + CONSTRAINT_SETTLE


def trial_deck(dut: Dut, c: B.Corner, trials: tuple, rdrv) -> str:
    la, vdd = dut.latch, c.vdd
    tf, tp, tstop = trial_times(trials)
    rp = ramp_of(PREP_SLEW)
    L = header(c, dut.netlist, f"lb constraints {la.name} {c.name}", TRAN_OPTIONS)
    meas = []
    for k, t in enumerate(trials):
        rw, rd = ramp_of(t.we_slew), ramp_of(t.d_slew)
        old, new = (0.0, vdd) if t.new else (vdd, 0.0)
        if t.kind == "pulse":
            d = edge(T0 + rp + PREP_HOLD, rp, old, new)
            we = pwl(vdd, [*edge(T0, rp, vdd, 0.0), *pulse_points(tp, rw, max(t.x, 0) * 1e-9, vdd)])
            start = tp
        else:
            td50 = _d50(t, tf)
            d = edge(td50 - rd / 2, rd, old, new)
            we = pwl(vdd, edge(tf - rw / 2, rw, vdd, 0.0))
            start = min(td50 - rd / 2, tf - rw / 2)
        src = {la.data: pwl(old, d), la.data_b: pwl(vdd - old, mirror(d, vdd)), la.enable: we}
        L += instance(dut, k, vdd, src, rdrv, CONSTRAINT_LOAD)
        for o in la.outputs:
            z = f"v({_n(o, k)})"
            meas += [f".meas tran t{k}_{o.lower()}_end find {z} at={_f(tstop)}",
                     f".meas tran t{k}_{o.lower()}_max max {z} from={_f(start)} to={_f(tstop)}",
                     f".meas tran t{k}_{o.lower()}_min min {z} from={_f(start)} to={_f(tstop)}"]
        if t.kind == "pulse":
            # the criterion's delays run from the enable's 50 % rise to each output's 50 %
            meas.append(f".meas tran t{k}_we50 when v({_n(la.enable, k)})={B.MID * vdd:.6g} rise=1 td={_f(tp)}")
            for o in la.outputs:
                rises = t.new if o == la.q else not t.new
                meas.append(f".meas tran t{k}_{o.lower()}_50 when v({_n(o, k)})={B.MID * vdd:.6g} "
                            f"{'rise' if rises else 'fall'}=1 td={_f(tp)}")
        if t.kind == "setup":
            meas += [f".meas tran t{k}_d50 when v({src_node(dut, la.data, k, rdrv)})={B.MID * vdd:.6g} "
                     f"cross=1 td={_f(start)}",
                     f".meas tran t{k}_q50 when v({_n(la.q, k)})={B.MID * vdd:.6g} "
                     f"{'rise' if t.new else 'fall'}=1 td={_f(start)}"]
    L.append(f".tran {_f(MAX_STEP)} {_f(tstop + 10 * MAX_STEP)} 0 {_f(MAX_STEP)}")
    return "\n".join(L + meas + [".end", ""])


@dataclass
class TrialResult:
    end: dict                 # output -> V at the end
    vmax: dict                # output -> max V from the trial's first edge on
    vmin: dict
    delay: float | None       # setup: Q's 50 % crossing after D's source's, ns (None: never)
    cross: dict = field(default_factory=dict)   # pulse: output -> its 50 % crossing after the
                                                # enable's 50 % rise, ns (None: never)


def run_trials(dut: Dut, c: B.Corner, trials: tuple, rdrv, folder: Path) -> dict[Trial, TrialResult]:
    r = run_deck(trial_deck(dut, c, trials, rdrv), folder)
    la = dut.latch
    out = {}
    for k, t in enumerate(trials):
        names = [f"t{k}_{o.lower()}_{x}" for o in la.outputs for x in ("end", "max", "min")]
        if t.kind == "setup":
            names.append(f"t{k}_d50")
        if t.kind == "pulse":
            names.append(f"t{k}_we50")
        need(r, names, str(folder))
        delay = None
        if t.kind == "setup" and f"t{k}_q50" in r:
            delay = (r[f"t{k}_q50"] - r[f"t{k}_d50"]) * 1e9
        cross = {}
        if t.kind == "pulse":
            for o in la.outputs:
                x = r.get(f"t{k}_{o.lower()}_50")
                cross[o] = None if x is None else (x - r[f"t{k}_we50"]) * 1e9
        out[t] = TrialResult({o: r[f"t{k}_{o.lower()}_end"] for o in la.outputs},
                             {o: r[f"t{k}_{o.lower()}_max"] for o in la.outputs},
                             {o: r[f"t{k}_{o.lower()}_min"] for o in la.outputs}, delay, cross)
    return out


def ends_at(la: Latch, res: TrialResult, q: bool, vdd: float) -> bool:
    """Q ends within RAIL_TOL x VDD of level q and QB of !q."""
    return (abs(res.end[la.q] - (vdd if q else 0.0)) <= RAIL_TOL * vdd
            and abs(res.end[la.qb] - (0.0 if q else vdd)) <= RAIL_TOL * vdd)


def setup_passes(la: Latch, t: Trial, res: TrialResult, d0: float, vdd: float) -> tuple[bool, str]:
    limit = d0 * (1 + DEGRADE)
    ends = ends_at(la, res, t.new, vdd)
    ok = res.delay is not None and res.delay <= limit and ends
    d = "never crosses" if res.delay is None else f"delay {res.delay:.4f}"
    return ok, f"{d}{'' if ends else ', not written'}"


def hold_passes(la: Latch, t: Trial, res: TrialResult, vdd: float) -> tuple[bool, str]:
    """Neither output leaves its captured (old) rail by more than HOLD_GLITCH x VDD."""
    dev = 0.0
    for o in la.outputs:
        hi = (not t.new) if o == la.q else t.new
        rail = vdd if hi else 0.0
        dev = max(dev, abs(res.vmax[o] - rail), abs(res.vmin[o] - rail))
    return dev <= HOLD_GLITCH * vdd, f"excursion {dev / vdd:.1%}"


def ample_width(we_slew: float) -> float:
    """ns, 50 %-50 %: the reference pulse of the pulse-width criterion."""
    return ramp_of(we_slew) * 1e9 + PULSE_AMPLE


def pulse_reference(la: Latch, t: Trial, res: TrialResult, vdd: float) -> dict[str, float]:
    """The ample pulse's delays (output -> ns after the enable's 50 % rise). Each output
    must be written and cross 50 % before the enable starts to fall: then a wider pulse
    gives the same delays, and they are the pulse that lasts of docs/liberty.md."""
    falls = t.x - ramp_of(t.we_slew) * 1e9 / 2        # the enable starts to fall, after its 50 % rise
    bad = [o for o in la.outputs if res.cross.get(o) is None or not 0 < res.cross[o] < falls]
    if bad or not ends_at(la, res, t.new, vdd):
        raise BenchError(f"ample pulse {t}: {bad or 'not written'} (crossings {res.cross}, the enable "
                         f"falls from {falls:.4f} ns): raise PULSE_AMPLE")
    return dict(res.cross)


def pulse_passes(la: Latch, t: Trial, res: TrialResult, ref: dict[str, float], vdd: float) -> tuple[bool, str]:
    """docs/liberty.md, min_pulse_width: Q and QB each cross 50 % no later than their
    ample-pulse delay plus DEGRADE of it (from the enable's 50 % rise), and both end
    within RAIL_TOL of the new rails. A pulse that merely flips the cell, late, fails."""
    ok, parts = True, []
    for o in la.outputs:
        limit = ref[o] + DEGRADE * abs(ref[o])
        x = res.cross.get(o)
        on_time = x is not None and x <= limit
        ok &= on_time
        parts.append(f"{o} {'never crosses' if x is None else f'{x:.4f}'}"
                     f"{' LATE' if x is not None and not on_time else ''} (limit {limit:.4f})")
    ends = ends_at(la, res, t.new, vdd)
    return ok and ends, f"{t.x:.4f} ns writing {int(t.new)}: " + ", ".join(parts) + ("" if ends else ", not written")


# ============================================================================ planning

@dataclass(frozen=True)
class Plan:
    """One constraint check: a Liberty entry at one point, and its trials inside (must
    pass) and outside (must fail)."""
    kind: str                 # setup, hold, min_pulse_width
    pin: str
    entry: str                # rise_constraint / fall_constraint
    point: tuple
    value: float              # the Liberty's, bilinear, ns
    inside: tuple             # of Trial
    outside: tuple
    refs: tuple = ()          # min_pulse_width: the ample pulses of the criterion, per value written


def margin(v: float) -> float:
    return max(CONSTRAINT_MARGIN * abs(v), CONSTRAINT_MARGIN_MIN)


def constraint_plans(lib: libread.Group, la: Latch, pts: Points) -> tuple[list[Plan], list[str]]:
    """Every constraint check a text asks for, and what it lacks (notes)."""
    cg = lib.one("cell", CELL)
    plans, lacks = [], []
    for pin in (la.data, la.data_b):
        try:
            pg = cg.one("pin", pin)
        except libread.LibertyError as e:
            lacks.append(str(e))
            continue
        for ttype, kind in (("setup_falling", "setup"), ("hold_falling", "hold")):
            gs = [g for g in pg.sub("timing") if g.attr("timing_type") == ttype]
            if len(gs) != 1 or gs[0].attr("related_pin") != la.enable:
                lacks.append(f"{pin}: {len(gs)} {ttype} groups (one related to {la.enable} wanted)")
                continue
            for entry in ("rise_constraint", "fall_constraint"):
                tabs = gs[0].sub(entry)
                if len(tabs) != 1:
                    lacks.append(f"{pin} {ttype}: {len(tabs)} {entry} tables")
                    continue
                tab = libread.table(tabs[0])
                rises = entry == "rise_constraint"
                new = rises if pin == la.data else not rises      # DB's rise is D's fall
                for we, ds in pts.constraint:
                    v = tab.at(we, ds)
                    m = margin(v)
                    plans.append(Plan(kind, pin, entry, (we, ds), v,
                                      (Trial.make(kind, new, we, ds, v + m),),
                                      (Trial.make(kind, new, we, ds, v - m),)))
    try:
        gs = [g for g in cg.one("pin", la.enable).sub("timing") if g.attr("timing_type") == "min_pulse_width"]
    except libread.LibertyError as e:
        gs = []
        lacks.append(str(e))
    if len(gs) != 1 or gs[0].attr("related_pin") != la.enable or len(gs[0].sub("rise_constraint")) != 1:
        lacks.append(f"{la.enable}: {len(gs)} min_pulse_width groups (one, related to itself, "
                     "with one rise_constraint, wanted)")
    else:
        tab = libread.table(gs[0].sub("rise_constraint")[0])
        for s in pts.pulse:
            v = tab.at(s)
            m = margin(v)
            plans.append(Plan("min_pulse_width", la.enable, "rise_constraint", (s,), v,
                              tuple(Trial.make("pulse", n, s, PREP_SLEW, v + m) for n in (True, False)),
                              tuple(Trial.make("pulse", n, s, PREP_SLEW, v - m) for n in (True, False)),
                              tuple(Trial.make("pulse", n, s, PREP_SLEW, ample_width(s)) for n in (True, False))))
    return plans, lacks


# ============================================================================ running

@dataclass
class CornerSims:
    corner: B.Corner
    pts: Points
    session: SessionResult
    trials: dict = field(default_factory=dict)     # Trial -> TrialResult
    processes: int = 0
    seconds: float = 0.0                           # ngspice wall time of this corner's decks


def simulate(dut: Dut, texts: dict[str, list[str]], workdir: Path) -> dict[str, CornerSims]:
    """Per corner (texts: corner -> the Liberty texts to be checked, the first one's grid
    sets the points), the session deck, then one constraint deck with every trial any of
    the texts asks for; at most JOBS ngspice processes at once over all corners."""
    workdir = Path(workdir)

    def one(name: str) -> CornerSims:
        c = B.corner(name)
        libs = [libread.parse(t) for t in texts[name]]
        pts = points(libs[0])
        t0 = time.monotonic()
        ses = run_session(dut, c, arc_copies(pts), workdir / name / "session")
        cs = CornerSims(c, pts, ses, processes=1)
        trials = {}
        for lib in libs:
            for p in constraint_plans(lib, dut.latch, pts)[0]:
                for t in p.inside + p.outside + p.refs:
                    trials[t] = None
        if trials:
            cs.trials = run_trials(dut, c, tuple(trials), ses.rdrv, workdir / name / "constraints")
            cs.processes += 1
        cs.seconds = time.monotonic() - t0
        return cs

    names = list(texts)
    with ThreadPoolExecutor(max_workers=max(1, len(names))) as pool:
        out = dict(zip(names, pool.map(one, names)))
    for n, cs in out.items():
        for st, p in cs.session.leak.items():
            p, q = B.leak_figure(p), B.leak_figure(cs.session.leak_check[st])
            if abs(p - q) > GMIN_AGREE * max(p, q):
                raise BenchError(f"{n}: leakage of {dut.latch.cond(*st)} moves with gmin: {p:.6g} nW "
                                 f"at {LEAK_GMIN:g} S, {q:.6g} nW at {LEAK_GMIN_CHECK:g} S")
    return out


# ============================================================================ comparing

def d0_of(la: Latch, sims: CornerSims, d_slew: float, new: bool) -> float:
    """D -> Q with ample setup (the enable high throughout), 5 fF on each output, ns."""
    a = sims.session.arcs.get(ArcCopy("transparent", d_slew, CONSTRAINT_LOAD))
    if a is None:
        raise BenchError(f"no ample-setup copy at data slew {d_slew:g} ns")
    w = 1 if new else 2                     # D rises in window 1
    return a.cross[(la.q, w)]["50"] - a.pin_t[(la.data, w)]


def arc_timing(la: Latch, sims: CornerSims, o: str, related: str, pt: tuple) -> dict[str, float]:
    """cell_rise, cell_fall, rise_transition, fall_transition (ns) of output o against
    the related pin at point pt, and `follows` (o rose with the related pin)."""
    s, l = pt
    arcs = sims.session.arcs
    res = {}
    if related in (la.data, la.data_b):
        a = arcs[ArcCopy("transparent", s, l)]
        w_rise = 1 if o == la.q else 2          # D rises in window 1, Q with it
        for w, kind in ((w_rise, "rise"), (3 - w_rise, "fall")):
            t = a.cross[(o, w)]
            res[f"cell_{kind}"] = t["50"] - a.pin_t[(related, w)]
            res[f"{kind}_transition"] = abs(t["80"] - t["20"])
        rel_rises_w1 = related == la.data
        res["follows"] = (w_rise == 1) == rel_rises_w1
    else:
        for level in (True, False):
            a = arcs[ArcCopy("write", s, l, level)]
            kind = "rise" if (level == (o == la.q)) else "fall"
            t = a.cross[(o, 1)]
            res[f"cell_{kind}"] = t["50"] - a.pin_t[(related, 1)]
            res[f"{kind}_transition"] = abs(t["80"] - t["20"])
        res["follows"] = None                   # non_unate: o rises or falls on the same edge
    return res


def edge_energy(dut: Dut, a: ArcResult, cp: ArcCopy, w: int, vdd: float, crise: dict) -> float:
    """docs/liberty.md, internal power, window w, pJ: VDD (Q_VPWR + Q_VPB) + sum V_i Q_i
    - 1/2 C_load VDD^2 per output that switched - rise_capacitance VDD^2 per input that rose."""
    la = dut.latch
    e = sum(v * a.charge[(s, w)] for s, v in dut.supplies(vdd).items())
    # the inputs' levels after the edge: only charge taken from VDD costs energy
    if cp.kind in ("transparent", "quiet_data"):
        lv = {la.data: w == 1, la.data_b: w != 1, la.enable: cp.kind == "transparent"}
    else:
        lv = {la.data: cp.level, la.data_b: not cp.level, la.enable: w == 1}
    e += sum((vdd if lv[p] else 0.0) * a.charge[(p, w)] for p in la.inputs)
    q0 = q_start(cp)
    before = q0 if w == 1 else (q0 if q_after(cp, 1) is None else q_after(cp, 1))
    after = before if q_after(cp, w) is None else q_after(cp, w)
    if after != before:
        e -= 0.5 * cp.load * vdd ** 2 * len(la.outputs)
    for role, rises in moves(cp, w).items():
        if rises:
            e -= crise[roles(la)[role]] * vdd ** 2
    return e


def ramp_caps(dut: Dut, sims: CornerSims) -> dict[str, dict[str, dict]]:
    """pin -> {"rise"/"fall": {state name: pF}}: docs/liberty.md, the charge the pin's
    source delivers over its 0.1 ns ramp up and the settling after it (returns over the
    ramp down), / VDD, outputs open, a pair's partner switching opposite."""
    la, vdd = dut.latch, sims.corner.vdd
    out = {p: {"rise": {}, "fall": {}} for p in la.inputs}
    for cp, a in sims.session.arcs.items():
        if cp.slew != CAP_SLEW or cp.load != C_OPEN:
            continue
        if cp.kind == "transparent":
            continue
        name = {"quiet_data": f"!{la.enable}&{'' if cp.level else '!'}{la.q}",
                "quiet_enable": f"{la.data}={int(cp.level)}={la.q}",
                "write": f"{la.data}={int(cp.level)}, {la.q}={int(not cp.level)}"}[cp.kind]
        for w in (1, 2):
            for role, rises in moves(cp, w).items():
                p = roles(la)[role]
                q = a.charge[(p, w)] / vdd
                out[p]["rise" if rises else "fall"][name] = q if rises else -q
    return out


def check_corner(text: str, sims: CornerSims, dut: Dut) -> list[B.Check]:
    """Every entry of one corner's Liberty text against the bench."""
    la, vdd, cn = dut.latch, sims.corner.vdd, sims.corner.name
    lib = libread.parse(text)
    checks: list[B.Check] = []
    C = lambda **kw: checks.append(B.Check(cn, **kw)) or checks[-1]  # noqa: E731
    ses = sims.session

    # ---- the header: the data inputs' driver and the constraint runs' load
    head = text[:lib.span[0]]
    for entry, pat, mine in (("pull-up", r"pull-up\s+([0-9.]+)\s*kOhm", ses.rdrv[0]),
                             ("pull-down", r"pull-down\s+([0-9.]+)\s*kOhm", ses.rdrv[1])):
        m = re.search(pat, head, re.I)
        v = float(m[1]) * 1e3 if m else None
        C(kind="driver", pin=",".join(dut.driven), entry=entry, sim=mine, lib=v, tol=DRIVER_REL * mine,
          ok=v is not None and abs(v - mine) <= DRIVER_REL * mine,
          note="" if m else f"the header does not state the driver's {entry} resistance")
    m = re.search(r"outputs\s+loaded\s+with\s+([0-9.]+)\s*fF", head, re.I)
    v = float(m[1]) * 1e-3 if m else None
    C(kind="header", entry="constraint load", sim=CONSTRAINT_LOAD, lib=v,
      ok=v is not None and abs(v - CONSTRAINT_LOAD) < 1e-9,
      note="" if m else "the header does not state the constraint runs' load")
    try:
        cg = lib.one("cell", CELL)
    except libread.LibertyError as e:
        C(kind="coverage", ok=False, note=str(e))
        return checks
    groups = {}
    for p in la.inputs + la.outputs:
        try:
            groups[p] = cg.one("pin", p)
        except libread.LibertyError as e:
            C(kind="coverage", pin=p, ok=False, note=str(e))

    # ---- the latch and the outputs' functions
    lg = cg.sub("latch")
    ok = (len(lg) == 1 and lg[0].args == ["IQ", "IQN"] and lg[0].attr("data_in") == la.data
          and lg[0].attr("enable") == la.enable)
    C(kind="function", entry="latch", ok=ok,
      note="" if ok else f"want latch (\"IQ\", \"IQN\") {{ data_in : {la.data}; enable : {la.enable}; }}")
    for o, f in ((la.q, "IQ"), (la.qb, "IQN")):
        if o in groups:
            got = groups[o].attr("function")
            C(kind="function", pin=o, entry="function", ok=got == f, note="" if got == f else f"{got!r}, want {f!r}")

    # ---- timing of Q and QB
    want = {la.data: "combinational", la.data_b: "combinational", la.enable: "rising_edge"}
    for o in la.outputs:
        og = groups.get(o)
        if og is None:
            continue
        seen = {}
        for tg in og.sub("timing"):
            R, ttype = tg.attr("related_pin") or "", tg.attr("timing_type") or ""
            seen[R] = seen.get(R, 0) + 1
            if R not in want:
                C(kind="coverage", pin=o, related=R, ok=False, note="related_pin is no input")
                continue
            C(kind="timing_type", pin=o, related=R, entry=ttype, ok=ttype == want[R],
              note="" if ttype == want[R] else f"want {want[R]}")
            sims_at = {pt: arc_timing(la, sims, o, R, pt) for pt in sims.pts.timing}
            f = next(iter(sims_at.values()))["follows"]
            sense = {True: "positive_unate", False: "negative_unate", None: "non_unate"}[f]
            got = tg.attr("timing_sense")
            C(kind="timing_sense", pin=o, related=R, entry="timing_sense", ok=got == sense,
              note="" if got == sense else f"Liberty {got}, simulated {sense}")
            for tname in B.TIMING_TABLES:
                tabs = tg.sub(tname)
                if len(tabs) != 1:
                    C(kind="timing", pin=o, related=R, entry=tname, ok=False, note=f"{len(tabs)} {tname} tables")
                    continue
                tab = libread.table(tabs[0])
                for pt, vals in sims_at.items():
                    lv, mine = tab.at(*pt), vals[tname]
                    tol = max(TIME_REL * abs(mine), TIME_ABS)
                    C(kind="timing", pin=o, related=R, when=ttype, entry=tname, point=pt, sim=mine, lib=lv,
                      tol=tol, ok=abs(lv - mine) <= tol)
        for R in want:
            if seen.get(R, 0) != 1:
                C(kind="coverage", pin=o, related=R, entry="timing", ok=False,
                  note=f"{seen.get(R, 0)} timing groups (one wanted)")
        # max_capacitance: the rule of docs/liberty.md read in the file's own tables
        mc = og.num("max_capacitance")
        mt = lib.num("default_max_transition") or KIT_MAX_TRANSITION
        rule = B.max_capacitance_rule(og, mt)
        C(kind="max_capacitance", pin=o, entry="rule", sim=rule, lib=mc,
          tol=0.01 * rule if rule else None, ok=mc is not None and rule is not None and abs(mc - rule) <= 0.01 * rule,
          note="the load where the tables' slowest transition at the fastest slew reaches max_transition")

    # ---- output internal power (the event's energy is on Q)
    crise = {}
    caps = ramp_caps(dut, sims)
    for p in la.inputs:
        g = groups.get(p)
        v = g.num("rise_capacitance") if g is not None else None
        crise[p] = v if v is not None else max(caps[p]["rise"].values())
    sl, ld = sims.pts.power
    qg = groups.get(la.q)
    if qg is not None:
        ipgs = qg.sub("internal_power")
        rels = sorted(g.attr("related_pin") or "" for g in ipgs)
        if rels != sorted(want):
            C(kind="coverage", pin=la.q, entry="internal_power", ok=False,
              note=f"internal_power groups related to {rels}, want one per input {sorted(want)}")
        for ipg in ipgs:
            R = ipg.attr("related_pin") or ""
            if R not in want:
                continue
            for tname in B.POWER_TABLES:
                tabs = ipg.sub(tname)
                if len(tabs) != 1:
                    C(kind="internal_power", pin=la.q, related=R, entry=tname, ok=False, note=f"{len(tabs)} tables")
                    continue
                q_rises = tname == "rise_power"
                if R == la.enable:
                    cp, w = ArcCopy("write", sl, ld, q_rises), 1
                else:
                    cp, w = ArcCopy("transparent", sl, ld), 1 if q_rises else 2
                mine = edge_energy(dut, ses.arcs[cp], cp, w, vdd, crise)
                lv = libread.table(tabs[0]).at(sl, ld)
                tol = max(POWER_REL * abs(mine), 0.01 * 0.5 * ld * vdd ** 2)
                C(kind="internal_power", pin=la.q, related=R, entry=tname, point=(sl, ld), sim=mine, lib=lv,
                  tol=tol, ok=abs(lv - mine) <= tol)
    if groups.get(la.qb) is not None and groups[la.qb].sub("internal_power"):
        C(kind="coverage", pin=la.qb, entry="internal_power", ok=False,
          note="the event's energy is on Q alone (docs/liberty.md); QB has groups too")

    # ---- input pins: capacitance, max_transition, internal power of the quiet toggles
    def ac_name(p, st):
        d, we, q = st
        return (f"!{la.enable}&{'' if q else '!'}{la.q}" if p in (la.data, la.data_b)
                else f"{la.data}={int(d)}={la.q}")
    for p in la.inputs:
        g = groups.get(p)
        if g is None:
            continue
        if p in (la.data, la.data_b):
            # docs/liberty.md: the hold state (the enable low, either value stored), where the
            # pin moves no output and its charge is what its node stores: the small-signal C
            # over its bias, the largest state; the ramp's charge there is the cross-check below
            per = {ac_name(q, st): c for (q, st), c in ses.ac.items() if q == p}
            mine = max(per.values())
            hi = max(per, key=per.get)
            ramp = ", ".join(f"{k} {x:.4g}" for k, x in {**{f"rise {n}": c for n, c in caps[p]["rise"].items()},
                                                       **{f"fall {n}": c for n, c in caps[p]["fall"].items()}}.items())
            for attr in ("rise_capacitance", "fall_capacitance", "capacitance"):
                v = g.num(attr)
                C(kind="capacitance", pin=p, entry=attr, sim=mine, lib=v, tol=CAP_REL * mine,
                  ok=v is not None and abs(v - mine) <= CAP_REL * mine,
                  note=f"small-signal, largest state {hi}; " + ", ".join(f"{k} {x:.4g}" for k, x in per.items())
                       + f"; ramp charge {ramp}")
        else:
            rise, fall = max(caps[p]["rise"].values()), max(caps[p]["fall"].values())
            for attr, mine, per in (("rise_capacitance", rise, caps[p]["rise"]),
                                    ("fall_capacitance", fall, caps[p]["fall"]),
                                    ("capacitance", max(rise, fall), None)):
                v = g.num(attr)
                states = per or {**{f"rise {n}": c for n, c in caps[p]["rise"].items()},
                                 **{f"fall {n}": c for n, c in caps[p]["fall"].items()}}
                hi = max(states, key=states.get)
                C(kind="capacitance", pin=p, entry=attr, sim=mine, lib=v, tol=CAP_REL * mine,
                  ok=v is not None and abs(v - mine) <= CAP_REL * mine,
                  note=f"ramp charge, largest state {hi}; " + ", ".join(f"{k} {x:.4g}" for k, x in states.items()))
        mtr = g.num("max_transition")
        C(kind="max_transition", pin=p, entry="max_transition", sim=KIT_MAX_TRANSITION, lib=mtr,
          ok=mtr is not None and abs(mtr - KIT_MAX_TRANSITION) < 1e-9)
    # the cross-check: where the pin moves no output, the small-signal C and the ramp's
    # charge measure the same thing (the data pins' check above is the one, the enable's
    # is the other)
    for (p, st), c_ac in ses.ac.items():
        name = ac_name(p, st)
        for kind_ in ("rise", "fall"):
            ramp = caps[p][kind_].get(name)
            if ramp is None:
                continue
            C(kind="capacitance_ac", pin=p, when=name, entry=f"{kind_} ramp", sim=c_ac, lib=ramp,
              tol=CAP_REL * c_ac, ok=abs(ramp - c_ac) <= CAP_REL * c_ac,
              note="the bench's own ramp charge against its small-signal C (no Liberty entry)")
    # quiet toggles: D with the enable low (Q stored), the enable with D = Q
    quiet = {la.data: [ArcCopy("quiet_data", sims.pts.input_power, REF_LOAD, v) for v in (False, True)],
             la.enable: [ArcCopy("quiet_enable", sims.pts.input_power, REF_LOAD, v) for v in (False, True)]}
    for p in la.inputs:
        g = groups.get(p)
        if g is None:
            continue
        ipgs = g.sub("internal_power")
        if p not in quiet:
            if ipgs:
                C(kind="coverage", pin=p, entry="internal_power", ok=False,
                  note="a pair's quiet energy is on its free pin alone")
            continue
        hits = {cp: 0 for cp in quiet[p]}
        for ipg in ipgs:
            when = ipg.attr("when") or ""
            try:
                tree = libread.parse_bool(when)
                sel = []
                for cp in quiet[p]:
                    vals = set()
                    for b in (False, True):
                        d, we, q = ((b, False, cp.level) if p == la.data else (cp.level, b, cp.level))
                        vals.add(libread.evaluate(tree, la.levels(d, we, q)))
                    if len(vals) == 2:
                        raise libread.ExprError(f"when {when!r} depends on the switching pin")
                    if True in vals:
                        sel.append(cp)
            except libread.ExprError as e:
                C(kind="input_internal_power", pin=p, when=when, ok=False, note=str(e))
                continue
            if len(sel) != 1:
                C(kind="input_internal_power", pin=p, when=when, ok=False,
                  note=f"when selects {len(sel)} of the toggles that move no output (one wanted)")
                continue
            cp = sel[0]
            hits[cp] += 1
            floor = INPUT_POWER_FLOOR * crise[p] * vdd ** 2
            for tname, w in (("rise_power", 1), ("fall_power", 2)):
                tabs = ipg.sub(tname)
                if len(tabs) != 1:
                    C(kind="input_internal_power", pin=p, when=when, entry=tname, ok=False,
                      note=f"{len(tabs)} tables")
                    continue
                mine = edge_energy(dut, ses.arcs[cp], cp, w, vdd, crise)
                lv = libread.table(tabs[0]).at(cp.slew)
                tol = max(POWER_REL * abs(mine), floor)
                C(kind="input_internal_power", pin=p, when=when, entry=tname, point=(cp.slew,), sim=mine,
                  lib=lv, tol=tol, ok=abs(lv - mine) <= tol)
        for cp, n in hits.items():
            if n != 1:
                C(kind="coverage", pin=p, entry="internal_power", when=f"level {int(cp.level)}", ok=False,
                  note=f"{n} internal_power groups for this quiet toggle (one wanted)")

    # ---- setup, hold, min_pulse_width: as a user checks them
    plans, lacks = constraint_plans(lib, la, sims.pts)
    for n in lacks:
        C(kind="coverage", entry="constraint", ok=False, note=n)
    for pl in plans:
        missing = [t for t in pl.inside + pl.outside + pl.refs if t not in sims.trials]
        if missing:
            raise BenchError(f"{cn}: trial {missing[0]} not simulated: pass this text to simulate()")
        if pl.kind == "min_pulse_width":
            ref = {t.new: pulse_reference(la, t, sims.trials[t], vdd) for t in pl.refs}
            win = [pulse_passes(la, t, sims.trials[t], ref[t.new], vdd) for t in pl.inside]
            wout = [pulse_passes(la, t, sims.trials[t], ref[t.new], vdd) for t in pl.outside]
            ok = all(x for x, _ in win) and not all(x for x, _ in wout)
            verdict = ("" if ok else "; optimistic: a value fails inside" if not all(x for x, _ in win)
                       else "; pessimistic: both values pass outside")
            note = (f"Liberty {pl.value:.4f} ns, ample {pl.refs[0].x:.4f} ns; inside: " + "; ".join(n for _, n in win)
                    + " / outside: " + "; ".join(n for _, n in wout) + verdict)
            C(kind="min_pulse_width", pin=pl.pin, related=la.enable, entry=pl.entry, point=pl.point,
              lib=pl.value, ok=ok, note=note)
            continue
        ti, to = pl.inside[0], pl.outside[0]
        if pl.kind == "setup":
            d0 = d0_of(la, sims, ti.d_slew, ti.new)
            pi, ni = setup_passes(la, ti, sims.trials[ti], d0, vdd)
            po, no = setup_passes(la, to, sims.trials[to], d0, vdd)
            crit = f"Q within {d0 * (1 + DEGRADE):.4f} ns (ample {d0:.4f})"
        else:
            pi, ni = hold_passes(la, ti, sims.trials[ti], vdd)
            po, no = hold_passes(la, to, sims.trials[to], vdd)
            crit = f"excursion <= {HOLD_GLITCH:.0%}"
        verdict = ("" if pi and not po else
                   "; optimistic: fails inside" if not pi else "; pessimistic: passes outside")
        C(kind=pl.kind, pin=pl.pin, related=la.enable, entry=pl.entry, point=pl.point, lib=pl.value,
          ok=pi and not po,
          note=f"Liberty {pl.value:.4f} ns; D {'rises' if ti.new else 'falls'}; {crit}; inside {ti.x:.4f}: {'pass' if pi else 'FAIL'} "
               f"({ni}); outside {to.x:.4f}: {'pass' if po else 'fail'} ({no}){verdict}")
    for pin, ttype in ((la.data, "setup_falling"), (la.data_b, "setup_falling"), (la.enable, "min_pulse_width")):
        g = groups.get(pin)
        for tg in (g.sub("timing") if g is not None else []):
            if tg.attr("timing_type") == ttype:
                v = tg.num("violation_delay_degrade_pct")
                C(kind="criterion", pin=pin, entry="violation_delay_degrade_pct", sim=100 * DEGRADE, lib=v,
                  ok=v is not None and abs(v - 100 * DEGRADE) < 1e-9)

    # ---- leakage
    states = la.states()
    seen = {st: 0 for st in states}
    for lgp in cg.sub("leakage_power"):
        when = lgp.attr("when") or ""
        v = lgp.num("value")
        try:
            tree = libread.parse_bool(when)
            match = [st for st in states if libread.evaluate(tree, la.levels(*st))]
        except libread.ExprError as e:
            C(kind="leakage_power", when=when, entry="value", ok=False, note=str(e))
            continue
        if len(match) != 1:
            C(kind="leakage_power", when=when, entry="value", ok=False,
              note=f"when selects {len(match)} states (one wanted)")
            continue
        st = match[0]
        seen[st] += 1
        mine = B.leak_figure(ses.leak[st])
        C(kind="leakage_power", when=when, entry="value", sim=mine, lib=v, tol=LEAK_REL * mine,
          ok=v is not None and abs(v - mine) <= LEAK_REL * mine)
    for st, n in seen.items():
        if n != 1:
            C(kind="coverage", entry="leakage_power", when=la.cond(*st), ok=False,
              note=f"{n} leakage_power groups for this state (one wanted)")
    mean = sum(B.leak_figure(ses.leak[st]) for st in states) / len(states)
    v = cg.num("cell_leakage_power")
    C(kind="cell_leakage_power", entry="cell_leakage_power", sim=mean, lib=v, tol=LEAK_REL * mean,
      ok=v is not None and abs(v - mean) <= LEAK_REL * mean)
    return checks
