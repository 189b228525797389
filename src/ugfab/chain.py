"""Chain truth: how far OpenSTA can be trusted along a chain of
tgmux2 stages with no buffer between them.

tgmux2 is a transmission gate: it has no drive of its own, and its Liberty tables are
measured from ideal sources. OpenSTA adds stage delays, each from its own table, so it
leaves out the resistance of the driver and of the earlier gates in series with each
stage, and the downstream capacitance the driver really sees through them.

The bench: the kit's sky130_fd_sc_hd__inv_2 drives k tgmux2 in series, each passing D0
(S = 0, SB = VDD, D1 held at 0, and in a second chain at VDD; the slower counts), the
last Z loaded with a capacitor; the inverter's input is an ideal linear ramp. The same
chain is simulated (ngspice: the kit's inv_2 netlist, Magic's extraction of tgmux2 with
parasitic C; one session per corner, every chain inside it) and timed (OpenSTA: the kit's
Liberty for inv_2, ours for tgmux2, the static pins held by case analysis). The delay
is the inverter input's 50 % crossing to the last Z's 50 % crossing, Z rising and Z
falling.

The rule: the largest k such that for every chain of at most k stages, at every corner
and for both edges, STA is within 1 - RATIO_MIN of SPICE or pessimistic (STA/SPICE >=
RATIO_MIN, judged on the ratio as the report prints it). A design buffers after at most
that many stages; 0 means that not even one stage behind a driver is timed right. The generated report is
views/<cell>/<cell>.chain.md; `rule(cell)` reads it (for the datasheet).
"""
from __future__ import annotations

import json
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import corners as _corners, kit, spicebench, tech, timing
from .kit import UgfabError
from .spicebench import Dut

# ----------------------------------------------------------------------------- the numbers
# the only copy: the chain lengths, load, input slew, criterion and corners
KS = (1, 2, 3, 4)                      # tgmux2 stages in series behind the driver
# k = 0, the driver alone with the load, is measured too as a reference (not in the rule):
# it shows how far the kit's own Liberty for the driver is from the kit's models
REF_K = 0
LOAD_PF = 0.010                        # on the last Z (10 fF)
SLEW_NS = 0.1                          # 20-80 % of the driver's input ramp
RATIO_MIN = 0.90                       # STA/SPICE at or above this is "trusted"
RATIO_DIGITS = 3                       # a ratio is judged as the report prints it
CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ss_125C_1v60")
DRIVER = "sky130_fd_sc_hd__inv_2"
D1_LEVELS = (0, 1)                     # the held data input of every stage, both tried
EDGES = ("rise", "fall")               # of the last Z

CELL = "tgmux2"
# pins of the pass path and the levels that select it (S = 0 passes D0)
PASS_IN, HELD_IN, OUT = "D0", "D1", "Z"
SELECT = {"S": 0, "SB": 1}

# time plan of the one transient per corner: the input rises at T_START and falls HOLD
# later; each level is held long enough for every chain to settle, which is checked
# (SETTLE_TOL of VDD) rather than trusted
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
T_START = 1e-10
HOLD = 5e-9
T_STEP = 1e-12
SETTLE_TOL = 0.02

REPORT_NAME = "{cell}.chain.md"


def report_path(cell: str = CELL, viewdir: Path | None = None) -> Path:
    """The chain report among a cell's views (default: the committed views/<cell>/)."""
    return (Path(viewdir) if viewdir else tech.view_dir(cell)) / REPORT_NAME.format(cell=cell)


@dataclass(frozen=True)
class Row:
    corner: str
    k: int
    edge: str                  # of the last Z: rise | fall
    spice: dict                # D1 level -> ns
    sta: float                 # ns
    printed: float | None = None   # the ratio as a report prints it (read back from one)

    @property
    def spice_worst(self) -> float:
        return max(self.spice.values())

    @property
    def ratio(self) -> float:
        return self.printed if self.printed is not None else self.sta / self.spice_worst

    @property
    def ok(self) -> bool:
        return round(self.ratio, RATIO_DIGITS) >= RATIO_MIN


def rule_of(rows: list[Row], ks=KS, corners=CORNERS, edges=EDGES) -> int:
    """The largest k such that every chain of 1..k stages meets STA/SPICE >= RATIO_MIN at
    every corner for both edges; 0 if one stage already misses it. A row missing from the
    table counts as missed."""
    have = {(r.corner, r.k, r.edge): r for r in rows}
    best = 0
    for k in sorted(ks):
        if all((c, k, e) in have and have[(c, k, e)].ok for c in corners for e in edges):
            best = k
        else:
            break
    return best


# ----------------------------------------------------------------------------- SPICE

def _ramp() -> float:
    return SLEW_NS * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def _nets(k: int, d1: int, i: int) -> str:
    return f"c{k}h{d1}_n{i}"


def deck(d: Dut, c: _corners.Corner, driver: tuple[list[str], str], driver_file: Path) -> str:
    vdd = c.vdd
    mid = 0.5 * vdd
    ramp = _ramp()
    t_fall = T_START + ramp + HOLD
    tstop = t_fall + ramp + HOLD
    L = spicebench.header(d, c, f"ugfab chain truth: {DRIVER} driving 1..{max(KS)} {d.cell} at {c.name}")
    L.append(f".include {driver_file}")
    L.append(f"Vin in 0 {spicebench.pulse(0, vdd, T_START, ramp, HOLD)}")
    static = {"s_lo": 0.0, "s_hi": vdd}
    for name, v in static.items():
        L.append(f"V{name} {name} 0 {v:g}")
    sel = {p: ("s_hi" if lvl else "s_lo") for p, lvl in SELECT.items()}
    supplies = {p: spicebench.node(p) for p in d.stick.supply_pins}
    dports, _ = driver
    for k in (REF_K, *KS):
        for h in D1_LEVELS:
            pins = {"A": "in", "Y": _nets(k, h, 0), **{p: spicebench.node(p) for p in ("VPWR", "VGND", "VPB", "VNB")}}
            L.append(f"Xdrv_c{k}h{h} " + " ".join(pins[p] for p in dports) + f" {DRIVER}")
            for i in range(1, k + 1):
                net = {PASS_IN: _nets(k, h, i - 1), OUT: _nets(k, h, i),
                       HELD_IN: "s_hi" if h else "s_lo", **sel, **supplies}
                L.append(f"Xm_c{k}h{h}_{i} " + " ".join(net[p] for p in d.ports) + f" {d.cell}")
            L.append(f"Cl_c{k}h{h} {_nets(k, h, k)} 0 {LOAD_PF * 1e-12:g}")
    L += [".control", f"tran {T_STEP:g} {tstop:.6e}"]
    for k in (REF_K, *KS):
        for h in D1_LEVELS:
            z, t = _nets(k, h, k), f"c{k}h{h}"
            # the inverter: Z falls after the input rises, rises after it falls
            L += [f"meas tran df_{t} trig v(in) val={mid:g} rise=1 targ v({z}) val={mid:g} fall=1",
                  f"meas tran dr_{t} trig v(in) val={mid:g} fall=1 targ v({z}) val={mid:g} rise=1",
                  f"meas tran va_{t} find v({z}) at={t_fall:.6e}",
                  f"meas tran vb_{t} find v({z}) at={tstop - T_STEP:.6e}",
                  f'echo "CHAIN {k} {h} $&dr_{t} $&df_{t} $&va_{t} $&vb_{t}"']
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def simulate(d: Dut, corner: str, rundir: Path) -> dict[tuple[int, str], dict[int, float]]:
    """(k, edge) -> {D1 level: delay ns} from one ngspice session at the corner."""
    c = _corners.parse(corner)
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    drv = spicebench.kit_subckt(DRIVER)
    drv_file = rundir / f"{DRIVER}.spice"
    drv_file.write_text(f"* {DRIVER} from the kit's sky130_fd_sc_hd.spice\n{drv[1]}")
    out = spicebench.run(deck(d, c, drv, drv_file.resolve()), rundir, f"chain_{corner}")
    where = f"ngspice {rundir}/chain_{corner}.log"
    res: dict[tuple[int, str], dict[int, float]] = {}
    for k, h, dr, df, va, vb in spicebench.records(out, "CHAIN", 6, where):
        k, h = int(k), int(h)
        if va > SETTLE_TOL * c.vdd or vb < (1 - SETTLE_TOL) * c.vdd:
            raise UgfabError(f"{where}: chain of {k} (D1={h}) does not settle "
                             f"({va:.3f} V, {vb:.3f} V); raise HOLD")
        res.setdefault((k, "rise"), {})[h] = dr * 1e9
        res.setdefault((k, "fall"), {})[h] = df * 1e9
    need = {(k, e) for k in (REF_K, *KS) for e in EDGES}
    if set(res) != need or any(set(v) != set(D1_LEVELS) for v in res.values()):
        raise UgfabError(f"{where}: {sum(len(v) for v in res.values())} of "
                         f"{len(need) * len(D1_LEVELS)} chain measurements came back")
    return res


# ----------------------------------------------------------------------------- OpenSTA

def _y(k: int) -> str:
    return f"y{k}"


def _last(k: int) -> str:
    return f"c{k}_drv/Y" if k == REF_K else f"c{k}_m{k}/{OUT}"


def sta_verilog(cell: str = CELL) -> str:
    """Every chain in one module: c<k>_drv drives c<k>_m1 .. c<k>_m<k>; output y<k>."""
    ks = (REF_K, *KS)
    ins = [f"a{k}" for k in ks]
    outs = [_y(k) for k in ks]
    static = [p.lower() for p in SELECT] + [HELD_IN.lower()]
    sel = ", ".join(f".{p}({p.lower()})" for p in SELECT)
    L = [f"// chain truth: {DRIVER} driving 1..{max(KS)} {cell} (generated by ugfab.chain)",
         f"module chain ({', '.join(ins + static + outs)});",
         f"  input {', '.join(ins + static)};", f"  output {', '.join(outs)};"]
    wires = [f"c{k}_n{i}" for k in KS for i in range(k)]
    L.append(f"  wire {', '.join(wires)};")
    for k in ks:
        L.append(f"  {DRIVER} c{k}_drv (.A(a{k}), .Y({_y(k) if k == REF_K else f'c{k}_n0'}));")
        for i in range(1, k + 1):
            z = _y(k) if i == k else f"c{k}_n{i}"
            L.append(f"  {cell} c{k}_m{i} (.{PASS_IN}(c{k}_n{i - 1}), .{HELD_IN}({HELD_IN.lower()}), "
                     f"{sel}, .{OUT}({z}));")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def sta_sdc() -> str:
    ins = " ".join(f"a{k}" for k in (REF_K, *KS))
    outs = " ".join(_y(k) for k in (REF_K, *KS))
    L = ["# chain truth (generated by ugfab.chain): only the D0 paths count",
         "create_clock -name vclk -period 100",
         f"set_input_delay 0 -clock vclk [get_ports {{{ins}}}]",
         f"set_output_delay 0 -clock vclk [get_ports {{{outs}}}]",
         f"set_input_transition {SLEW_NS:g} [get_ports {{{ins}}}]",
         f"set_load {LOAD_PF:g} [get_ports {{{outs}}}]"]
    L += [f"set_case_analysis {lvl} [get_ports {p.lower()}]" for p, lvl in SELECT.items()]
    L.append(f"set_case_analysis 0 [get_ports {HELD_IN.lower()}]")
    return "\n".join(L) + "\n"


def time_sta(corner: str, workdir: Path, cell: str = CELL, libdir: Path | None = None) -> dict[tuple[int, str], float]:
    """(k, edge) -> arrival (ns) at the last Z, with our Liberty from libdir (default: the
    committed views); any Warning in the log is an error."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    v, sdc = workdir / "chain.v", workdir / "chain.sdc"
    v.write_text(sta_verilog(cell))
    sdc.write_text(sta_sdc())
    ours = tech.liberty_path(cell, corner, libdir)
    if not ours.exists():
        raise UgfabError(f"{ours}: missing (the Liberty views come first)")
    libs = [timing.kit_liberty_for(corner), ours]
    through = [_last(k) for k in (REF_K, *KS)]
    r = timing.sta(v, "chain", libs, workdir, through, sdc=sdc, name=f"chain_{corner}")
    warned = [ln.strip() for ln in r.log.read_text().splitlines() if ln.lstrip().startswith("Warning")]
    if warned:
        raise UgfabError(f"sta {corner}: {warned[0]} (see {r.log})")
    if not r.ok:
        raise UgfabError(f"sta {corner}: {r.why} (see {r.log})")
    out = {}
    for k in (REF_K, *KS):
        rise, fall = r.arrivals[_last(k)]
        out[(k, "rise")], out[(k, "fall")] = rise, fall
    return out


# ----------------------------------------------------------------------------- the table

def table(cell: str = CELL, workdir: Path | None = None, jobs: int = 2,
          pex: Path | None = None, libdir: Path | None = None) -> list[Row]:
    """Simulate and time every chain at every corner (at most `jobs` ngspice at once)."""
    if cell != CELL:
        raise UgfabError(f"chain: no chain bench for cell '{cell}' (only {CELL})")
    work = Path(workdir) if workdir else tech.ROOT / "build" / cell / "chain"
    d = spicebench.dut(cell, work, pex)

    def one(corner: str) -> list[Row]:
        sim = simulate(d, corner, work / corner / "spice")
        st = time_sta(corner, work / corner / "sta", cell, libdir)
        return [Row(corner, k, e, sim[(k, e)], st[(k, e)]) for k in (REF_K, *KS) for e in EDGES]

    return [r for rows in spicebench.parallel(one, list(CORNERS), jobs) for r in rows]


# ----------------------------------------------------------------------------- the report

_ROW = re.compile(r"^\|\s*(\w+)\s*\|\s*(\d+)\s*\|\s*(rise|fall)\s*\|\s*([\d.]+)\s*\|\s*([\d.]+)\s*\|"
                  r"\s*([\d.]+)\s*\|\s*([\d.]+)\s*\|\s*([\d.]+)\s*\|", re.M)
_RULE = re.compile(r"^Rule: buffer after (\d+) stages?\b", re.M)


def rule_sentence(k: int) -> str:
    if k == 0:
        return (f"Rule: buffer after 0 stages: not even one {CELL} behind a driver is timed within "
                f"{(1 - RATIO_MIN) * 100:g} % by STA.")
    return f"Rule: buffer after {k} stage{'s' if k > 1 else ''} (at most {k} {CELL} in series behind a driver)."


def report(rows: list[Row], cell: str = CELL) -> str:
    k = rule_of(rows)
    kit_libs = {c: timing.kit_liberty_for(c).stem.removeprefix("sky130_fd_sc_hd__") for c in CORNERS}
    same = [c for c in CORNERS if kit_libs[c] == c]
    stand_in = "".join(f"; at {c} the kit has none, and its {lib} stands in" for c, lib in kit_libs.items()
                       if lib != c)
    ramp_ps = _ramp() * 1e12
    level = {0: "0", 1: "VDD"}
    L = [f"# {cell}: chain truth",
         "",
         f"Generated by `ugfab chain {cell}` (ugfab.chain); do not edit.",
         "",
         f"`{DRIVER}` drives k {cell} in series, each passing {PASS_IN} "
         f"({', '.join(f'{p} = {level[lvl]}' for p, lvl in SELECT.items())}, {HELD_IN} held at 0 and at VDD), "
         f"the last {OUT} loaded with {LOAD_PF * 1000:g} fF; the driver's input is an ideal linear ramp "
         f"of {SLEW_NS:g} ns 20-80 % slew ({ramp_ps:.1f} ps 0-100 %). Delay: input 50 % to last {OUT} 50 %, "
         f"for {OUT} rising and falling, in ps. k = {REF_K} is the driver alone with the load: a reference "
         "for the kit's Liberty against the kit's models, not part of the rule.",
         "",
         f"- SPICE: ngspice, the kit's `{DRIVER}` netlist and Magic's extraction of {cell} with parasitic C, "
         f"the kit models at the corner, one session per corner; the slower of {HELD_IN} = 0 and "
         f"{HELD_IN} = VDD counts.",
         f"- STA: OpenSTA, the kit's Liberty for `{DRIVER}` and views/{cell}/{cell}__<corner>.lib, input "
         f"transition {SLEW_NS:g} ns, output load {LOAD_PF:g} pF, S, SB and {HELD_IN} held by case analysis. "
         f"Kit Liberty: its own corner at {', '.join(same)}{stand_in}.",
         "",
         f"| corner | k | {OUT} | SPICE {HELD_IN}=0 | SPICE {HELD_IN}=VDD | SPICE | STA | STA/SPICE |",
         "|---|---|---|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: (CORNERS.index(r.corner), r.k, EDGES.index(r.edge))):
        L.append(f"| {r.corner} | {r.k} | {r.edge} | {r.spice[0] * 1e3:.1f} | {r.spice[1] * 1e3:.1f} | "
                 f"{r.spice_worst * 1e3:.1f} | {r.sta * 1e3:.1f} | {r.ratio:.{RATIO_DIGITS}f} |")
    L += ["",
          f"Criterion: STA/SPICE >= {RATIO_MIN:.2f} (STA within {(1 - RATIO_MIN) * 100:g} % of SPICE or "
          f"pessimistic) for both edges at every corner above, for every chain of 1..k stages "
          f"(measured up to k = {max(KS)}).",
          ""]
    if k < max(KS):
        miss = [r for r in rows if r.k == k + 1 and not r.ok]
        L += [f"Misses at k = {k + 1}: " + ", ".join(f"{r.corner} {r.edge} {r.ratio:.{RATIO_DIGITS}f}" for r in miss) + ".",
              ""]
    L += [rule_sentence(k), ""]
    return "\n".join(L)


def read_report(path: Path) -> tuple[list[Row], int]:
    """The rows and the stated rule of a written report; a report whose stated rule is
    not its table's is an error (it was edited by hand)."""
    path = Path(path)
    text = path.read_text()
    rows = []
    for m in _ROW.finditer(text):
        rows.append(Row(m[1], int(m[2]), m[3], {0: float(m[4]) / 1e3, 1: float(m[5]) / 1e3},
                        float(m[7]) / 1e3, float(m[8])))
    stated = _RULE.search(text)
    if not rows or not stated:
        raise UgfabError(f"{path}: no chain table or no rule line")
    if int(stated[1]) != rule_of(rows):
        raise UgfabError(f"{path}: states buffer after {stated[1]}, its table gives {rule_of(rows)}")
    return rows, int(stated[1])


def rule(cell: str, viewdir: Path | None = None) -> int | None:
    """The "buffer after k stages" of a cell's chain report in viewdir (default: the
    committed views); None if the cell has no chain report (a cell that is not a pass
    gate). 0 means not even one stage is timed right."""
    p = report_path(cell, viewdir)
    if not p.exists():
        return None
    return read_report(p)[1]


def write(cell: str = CELL, out: Path | None = None, workdir: Path | None = None,
          jobs: int = 2, libdir: Path | None = None) -> tuple[Path, list[Row], float]:
    t0 = time.monotonic()
    rows = table(cell, workdir, jobs, libdir=libdir)
    p = Path(out) if out else report_path(cell)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(report(rows, cell))
    return p, rows, time.monotonic() - t0


# ----------------------------------------------------------------------------- designs

def series_depth(verilog: Path, top: str, workdir: Path, cell: str = CELL) -> int:
    """The most `cell` instances in series in a design: a chain is a cell's output net
    feeding another cell's data input (D0 or D1) directly (any other instance in between breaks it).
    The design is elaborated by yosys (generate loops, hierarchy flattened); the cell and
    any kit cell are black boxes."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    d = spicebench.logical(cell)
    stub = workdir / f"{cell}_blackbox.v"
    stub.write_text(f"(* blackbox *)\nmodule {cell} ({', '.join(d.inputs + d.outputs)});\n"
                    f"  input {', '.join(d.inputs)};\n  output {', '.join(d.outputs)};\nendmodule\n")
    out = workdir / f"{top}.json"
    script = (f"read_verilog -lib {stub}; read_verilog {Path(verilog).resolve()}; "
              f"hierarchy -top {top}; proc; flatten; write_json {out}")
    proc = subprocess.run([kit.tool("yosys"), "-q", "-p", script], cwd=workdir, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    (workdir / f"{top}_yosys.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not out.exists():
        err = next((ln for ln in (proc.stdout + proc.stderr).splitlines() if "ERROR" in ln),
                   f"exit {proc.returncode}")
        raise UgfabError(f"yosys {verilog}: {err}")
    mod = json.loads(out.read_text())["modules"].get(top)
    if mod is None:
        raise UgfabError(f"yosys {verilog}: no module {top}")
    insts = {n: c["connections"] for n, c in mod["cells"].items() if c["type"] == cell}
    drives = {}                                     # net bit -> instance driving it
    for n, conn in insts.items():
        for o in d.outputs:
            for bit in conn.get(o, []):
                drives[bit] = n
    feeds = {n: {drives[b] for i in (PASS_IN, HELD_IN) for b in conn.get(i, []) if b in drives}
             for n, conn in insts.items()}          # instance -> instances feeding it
    depth: dict[str, int] = {}

    def length(n: str, seen: frozenset) -> int:
        if n in seen:
            raise UgfabError(f"{verilog}: {cell} instances form a loop through {n}")
        if n not in depth:
            depth[n] = 1 + max((length(m, seen | {n}) for m in feeds[n]), default=0)
        return depth[n]

    return max((length(n, frozenset()) for n in insts), default=0)
