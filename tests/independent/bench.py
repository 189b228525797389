"""The independent bench: its own ngspice decks for every entry type of a cell's Liberty
(docs/liberty.md), run one deck per ngspice process, compared with the committed file.

Nothing here comes from the characteriser (ugfab.char, spicebench, functional, views,
verilog, datasheet, liberty): the cell's pins, function and complement pairs are read from
its stick file by the few lines below, the Liberty by libread.py, and every deck is
written and read here. ugfab.build + ugfab.magic lay out and extract the device under
test (Magic's netlist with parasitic C); ugfab.kit gives the paths.

What is measured, per corner (see `plan`):
- timing: per point (slew, load) strictly inside the grid, one deck (one ngspice
  process) with one copy of the cell per free input P and state of the other free inputs
  in which toggling P toggles an output; in each copy P (and its complement, opposite)
  makes one rising and one falling ramp, from an ideal source (a data input: behind the
  kit inverter's resistance, measured here too); `.meas` gives the 50 % and 20/80 %
  crossings and, at the power point, the charge every source delivers per edge;
- input internal power: the same deck form for the states in which P moves no output;
- pin capacitance: small-signal `.ac` at 1 MHz at DC biases of the pin across 0..VDD
  (a complement driven in antiphase, its DC at VDD - v), C(v) = -Im(I)/(2 pi f) averaged
  over v (trapezoid rule): the charge per VDD of a slow full swing, found without any
  large-signal ramp; one deck per free pin, one copy per (state, bias). Ideal sources:
  a data input's driver (kilo-ohms before femtofarads) changes nothing at 1 MHz;
- leakage: `.op` per state with gmin at LEAK_GMIN and at LEAK_GMIN / 1000 (they must agree);
  ideal sources (a driver carries the cell's few picoamps and changes nothing);
- the data inputs' driver: the kit inverter's delay slope against load, its own deck;
- max_capacitance: the fastest grid slew at the Liberty's max_capacitance, every arc.

`simulate` runs all that for every corner (a pool of JOBS threads, one ngspice process
each, every deck in its own folder); `check_corner` compares one corner's Liberty text
with it and returns a Check per entry compared; `report` sums them up.
"""
from __future__ import annotations

import itertools
import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import libread

ROOT = Path(__file__).resolve().parents[2]
# the Liberty files checked: the committed views, or a folder holding <cell>/<cell>__<corner>.lib
# (e.g. candidates not yet committed) named by UGFAB_INDEPENDENT_VIEWS
VIEWS = Path(os.environ.get("UGFAB_INDEPENDENT_VIEWS") or ROOT / "views")
CELLS = ROOT / "cells"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
JOBS = 2                              # ngspice processes at once (2 cores)

# ---- thresholds (docs/liberty.md): delays 50 %-50 %, transitions 20-80 %, ideal linear ramps
LO, MID, HI = 0.2, 0.5, 0.8
RAMP_PER_SLEW = 1.0 / (HI - LO)       # a 20-80 % slew s is a 0-100 % ramp of s / 0.6

# ---- tolerances of the comparison
TIME_REL, TIME_ABS = 0.05, 0.002      # timing tables: 5 % of sim or 2 ps (ns)
CAP_REL = 0.05
LEAK_REL = 0.05
# The operating point resolves a state's leakage to about 1e-16 W (Newton stops once a
# branch current moves by less than abstol, 1e-17 A here, at VDD over ~5 sources; tgmux2
# with both data inputs high leaks 30-50 aW at the cold corners and moves by that much
# with abstol). docs/liberty.md: a state below a hundred times that is written as that
# floor, an upper bound, and a bench that compares states does the same.
LEAK_FLOOR = 1e-5                     # nW


def leak_figure(nw: float) -> float:
    """A simulated leakage (nW) as docs/liberty.md writes it: at least LEAK_FLOOR."""
    return max(nw, LEAK_FLOOR)
POWER_REL = 0.10
# "A shared group holds its largest state": an entry may lie below the largest state only
# by the bench's resolution. For delays and transitions that is the tolerance itself:
# reading a table between its points alone moves them by up to 3 % (measured), so a
# smaller difference between states cannot be resolved. Output internal power reads
# within 0.31 % of this bench at every corner, so 1 % of the entry resolves it; tgmux2's
# D0 and D1 groups differ by up to 3.3 % between their states in energy (D1's level
# changes what its coupling to Z returns), 0.1 % in time.
POWER_RES = 0.01
# Input-pin internal power is a difference of terms of the size of the pin's own C VDD^2
# (VDD x the charge its source moves in this state, the max-over-states rise_capacitance
# x VDD^2, the charge its coupling returns to the supplies): tgmux2's entries are 10-80 %
# of C VDD^2, the smallest 1.3 fJ. The absolute floor is 1 % of C VDD^2 (0.08-0.14 fJ at
# tt): a 1 % error in one of those charges, three times the 0.3 % to which this bench's
# small-signal pin capacitance and the characteriser's ramp charge agree.
INPUT_POWER_FLOOR = 0.01
LIMIT_REL = 0.05                      # max_capacitance: transition there = max_transition, 5 %
KIT_MAX_TRANSITION = 1.5              # ns, the kit's sky130_fd_sc_hd value

# ---- bench settings (ours, not the characteriser's)
T0 = 0.1e-9                           # s, first edge
HOLD_BASE = 0.6e-9                    # s, hold after each ramp ...
R_SETTLE = 1.0e5                      # ... plus (this + 10 x a data input's driver resistance)
SETTLE_PER_DRIVER = 10                # x (load + C_NODE): >5 tau of driver + pass gate at ss -40 C
C_NODE = 2e-15                        # F, the cell's own output node, for the hold only
SETTLE_TOL = 0.005                    # output must be within 0.5 % VDD of its rail at each edge
STEPS_PER_RAMP = 100                  # max time step = (the slower of the input ramp and
R_FAST = 1e4                          # R_FAST x load) / STEPS_PER_RAMP ... (1e3: within 0.03 %, 3x slower)
MAX_STEP_HOLD = 20e-12                # ... and never more than this
TRAN_OPTIONS = ".option method=gear reltol=1e-5"   # with abstol=1e-15 and chgtol=1e-18 as well, ff 100 C aborted ("timestep too small")
C_OPEN = 1e-18                        # F, an open output (ngspice needs a value)
AC_FREQ = 1e6                         # Hz, quasi-static for fF nodes behind kilo-ohms
# Bias intervals over 0..VDD, trapezoid rule. Where the pin moves an output, C(v) has a
# narrow peak or dip (the output swings within ~0.1 V of bias, coupling back through the
# gate): 128 intervals hold the mean within 0.03 % of 256 there; elsewhere C(v) is smooth.
AC_FINE, AC_COARSE = 128, 16
LEAK_GMIN = 1e-21                     # S; and LEAK_GMIN / 1000 must give the same leakage
LEAK_GMIN_CHECK = 1e-24
GMIN_AGREE = 0.01
OP_OPTIONS = ".option abstol=1e-17 reltol=1e-5"   # tighter still fails to converge at tt
REF_LOAD = 0.005                      # pF, output load of input-pin internal power (docs: the
                                      # Verilog's reference load); no output moves in those runs
POWER_LOAD_RANGE = (0.010, 0.040)     # pF, output internal power: no small difference
# Data inputs (pins on a transistor's source or drain) are driven as docs/liberty.md says:
# an ideal source behind R = Rdn + (Rup - Rdn) Vsrc / VDD, Rup and Rdn the slopes of the
# kit inverter's rise and fall delay against load. This bench measures them itself.
DRIVER = "sky130_fd_sc_hd__inv_1"
DRIVER_LOADS = (0.010, 0.050)         # pF
DRIVER_SLEW = 0.1                     # ns
DRIVER_REL = 0.05                     # the Liberty header's figures against ours


class BenchError(RuntimeError):
    """The bench itself could not measure (ngspice failed, a value is missing, no settle)."""


# ============================================================================ corner, cell

@dataclass(frozen=True)
class Corner:
    name: str
    process: str              # section of the kit's combined sky130.lib.spice
    temp: float
    vdd: float


def corner(name: str) -> Corner:
    m = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d)v(\d\d)", name)
    if not m:
        raise ValueError(f"corner {name!r}: not <process>_<temp>C_<v>v<mv>")
    return Corner(name, m[1], float(m[3]) * (-1 if m[2] else 1), int(m[4]) + int(m[5]) / 100)


@dataclass
class Cell:
    name: str
    inputs: list[str]                 # in the cell's pin order
    outputs: list[str]
    functions: dict[str, str]
    complements: dict[str, str]       # second -> free, e.g. SB -> S (SB is always !S)

    @property
    def free(self) -> list[str]:
        return [p for p in self.inputs if p not in self.complements]

    def partner(self, pin: str) -> str | None:
        for a, b in self.complements.items():
            if pin == a:
                return b
            if pin == b:
                return a
        return None

    def free_of(self, pin: str) -> str:
        return self.complements.get(pin, pin)

    def levels(self, free: dict[str, bool]) -> dict[str, bool]:
        lv = dict(free)
        for a, b in self.complements.items():
            if b in free:
                lv[a] = not free[b]
        return lv

    def states(self, without: str | None = None) -> list[tuple]:
        """Every assignment of the free inputs other than `without`: tuples of (pin, level)
        in pin order (hashable, so a state can key results)."""
        others = [p for p in self.free if p != without]
        return [tuple(zip(others, bits)) for bits in itertools.product((False, True), repeat=len(others))]

    def out(self, o: str, free: dict[str, bool]) -> bool:
        return libread.evaluate(libread.parse_bool(self.functions[o]), self.levels(free))

    def toggles(self, pin: str, state: tuple) -> dict[str, bool | None]:
        """Per output: True if it follows `pin` (free) in `state`, False if it opposes it,
        None if it does not move."""
        st = dict(state)
        res = {}
        for o in self.outputs:
            lo, hi = self.out(o, {**st, pin: False}), self.out(o, {**st, pin: True})
            res[o] = None if lo == hi else hi
        return res

    def sensitising(self, pin: str, o: str | None = None) -> list[tuple]:
        return [s for s in self.states(pin)
                if any(v is not None for k, v in self.toggles(pin, s).items() if o in (None, k))]

    def quiet(self, pin: str) -> list[tuple]:
        return [s for s in self.states(pin) if all(v is None for v in self.toggles(pin, s).values())]

    def cond(self, state: tuple, extra: dict | None = None) -> str:
        lv = self.levels({**dict(state), **(extra or {})})
        return "&".join(p if lv[p] else "!" + p for p in self.inputs if p in lv)


def read_stick(path: Path) -> Cell:
    """The few lines of a stick file the bench needs: cell, pin, function, complement."""
    name, ins, outs, funcs, comps = None, [], [], {}, {}
    for raw in Path(path).read_text().splitlines():
        line = raw.split("#", 1)[0].strip()
        w = line.split()
        if not w:
            continue
        if w[0] == "cell":
            name = w[1]
        elif w[0] == "pin":
            (ins if w[2] == "input" else outs).append(w[1])
        elif w[0] == "function":
            o, expr = line[len("function"):].split("=", 1)
            funcs[o.strip()] = expr.strip()
        elif w[0] == "complement":
            comps[w[1]] = w[2]
    if name is None:
        raise ValueError(f"{path}: no cell line")
    return Cell(name, ins, outs, funcs, comps)


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    return m[1].split()


def lib_corners(cell: str) -> list[str]:
    return sorted(p.name[len(cell) + 2:-4] for p in (VIEWS / cell).glob(f"{cell}__*.lib"))


def lib_path(cell: str, corner_name: str) -> Path:
    return VIEWS / cell / f"{cell}__{corner_name}.lib"


# ============================================================================ decks

@dataclass(frozen=True)
class Copy:
    """One instance of the cell in a deck: `pin` (free) makes a rising then a falling ramp,
    its complement the opposite; the other free inputs hold `state`. pin None: all static."""
    pin: str | None
    state: tuple


@dataclass
class Dut:
    cell: Cell
    netlist: Path
    ports: list[str]
    driven: list[str] = field(default_factory=list)   # inputs on a source/drain: a driver

    def supplies(self, vdd: float) -> dict[str, float]:
        return supplies(self.netlist, self.ports, self.cell.inputs + self.cell.outputs, vdd)


def supplies(netlist: Path, ports: list[str], pins: list[str], vdd: float) -> dict[str, float]:
    """Each port of a cell that is none of its pins, at the level of the supply it names."""
    sup = {}
    for p in ports:
        if p in pins:
            continue
        if p in ("VPWR", "VPB"):
            sup[p] = vdd
        elif p in ("VGND", "VNB"):
            sup[p] = 0.0
        else:
            raise BenchError(f"{netlist}: port {p} is neither a pin nor a known supply")
    return sup


def _n(name: str, k: int) -> str:
    return f"{name.lower()}_{k}"


def _fmt(x: float) -> str:
    return f"{x:.9e}"


def driven_inputs(netlist: Path, cell: Cell) -> list[str]:
    """Inputs that reach a transistor's source or drain (X or M lines of a *fet model,
    terminals d g s b), in the cell's pin order."""
    hit = set()
    for line in Path(netlist).read_text().replace("\n+", " ").splitlines():
        w = line.split()
        if len(w) >= 6 and w[0][:1].upper() in "XM" and "fet" in w[5].lower():
            hit |= {w[1], w[3]}
    return [p for p in cell.inputs if p in hit]


def _header(dut: Dut, c: Corner, title: str, options: str) -> list[str]:
    from ugfab import kit
    return [f"* {title}",
            f".lib {kit.spice_lib()} {c.process}",
            f".include {dut.netlist}",
            f".temp {c.temp:g}",
            options]


def src_node(dut: Dut, p: str, k: int, rdrv) -> str:
    """The node of pin p's ideal source in copy k: before the driver, if p has one."""
    return f"{p.lower()}src_{k}" if rdrv is not None and p in dut.driven else _n(p, k)


def _instance(dut: Dut, k: int, vdd: float, levels: dict[str, str], rdrv=None) -> list[str]:
    """Supplies, input sources (levels: pin -> source spec), the data inputs' drivers
    (rdrv: (Rup, Rdn) ohm, or None for ideal sources) and the cell, copy k."""
    L = [f"V{_n(p, k)} {_n(p, k)} 0 {v:g}" for p, v in dut.supplies(vdd).items()]
    for p in dut.cell.inputs:
        s = src_node(dut, p, k, rdrv)
        L.append(f"V{_n(p, k)} {s} 0 {levels[p]}")
        if s != _n(p, k):
            up, dn = rdrv
            L.append(f"B{_n(p, k)} {s} {_n(p, k)} I=(v({s})-v({_n(p, k)}))/"
                     f"({dn:.6g}+({up:.6g}-{dn:.6g})*v({s})/{vdd:g})")
    for p in dut.ports:
        if p not in dut.cell.inputs and p not in dut.cell.outputs and p not in dut.supplies(vdd):
            raise BenchError(f"port {p} unconnected")
    L.append(f"X{k} " + " ".join(_n(p, k) for p in dut.ports) + f" {dut.cell.name}")
    return L


@dataclass(frozen=True)
class TranDeck:
    slew: float               # ns, 20-80 %
    load: float               # pF on every output
    copies: tuple             # of Copy
    energy: bool              # measure the charge of every source per edge


def windows(slew: float, load: float, rdrv=None) -> tuple[float, float, float, float]:
    """(ramp, t2, tstop, hold) in s: edge 1 at T0, edge 2 at t2."""
    ramp = slew * 1e-9 * RAMP_PER_SLEW
    r = R_SETTLE + (SETTLE_PER_DRIVER * max(rdrv) if rdrv else 0.0)
    hold = HOLD_BASE + ramp + r * (load * 1e-12 + C_NODE)
    t2 = T0 + ramp + hold
    return ramp, t2, t2 + ramp + hold, hold


def tran_deck(dut: Dut, c: Corner, d: TranDeck, rdrv=None) -> str:
    vdd = c.vdd
    cell = dut.cell
    ramp, t2, tstop, hold = windows(d.slew, d.load, rdrv)
    tmax = min(max(ramp, R_FAST * d.load * 1e-12) / STEPS_PER_RAMP, MAX_STEP_HOLD)
    L = _header(dut, c, f"ib tran {cell.name} {c.name} slew {d.slew:g} ns load {d.load:g} pF",
                TRAN_OPTIONS)
    meas = []
    for k, cp in enumerate(d.copies):
        lv = cell.levels(dict(cp.state))
        src = {}
        moving = {}
        if cp.pin is not None:
            moving[cp.pin] = True
            q = cell.partner(cp.pin)
            if q is not None:
                moving[q] = False
        for p in cell.inputs:
            if p in moving:
                a, b = (0.0, vdd) if moving[p] else (vdd, 0.0)
                src[p] = f"PULSE({a:g} {b:g} {_fmt(T0)} {_fmt(ramp)} {_fmt(ramp)} {_fmt(t2 - T0 - ramp)} 1)"
            else:
                src[p] = f"{vdd if lv[p] else 0.0:g}"
        L += _instance(dut, k, vdd, src, rdrv)
        L += [f"C{_n(o, k)} {_n(o, k)} 0 {d.load * 1e-12:.6e}" for o in cell.outputs]
        tog = cell.toggles(cp.pin, cp.state) if cp.pin is not None else {o: None for o in cell.outputs}
        for o in cell.outputs:
            z = f"v({_n(o, k)})"
            nm = f"c{k}_{o.lower()}"
            meas += [f".meas tran {nm}_v0 find {z} at={_fmt(T0)}",
                     f".meas tran {nm}_v1 find {z} at={_fmt(t2)}",
                     f".meas tran {nm}_v2 find {z} at={_fmt(tstop)}"]
            if tog[o] is None:
                continue
            for w, td in ((1, T0), (2, t2)):
                rises = tog[o] == (w == 1)          # window 1: the pin rises
                edge = "rise" if rises else "fall"
                for name, frac in (("50", MID), ("20", LO), ("80", HI)):
                    meas.append(f".meas tran {nm}_w{w}_{name} when {z}={frac * vdd:.6g} "
                                f"{edge}=1 td={_fmt(td)}")
        for m in moving:
            # delays run from the ideal source's crossing (before a data input's driver)
            for w, td in ((1, T0), (2, t2)):
                meas.append(f".meas tran c{k}_{m.lower()}_t{w} when v({src_node(dut, m, k, rdrv)})="
                            f"{MID * vdd:.6g} cross=1 td={_fmt(td)}")
        if d.energy:
            for s in list(dut.supplies(vdd)) + cell.inputs:
                for w, (a, b) in ((1, (T0, t2)), (2, (t2, tstop))):
                    meas.append(f".meas tran c{k}_q{s.lower()}_w{w} integ i(v{_n(s, k)}) "
                                f"from={_fmt(a)} to={_fmt(b)}")
    # run a little past tstop: a `find ... at=tstop` on the last point can fall outside
    L.append(f".tran {_fmt(tmax)} {_fmt(tstop + 10 * tmax)} 0 {_fmt(tmax)}")
    L += meas
    L += [".end", ""]
    return "\n".join(L)


def cap_copies(cell: Cell, pin: str) -> list[tuple[str, tuple, int, int]]:
    """(free pin, state of the other free inputs, bias index, intervals) per copy. One deck
    per free pin: the operating point of a deck grows faster than its copies (876 copies
    took 36 s, 3 x 292 took 24 s)."""
    out = []
    for s in cell.states(pin):
        n = AC_COARSE if s in cell.quiet(pin) else AC_FINE
        out += [(pin, s, j, n) for j in range(n + 1)]
    return out


def cap_deck(dut: Dut, c: Corner, pin: str) -> str:
    vdd, cell = c.vdd, dut.cell
    L = _header(dut, c, f"ib ac pin capacitance {cell.name} {c.name} {pin}", ".option reltol=1e-6")
    ctl = [".control", f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}"]
    w = 2 * math.pi * AC_FREQ
    for k, (p, s, j, n) in enumerate(cap_copies(cell, pin)):
        v = vdd * j / n
        lv = cell.levels(dict(s))
        q = cell.partner(p)
        src = {}
        for x in cell.inputs:
            if x == p:
                src[x] = f"DC {v:.6g} AC 1 0"
            elif x == q:
                src[x] = f"DC {vdd - v:.6g} AC 1 180"
            else:
                src[x] = f"DC {vdd if lv[x] else 0.0:g}"
        L += _instance(dut, k, vdd, src)
        L += [f"C{_n(o, k)} {_n(o, k)} 0 {C_OPEN:g}" for o in cell.outputs]
        for x, sign in ((p, 1), (q, -1)):
            if x is None:
                continue
            nm = f"c{k}_{x.lower()}"
            # the branch current of a source flows into its + terminal: -I is what it drives
            ctl += [f"let {nm} = {-sign}*imag(v{_n(x, k)}#branch)/{w:.10e}",
                    f'echo "RES {nm} $&{nm}"']
    L += ctl + ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def leak_deck(dut: Dut, c: Corner, gmin: float) -> str:
    vdd, cell = c.vdd, dut.cell
    L = _header(dut, c, f"ib op leakage {cell.name} {c.name} gmin {gmin:g}",
                f"{OP_OPTIONS} gmin={gmin:g}")
    ctl = [".control", "op"]
    for k, s in enumerate(cell.states()):
        lv = cell.levels(dict(s))
        L += _instance(dut, k, vdd, {p: f"{vdd if lv[p] else 0.0:g}" for p in cell.inputs})
        L += [f"C{_n(o, k)} {_n(o, k)} 0 {C_OPEN:g}" for o in cell.outputs]
        terms = [f"{v:g}*v{_n(p, k)}#branch" for p, v in dut.supplies(vdd).items() if v]
        terms += [f"{vdd if lv[p] else 0.0:g}*v{_n(p, k)}#branch" for p in cell.inputs if lv[p]]
        ctl += [f"let p{k} = -({' + '.join(terms) or '0'})", f'echo "RES p{k} $&p{k}"']
    L += ctl + ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def kit_subckt(name: str) -> tuple[list[str], str]:
    """A kit cell's ports and .subckt text from the kit's own SPICE netlist."""
    from ugfab import kit
    text = (kit.hd_dir() / "spice/sky130_fd_sc_hd.spice").read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"kit SPICE netlist: no .subckt {name}")
    return m[1].split(), m[0] + "\n"


def driver_deck(c: Corner) -> str:
    """The kit inverter at DRIVER_LOADS (one copy each), input ramp at DRIVER_SLEW."""
    from ugfab import kit
    vdd = c.vdd
    ports, sub = kit_subckt(DRIVER)
    ramp = DRIVER_SLEW * 1e-9 * RAMP_PER_SLEW
    load = max(DRIVER_LOADS)
    hold = HOLD_BASE + ramp + R_SETTLE * load * 1e-12
    t2 = T0 + ramp + hold
    tstop = t2 + ramp + hold
    tmax = min(ramp / STEPS_PER_RAMP, MAX_STEP_HOLD)
    L = [f"* ib driver {DRIVER} {c.name}", f".lib {kit.spice_lib()} {c.process}", f".temp {c.temp:g}",
         TRAN_OPTIONS, sub.rstrip(), f"Vvdd vdd 0 {vdd:g}"]
    meas = []
    for k, cl in enumerate(DRIVER_LOADS):
        conn = {"A": f"a_{k}", "Y": f"y_{k}", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        L += [f"Va_{k} a_{k} 0 PULSE(0 {vdd:g} {_fmt(T0)} {_fmt(ramp)} {_fmt(ramp)} {_fmt(t2 - T0 - ramp)} 1)",
              f"X{k} " + " ".join(conn[p] for p in ports) + f" {DRIVER}",
              f"Cy_{k} y_{k} 0 {cl * 1e-12:.6e}"]
        mid = MID * vdd
        meas += [f".meas tran d{k}_a1 when v(a_{k})={mid:.6g} rise=1",
                 f".meas tran d{k}_y1 when v(y_{k})={mid:.6g} fall=1 td={_fmt(T0)}",
                 f".meas tran d{k}_a2 when v(a_{k})={mid:.6g} fall=1",
                 f".meas tran d{k}_y2 when v(y_{k})={mid:.6g} rise=1 td={_fmt(t2)}"]
    L.append(f".tran {_fmt(tmax)} {_fmt(tstop + 10 * tmax)} 0 {_fmt(tmax)}")
    return "\n".join(L + meas + [".end", ""])


def run_driver(c: Corner, folder: Path) -> tuple[float, float]:
    """(Rup, Rdn) in ohm: the slope of the kit inverter's rise and fall delay against load."""
    names = [f"d{k}_{x}" for k in range(len(DRIVER_LOADS)) for x in ("a1", "y1", "a2", "y2")]
    r = parse_meas(run_ngspice(driver_deck(c), folder), names, str(folder))
    dl = (DRIVER_LOADS[1] - DRIVER_LOADS[0]) * 1e-12
    rise = [r[f"d{k}_y2"] - r[f"d{k}_a2"] for k in range(2)]    # Y rises after A falls
    fall = [r[f"d{k}_y1"] - r[f"d{k}_a1"] for k in range(2)]
    return (rise[1] - rise[0]) / dl, (fall[1] - fall[0]) / dl


# ============================================================================ running

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run_ngspice(deck: str, folder: Path, name: str = "deck") -> str:
    """One deck, one ngspice process, in its own folder. Returns stdout + stderr."""
    from ugfab import kit
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    proc = subprocess.run([kit.tool("ngspice"), "-b", f"{name}.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(out)
    if proc.returncode != 0:
        raise BenchError(f"ngspice exit {proc.returncode}: {folder / (name + '.log')}")
    return out


def parse_meas(out: str, names: list[str], where: str) -> dict[str, float]:
    """`.meas` results (`name = value`) or echoed `RES name value` lines; every name must
    come back with a number (ngspice's exit code says nothing about a failed meas)."""
    got = {}
    for line in out.splitlines():
        m = re.match(rf"^\s*(?:RES\s+)?([a-z]\w*)\s*=?\s*({_NUM})(?:\s|$)", line.strip(), re.I)
        if m:
            got[m[1].lower()] = float(m[2])
    missing = [n for n in names if n not in got]
    if missing:
        raise BenchError(f"{where}: {len(missing)} results missing or not numeric, e.g. {missing[:4]}")
    for n in names:
        if not math.isfinite(got[n]):
            raise BenchError(f"{where}: {n} = {got[n]}")
    return {n: got[n] for n in names}


def tran_names(cell: Cell, d: TranDeck, supplies: list[str]) -> list[str]:
    names = []
    for k, cp in enumerate(d.copies):
        tog = cell.toggles(cp.pin, cp.state) if cp.pin is not None else {o: None for o in cell.outputs}
        for o in cell.outputs:
            nm = f"c{k}_{o.lower()}"
            names += [f"{nm}_v0", f"{nm}_v1", f"{nm}_v2"]
            if tog[o] is not None:
                names += [f"{nm}_w{w}_{x}" for w in (1, 2) for x in ("50", "20", "80")]
        if cp.pin is not None:
            mv = [cp.pin] + ([cell.partner(cp.pin)] if cell.partner(cp.pin) else [])
            names += [f"c{k}_{m.lower()}_t{w}" for m in mv for w in (1, 2)]
        if d.energy:
            names += [f"c{k}_q{s.lower()}_w{w}" for s in supplies + cell.inputs for w in (1, 2)]
    return names


@dataclass
class CopyResult:
    """One copy of one transient, in ns and pC (charge delivered into the cell)."""
    levels: dict[str, tuple[float, float, float]]       # output -> V at T0, t2, tstop
    out_t: dict[str, dict[int, dict[str, float]]]        # output -> window -> {"50","20","80"} ns
    pin_t: dict[str, dict[int, float]]                   # moving pin -> window -> 50 % time, ns
    charge: dict[str, dict[int, float]]                  # source -> window -> pC delivered


def run_tran(dut: Dut, c: Corner, d: TranDeck, folder: Path, rdrv=None) -> dict[Copy, CopyResult]:
    cell = dut.cell
    if dut.driven and rdrv is None:
        raise BenchError(f"{cell.name}: data inputs {dut.driven} need the driver's resistance")
    out = run_ngspice(tran_deck(dut, c, d, rdrv), folder)
    sup = list(dut.supplies(c.vdd))
    r = parse_meas(out, tran_names(cell, d, sup), str(folder))
    res = {}
    for k, cp in enumerate(d.copies):
        lv, ot, pt, ch = {}, {}, {}, {}
        for o in cell.outputs:
            nm = f"c{k}_{o.lower()}"
            lv[o] = (r[f"{nm}_v0"], r[f"{nm}_v1"], r[f"{nm}_v2"])
            if f"{nm}_w1_50" in r:
                ot[o] = {w: {x: r[f"{nm}_w{w}_{x}"] * 1e9 for x in ("50", "20", "80")} for w in (1, 2)}
        if cp.pin is not None:
            for m in [cp.pin] + ([cell.partner(cp.pin)] if cell.partner(cp.pin) else []):
                pt[m] = {w: r[f"c{k}_{m.lower()}_t{w}"] * 1e9 for w in (1, 2)}
        if d.energy:
            for s in sup + cell.inputs:
                ch[s] = {w: -r[f"c{k}_q{s.lower()}_w{w}"] * 1e12 for w in (1, 2)}
        res[cp] = CopyResult(lv, ot, pt, ch)
        # every output must sit on a rail before each edge and at the end
        for o, vs in lv.items():
            for v in vs:
                if min(abs(v), abs(v - c.vdd)) > SETTLE_TOL * c.vdd:
                    raise BenchError(f"{folder}: {o} of copy {k} ({cp}) at {v:.4f} V: not settled; "
                                     f"raise R_SETTLE")
    return res


def run_caps(dut: Dut, c: Corner, folder: Path, pin: str) -> dict[tuple[str, tuple], dict]:
    """(pin, state of the other free inputs) -> {"c": mean C over 0..VDD (pF), "curve": [...]}.
    The complement of a free pin gets the same state key, its curve in the pin's bias order."""
    cell = dut.cell
    copies = cap_copies(cell, pin)
    names = []
    for k, (p, s, j, n) in enumerate(copies):
        names.append(f"c{k}_{p.lower()}")
        if cell.partner(p):
            names.append(f"c{k}_{cell.partner(p).lower()}")
    r = parse_meas(run_ngspice(cap_deck(dut, c, pin), folder), names, str(folder))
    curves: dict = {}
    for k, (p, s, j, n) in enumerate(copies):
        for x in (p, cell.partner(p)):
            if x is not None:
                curves.setdefault((x, s), [0.0] * (n + 1))[j] = r[f"c{k}_{x.lower()}"] * 1e12
    res = {}
    for key, cv in curves.items():
        n = len(cv) - 1
        mean = (sum(cv) - (cv[0] + cv[-1]) / 2) / n          # trapezoid over 0..VDD, / VDD
        res[key] = {"c": mean, "curve": cv}
    return res


def run_leak(dut: Dut, c: Corner, folder: Path, gmin: float) -> dict[tuple, float]:
    """State of the free inputs -> DC power delivered by every source, nW."""
    states = dut.cell.states()
    r = parse_meas(run_ngspice(leak_deck(dut, c, gmin), folder), [f"p{k}" for k in range(len(states))],
                   str(folder))
    return {s: r[f"p{k}"] * 1e9 for k, s in enumerate(states)}


# ============================================================================ the plan

def key(x: float) -> str:
    return f"{x:.6e}"


def _gmid(a: float, b: float) -> float:
    return math.sqrt(a * b) if a > 0 and b > 0 else (a + b) / 2


@dataclass
class Points:
    timing: list[tuple[float, float]]      # (slew ns, load pF), strictly inside the grid
    power: tuple[float, float] | None      # output internal power point
    input_power: float | None              # input internal power slew
    limit_slew: float                      # the grid's fastest slew
    last_slew: float
    last_load: float


def points(lib: libread.Group, cell: str) -> Points:
    """Where to measure, from the Liberty's own index vectors (all timing tables of a cell
    share one grid; a table on another grid is reported by the checks as unsimulated)."""
    c = lib.one("cell", cell)
    tabs = [libread.table(t) for pin in c.sub("pin") for tg in pin.sub("timing")
            for t in tg.groups if t.type in TIMING_TABLES]
    if not tabs:
        raise BenchError(f"{cell}: no timing table")
    s, l = tabs[0].index_1, tabs[0].index_2
    if len(s) < 4 or len(l) < 4:
        raise BenchError(f"{cell}: grid {len(s)} x {len(l)} too small for points strictly inside")
    # one point at small slew and load (second cell of each axis), one at large (third from
    # the end), each at the geometric middle of its cell: on no index value
    small = (_gmid(s[1], s[2]), _gmid(l[1], l[2]))
    large = (_gmid(s[-3], s[-2]), _gmid(l[-3], l[-2]))
    power = None
    ptabs = [libread.table(t) for pin in c.sub("pin") if pin.attr("direction") == "output"
             for ip in pin.sub("internal_power") for t in ip.groups if t.type in POWER_TABLES]
    if ptabs:
        ps, pl = ptabs[0].index_1, ptabs[0].index_2
        cands = [(abs(math.log(_gmid(pl[j], pl[j + 1]) / 0.02)), j) for j in range(len(pl) - 1)
                 if POWER_LOAD_RANGE[0] <= _gmid(pl[j], pl[j + 1]) <= POWER_LOAD_RANGE[1]]
        if cands:
            j = min(cands)[1]
            i = max(len(ps) - 3, 0)
            power = (_gmid(ps[i], ps[i + 1]), _gmid(pl[j], pl[j + 1]))
    ipow = None
    itabs = [libread.table(t) for pin in c.sub("pin") if pin.attr("direction") == "input"
             for ip in pin.sub("internal_power") for t in ip.groups if t.type in POWER_TABLES]
    if itabs:
        ps = itabs[0].index_1
        i = max((len(ps) - 1) // 2 - 1, 0)
        ipow = _gmid(ps[i], ps[i + 1])
    return Points([small, large], power, ipow, s[0], s[-1], l[-1])


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def plan(cell: Cell, lib: libread.Group) -> list[TranDeck]:
    """Every transient deck one corner needs: one per point (slew, load), each holding one
    copy of the cell per (free pin, state of the other free inputs) it measures."""
    pts = points(lib, cell.name)
    arcs = tuple(Copy(p, s) for p in cell.free for s in cell.sensitising(p))
    decks = [TranDeck(pt[0], pt[1], arcs, pt == pts.power) for pt in pts.timing]
    if pts.power is not None and pts.power not in pts.timing:
        decks.append(TranDeck(pts.power[0], pts.power[1], arcs, True))
    quiet = tuple(Copy(p, s) for p in cell.free for s in cell.quiet(p))
    if pts.input_power is not None and quiet:
        decks.append(TranDeck(pts.input_power, REF_LOAD, quiet, True))
    # max_capacitance: every arc at the fastest slew and the Liberty's load, per output
    c = lib.one("cell", cell.name)
    for o in cell.outputs:
        mc = c.one("pin", o).num("max_capacitance")
        if mc is not None:
            cps = tuple(Copy(p, s) for p in cell.free for s in cell.sensitising(p, o))
            decks.append(TranDeck(pts.limit_slew, mc, cps, False))
    return decks


@dataclass
class CornerSims:
    corner: Corner
    cell: Cell
    rdrv: tuple | None = None                    # (Rup, Rdn) ohm of the data inputs' driver
    tran: dict = field(default_factory=dict)     # (slew key, load key, Copy) -> CopyResult
    caps: dict = field(default_factory=dict)     # (pin, state) -> {"c", "curve"}
    leak: dict = field(default_factory=dict)     # state -> nW at LEAK_GMIN
    leak_check: dict = field(default_factory=dict)   # state -> nW at LEAK_GMIN_CHECK
    decks: int = 0


def make_dut(workdir: Path, cell_name: str = "tgmux2", pex: Path | None = None) -> Dut:
    """Lay out and extract the cell (Magic, parasitic C) unless a netlist is given."""
    cell = read_stick(CELLS / f"{cell_name}.stk")
    if pex is None:
        import ugfab.build
        import ugfab.magic
        b = ugfab.build.build(ugfab.build.stick_path(cell_name), outdir=Path(workdir) / "layout",
                              signoff=False)
        pex = ugfab.magic.extract(b.gds, cell_name, b.dir, "pex")
    return Dut(cell, Path(pex), subckt_ports(pex, cell_name), driven_inputs(pex, cell))


def simulate(dut: Dut, corner_names: list[str], workdir: Path, jobs: int = JOBS,
             libs: dict[str, libread.Group] | None = None) -> dict[str, CornerSims]:
    """Every deck of every corner, at most `jobs` ngspice processes at once, each in its
    own folder under workdir: first each corner's driver, then everything else."""
    workdir = Path(workdir)
    jobs = max(1, min(jobs, JOBS))
    libs = libs or {n: libread.read(lib_path(dut.cell.name, n)) for n in corner_names}
    sims = {n: CornerSims(corner(n), dut.cell) for n in corner_names}
    if dut.driven:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            rd = list(pool.map(lambda n: run_driver(corner(n), workdir / n / "driver"), corner_names))
        for n, r in zip(corner_names, rd):
            sims[n].rdrv = r
            sims[n].decks += 1
    jobs_list = []                      # (corner, kind, arg, folder)
    for n in corner_names:
        base = workdir / n
        for k, d in enumerate(plan(dut.cell, libs[n])):
            jobs_list.append((n, "tran", d, base / f"tran{k:02d}"))
        for p in dut.cell.free:
            jobs_list.append((n, "caps", p, base / f"caps_{p}"))
        jobs_list.append((n, "leak", LEAK_GMIN, base / "leak_a"))
        jobs_list.append((n, "leak_check", LEAK_GMIN_CHECK, base / "leak_b"))

    def one(job):
        n, kind, arg, folder = job
        c = corner(n)
        if kind == "tran":
            return run_tran(dut, c, arg, folder, sims[n].rdrv)
        if kind == "caps":
            return run_caps(dut, c, folder, arg)
        return run_leak(dut, c, folder, arg)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, jobs_list))
    for (n, kind, arg, folder), r in zip(jobs_list, results):
        cs = sims[n]
        cs.decks += 1
        if kind == "tran":
            for cp, cr in r.items():
                cs.tran.setdefault((key(arg.slew), key(arg.load), cp), cr)
        elif kind == "caps":
            cs.caps.update(r)
        elif kind == "leak":
            cs.leak = r
        else:
            cs.leak_check = r
    for n, cs in sims.items():
        for s, p in cs.leak.items():
            q = cs.leak_check[s]
            p, q = leak_figure(p), leak_figure(q)
            if abs(p - q) > GMIN_AGREE * max(p, q):
                raise BenchError(f"{n}: leakage of {dut.cell.cond(s)} moves with gmin: "
                                 f"{p:.6g} nW at {LEAK_GMIN:g} S, {q:.6g} nW at {LEAK_GMIN_CHECK:g} S")
    return sims


def time_timing_decks(corner_name: str, n: int, workdir: Path, pex: Path | None = None,
                      cell_name: str = "tgmux2", jobs: int = 1) -> float:
    """For a benchmark: run n per-point timing decks of one corner, one ngspice process
    each, `jobs` at once (at most 2), and return the wall seconds. Deck k is one arc at
    one point, as CharLib and lctime run them: free input pins[k % len(pins)] (pins: the
    free inputs that move an output, in pin order) in each of its sensitising states (one
    copy each, so deck k holds len(cell.sensitising(pin)) arc-points), at the middle of a
    grid cell of the committed Liberty, cells walked in a fixed order. The extraction and
    the driver's measurement come first and are not timed."""
    workdir = Path(workdir)
    dut = make_dut(workdir, cell_name, pex)
    lib = libread.read(lib_path(cell_name, corner_name))
    c = lib.one("cell", cell_name)
    t = libread.table(next(tb for pin in c.sub("pin") for tg in pin.sub("timing")
                           for tb in tg.groups if tb.type in TIMING_TABLES))
    cells = [(_gmid(t.index_1[i], t.index_1[i + 1]), _gmid(t.index_2[j], t.index_2[j + 1]))
             for i in range(len(t.index_1) - 1) for j in range(len(t.index_2) - 1)]
    pins = [p for p in dut.cell.free if dut.cell.sensitising(p)]
    decks = []
    for k in range(n):
        p = pins[k % len(pins)]
        decks.append(TranDeck(*cells[(k * 7) % len(cells)],
                              tuple(Copy(p, st) for st in dut.cell.sensitising(p)), False))
    cor = corner(corner_name)
    rdrv = run_driver(cor, workdir / "driver") if dut.driven else None    # set-up, not timed
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        list(pool.map(lambda kd: run_tran(dut, cor, kd[1], workdir / f"bench{kd[0]:03d}", rdrv),
                      enumerate(decks)))
    return time.monotonic() - t0


# ============================================================================ comparing

@dataclass
class Check:
    """One comparison of one Liberty entry with the bench."""
    corner: str
    kind: str                 # timing, timing_sense, sdf_cond, coverage, function,
                              # capacitance, leakage_power, cell_leakage_power, internal_power,
                              # input_internal_power, max_transition, max_capacitance
    pin: str = ""             # the Liberty pin the entry sits on ("" for the cell)
    related: str = ""
    when: str = ""
    entry: str = ""           # table or attribute name
    point: tuple = ()
    sim: float | None = None
    lib: float | None = None
    tol: float | None = None
    ok: bool = True
    note: str = ""
    spread: float | None = None   # max - min over the group's states

    @property
    def rel(self) -> float | None:
        if self.sim is None or self.lib is None or self.sim == 0:
            return None
        return (self.lib - self.sim) / abs(self.sim)

    @property
    def ratio(self) -> float | None:
        """|lib - sim| / tolerance: 1 is the edge of passing."""
        if self.sim is None or self.lib is None or not self.tol:
            return None
        return abs(self.lib - self.sim) / self.tol

    def name(self) -> str:
        parts = [self.kind, self.pin]
        if self.related:
            parts.append(f"related {self.related}")
        if self.when:
            parts.append(f"when {self.when}")
        if self.entry:
            parts.append(self.entry)
        if self.point:
            parts.append("at " + ", ".join(f"{x:.4g}" for x in self.point))
        return " ".join(p for p in parts if p)

    def __str__(self) -> str:
        s = f"{self.corner}: {'ok  ' if self.ok else 'MISS'} {self.name()}"
        if self.sim is not None and self.lib is not None:
            s += f": sim {self.sim:.6g}, lib {self.lib:.6g}"
            if self.rel is not None:
                s += f" ({100 * self.rel:+.2f} %"
                s += f", {self.ratio:.2f} of tol)" if self.ratio is not None else ")"
        if self.spread is not None:
            s += f", state spread {self.spread:.3g}"
        if self.note:
            s += f"; {self.note}"
        return s


def compare_states(values: dict, lib: float, rel: float, floor: float,
                   state_name=lambda s: str(s)) -> tuple[bool, float, float, float, str]:
    """A table entry shared by several states must hold the largest of them. Returns
    (ok, largest, tolerance, spread, note). The tolerance (rel of the largest, or the
    floor) is the bench's resolution: an entry below the largest state by more than it
    fails, and the note says when it sits on the smallest state instead."""
    hi_state = max(values, key=lambda s: values[s])
    lo_state = min(values, key=lambda s: values[s])
    hi, lo = values[hi_state], values[lo_state]
    tol = max(rel * abs(hi), floor)
    ok = abs(lib - hi) <= tol
    note = ""
    if not ok and len(values) > 1 and hi - lo > tol and abs(lib - lo) <= max(rel * abs(lo), floor):
        note = (f"holds the smallest state {state_name(lo_state)} ({lo:.6g}), not the largest "
                f"{state_name(hi_state)} ({hi:.6g})")
    return ok, hi, tol, hi - lo, note


def largest_state(C, values: dict, lib: float, res: float, state_name, **where) -> None:
    """A Check that a shared entry does not lie below its largest state by more than res."""
    hi_state = max(values, key=lambda s: values[s])
    lo_state = min(values, key=lambda s: values[s])
    hi, lo = values[hi_state], values[lo_state]
    ok = lib >= hi - res
    C(kind="largest_state", sim=hi, lib=lib, tol=res, ok=ok, spread=hi - lo,
      note=f"states {state_name(lo_state)} {lo:.6g} .. {state_name(hi_state)} {hi:.6g}"
      + ("" if ok else "; the entry sits below the largest state"), **where)


def _levels_of(cr: CopyResult, o: str, vdd: float) -> tuple[bool, bool, bool]:
    return tuple(v > vdd / 2 for v in cr.levels[o])


def arc_values(cell: Cell, cr: CopyResult, cp: Copy, o: str, related: str, vdd: float) -> dict:
    """The four timing quantities (ns) of output o against pin `related` (cp.pin or its
    complement) in one copy, and whether o follows `related`, from the simulation."""
    l0, l1, l2 = _levels_of(cr, o, vdd)
    if l0 == l1 or l1 == l2:
        raise BenchError(f"copy {cp}: {o} does not toggle ({cr.levels[o]})")
    follows_p = l1                       # high after the free pin rose (window 1)
    follows = follows_p if related == cp.pin else not follows_p
    w_rise, w_fall = (1, 2) if follows_p else (2, 1)
    t = cr.out_t[o]
    tr = cr.pin_t[related]
    return {"cell_rise": t[w_rise]["50"] - tr[w_rise],
            "cell_fall": t[w_fall]["50"] - tr[w_fall],
            "rise_transition": t[w_rise]["80"] - t[w_rise]["20"],
            "fall_transition": t[w_fall]["20"] - t[w_fall]["80"],
            "follows": follows, "w_rise": w_rise, "w_fall": w_fall}


def energy(cell: Cell, cr: CopyResult, cp: Copy, w: int, vdd: float, supplies: dict[str, float],
           load: float, crise: dict[str, float]) -> float:
    """docs/liberty.md, internal power, for window w (1: the free pin rises), in pJ:
    VDD (Q_VPWR + Q_VPB) + sum V_i Q_i - 1/2 C_load VDD^2 per output that switched
    - sum over inputs that rose of rise_capacitance VDD^2."""
    lv = cell.levels({**dict(cp.state), cp.pin: w == 1})
    e = sum(v * cr.charge[s][w] for s, v in supplies.items())
    e += sum((vdd if lv[p] else 0.0) * cr.charge[p][w] for p in cell.inputs)
    for o in cell.outputs:
        a = _levels_of(cr, o, vdd)
        if a[w - 1] != a[w]:
            e -= 0.5 * load * vdd ** 2
    q = cell.partner(cp.pin)
    rose = cp.pin if w == 1 else q
    if rose is not None:
        e -= crise[rose] * vdd ** 2
    return e


def _when_states(cell: Cell, P: str, when: str | None, candidates: list[tuple]) -> tuple[list, str]:
    """The candidate states (of the free inputs other than P) that `when` selects."""
    if not when:
        return list(candidates), ""
    try:
        tree = libread.parse_bool(when)
        chosen = []
        for s in candidates:
            vals = {libread.evaluate(tree, cell.levels({**dict(s), P: b})) for b in (False, True)}
            if len(vals) == 2:
                return [], f"when {when!r} depends on the switching pin"
            if True in vals:
                chosen.append(s)
        return chosen, ""
    except libread.ExprError as e:
        return [], f"when {when!r}: {e}"


def _same_condition(cell: Cell, a, b) -> bool:
    for bits in itertools.product((False, True), repeat=len(cell.free)):
        lv = cell.levels(dict(zip(cell.free, bits)))
        if libread.evaluate(a, lv) != libread.evaluate(b, lv):
            return False
    return True


def check_corner(text: str, sims: CornerSims, dut: Dut) -> list[Check]:
    """Every entry of one corner's Liberty text against the bench's simulations."""
    lib = libread.parse(text)
    cell, cn, vdd = dut.cell, sims.corner.name, sims.corner.vdd
    sup = dut.supplies(vdd)
    checks: list[Check] = []
    C = lambda **kw: checks.append(Check(cn, **kw)) or checks[-1]  # noqa: E731
    # ---- the data inputs' driver, which the header must state (docs/liberty.md)
    if dut.driven:
        head = text[:lib.span[0]]                        # the comments before `library (`
        for entry, pat, mine in (("pull-up", r"pull-up\s+([0-9.]+)\s*kOhm", sims.rdrv[0]),
                                 ("pull-down", r"pull-down\s+([0-9.]+)\s*kOhm", sims.rdrv[1])):
            m = re.search(pat, head, re.I)
            v = float(m[1]) * 1e3 if m else None
            C(kind="driver", pin=",".join(dut.driven), entry=entry, sim=mine, lib=v,
              tol=DRIVER_REL * mine, ok=v is not None and abs(v - mine) <= DRIVER_REL * mine,
              note="" if m else f"the header does not state the driver's {entry} resistance")
    try:
        cg = lib.one("cell", cell.name)
    except libread.LibertyError as e:
        C(kind="coverage", ok=False, note=str(e))
        return checks
    pts = points(lib, cell.name)
    name = lambda s: cell.cond(s)  # noqa: E731

    def tran(slew, load, cp):
        return sims.tran.get((key(slew), key(load), cp))

    groups = {}
    for p in cell.inputs + cell.outputs:
        try:
            groups[p] = cg.one("pin", p)
        except libread.LibertyError as e:
            C(kind="coverage", pin=p, ok=False, note=str(e))
    pin_group = groups.get

    # ---- the bench's pin capacitance (max over states), checked below
    my_cap = {}
    for (p, s), r in sims.caps.items():
        my_cap[p] = max(my_cap.get(p, -1e9), r["c"])

    # the internal-power formula subtracts rise_capacitance x VDD^2 of each input that rose:
    # the Liberty's own figure, as the entries were made with it (checked below at 5 %)
    crise = {}
    for p in cell.inputs:
        g = pin_group(p)
        v = g.num("rise_capacitance") if g is not None else None
        crise[p] = v if v is not None else my_cap.get(p, 0.0)

    # ---- outputs: function, timing, output internal power, max_capacitance
    for o in cell.outputs:
        og = pin_group(o)
        if og is None:
            continue
        f = og.attr("function")
        try:
            same = f is not None and _same_condition(cell, libread.parse_bool(f),
                                                     libread.parse_bool(cell.functions[o]))
        except libread.ExprError as e:
            same, f = False, f"{f} ({e})"
        C(kind="function", pin=o, entry="function", ok=same,
          note="" if same else f"Liberty {f!r}, cell {cell.functions[o]!r}")
        covered: dict = {}
        timing_keys = []
        for tg in og.sub("timing"):
            R = tg.attr("related_pin") or ""
            when = tg.attr("when") or ""
            sense = tg.attr("timing_sense") or ""
            timing_keys.append((R, when))
            if R not in cell.inputs:
                C(kind="coverage", pin=o, related=R, when=when, ok=False, note="related_pin is no input")
                continue
            P = cell.free_of(R)
            states, err = _when_states(cell, P, when, cell.sensitising(P, o))
            if err or not states:
                C(kind="coverage", pin=o, related=R, when=when, ok=False,
                  note=err or "when selects no state in which the pin moves the output")
                continue
            for s in states:
                covered.setdefault((R, s), []).append(when)
            # sdf_cond says what when says
            sdf = tg.attr("sdf_cond")
            if when:
                try:
                    ok = sdf is not None and _same_condition(cell, libread.parse_bool(when),
                                                             libread.parse_verilog_cond(sdf))
                    note = "" if ok else f"sdf_cond {sdf!r} is not when {when!r}"
                except libread.ExprError as e:
                    ok, note = False, str(e)
                C(kind="sdf_cond", pin=o, related=R, when=when, entry="sdf_cond", ok=ok, note=note)
            elif sdf is not None:
                C(kind="sdf_cond", pin=o, related=R, entry="sdf_cond", ok=False,
                  note=f"sdf_cond {sdf!r} on a group without when")
            # tables at the points, and the sense from the simulation
            follows = {}
            for pt in pts.timing:
                arcs = {}
                for s in states:
                    cr = tran(pt[0], pt[1], Copy(P, s))
                    if cr is None:
                        C(kind="timing", pin=o, related=R, when=when, point=pt, ok=False,
                          note=f"not simulated for {name(s)}")
                        continue
                    arcs[s] = arc_values(cell, cr, Copy(P, s), o, R, vdd)
                    follows[s] = arcs[s]["follows"]
                if not arcs:
                    continue
                for tname in TIMING_TABLES:
                    tabs = tg.sub(tname)
                    if len(tabs) != 1:
                        C(kind="timing", pin=o, related=R, when=when, entry=tname, ok=False,
                          note=f"{len(tabs)} {tname} tables")
                        continue
                    lv = libread.table(tabs[0]).at(*pt)
                    ok, hi, tol, spread, note = compare_states(
                        {s: a[tname] for s, a in arcs.items()}, lv, TIME_REL, TIME_ABS, name)
                    C(kind="timing", pin=o, related=R, when=when, entry=tname, point=pt,
                      sim=hi, lib=lv, tol=tol, ok=ok, note=note,
                      spread=spread if len(arcs) > 1 else None)
                    if len(arcs) > 1:
                        largest_state(C, {s: a[tname] for s, a in arcs.items()}, lv, tol, name,
                                      pin=o, related=R, when=when, entry=tname, point=pt)
            if follows:
                fs = set(follows.values())
                simulated = ("non_unate" if len(fs) == 2 else
                             "positive_unate" if True in fs else "negative_unate")
                ok = sense == simulated and simulated != "non_unate"
                note = "" if ok else (
                    f"Liberty {sense}, simulated: " + ", ".join(
                        f"{name(s)} {'follows' if v else 'opposes'}" for s, v in follows.items()))
                C(kind="timing_sense", pin=o, related=R, when=when, entry="timing_sense", ok=ok, note=note)
        # every state in which an input moves o has exactly one group
        for R in cell.inputs:
            for s in cell.sensitising(cell.free_of(R), o):
                n = len(covered.get((R, s), []))
                if n != 1:
                    C(kind="coverage", pin=o, related=R, when=name(s), ok=False,
                      note=f"{n} timing groups for this state (one wanted)")
        # ---- output internal power at the power point
        ipgs = og.sub("internal_power")
        ip_keys = [(g.attr("related_pin") or "", g.attr("when") or "") for g in ipgs]
        if sorted(ip_keys) != sorted(timing_keys):
            C(kind="coverage", pin=o, entry="internal_power", ok=False,
              note=f"internal_power groups {sorted(ip_keys)} are not one per timing group {sorted(timing_keys)}")
        for ipg in ipgs:
            R = ipg.attr("related_pin") or ""
            when = ipg.attr("when") or ""
            if R not in cell.inputs or pts.power is None:
                C(kind="internal_power", pin=o, related=R, when=when, ok=False,
                  note="no related input" if R not in cell.inputs else
                  f"no grid cell with a load in {POWER_LOAD_RANGE} pF")
                continue
            P = cell.free_of(R)
            states, err = _when_states(cell, P, when, cell.sensitising(P, o))
            if err or not states:
                C(kind="internal_power", pin=o, related=R, when=when, ok=False, note=err or "no state")
                continue
            sl, ld = pts.power
            for tname in POWER_TABLES:
                tabs = ipg.sub(tname)
                if len(tabs) != 1:
                    C(kind="internal_power", pin=o, related=R, when=when, entry=tname, ok=False,
                      note=f"{len(tabs)} {tname} tables")
                    continue
                es = {}
                for s in states:
                    cp = Copy(P, s)
                    cr = tran(sl, ld, cp)
                    if cr is None or not cr.charge:
                        continue
                    a = arc_values(cell, cr, cp, o, R, vdd)
                    w = a["w_rise"] if tname == "rise_power" else a["w_fall"]
                    es[s] = energy(cell, cr, cp, w, vdd, sup, ld, crise)
                if not es:
                    C(kind="internal_power", pin=o, related=R, when=when, entry=tname, ok=False,
                      note="not simulated")
                    continue
                lv = libread.table(tabs[0]).at(sl, ld)
                ok, hi, tol, spread, note = compare_states(
                    es, lv, POWER_REL, 0.01 * 0.5 * ld * vdd ** 2, name)
                C(kind="internal_power", pin=o, related=R, when=when, entry=tname, point=(sl, ld),
                  sim=hi, lib=lv, tol=tol, ok=ok, note=note, spread=spread if len(es) > 1 else None)
                if len(es) > 1:
                    largest_state(C, es, lv, POWER_RES * abs(hi), name, pin=o, related=R, when=when,
                                  entry=tname, point=(sl, ld))
        # ---- max_capacitance: the rule read in the file's own tables, then the simulation
        mc = og.num("max_capacitance")
        mt = lib.num("default_max_transition") or KIT_MAX_TRANSITION
        rule = max_capacitance_rule(og, mt)
        if mc is not None and rule is not None:
            C(kind="max_capacitance", pin=o, entry="rule", sim=rule, lib=mc, tol=0.01 * rule,
              ok=abs(mc - rule) <= 0.01 * rule,
              note=f"the load where the tables' slowest transition at the fastest slew reaches {mt:g} ns")
        if mc is None:
            C(kind="max_capacitance", pin=o, entry="max_capacitance", ok=False, note="missing")
        else:
            trs = []
            for p in cell.free:
                for s in cell.sensitising(p, o):
                    cr = tran(pts.limit_slew, mc, Copy(p, s))
                    if cr is None:
                        continue
                    a = arc_values(cell, cr, Copy(p, s), o, p, vdd)
                    trs += [a["rise_transition"], a["fall_transition"]]
            if not trs:
                C(kind="max_capacitance", pin=o, entry="max_capacitance", lib=mc, ok=False,
                  note=f"not simulated at {mc:g} pF")
            else:
                t = max(trs)
                end = pts.last_load
                if mc > end * (1 + 1e-9):
                    ok, note = False, f"beyond the grid's last load {end:g} pF"
                elif mc < end * (1 - 1e-9):
                    ok = abs(t - mt) <= LIMIT_REL * mt
                    note = f"slowest transition there {t:.4g} ns, max_transition {mt:g} ns"
                else:
                    ok = t <= mt * (1 + LIMIT_REL)
                    note = (f"the grid's last load: the slowest transition there, {t:.4g} ns, "
                            f"may not pass max_transition {mt:g} ns")
                C(kind="max_capacitance", pin=o, entry="max_capacitance", point=(pts.limit_slew, mc),
                  sim=t, lib=mt, tol=LIMIT_REL * mt if mc < end * (1 - 1e-9) else None, ok=ok, note=note)

    # ---- inputs: capacitance, max_transition, input internal power
    for p in cell.inputs:
        g = pin_group(p)
        if g is None:
            continue
        if g.attr("direction") != "input":
            C(kind="coverage", pin=p, entry="direction", ok=False, note=f"direction {g.attr('direction')}")
        mine = my_cap.get(p)
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            v = g.num(attr)
            if v is None:
                if attr == "capacitance":
                    C(kind="capacitance", pin=p, entry=attr, ok=False, note="missing")
                continue
            per_state = [r["c"] for (q, s), r in sims.caps.items() if q == p]
            C(kind="capacitance", pin=p, entry=attr, sim=mine, lib=v, tol=CAP_REL * mine,
              ok=abs(v - mine) <= CAP_REL * mine,
              note=f"largest of {len(per_state)} states ({min(per_state):.4g}..{max(per_state):.4g} pF)")
        mtr = g.num("max_transition")
        ok = mtr is not None and abs(mtr - KIT_MAX_TRANSITION) < 1e-9 and abs(mtr - pts.last_slew) < 1e-9
        C(kind="max_transition", pin=p, entry="max_transition", sim=KIT_MAX_TRANSITION, lib=mtr, ok=ok,
          note="" if ok else f"want the kit's {KIT_MAX_TRANSITION:g} ns = the grid's last slew {pts.last_slew:g}")
        P = cell.free_of(p)
        floor = INPUT_POWER_FLOOR * (mine or 0.0) * vdd ** 2
        for ipg in g.sub("internal_power"):
            when = ipg.attr("when") or ""
            rel = ipg.attr("related_pin")
            if rel not in (None, p):
                C(kind="input_internal_power", pin=p, related=rel, when=when, ok=False,
                  note="an input pin's internal power belongs to the pin itself")
                continue
            states, err = _when_states(cell, P, when, cell.states(P))
            moving = [s for s in states if s not in cell.quiet(P)]
            if err or not states or moving:
                C(kind="input_internal_power", pin=p, when=when, ok=False,
                  note=err or ("moves an output in " + ", ".join(map(name, moving)) if moving
                               else "when selects no state"))
                continue
            for tname in POWER_TABLES:
                tabs = ipg.sub(tname)
                if len(tabs) != 1:
                    C(kind="input_internal_power", pin=p, when=when, entry=tname, ok=False,
                      note=f"{len(tabs)} {tname} tables")
                    continue
                w = (1 if tname == "rise_power" else 2) if p == P else (2 if tname == "rise_power" else 1)
                es = {}
                for s in states:
                    cr = tran(pts.input_power, REF_LOAD, Copy(P, s)) if pts.input_power else None
                    if cr is not None and cr.charge:
                        es[s] = energy(cell, cr, Copy(P, s), w, vdd, sup, REF_LOAD, crise)
                if not es:
                    C(kind="input_internal_power", pin=p, when=when, entry=tname, ok=False,
                      note="not simulated")
                    continue
                lv = libread.table(tabs[0]).at(pts.input_power)
                ok, hi, tol, spread, note = compare_states(es, lv, POWER_REL, floor, name)
                C(kind="input_internal_power", pin=p, when=when, entry=tname, point=(pts.input_power,),
                  sim=hi, lib=lv, tol=tol, ok=ok, note=note, spread=spread if len(es) > 1 else None)
    # every toggle that moves no output has its input internal power (on the free pin)
    has_power = any(pg.sub("internal_power") for pg in cg.sub("pin"))
    if has_power:
        for P in cell.free:
            g = pin_group(P)
            if g is None:
                continue
            for s in cell.quiet(P):
                n = sum(1 for ipg in g.sub("internal_power")
                        if s in _when_states(cell, P, ipg.attr("when") or "", [s])[0])
                if n != 1:
                    C(kind="coverage", pin=P, entry="internal_power", when=name(s), ok=False,
                      note=f"{n} input internal_power groups for this quiet state (one wanted)")
    else:
        C(kind="coverage", entry="internal_power", ok=False, note="the cell has no internal_power group")

    # ---- leakage
    states = cell.states()
    seen: dict = {}
    for lg in cg.sub("leakage_power"):
        when = lg.attr("when") or ""
        v = lg.num("value")
        try:
            tree = libread.parse_bool(when) if when else ("const", True)
            match = [s for s in states if libread.evaluate(tree, cell.levels(dict(s)))]
        except libread.ExprError as e:
            C(kind="leakage_power", when=when, entry="value", ok=False, note=str(e))
            continue
        if len(match) != 1:
            C(kind="leakage_power", when=when, entry="value", ok=False,
              note=f"when selects {len(match)} states (one wanted)")
            continue
        s = match[0]
        seen[s] = seen.get(s, 0) + 1
        sim = leak_figure(sims.leak[s])
        tol = LEAK_REL * sim
        C(kind="leakage_power", when=when, entry="value", sim=sim, lib=v, tol=tol,
          ok=v is not None and abs(v - sim) <= tol)
    for s in states:
        if seen.get(s, 0) != 1:
            C(kind="coverage", entry="leakage_power", when=name(s), ok=False,
              note=f"{seen.get(s, 0)} leakage_power groups for this state (one wanted)")
    mean = sum(leak_figure(x) for x in sims.leak.values()) / len(sims.leak)
    v = cg.num("cell_leakage_power")
    tol = LEAK_REL * mean
    C(kind="cell_leakage_power", entry="cell_leakage_power", sim=mean, lib=v, tol=tol,
      ok=v is not None and abs(v - mean) <= tol)
    return checks


def max_capacitance_rule(og: libread.Group, mt: float) -> float | None:
    """docs/liberty.md: the load at which the slowest output transition of any of the
    output's groups, at the grid's fastest slew (the tables' first row), reaches mt,
    linear in load between table points; or the grid's last load."""
    tabs = [libread.table(t) for tg in og.sub("timing") for t in tg.groups
            if t.type in ("rise_transition", "fall_transition")]
    if not tabs:
        return None
    loads = tabs[0].index_2
    slow = [max(t.values[0][j] for t in tabs) for j in range(len(loads))]
    for j in range(1, len(loads)):
        if slow[j] >= mt > slow[j - 1]:
            return loads[j - 1] + (mt - slow[j - 1]) / (slow[j] - slow[j - 1]) * (loads[j] - loads[j - 1])
    return loads[-1] if slow[0] < mt else loads[0]


def misses(checks: list[Check]) -> list[Check]:
    return [c for c in checks if not c.ok]


def report(checks: list[Check]) -> str:
    """Worst deviation per entry type (and per corner), then every miss."""
    lines = []
    kinds = sorted({c.kind for c in checks})
    for k in kinds:
        cs = [c for c in checks if c.kind == k]
        rated = [c for c in cs if c.ratio is not None]
        n_miss = sum(not c.ok for c in cs)
        if rated:
            w = max(rated, key=lambda c: c.ratio)
            lines.append(f"{k:22s} {len(cs):4d} checks, {n_miss:3d} misses; worst {100 * w.rel:+.2f} % "
                         f"({w.ratio:.2f} of tol) at {w.corner} {w.name()}")
        else:
            lines.append(f"{k:22s} {len(cs):4d} checks, {n_miss:3d} misses")
    for k in ("timing", "internal_power"):
        spreads = [c for c in checks if c.kind == k and c.spread is not None and c.sim]
        if spreads:
            w = max(spreads, key=lambda c: abs(c.spread / c.sim))
            lines.append(f"largest max-min spread over a shared {k} group's states: "
                         f"{100 * abs(w.spread / w.sim):.4f} % ({w.corner} {w.name()})")
    for c in misses(checks):
        lines.append(str(c))
    return "\n".join(lines)
