"""The configuration latch's write, on its Magic extraction with parasitic C: how much
margin a write pulse has, what size of feedback pfet breaks the write, and whether the
held bit survives its neighbours switching.

Three studies, each one ngspice session per corner (models loaded once; every pulse,
direction and bench of the corner runs inside it with `alter` and control-language
loops), at most `jobs` sessions at once, one run folder per corner:

1. `margin`: at every Liberty corner, and at the process corner where the pfet is
   strongest against the nfet (read from the probe record, never from a corner's name)
   at the temperature extremes and at the nominal and the lowest Liberty supply, a 0 is
   written over a 1 and a 1 over a 0 with a WE pulse of the Liberty's `min_pulse_width`
   (`liberty_pulse` says which file or rule gives it), and the narrowest pulse that
   still writes is found by bisection with a fixed number of steps.
2. `upsize`: the feedback pfet that fights a write of 0 into Q made wider, in the
   schematic netlist and in layout copies the caller extracts, until the write fails;
   with a long pulse (the static ratio) and with a given pulse.
3. `disturb`: with WE low, the held bit (both values) while D/DB and the data inputs of
   the tgmux2 it drives switch at full rate.

`write_ok(netlist, corner, pulse)` is the check CI runs on one netlist (the extraction of
a layout, or a schematic); `report` renders the three studies as markdown.

The bench: the data pins D and DB are driven the way the Liberty's data inputs are, by
the kit's own inv_1 netlist behind an ideal ramp; WE is an ideal ramp; Q and QB carry a
tgmux2 extraction on its S and SB (its ports connected by name) plus WIRE_FF of wire each.
A write passes when, from SETTLE_NS after WE's falling 50 % point until HOLD_WINDOW_NS
later, Q and QB both stay within RAIL_FRAC of the rails they were written to.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import build, corners, kit, liberty, magic, netlist, probing, spicebench, stick, tech
from . import layers as L
from .tech import rules
from .corners import Corner
from .kit import UgfabError

# ----------------------------------------------------------------------------- the numbers
CELL = "cfg_latch"
MUX = "tgmux2"                         # what Q and QB drive
MUX_SELECT = {"S": "Q", "SB": "QB"}    # mux pin <- latch pin
MUX_DATA = ("D0", "D1")
MUX_OUT = "Z"
DRIVER = "sky130_fd_sc_hd__inv_1"      # the Liberty's data-input driver
DRIVER_IN, DRIVER_OUT = "A", "Y"
FEEDBACK_PFET = "pq"                   # the schematic's pfet from VPWR to Q: it fights Q -> 0

# 20-80 % of WE's edges: the first index of the latch Liberty's pulse-width table
# (latchchar.MPW_SLEWS), so its min_pulse_width is read at a table point, not
# interpolated; and a full-swing pulse is no narrower than its ramp (17 ps), far below
# the narrowest write of the fastest corner
WE_SLEW_NS = 0.01
DATA_SLEW_NS = 0.1                     # 20-80 % of the ideal ramps behind the drivers
SLEW_SPAN = 0.6                        # a 20-80 % slew is 0.6 of a linear 0-100 % ramp
# on Q and on QB besides the tgmux2's gate (2.5 fF at S in its Liberty): about the 5 fF
# on each output with which the latch's Liberty measures its constraints
WIRE_FF = 2.5
Z_LOAD_FF = 5.0                        # on the tgmux2's output
RAIL_FRAC = 0.10                       # pass band around a rail, fraction of VDD

# time plan of a write (ns): a long initial write of the old value, the data sources
# switch, WE's test pulse SETUP_NS after them, then the settle and the hold window
T_INIT_NS = 0.2
INIT_WIDTH_NS = 1.5
T_DATA_NS = 2.0
SETUP_NS = 1.0
SETTLE_NS = 1.0
HOLD_WINDOW_NS = 1.0
TSTEP_PS, TMAX_PS = 1.0, 5.0
# the shortest flat top of a pulse (s): ngspice reads a PULSE width of 0 or less as
# "as long as the run"
MIN_FLAT = 1e-15

BISECT_STEPS = 10                      # resolution (BISECT_HI_NS - one ramp) / 2^10
BISECT_HI_NS = 1.0                     # a pulse this wide must write, or the corner fails
STATIC_PULSE_NS = 3.0                  # "long": the static ratio decides the write

# study 1's extra corners: the probe's process at these temperatures and supplies
HARD_TEMPS = (-40.0, 125.0)
NOMINAL_VDD = 1.80
# study 2: every process at these temperatures, at NOMINAL_VDD
FAULT_TEMPS = (-40.0, 27.0, 125.0)
# study 2's finite pulse: this corner's Liberty pulse times the factor, the margin a
# write controller would give (at 1x the drawn latch already fails at the hot corners)
FAULT_PULSE_CORNER = "tt_025C_1v80"
FAULT_PULSE_FACTOR = 2.0
# um: fine up to where the write fails at every process but ff, coarser past ff's
FAULT_WIDTHS = (tuple(round(1.0 + 0.25 * k, 2) for k in range(17))      # 1.00 .. 5.00
                + tuple(round(5.5 + 0.5 * k, 2) for k in range(6)))     # 5.50 .. 8.00

# study 3: D/DB and the tgmux2's D0/D1 toggle with these edges for DISTURB_CYCLES periods
DISTURB_EDGE_NS = 0.1                  # 0-100 % ramp of the ideal sources
DISTURB_HALF_NS = 0.5                  # a level lasts this long
DISTURB_CYCLES = 10
T_TOGGLE_NS = 3.0                      # after the initial write has settled
DISTURB_LIBERTY = ("ff_n40C_1v95", "ff_100C_1v95", "ss_n40C_1v60")
# the mux's data toggle in phase with D or with DB
PHASES = ("D", "DB")

DIRECTIONS = ("0", "1")                # the value written into Q (over its inverse)
LABELS = ("static", "pulse")           # study 2's two pulses: STATIC_PULSE_NS, the Liberty's


# ----------------------------------------------------------------------------- Liberty
def min_pulse_width(lib: Path, slew_ns: float = WE_SLEW_NS) -> float:
    """The cell's WE `min_pulse_width` (ns, high pulse: rise_constraint) at WE slew."""
    g = liberty.read(lib)
    pin = liberty.cell(g, CELL).one("pin", latch_pins().enable)
    hits = [t for t in pin.all("timing") if t.get("timing_type") == "min_pulse_width"]
    if len(hits) != 1:
        raise UgfabError(f"{lib}: {len(hits)} min_pulse_width groups on pin {latch_pins().enable}, expected 1")
    tabs = [t for t in hits[0].groups if t.kind == "rise_constraint"]
    if len(tabs) != 1:
        raise UgfabError(f"{lib}: min_pulse_width of {latch_pins().enable} has no rise_constraint")
    return liberty.table(tabs[0]).at(slew_ns)


@dataclass(frozen=True)
class Pulse:
    ns: float | None
    rule: str                          # where it came from


def liberty_pulse(corner: Corner, libdir: Path | None = None) -> Pulse:
    """The Liberty's min_pulse_width at the corner: its own view if the library has one;
    for a corner outside the Liberty set, the largest of the set's views at the same
    supply; otherwise none."""
    libdir = Path(libdir) if libdir else tech.view_dir(CELL)
    own = tech.liberty_path(CELL, corner.name, libdir)
    if own.exists():
        return Pulse(min_pulse_width(own), corner.name)
    if corner.name in corners.LIBERTY_CORNERS:
        return Pulse(None, f"no {own.name}")
    same = [c for c in corners.LIBERTY_CORNERS if corners.parse(c).vdd == corner.vdd
            and tech.liberty_path(CELL, c, libdir).exists()]
    if not same:
        return Pulse(None, f"no Liberty at {corner.vdd:.2f} V")
    widths = {c: min_pulse_width(tech.liberty_path(CELL, c, libdir)) for c in same}
    best = max(widths, key=widths.get)
    return Pulse(widths[best], f"max at {corner.vdd:.2f} V ({best})")


def _pulse(corner: Corner, libdir: Path | None, pulses: dict | None) -> Pulse:
    if pulses and corner.name in pulses:
        return Pulse(float(pulses[corner.name]), "given")
    return liberty_pulse(corner, libdir)


# ----------------------------------------------------------------------------- corners
def _pair_from_netlist(path: Path) -> tuple[str, str]:
    kinds = {"p": set(), "n": set()}
    for w in Path(path).read_text().split():
        if w.startswith(probing.KIT_PREFIX):
            kinds[probing.DEVICES[w[len(probing.KIT_PREFIX):]][0]].add(w)
    if len(kinds["p"]) != 1 or len(kinds["n"]) != 1:
        raise UgfabError(f"{path}: pfets {sorted(kinds['p'])}, nfets {sorted(kinds['n'])}: not one pair")
    return kinds["p"].pop(), kinds["n"].pop()


def device_pair(extracted: Path | None = None) -> tuple[str, str]:
    """The (pfet, nfet) the latch is built from: its schematic's, or, with no schematic,
    the extracted netlist's."""
    try:
        return probing.cell_pair(CELL)
    except UgfabError:
        if extracted is None:
            raise
        return _pair_from_netlist(extracted)


def picked_process(rows: list | None = None, extracted: Path | None = None) -> str:
    """The process corner where the latch's pfet is strongest against its nfet, from the
    probe record's rows (views/probe.csv by default)."""
    rows = probing.read_csv(probing.RECORD) if rows is None else rows
    return probing.strongest_pfet_corner(rows, *device_pair(extracted))[0]


def lowest_liberty_vdd() -> float:
    return min(corners.parse(c).vdd for c in corners.LIBERTY_CORNERS)


def margin_corners(process: str) -> list[Corner]:
    """The picked process at HARD_TEMPS x (NOMINAL_VDD, the lowest Liberty supply), then
    every Liberty corner."""
    extra = [corners.make(process, t, v) for v in (NOMINAL_VDD, lowest_liberty_vdd()) for t in HARD_TEMPS]
    return extra + [corners.parse(c) for c in corners.LIBERTY_CORNERS]


def fault_corners() -> list[Corner]:
    return [corners.make(p, t, NOMINAL_VDD) for p in corners.PROCESSES for t in FAULT_TEMPS]


def disturb_corners(process: str) -> list[Corner]:
    return ([corners.parse(c) for c in DISTURB_LIBERTY]
            + [corners.make(process, t, NOMINAL_VDD) for t in HARD_TEMPS])


# ----------------------------------------------------------------------------- the parts
@dataclass
class Parts:
    """The netlists every bench includes: the latch's extraction, the tgmux2's and the
    kit's inv_1."""
    latch: Path
    mux: Path
    driver: Path


def parts(workdir: Path) -> Parts:
    """The latch and the tgmux2 laid out and extracted with parasitic C, and the kit's
    inv_1, under workdir."""
    workdir = Path(workdir)
    return Parts(spicebench.dut(CELL, workdir / CELL).pex,
                 spicebench.dut(MUX, workdir / MUX).pex,
                 spicebench.kit_dut(DRIVER, workdir / "driver").pex)


def latch_pins() -> stick.Latch:
    st = stick.parse(build.stick_path(CELL))
    if st.latch is None:
        raise UgfabError(f"cell {CELL}: its stick declares no latch")
    return st.latch


def _data_bar() -> str:
    st = stick.parse(build.stick_path(CELL))
    d = latch_pins().data
    for a, b in st.complements.items():
        if d in (a, b):
            return b if a == d else a
    raise UgfabError(f"cell {CELL}: no pin is declared the complement of {d}")


def schematic_variant(w: float, workdir: Path) -> Path:
    """The latch's schematic netlist with the feedback pfet at width w um."""
    path = Path(workdir) / f"{CELL}_{FEEDBACK_PFET}_w{w:g}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.spice_with_width(CELL, FEEDBACK_PFET, w))
    return path.resolve()


def _renamed(src: Path, name: str, dest: Path) -> list[str]:
    """src's .subckt CELL written to dest as .subckt name; returns its ports."""
    ports = spicebench.subckt_ports(src, CELL)
    text, n = re.subn(rf"^(\s*\.subckt\s+){re.escape(CELL)}\b", rf"\g<1>{name}",
                      Path(src).read_text(), flags=re.I | re.M)
    if n != 1:
        raise UgfabError(f"{src}: {n} .subckt {CELL} lines, expected 1")
    dest.write_text(text)
    return ports


# ----------------------------------------------------------------------------- the bench
def _ramp(slew_ns: float) -> float:
    return slew_ns / SLEW_SPAN * 1e-9


def _connect(name: str, ports: list[str], nets: dict[str, str], sub: str) -> str:
    missing = [p for p in ports if p not in nets]
    if missing:
        raise UgfabError(f"{sub}: no net for ports {', '.join(missing)}")
    return f"{name} " + " ".join(nets[p] for p in ports) + f" {sub}"


SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


class _Deck:
    """One session's netlist: the corner's models, the parts, and any number of benches,
    each a latch variant with its own drivers and loads behind shared ideal sources."""

    def __init__(self, corner: Corner, p: Parts, rundir: Path, title: str):
        self.c, self.p, self.dir = corner, p, Path(rundir)
        self.dir.mkdir(parents=True, exist_ok=True)
        self.lines = [f"* {title}, {corner.name}",
                      f".lib {kit.spice_lib()} {corner.process}",
                      f".include {p.mux}", f".include {p.driver}",
                      f".temp {corner.temp:g}", spicebench.OPTIONS,
                      f"Vvpwr vpwr 0 {corner.vdd:g}"]
        self.mux_ports = spicebench.subckt_ports(p.mux, MUX)
        self.drv_ports = spicebench.subckt_ports(p.driver, DRIVER)
        self.pins = latch_pins()
        self.db = _data_bar()
        self.n = 0

    def source(self, name: str, node: str, spec: str, ref: str = "0"):
        self.lines.append(f"V{name} {node} {ref} {spec}")

    def driver(self, name: str, a: str, y: str):
        self.lines.append(_connect(name, self.drv_ports, {DRIVER_IN: a, DRIVER_OUT: y, **SUPPLY}, DRIVER))

    def bench(self, latch: Path, mux_data: tuple[str, str] | None, couple_ff: float = 0.0) -> int:
        """A latch variant with D/DB behind drivers from `din`/`dbin`, WE on `we`, and a
        tgmux2 on Q/QB whose data inputs sit on the given nets, or, with None, are
        driven by drivers from `m0in`/`m1in`. couple_ff: a capacitor from D to Q (a
        planted disturb)."""
        k = self.n
        self.n += 1
        sub = f"{CELL}_v{k}"
        ports = _renamed(latch, sub, self.dir / f"{sub}.spice")
        self.lines.insert(4, f".include {(self.dir / f'{sub}.spice').resolve()}")
        P = self.pins
        net = {P.data: f"d_{k}", self.db: f"db_{k}", P.enable: "we", P.q: f"q_{k}", P.qn: f"qb_{k}", **SUPPLY}
        self.driver(f"Xdd_{k}", "din", net[P.data])
        self.driver(f"Xddb_{k}", "dbin", net[self.db])
        self.lines.append(_connect(f"Xl_{k}", ports, net, sub))
        if mux_data is None:
            mux_data = (f"m0_{k}", f"m1_{k}")
            self.driver(f"Xdm0_{k}", "m0in", mux_data[0])
            self.driver(f"Xdm1_{k}", "m1in", mux_data[1])
        mnet = {**{m: net[lp] for m, lp in MUX_SELECT.items()},
                MUX_DATA[0]: mux_data[0], MUX_DATA[1]: mux_data[1], MUX_OUT: f"z_{k}", **SUPPLY}
        self.lines += [_connect(f"Xm_{k}", self.mux_ports, mnet, MUX),
                       f"Cwq_{k} q_{k} 0 {WIRE_FF:g}f", f"Cwqb_{k} qb_{k} 0 {WIRE_FF:g}f",
                       f"Cz_{k} z_{k} 0 {Z_LOAD_FF:g}f"]
        if couple_ff:
            self.lines.append(f"Cplant_{k} d_{k} q_{k} {couple_ff:g}f")
        return k

    def text(self, control: list[str]) -> str:
        return "\n".join(self.lines + [".control"] + control + [".endc", ".end"]) + "\n"


def _level_pulse(vdd: float, q_old: bool, q_new: bool, t: float, ramp: float) -> tuple[str, str]:
    """PULSE vectors of the sources behind D's and DB's inverting drivers: Q's old value,
    then the new one from t."""
    def vin(q):
        return 0.0 if q else vdd        # the driver inverts
    def vec(a, b):      # the new level then stays for a second: the rest of any run
        return f"[ {a:g} {b:g} {t:.6g} {ramp:.6g} {ramp:.6g} 1 0 ]"
    return vec(vin(q_old), vin(q_new)), vec(vin(not q_old), vin(not q_new))


@dataclass(frozen=True)
class _Plan:
    """The time plan of a write, in seconds."""
    ramp: float                        # WE's 0-100 % ramp
    td: float                          # test pulse start
    data_ramp: float

    @classmethod
    def make(cls) -> "_Plan":
        dr = _ramp(DATA_SLEW_NS)
        ramp = _ramp(WE_SLEW_NS)
        return cls(ramp, (T_DATA_NS + SETUP_NS) * 1e-9 + dr - ramp / 2, dr)

    def window(self, width: float) -> tuple[float, float]:
        t1 = self.td + self.ramp / 2 + width + SETTLE_NS * 1e-9
        return t1, t1 + HOLD_WINDOW_NS * 1e-9

    def tend(self, width: float) -> float:
        return self.window(width)[1] + TMAX_PS * 1e-12


def _as_pulse(vec: str) -> str:
    """An `alter` vector "[ v0 v1 td tr tf pw per ]" as the PULSE it sets."""
    return "PULSE(" + vec.strip()[1:-1].strip() + ")"


def _write_sources(d: _Deck, plan: _Plan, q_new: bool, width: float):
    vdd = d.c.vdd
    a, b = _level_pulse(vdd, not q_new, q_new, T_DATA_NS * 1e-9, plan.data_ramp)
    d.source("din", "din", _as_pulse(a))
    d.source("dbin", "dbin", _as_pulse(b))
    d.source("we0", "we0", spicebench.pulse(0, vdd, T_INIT_NS * 1e-9, plan.ramp, INIT_WIDTH_NS * 1e-9))
    d.source("we1", "we", spicebench.pulse(0, vdd, plan.td, plan.ramp, max(width - plan.ramp, 0) + MIN_FLAT), ref="we0")


def _trial(d: _Deck, plan: _Plan, benches: list[int], q_new: bool, width_var: str, tend: float) -> list[str]:
    """Control lines: one transient with WE's test pulse `width_var` (a vector, 50 %
    width in s) and, per bench, the window's extremes and `ok_k`."""
    vdd = d.c.vdd
    lo, hi = RAIL_FRAC * vdd, (1 - RAIL_FRAC) * vdd
    t1 = f"{plan.td + plan.ramp / 2 + SETTLE_NS * 1e-9:.6g}"
    out = [f"let flat = ({width_var} - {plan.ramp:.6g}) * ({width_var} gt {plan.ramp:.6g}) + {MIN_FLAT:g}",
           f"alter @vwe1[pulse] = [ 0 {vdd:g} {plan.td:.6g} {plan.ramp:.6g} {plan.ramp:.6g} $&flat 0 ]",
           f"let t1 = {t1} + {width_var}",
           f"let t2 = t1 + {HOLD_WINDOW_NS * 1e-9:.6g}",
           f"tran {TSTEP_PS}p {tend:.6g} 0 {TMAX_PS}p"]
    for k in benches:
        for v, node in (("q", f"q_{k}"), ("qb", f"qb_{k}")):
            out += [f"meas tran {v}lo_{k} MIN v({node}) from=$&t1 to=$&t2",
                    f"meas tran {v}hi_{k} MAX v({node}) from=$&t1 to=$&t2"]
        if q_new:
            out.append(f"let ok_{k} = (qlo_{k} gt {hi:g}) & (qbhi_{k} lt {lo:g})")
        else:
            out.append(f"let ok_{k} = (qhi_{k} lt {lo:g}) & (qblo_{k} gt {hi:g})")
    return out


def _set_direction(d: _Deck, plan: _Plan, q_new: bool) -> list[str]:
    a, b = _level_pulse(d.c.vdd, not q_new, q_new, T_DATA_NS * 1e-9, plan.data_ramp)
    return [f"alter @vdin[pulse] = {a}", f"alter @vdbin[pulse] = {b}"]


def _values(k: int) -> str:
    return f"$&ok_{k} $&qlo_{k} $&qhi_{k} $&qblo_{k} $&qbhi_{k}"


# ----------------------------------------------------------------------------- study 1
@dataclass(frozen=True)
class Margin:
    corner: str
    liberty: Pulse
    at_liberty: dict | None            # direction -> wrote at the Liberty pulse
    narrowest: dict                    # direction -> ns (None: no write up to BISECT_HI_NS)
    floor: dict                        # direction -> True when the narrowest is the shortest pulse tried

    @property
    def worst_ns(self) -> float | None:
        v = list(self.narrowest.values())
        return None if None in v else max(v)

    @property
    def ratio(self) -> float | None:
        """The Liberty's pulse over the narrowest that writes both ways (> 1: margin)."""
        if self.liberty.ns is None or not self.worst_ns:
            return None
        return self.liberty.ns / self.worst_ns

    @property
    def ok(self) -> bool:
        return bool(self.at_liberty) and all(self.at_liberty.values())


def _margin_deck(c: Corner, p: Parts, rundir: Path, latch: Path, lib_ns: float | None,
                 extra_ns: tuple = ()) -> str:
    """Both directions: the Liberty pulse (if any), the pulses extra_ns, then the bisection
    between one ramp (no flat top) and BISECT_HI_NS."""
    d = _Deck(c, p, rundir, f"{CELL} write margin")
    plan = _Plan.make()
    k = d.bench(latch, ("vgnd_m", "vpwr"))
    d.source("gnd_m", "vgnd_m", "0")
    hi = BISECT_HI_NS * 1e-9
    tend = plan.tend(max([hi] + [x * 1e-9 for x in extra_ns] + ([lib_ns * 1e-9] if lib_ns else [])))
    _write_sources(d, plan, False, hi)
    ctl = []
    for q in DIRECTIONS:
        qn = q == "1"
        ctl += _set_direction(d, plan, qn)
        for tag, w in ([("LIB", lib_ns)] if lib_ns else []) + [("AT", x) for x in extra_ns]:
            ctl += [f"let w = {w * 1e-9:.6g}"] + _trial(d, plan, [k], qn, "w", tend)
            ctl += [f"echo {tag} {q} {w * 1e-9:.6g} {_values(k)}", "destroy all"]
        # vectors that outlive a transient are made before it, in the constant plot
        ctl += [f"let lo = {plan.ramp:.6g}", f"let hi = {hi:.6g}", "let end_lo = 0", "let end_hi = 0"]
        for end in ("lo", "hi"):
            ctl += [f"let w = {end}"] + _trial(d, plan, [k], qn, "w", tend)
            ctl += [f"let end_{end} = ok_{k}", "destroy all"]
        ctl += [f"repeat {BISECT_STEPS}", "let w = (lo + hi) / 2"]
        ctl += _trial(d, plan, [k], qn, "w", tend)
        ctl += [f"if ok_{k}", "let hi = w", "else", "let lo = w", "end", "destroy all", "end",
                f"echo BISECT {q} $&end_lo $&end_hi $&lo $&hi"]
    return d.text(ctl)


def _margin_session(c: Corner, p: Parts, root: Path, pulse: Pulse, latch: Path | None) -> Margin:
    rundir = root / c.name
    out = spicebench.run(_margin_deck(c, p, rundir, latch or p.latch, pulse.ns), rundir, "margin")
    where = f"write margin {c.name}"
    at = {}
    for r in spicebench.records(out, "LIB", 7, where):
        at[_dir(r[0])] = bool(r[2])
    bis = spicebench.records(out, "BISECT", 5, where)
    if len(bis) != len(DIRECTIONS) or (pulse.ns and len(at) != len(DIRECTIONS)):
        raise UgfabError(f"{where}: incomplete results, see {rundir}")
    narrow, floor = {}, {}
    for q, end_lo, end_hi, lo, hi in bis:
        q = _dir(q)
        floor[q] = bool(end_lo)
        narrow[q] = None if not end_hi else (lo * 1e9 if end_lo else hi * 1e9)
    return Margin(c.name, pulse, at or None, narrow, floor)


def _dir(x) -> str:
    return str(int(x))


def margin(corner_list: list[Corner] | None = None, p: Parts | None = None, jobs: int = 2,
           workdir: Path | None = None, libdir: Path | None = None, pulses: dict | None = None,
           rows: list | None = None, latch: Path | None = None) -> list[Margin]:
    """Study 1 at `corner_list` (by default margin_corners of the probe's process): each
    corner's Liberty pulse (or pulses[corner name], ns), and the narrowest that writes."""
    with spicebench.run_folder(workdir, "writemargin") as root:
        p = p or parts(root / "parts")
        cl = corner_list or margin_corners(picked_process(rows, p.latch))
        return spicebench.parallel(
            lambda c: _margin_session(c, p, root / "margin", _pulse(c, libdir, pulses), latch), cl, jobs)


# ----------------------------------------------------------------------------- write check
def write_results(latches: list[Path], corner: Corner, pulses_ns: list[float], p: Parts,
                  workdir: Path) -> list[dict]:
    """Per latch netlist (.subckt cfg_latch, extracted or schematic), {(pulse ns,
    direction): wrote}: the latches are benches of one circuit, every pulse and direction
    a transient of one session at the corner."""
    d = _Deck(corner, p, workdir, f"{CELL} write check")
    plan = _Plan.make()
    d.source("gnd_m", "vgnd_m", "0")
    ks = [d.bench(latch, ("vgnd_m", "vpwr")) for latch in latches]
    tend = plan.tend(max(pulses_ns) * 1e-9)
    _write_sources(d, plan, False, pulses_ns[0] * 1e-9)
    ctl = []
    for q in DIRECTIONS:
        ctl += _set_direction(d, plan, q == "1")
        for n, w in enumerate(pulses_ns):
            ctl += [f"let w = {w * 1e-9:.6g}"] + _trial(d, plan, ks, q == "1", "w", tend)
            ctl += [f"echo WRITE {q} {n} {k} {_values(k)}" for k in ks] + ["destroy all"]
    out = spicebench.run(d.text(ctl), workdir, "write")
    recs = spicebench.records(out, "WRITE", 8, f"write check {corner.name}")
    if len(recs) != len(DIRECTIONS) * len(pulses_ns) * len(ks):
        raise UgfabError(f"write check {corner.name}: {len(recs)} results, see {workdir}")
    res = [{} for _ in ks]
    for r in recs:
        res[int(r[2])][(pulses_ns[int(r[1])], _dir(r[0]))] = bool(r[3])
    return res


def write_trials(latch: Path, corner: Corner, pulse_ns: float, p: Parts, workdir: Path) -> dict:
    """direction -> wrote, for one latch netlist and one pulse."""
    [res] = write_results([latch], corner, [pulse_ns], p, workdir)
    return {q: res[(pulse_ns, q)] for q in DIRECTIONS}


def write_ok(latch: Path, corner: Corner | str, pulse_ns: float, p: Parts, workdir: Path) -> bool:
    """The CI check: True when a 0 over a 1 and a 1 over a 0 both write with this pulse."""
    c = corners.parse(corner) if isinstance(corner, str) else corner
    return all(write_trials(latch, c, pulse_ns, p, Path(workdir)).values())


# ----------------------------------------------------------------------------- study 2
@dataclass(frozen=True)
class Upsize:
    corner: str
    pulse_ns: float                    # the finite pulse
    first_fail: dict                   # (kind, pulse label) -> first failing W um (None: none)
    widths: dict                       # kind -> widths tried
    # (kind, pulse label) -> widths above the first failing one that write again: the
    # write need not fail for good at the first W (a model's current need not grow with W)
    writes_again: dict = field(default_factory=dict)


def _upsize_deck(c: Corner, p: Parts, rundir: Path, variants: list[tuple[str, float, Path]],
                 pulse_ns: float) -> str:
    """Every variant a bench in one circuit; two transients writing 0 into Q: the long
    pulse, then pulse_ns."""
    d = _Deck(c, p, rundir, f"{CELL} feedback pfet upsized")
    plan = _Plan.make()
    d.source("gnd_m", "vgnd_m", "0")
    ks = [d.bench(path, ("vgnd_m", "vpwr")) for _kind, _w, path in variants]
    _write_sources(d, plan, False, STATIC_PULSE_NS * 1e-9)
    ctl = []
    for label, w in zip(LABELS, (STATIC_PULSE_NS, pulse_ns)):
        ctl += [f"let w = {w * 1e-9:.6g}"] + _trial(d, plan, ks, False, "w", plan.tend(w * 1e-9))
        ctl += [f"echo FAULT {label == 'pulse':d} {k} {_values(k)}" for k in ks] + ["destroy all"]
    return d.text(ctl)


def _upsize_session(c: Corner, p: Parts, root: Path, variants, pulse_ns: float) -> Upsize:
    rundir = root / c.name
    out = spicebench.run(_upsize_deck(c, p, rundir, variants, pulse_ns), rundir, "upsize")
    recs = spicebench.records(out, "FAULT", 7, f"upsize {c.name}")
    if len(recs) != 2 * len(variants):
        raise UgfabError(f"upsize {c.name}: {len(recs)} results, expected {2 * len(variants)}")
    ok = {(int(r[0]), int(r[1])): bool(r[2]) for r in recs}
    first, widths, again = {}, {}, {}
    for kind in dict.fromkeys(v[0] for v in variants):
        ids = sorted((w, k) for k, (kd, w, _p) in enumerate(variants) if kd == kind)
        widths[kind] = [w for w, _k in ids]
        for n, label in enumerate(LABELS):
            f = next((w for w, k in ids if not ok[(n, k)]), None)
            first[(kind, label)] = f
            again[(kind, label)] = [] if f is None else [w for w, k in ids if w > f and ok[(n, k)]]
    return Upsize(c.name, pulse_ns, first, widths, again)


def fault_pulse(libdir: Path | None = None, pulses: dict | None = None) -> Pulse:
    """Study 2's finite pulse: FAULT_PULSE_CORNER's Liberty pulse x FAULT_PULSE_FACTOR."""
    base = _pulse(corners.parse(FAULT_PULSE_CORNER), libdir, pulses)
    if base.ns is None:
        return base
    return Pulse(base.ns * FAULT_PULSE_FACTOR, f"{FAULT_PULSE_CORNER} x {FAULT_PULSE_FACTOR:g}")


def upsize(corner_list: list[Corner] | None = None, p: Parts | None = None, jobs: int = 2,
           workdir: Path | None = None, widths=FAULT_WIDTHS, layouts: dict | None = None,
           libdir: Path | None = None, pulses: dict | None = None) -> list[Upsize]:
    """Study 2: the first W of the feedback pfet at which a 0 no longer writes into Q, in
    the schematic (at `widths`) and in layout copies (`layouts`: W -> extracted netlist),
    with the long pulse and with fault_pulse()."""
    pulse = fault_pulse(libdir, pulses)
    if pulse.ns is None:
        raise UgfabError(f"upsize: no pulse ({pulse.rule}); give pulses[{FAULT_PULSE_CORNER!r}]")
    with spicebench.run_folder(workdir, "writemargin") as root:
        p = p or parts(root / "parts")
        sch = root / "schematic"
        variants = [("schematic", w, schematic_variant(w, sch)) for w in widths]
        variants += [("layout", float(w), Path(path).resolve()) for w, path in sorted((layouts or {}).items())]
        cl = corner_list or fault_corners()
        return spicebench.parallel(
            lambda c: _upsize_session(c, p, root / "upsize", variants, pulse.ns), cl, jobs)


# ----------------------------------------------------------------------------- study 3
@dataclass(frozen=True)
class Disturb:
    corner: str
    excursion: dict                    # (bit, phase) -> worst |V - rail| / VDD of Q or QB
    flipped: dict                      # (bit, phase) -> the bit was lost

    @property
    def worst(self) -> float:
        return max(self.excursion.values())

    @property
    def ok(self) -> bool:
        return self.worst < RAIL_FRAC and not any(self.flipped.values())


def _toggle(vdd: float, start_high: bool, edge: float, t0: float) -> str:
    a, b = (vdd, 0.0) if start_high else (0.0, vdd)
    half = DISTURB_HALF_NS * 1e-9
    return f"[ {a:g} {b:g} {t0:.6g} {edge:.6g} {edge:.6g} {half - edge:.6g} {2 * half:.6g} ]"


def _disturb_deck(c: Corner, p: Parts, rundir: Path, latch: Path, we_leak: float,
                  couple_ff: float) -> str:
    d = _Deck(c, p, rundir, f"{CELL} hold and disturb")
    vdd = c.vdd
    ramp = _ramp(WE_SLEW_NS)
    edge = DISTURB_EDGE_NS * 1e-9
    t0 = T_TOGGLE_NS * 1e-9
    tend = t0 + 2 * DISTURB_CYCLES * DISTURB_HALF_NS * 1e-9
    k = d.bench(latch, None, couple_ff)
    for name in ("din", "dbin", "m0in", "m1in"):
        d.source(name, name, _as_pulse(_toggle(vdd, False, edge, t0)))
    d.source("we0", "we0", spicebench.pulse(0, vdd, T_INIT_NS * 1e-9, ramp, INIT_WIDTH_NS * 1e-9))
    # a planted leak: WE held at we_leak from the end of the initial write on
    d.source("we1", "we", f"PWL(0 0 {t0 - 2 * ramp:.6g} 0 {t0 - ramp:.6g} {we_leak:g})", ref="we0")
    ctl = []
    for bit in DIRECTIONS:
        q = bit == "1"
        for phase in PHASES:
            # D's source sits low (D high through the inverting driver) when Q holds 1
            din_high = not q
            m_high = din_high if phase == "D" else not din_high
            ctl += [f"alter @vdin[pulse] = {_toggle(vdd, din_high, edge, t0)}",
                    f"alter @vdbin[pulse] = {_toggle(vdd, not din_high, edge, t0)}",
                    f"alter @vm0in[pulse] = {_toggle(vdd, m_high, edge, t0)}",
                    f"alter @vm1in[pulse] = {_toggle(vdd, m_high, edge, t0)}",
                    f"tran {TSTEP_PS}p {tend:.6g} 0 {TMAX_PS}p"]
            for v, node in (("q", f"q_{k}"), ("qb", f"qb_{k}")):
                ctl += [f"meas tran {v}lo MIN v({node}) from={t0:.6g} to={tend:.6g}",
                        f"meas tran {v}hi MAX v({node}) from={t0:.6g} to={tend:.6g}",
                        f"meas tran {v}end FIND v({node}) AT={tend:.6g}"]
            ctl += [f"echo HOLD {bit} {PHASES.index(phase)} $&qlo $&qhi $&qend $&qblo $&qbhi $&qbend",
                    "destroy all"]
    return d.text(ctl)


def _disturb_session(c: Corner, p: Parts, root: Path, latch: Path | None, we_leak: float,
                     couple_ff: float) -> Disturb:
    rundir = root / c.name
    out = spicebench.run(_disturb_deck(c, p, rundir, latch or p.latch, we_leak, couple_ff),
                         rundir, "disturb")
    recs = spicebench.records(out, "HOLD", 8, f"disturb {c.name}")
    if len(recs) != len(DIRECTIONS) * len(PHASES):
        raise UgfabError(f"disturb {c.name}: {len(recs)} results, see {rundir}")
    vdd = c.vdd
    exc, flip = {}, {}
    for bit, ph, qlo, qhi, qend, qblo, qbhi, qbend in recs:
        key = (_dir(bit), PHASES[int(ph)])
        rq, rqb = (vdd, 0.0) if key[0] == "1" else (0.0, vdd)
        exc[key] = max(abs(x - r) for x, r in ((qlo, rq), (qhi, rq), (qblo, rqb), (qbhi, rqb))) / vdd
        flip[key] = abs(qend - rq) > vdd / 2 or abs(qbend - rqb) > vdd / 2
    return Disturb(c.name, exc, flip)


def disturb(corner_list: list[Corner] | None = None, p: Parts | None = None, jobs: int = 2,
            workdir: Path | None = None, rows: list | None = None, latch: Path | None = None,
            we_leak: float = 0.0, couple_ff: float = 0.0) -> list[Disturb]:
    """Study 3 at `corner_list` (by default disturb_corners of the probe's process).
    we_leak (V on WE while holding) and couple_ff (D to Q) plant a disturb."""
    with spicebench.run_folder(workdir, "writemargin") as root:
        p = p or parts(root / "parts")
        cl = corner_list or disturb_corners(picked_process(rows, p.latch))
        return spicebench.parallel(
            lambda c: _disturb_session(c, p, root / "disturb", latch, we_leak, couple_ff), cl, jobs)


# ----------------------------------------------------------------------------- report
def report(margins: list[Margin], upsizes: list[Upsize], disturbs: list[Disturb],
           process: str | None = None) -> str:
    """A markdown record of the three studies; the same results give the same text."""
    out = [f"# {CELL}: write margin, feedback fault, hold and disturb", "",
           f"Bench: D/DB each driven by the kit's {DRIVER} netlist behind an ideal "
           f"{DATA_SLEW_NS:g} ns (20-80 %) ramp; WE an ideal pulse with {WE_SLEW_NS:g} ns "
           f"(20-80 %) edges, widths at 50 %; Q/QB load a {MUX} extraction's "
           f"{'/'.join(MUX_SELECT)} plus {WIRE_FF:g} fF wire each. A write passes when Q and "
           f"QB lie within {RAIL_FRAC:.0%} of their rails from {SETTLE_NS:g} ns after WE falls "
           f"for {HOLD_WINDOW_NS:g} ns.", ""]
    if process:
        out += [f"Process where the pfet is strongest against the nfet (probe record): {process}.", ""]
    if margins:
        out += _margin_table(margins)
    if upsizes:
        out += _upsize_table(upsizes)
    if disturbs:
        out += _disturb_table(disturbs)
    return "\n".join(out) + "\n"


def _margin_table(margins: list[Margin]) -> list[str]:
    ramp_ps = _ramp(WE_SLEW_NS) * 1e12
    out = ["## 1. Write at the Liberty's min_pulse_width", "",
           "Corners outside the Liberty set take the largest min_pulse_width of the set at "
           f"the same supply. Narrowest: bisection ({BISECT_STEPS} steps) between {ramp_ps:.0f} ps "
           f"(no flat top) and {BISECT_HI_NS * 1000:.0f} ps; '<=' when the shortest writes.", "",
           "| corner | Liberty pulse ps (from) | writes 0 / 1 at it | narrowest 0 / 1 ps | Liberty / narrowest |",
           "|---|---|---|---|---|"]
    for m in margins:
        at = "-" if m.at_liberty is None else " / ".join(
            "yes" if m.at_liberty[q] else "NO" for q in DIRECTIONS)
        nar = " / ".join(("<=" if m.floor[q] else "") + _ps(m.narrowest[q]) for q in DIRECTIONS)
        ratio = "-" if m.ratio is None else f"{m.ratio:.2f}"
        out.append(f"| {m.corner} | {_ps(m.liberty.ns)} ({m.liberty.rule}) | {at} | {nar} | {ratio} |")
    return out


def _upsize_table(upsizes: list[Upsize]) -> list[str]:
    u0 = upsizes[0]
    kinds = list(u0.widths)
    out = ["", f"## 2. Feedback pfet {FEEDBACK_PFET} upsized: first W (um) where 0 no longer writes into Q", "",
           f"Long pulse {STATIC_PULSE_NS:g} ns (static ratio) and {u0.pulse_ns * 1000:.0f} ps "
           f"({FAULT_PULSE_CORNER} Liberty x {FAULT_PULSE_FACTOR:g}); drawn W "
           f"{_drawn_w():g} um. Widths tried: " + "; ".join(
               f"{k} {_span(u0.widths[k])}" for k in kinds) + ". '-': none failed; "
           "'(writes again: ...)': wider pfets that write once more.", "",
           "| corner | " + " | ".join(f"{k} {lab}" for k in kinds for lab in LABELS) + " |",
           "|---|" + "---|" * (len(LABELS) * len(kinds))]
    for u in upsizes:
        cells = []
        for k in kinds:
            for lab in LABELS:
                again = u.writes_again.get((k, lab)) or []
                cells.append(_w(u.first_fail[(k, lab)])
                             + (f" (writes again: {', '.join(f'{w:g}' for w in again)})" if again else ""))
        out.append(f"| {u.corner} | " + " | ".join(cells) + " |")
    out.append("")
    for k in kinds:
        for lab in LABELS:
            out.append(f"- {k}, {lab}: " + _first_failing(upsizes, k, lab))
    return out


def _first_failing(upsizes: list[Upsize], kind: str, label: str) -> str:
    """Where the write fails at the smallest W, over all corners and per temperature."""
    def smallest(us):
        fails = [(u.first_fail[(kind, label)], u.corner) for u in us if u.first_fail[(kind, label)] is not None]
        if not fails:
            return "none fails"
        w = min(f for f, _c in fails)
        return f"{_w(w)} at {', '.join(c for f, c in fails if f == w)}"
    temps = sorted({corners.parse(u.corner).temp for u in upsizes})
    per = [f"{t:g} C {smallest([u for u in upsizes if corners.parse(u.corner).temp == t])}" for t in temps]
    return f"smallest {smallest(upsizes)} (per temperature: {'; '.join(per)})"


def _disturb_table(disturbs: list[Disturb]) -> list[str]:
    out = ["", "## 3. Hold with WE low while D/DB and the tgmux2's D0/D1 toggle", "",
           f"Edges {DISTURB_EDGE_NS:g} ns every {DISTURB_HALF_NS:g} ns for {DISTURB_CYCLES} "
           f"periods; D0/D1 in phase with D or with DB. Worst |V - rail| of Q or QB as a "
           f"fraction of VDD; pass under {RAIL_FRAC:.0%} and no flip.", "",
           "| corner | Q=1 (D / DB phase) | Q=0 (D / DB phase) | flipped | pass |",
           "|---|---|---|---|---|"]
    for d in disturbs:
        def cell(bit):
            return " / ".join(f"{d.excursion[(bit, ph)]:.1%}" for ph in PHASES)
        out.append(f"| {d.corner} | {cell('1')} | {cell('0')} | "
                   f"{'YES' if any(d.flipped.values()) else 'no'} | {'yes' if d.ok else 'NO'} |")
    return out


def _ps(ns: float | None) -> str:
    return "-" if ns is None else f"{ns * 1000:.0f}"


def _w(w: float | None) -> str:
    return "-" if w is None else f"{w:.2f}"


def _span(ws: list[float]) -> str:
    """Widths as runs of equal steps: '1..5 step 0.25, 5.5..8 step 0.5'."""
    runs, k = [], 0
    while k < len(ws):
        j = k + 1
        if j < len(ws):
            step = round(ws[j] - ws[k], 6)
            while j + 1 < len(ws) and round(ws[j + 1] - ws[j], 6) == step:
                j += 1
        if j - k >= 2:
            runs.append(f"{ws[k]:g}..{ws[j]:g} step {step:g}")
            k = j + 1
        else:
            runs.append(f"{ws[k]:g}")
            k += 1
    return ", ".join(runs)


def _drawn_w() -> float:
    m = re.search(rf"^x{FEEDBACK_PFET}\s.*\sw=([\d.]+)", netlist.spice([CELL]), re.I | re.M)
    return float(m[1]) if m else float("nan")


# ----------------------------------------------------------------------------- layout fault
def widened_pfet(g, pin: str, dw: int) -> tuple[tuple, list]:
    """Rectangles (layer, (x0, y0, x1, y1) nm) that widen, by dw nm, the pfet whose drain is `pin`'s p-diffusion contact:
    the gate beside that contact, found in the compiled geometry. The diffusion grows
    away from the n row over the gate's span and that of its two contacts' gaps, the
    gate's poly grows with it and keeps its endcap, and the n-well, p-implant and hvt
    marker grow around the new diffusion by their enclosures, so that Magic extracts the
    same device, dw wider. Returns the gate (its channel, before the edit) and the rectangles."""
    R = rules()
    psdm = kdb.Region([kdb.Box(*r) for r in g.shapes[L.PSDM]])
    pdiff = [r for r in g.shapes[L.DIFF] if kdb.Region(kdb.Box(*r)).interacting(psdm).count()]
    layer, wires, _ = g.pins[pin]
    assert layer == "li1", f"pin {pin} is not on li1"
    wire = kdb.Region([kdb.Box(*r) for r in wires]).merged()
    contacts = [c for c in g.shapes[L.LICON1]
                if wire.interacting(kdb.Region(kdb.Box(*c))).count()
                and any(_inside(c, d) for d in pdiff)]
    assert contacts, f"pin {pin} has no contact on p diffusion"
    poly = kdb.Region([kdb.Box(*r) for r in g.shapes[L.POLY]]).merged()
    gates = []
    for d in pdiff:
        for poly_box in (poly & kdb.Region(kdb.Box(*d))).each():
            b = poly_box.bbox()
            gates.append(((b.left, b.bottom, b.right, b.top), d))

    def gap(c, gate):
        return max(gate[0][0] - c[2], c[0] - gate[0][2])
    ranked = sorted((gap(c, gt), gt) for c in contacts for gt in gates)
    assert len(ranked) == 1 or ranked[0][0] < ranked[1][0] or ranked[0][1] == ranked[1][1], \
        f"two gates lie as near to {pin}'s p contact"
    (gx0, gy0, gx1, gy1), d = ranked[0][1]
    up = (d[1] + d[3]) / 2 > g.stick.height / 2          # away from the n row
    sd = stick.nm(R.licon_gate_space) + stick.nm(R.licon_size)         # to the far side of a contact
    x0, x1 = gx0 - sd, gx1 + sd
    others = [gt for gt, _d in gates if gt != (gx0, gy0, gx1, gy1)]
    assert not any(_touch((x0, 0, x1, 1), (o[0], 0, o[2], 1)) for o in others), \
        "the widened diffusion would reach another gate"
    ext = stick.nm(R.poly_endcap)
    if up:
        new_diff, new_poly = (x0, d[3], x1, d[3] + dw), (gx0, d[3], gx1, d[3] + dw + ext)
    else:
        new_diff, new_poly = (x0, d[1] - dw, x1, d[1]), (gx0, d[1] - dw - ext, gx1, d[1])
    rects = [(L.DIFF, new_diff), (L.POLY, new_poly)]
    for layer_, enc in ((L.NWELL, R.nwell_pdiff_encl), (L.PSDM, R.sdm_diff_encl), (L.HVTP, R.hvtp_pfet_encl)):
        e = stick.nm(enc)
        rects.append((layer_, (x0 - e, min(new_poly[1], new_diff[1]) - e, x1 + e, max(new_poly[3], new_diff[3]) + e)))
    return (gx0, gy0, gx1, gy1), rects



def _inside(a, b) -> bool:
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


def _touch(a, b) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def widened_copy(b: build.CellBuild, w_um: float, outdir: Path) -> Path:
    """A GDS copy of the built latch with the feedback pfet (the one whose drain is Q's p
    contact) widened to w_um, extracted by Magic with parasitic C: its netlist."""
    drawn = {r[3] - r[1] for r in b.geometry.shapes[L.DIFF] if r[1] > b.geometry.stick.height // 2}
    if len(drawn) != 1:
        raise UgfabError(f"cell {CELL}: {len(drawn)} p-diffusion widths, expected one")
    _gate, rects = widened_pfet(b.geometry, latch_pins().q, stick.nm(w_um) - drawn.pop())
    ly = kdb.Layout()
    ly.read(str(b.gds))
    top = ly.cell(CELL)
    for layer, r in rects:
        top.shapes(ly.layer(*layer)).insert(kdb.DBox(*(v / 1000 for v in r)).to_itype(ly.dbu))
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{CELL}.gds"
    ly.write(str(gds))
    return magic.extract(gds, CELL, outdir, "pex")


# the layout copies of the record: the drawn pfet, then wider by 0.5 um steps to 8 um
RECORD_LAYOUT_WIDTHS = tuple(round(1.0 + 0.5 * k, 2) for k in range(15))     # 1.0 .. 8.0


def record(jobs: int = 2, workdir: Path | None = None, libdir: Path | None = None) -> str:
    """The three studies at their default corners, with layout copies of the feedback
    pfet at RECORD_LAYOUT_WIDTHS, as report() renders them: views/<cell>/<cell>.write.md."""
    with spicebench.run_folder(workdir, "writemargin") as root:
        p = parts(root / "parts")
        process = picked_process(extracted=p.latch)
        b = build.build(build.stick_path(CELL), root / "built", signoff=False)
        layouts = {w: (p.latch if w == 1.0 else widened_copy(b, w, root / "layouts" / f"w{w:g}"))
                   for w in RECORD_LAYOUT_WIDTHS}
        ms = margin(None, p, jobs, root, libdir=libdir)
        us = upsize(None, p, jobs, root, layouts=layouts, libdir=libdir)
        ds = disturb(None, p, jobs, root)
        return report(ms, us, ds, process)


def file_name(cell: str = CELL) -> str:
    return f"{cell}.write.md"
