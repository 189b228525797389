"""Independent bench for the two temperature-inversion records:

- views/tgmux2/tgmux2.invert.csv (`ugfab invert tgmux2`): per arc, output edge and
  supply, the cell's delay at the cold and at the hot end of the temperature range, and
  which is slower;
- docs/kit-inv1.md (`ugfab kit-inv1`): the kit's inv_1 re-simulated at 11 corners (its
  "ours" columns and what is read from them; "published" and "kit lib" are context).

Both are re-measured with bench.py's own deck code, never with the code that wrote them:
nothing here imports ugfab.char, spicebench, liberty, inversion (formerly invert) or
kitinv1; the CSV is read with Python's csv module and the markdown tables by the lines
below. ugfab.build + ugfab.magic lay out and extract tgmux2 (bench.make_dut), ugfab.kit
gives the paths.

Definitions (src/ugfab/inversion.py, docs/liberty.md): 0.1 ns input slew (20-80 %, an
ideal linear ramp), 5 fF on the output, delay 50 % to 50 % from the ideal source; a data
input (D0, D1) behind the kit inv_1's resistance measured at that corner
(bench.run_driver); S and SB complements ramping at the same instant; an arc's delay for
an output edge is the largest over the states of the other inputs that sensitise it
(S->Z: its positive and its negative state); `slower` is cold / hot / tie, tie when
|hot - cold| < TIE_REL of the larger.

Decks (one ngspice process each, each in its own folder): per corner of the CSV, the
driver (bench.driver_deck) and one transient (bench.tran_deck) holding one copy of
tgmux2 per (free input, sensitising state); per corner of the markdown, one deck with
one kit inv_1 (bench.driver_deck's form at one load). Every output must sit within
bench.SETTLE_TOL of its rail before each edge and at the end; bench's time plan settles
every corner here, down to ss_n40C_1v28 for the inverter and ss_n40C_1v40 for tgmux2.
"""
from __future__ import annotations

import csv
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import bench as B

ROOT = B.ROOT
CELL = "tgmux2"
RECORD = ROOT / "views" / CELL / f"{CELL}.invert.csv"
KIT_DOC = ROOT / "docs" / "kit-inv1.md"
COLUMNS = ("cell", "arc", "edge", "process", "vdd", "temp_cold", "temp_hot",
           "delay_cold_ps", "delay_hot_ps", "slower")
EDGES = ("rise", "fall")                 # of the output
SLEW = 0.1                               # ns, 20-80 %
LOAD = 0.005                             # pF
TIE_REL = 0.01                           # the record's tie (src/ugfab/inversion.py TIE_REL)
JOBS = 2                                 # ngspice processes at once (CI has 2 cores)

# ---- tolerances (measured deviations in tests/independent/test_invert_independent.py)
# tgmux2: where the characteriser's output has settled before each edge, the record and
# this bench agree within 0.072 % (D0->Z fall, ss_n40C_1v60); this bench's own numbers
# move by < 0.02 % with a 4x finer time step or a 4x longer hold. 0.2 % is ~3x the
# former, so a doubled delay, rise for fall (>= 7 % apart here) and cold for hot (apart
# by >= 0.67 % in every row) are caught, and so is the smallest state for the largest
# where the two differ by more than 0.2 % (S->Z rise: 0.17-0.27 %; D0->Z and D1->Z
# states differ by <= 0.08 %, S->Z fall by <= 0.09 %: no bench can tell those apart).
REL = 0.002
# kit inv_1: the markdown prints 0.1 ps; beyond that rounding the two agree within 0.04 ps
# (0.011 %, ss_n40C_1v28 rise); 0.05 % is ~5x that.
INV_REL = 0.0005
INV_ROUND = 0.05                         # ps, half the markdown's last digit


# ============================================================================ corners

def corner_name(process: str, temp: float, vdd: float) -> str:
    """As the kit writes a corner: ss_n40C_1v60, tt_025C_1v80, ff_100C_1v95."""
    t = f"n{-round(temp)}" if temp < 0 else f"{round(temp):03d}"
    mv = round(vdd * 100)
    return f"{process.lower()}_{t}C_{mv // 100}v{mv % 100:02d}"


# ============================================================================ the CSV record

@dataclass(frozen=True)
class Row:
    cell: str
    arc: str                             # "D0->Z"
    edge: str                            # the output's
    process: str
    vdd: float
    temp_cold: float
    temp_hot: float
    cold_ps: float
    hot_ps: float
    slower: str

    @property
    def key(self) -> tuple:
        return (self.arc, self.edge, round(self.vdd, 3))

    @property
    def where(self) -> str:
        return f"{self.arc} {self.edge} {self.process} {self.vdd:.2f} V"

    def corner(self, temp: float) -> str:
        return corner_name(self.process, temp, self.vdd)


def read_record(path: Path = RECORD) -> list[Row]:
    with Path(path).open(newline="") as f:
        rd = csv.DictReader(f)
        if tuple(rd.fieldnames or ()) != COLUMNS:
            raise ValueError(f"{path}: columns {rd.fieldnames}, not {COLUMNS}")
        return [Row(r["cell"], r["arc"], r["edge"], r["process"], float(r["vdd"]), float(r["temp_cold"]),
                    float(r["temp_hot"]), float(r["delay_cold_ps"]), float(r["delay_hot_ps"]), r["slower"])
                for r in rd]


def write_record(rows: list[Row], path: Path) -> Path:
    with Path(path).open("w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(COLUMNS)
        for r in rows:
            w.writerow([r.cell, r.arc, r.edge, r.process, f"{r.vdd:.2f}", f"{r.temp_cold:g}",
                        f"{r.temp_hot:g}", f"{r.cold_ps:.3f}", f"{r.hot_ps:.3f}", r.slower])
    return Path(path)


def record_corners(rows: list[Row]) -> list[str]:
    return list(dict.fromkeys(r.corner(t) for r in rows for t in (r.temp_cold, r.temp_hot)))


def verdict(cold: float, hot: float) -> str:
    if abs(hot - cold) < TIE_REL * max(abs(cold), abs(hot)):
        return "tie"
    return "cold" if cold > hot else "hot"


def with_delays(r: Row, cold: float, hot: float) -> Row:
    """The row with new delays and the verdict they give (a self-consistent copy)."""
    return replace(r, cold_ps=cold, hot_ps=hot, slower=verdict(cold, hot))


def verdicts_within(cold: float, hot: float, tc: float, th: float) -> set[str]:
    """Every verdict that some (cold', hot') with |cold' - cold| <= tc, |hot' - hot| <= th
    gives: the verdicts a bench of that resolution cannot tell apart. Each verdict's
    region is a wedge bounded by rays from the origin, so the box's corners decide."""
    out = set()
    if (1 - TIE_REL) * (hot + th) >= cold - tc:       # hot' high, cold' low
        out.add("hot")
    if (1 - TIE_REL) * (cold + tc) >= hot - th:
        out.add("cold")
    lo_h, hi_h, lo_c, hi_c = hot - th, hot + th, cold - tc, cold + tc
    if lo_h <= hi_c and lo_c <= hi_h:                 # the box reaches the diagonal
        out.add("tie")
    elif lo_h > hi_c:                                 # below it: the corner nearest
        if lo_h - hi_c < TIE_REL * lo_h:
            out.add("tie")
    elif lo_c - hi_h < TIE_REL * lo_c:
        out.add("tie")
    return out


# ============================================================================ simulating tgmux2

@dataclass
class CellSims:
    """One corner: (Rup, Rdn) ohm of the data inputs' driver, and (arc, edge) ->
    {state of the other free inputs: delay ps}."""
    rdrv: tuple
    delays: dict
    decks: int


def arcs(cell: B.Cell) -> list[tuple[str, str, str]]:
    """(arc name, related input, output) for every input that moves an output."""
    return [(f"{r}->{o}", r, o) for r in cell.inputs for o in cell.outputs
            if cell.sensitising(cell.free_of(r), o)]


def cell_deck(cell: B.Cell) -> B.TranDeck:
    copies = tuple(B.Copy(p, s) for p in cell.free for s in cell.sensitising(p))
    return B.TranDeck(SLEW, LOAD, copies, False)


def simulate_cell(dut: B.Dut, corner_names: list[str], workdir: Path, jobs: int = JOBS) -> dict[str, CellSims]:
    """Per corner: the driver's deck, then one transient with every (free pin, state)."""
    cell = dut.cell
    deck = cell_deck(cell)

    def one(n: str) -> CellSims:
        c = B.corner(n)
        rd = B.run_driver(c, Path(workdir) / n / "driver") if dut.driven else None
        res = B.run_tran(dut, c, deck, Path(workdir) / n / "tran", rd)
        out: dict = {}
        for name, r, o in arcs(cell):
            P = cell.free_of(r)
            for s in cell.sensitising(P, o):
                a = B.arc_values(cell, res[B.Copy(P, s)], B.Copy(P, s), o, r, c.vdd)
                for e in EDGES:
                    out.setdefault((name, e), {})[s] = a[f"cell_{e}"] * 1000
        return CellSims(rd, out, 2 if dut.driven else 1)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        return dict(zip(corner_names, pool.map(one, corner_names)))


def largest(sims: dict, corner: str, arc: str, edge: str) -> float:
    return max(sims[corner].delays[(arc, edge)].values())


def smallest(sims: dict, corner: str, arc: str, edge: str) -> float:
    return min(sims[corner].delays[(arc, edge)].values())


def bench_rows(template: list[Row], sims: dict, pick=largest) -> list[Row]:
    """The template's rows with this bench's delays (pick: largest or smallest state)."""
    return [with_delays(r, pick(sims, r.corner(r.temp_cold), r.arc, r.edge),
                        pick(sims, r.corner(r.temp_hot), r.arc, r.edge)) for r in template]


# ============================================================================ checking the record

@dataclass(frozen=True)
class Miss:
    where: str                # the row
    field: str                # cold, hot, slower, self, rows, arc
    what: str

    def __str__(self) -> str:
        return f"{self.where} [{self.field}]: {self.what}"


def check_record(rows: list[Row], sims: dict, cell: B.Cell, rel: float = REL) -> tuple[list[Miss], list[str]]:
    """(misses, notes). Each row: its verdict agrees with its own delays; each delay
    within rel of the largest state of this bench; its verdict is the bench's, or, where
    the bench's delays lie within rel of the tie limit so that the bench cannot tell the
    two verdicts apart, a note says so (no miss). And one row per (arc, edge, supply)."""
    miss, notes = [], []
    want = {(a, e) for a, _, _ in arcs(cell) for e in EDGES}
    seen: dict = {}
    for r in rows:
        seen[r.key] = seen.get(r.key, 0) + 1
        if r.cell != cell.name or (r.arc, r.edge) not in want:
            miss.append(Miss(r.where, "arc", f"no such arc and edge of {cell.name}"))
            continue
        own = verdict(r.cold_ps, r.hot_ps)
        if own != r.slower:
            miss.append(Miss(r.where, "self", f"says {r.slower}, its own delays say {own}"))
        sim = {}
        for what, t, v in (("cold", r.temp_cold, r.cold_ps), ("hot", r.temp_hot, r.hot_ps)):
            cn = r.corner(t)
            if cn not in sims:
                miss.append(Miss(r.where, what, f"{cn} not simulated"))
                continue
            s = largest(sims, cn, r.arc, r.edge)
            sim[what] = s
            if abs(v - s) > rel * s:
                lo = smallest(sims, cn, r.arc, r.edge)
                hint = (f"; that is the smallest state, {lo:.3f} ps"
                        if abs(v - lo) <= rel * lo and s - lo > rel * s else "")
                miss.append(Miss(r.where, what, f"{cn} {v:.3f} ps, bench {s:.3f} ps "
                                               f"({100 * (v / s - 1):+.3f} %){hint}"))
        if len(sim) == 2:
            mine = verdict(sim["cold"], sim["hot"])
            if r.slower != mine:
                near = verdicts_within(sim["cold"], sim["hot"], rel * sim["cold"], rel * sim["hot"])
                text = f"says {r.slower}, bench {mine} (cold {sim['cold']:.3f}, hot {sim['hot']:.3f} ps)"
                if r.slower in near:
                    notes.append(f"{r.where}: {text}: within {rel:.2%} of the tie limit, not told apart")
                else:
                    miss.append(Miss(r.where, "slower", text))
    vdds = sorted({r.key[2] for r in rows})
    for a, e in sorted(want):
        for v in vdds:
            n = seen.get((a, e, v), 0)
            if n != 1:
                miss.append(Miss(f"{a} {e} {v:.2f} V", "rows", f"{n} rows (one wanted)"))
    return miss, notes


def deviations(rows: list[Row], sims: dict) -> list[tuple[float, str]]:
    """|record / bench - 1| of every delay of the record, largest first, with where."""
    out = []
    for r in rows:
        for what, t, v in (("cold", r.temp_cold, r.cold_ps), ("hot", r.temp_hot, r.hot_ps)):
            cn = r.corner(t)
            s = largest(sims, cn, r.arc, r.edge)
            out.append((abs(v / s - 1), f"{r.arc} {r.edge} {cn}: record {v:.3f} ps, bench {s:.3f} ps"))
    return sorted(out, reverse=True)


# ============================================================================ the kit's inv_1

INV = B.DRIVER                            # sky130_fd_sc_hd__inv_1
SIX, PAIRS = "Six corners", "Temperature pairs"


@dataclass(frozen=True)
class InvFigure:
    """One "ours" figure of docs/kit-inv1.md."""
    table: str                            # SIX or PAIRS
    row: str                              # corner, or "SS 1.40 V"
    edge: str                             # rise: Y rises (A falls)
    corner: str
    ps: float
    side: str = ""                        # "cold" / "hot" in the pair table

    @property
    def where(self) -> str:
        return f"{self.table}: {self.row} {self.edge}" + (f" {self.side}" if self.side else "")


@dataclass(frozen=True)
class InvVerdict:
    row: str
    edge: str
    cold: str                             # corner names
    hot: str
    says: str                             # "hot rise faster" / "hot fall slower": yes / no


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def tables(text: str) -> dict[str, list[dict[str, str]]]:
    """Every markdown table under a `## ` heading: heading -> rows as {column: cell}."""
    out: dict = {}
    head, cols = None, None
    for line in text.splitlines():
        if line.startswith("## "):
            head, cols = line[3:].strip(), None
            continue
        if not line.strip().startswith("|"):
            cols = None
            continue
        cells = _cells(line)
        if cols is None:
            cols = cells
            out.setdefault(head, [])
        elif all(re.fullmatch(r":?-+:?", c) for c in cells):
            continue
        else:
            if len(cells) != len(cols):
                raise ValueError(f"{head}: row {line!r} has {len(cells)} cells, the header {len(cols)}")
            out[head].append(dict(zip(cols, cells)))
    return out


def pair_corners(r: dict) -> list[str]:
    m = re.fullmatch(r"([A-Z]{2}) (\d\.\d\d) V", r["process, supply"])
    temps = [float(x) for x in r["cold / hot (C)"].split("/")]
    if not m or len(temps) != 2:
        raise ValueError(f"pair row {r}: not 'SS 1.40 V' and 'cold / hot'")
    return [corner_name(m[1], t, float(m[2])) for t in temps]


def _pair(cell: str) -> list[float]:
    v = [float(x) for x in cell.split("/")]
    if len(v) != 2:
        raise ValueError(f"{cell!r}: not 'cold / hot'")
    return v


def read_kit_doc(text: str) -> tuple[list[InvFigure], list[InvVerdict], list[tuple[str, float, float]]]:
    """The "ours" figures of both tables, the pair table's two verdict columns, and the
    summary line's (edge, lowest %, highest %) of ours against the kit's Liberty."""
    t = tables(text)
    if SIX not in t or PAIRS not in t:
        raise ValueError(f"docs/kit-inv1.md: tables {list(t)}, want {SIX!r} and {PAIRS!r}")
    figs, verdicts = [], []
    for r in t[SIX]:
        B.corner(r["corner"])
        for e in EDGES:
            figs.append(InvFigure(SIX, r["corner"], e, r["corner"], float(r[f"{e} ours"])))
    for r in t[PAIRS]:
        names = pair_corners(r)
        for e in EDGES:
            for side, n, v in zip(("cold", "hot"), names, _pair(r[f"{e} ours"])):
                figs.append(InvFigure(PAIRS, r["process, supply"], e, n, v, side))
        verdicts.append(InvVerdict(r["process, supply"], "rise", *names, r["hot rise faster"]))
        verdicts.append(InvVerdict(r["process, supply"], "fall", *names, r["hot fall slower"]))
    m = re.search(r"rise ([-+][\d.]+) % to ([-+][\d.]+) %, fall ([-+][\d.]+) % to ([-+][\d.]+) %", text)
    summary = [("rise", float(m[1]), float(m[2])), ("fall", float(m[3]), float(m[4]))] if m else []
    return figs, verdicts, summary


def kit_lib_column(text: str) -> dict[tuple[str, str], float]:
    """(corner, edge) -> the "kit lib" figure: context, used only to recompute the
    summary line's percentages from this bench's delays."""
    t = tables(text)
    out = {}
    for r in t.get(SIX, []):
        for e in EDGES:
            out[(r["corner"], e)] = float(r[f"{e} kit lib"])
    for r in t.get(PAIRS, []):
        for e in EDGES:
            for n, v in zip(pair_corners(r), _pair(r[f"{e} kit lib"])):
                out[(n, e)] = v
    return out


def inv_deck(c: B.Corner) -> str:
    """The kit inv_1 (its own netlist, no parasitics, bench.kit_subckt) at SLEW and LOAD:
    A rises at T0 and falls at t2; bench's time plan, step control and options."""
    from ugfab import kit
    vdd = c.vdd
    ports, sub = B.kit_subckt(INV)
    ramp = SLEW * 1e-9 * B.RAMP_PER_SLEW
    hold = B.HOLD_BASE + ramp + B.R_SETTLE * (LOAD * 1e-12 + B.C_NODE)
    t2 = B.T0 + ramp + hold
    tstop = t2 + ramp + hold
    tmax = min(max(ramp, B.R_FAST * LOAD * 1e-12) / B.STEPS_PER_RAMP, B.MAX_STEP_HOLD)
    conn = {"A": "a", "Y": "y", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    mid = B.MID * vdd
    f = B._fmt
    return "\n".join([
        f"* iib kit {INV} {c.name} slew {SLEW:g} ns load {LOAD:g} pF",
        f".lib {kit.spice_lib()} {c.process}", f".temp {c.temp:g}", B.TRAN_OPTIONS, sub.rstrip(),
        f"Vvdd vdd 0 {vdd:g}",
        f"Va a 0 PULSE(0 {vdd:g} {f(B.T0)} {f(ramp)} {f(ramp)} {f(t2 - B.T0 - ramp)} 1)",
        "X0 " + " ".join(conn[p] for p in ports) + f" {INV}",
        f"Cy y 0 {LOAD * 1e-12:.6e}",
        f".tran {f(tmax)} {f(tstop + 10 * tmax)} 0 {f(tmax)}",
        f".meas tran a1 when v(a)={mid:.6g} rise=1",
        f".meas tran y1 when v(y)={mid:.6g} fall=1 td={f(B.T0)}",
        f".meas tran a2 when v(a)={mid:.6g} fall=1 td={f(t2)}",
        f".meas tran y2 when v(y)={mid:.6g} rise=1 td={f(t2)}",
        f".meas tran v0 find v(y) at={f(B.T0)}",
        f".meas tran v1 find v(y) at={f(t2)}",
        f".meas tran v2 find v(y) at={f(tstop)}",
        ".end", ""])


def run_inv(c: B.Corner, folder: Path) -> dict[str, float]:
    """{"rise": ps, "fall": ps} of the kit inv_1's Y at one corner (rise: Y rises after A
    falls); Y must sit within bench.SETTLE_TOL of its rail before each edge and at the end."""
    r = B.parse_meas(B.run_ngspice(inv_deck(c), folder),
                     ["a1", "y1", "a2", "y2", "v0", "v1", "v2"], str(folder))
    for k, want in (("v0", c.vdd), ("v1", 0.0), ("v2", c.vdd)):
        if abs(r[k] - want) > B.SETTLE_TOL * c.vdd:
            raise B.BenchError(f"{folder}: Y at {r[k]:.4f} V, not settled to {want:g} V")
    return {"rise": (r["y2"] - r["a2"]) * 1e12, "fall": (r["y1"] - r["a1"]) * 1e12}


def simulate_inv(corner_names: list[str], workdir: Path, jobs: int = JOBS) -> dict[str, dict[str, float]]:
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        return dict(zip(corner_names, pool.map(lambda n: run_inv(B.corner(n), Path(workdir) / n),
                                               corner_names)))


def inv_corners(text: str) -> list[str]:
    return list(dict.fromkeys(f.corner for f in read_kit_doc(text)[0]))


def check_kit_doc(text: str, sims: dict, rel: float = INV_REL, rounding: float = INV_ROUND
                  ) -> tuple[list[Miss], list[str]]:
    """(misses, notes): every "ours" figure within rel of this bench plus the markdown's
    rounding; each pair's yes/no recomputed from this bench (noted, not missed, where the
    bench's cold and hot lie within that tolerance of each other); the summary line's
    lowest and highest percentage of ours against the markdown's own kit lib column."""
    miss, notes = [], []
    figs, verdicts, summary = read_kit_doc(text)
    for f in figs:
        if f.corner not in sims:
            miss.append(Miss(f.where, "figure", f"{f.corner} not simulated"))
            continue
        s = sims[f.corner][f.edge]
        if abs(f.ps - s) > rel * s + rounding:
            miss.append(Miss(f.where, "figure", f"{f.ps:.1f} ps, bench {s:.3f} ps ({100 * (f.ps / s - 1):+.2f} %)"))
    for v in verdicts:
        where = f"{PAIRS}: {v.row} {v.edge}"
        if v.cold not in sims or v.hot not in sims:
            miss.append(Miss(where, "verdict", "not simulated"))
            continue
        c, h = sims[v.cold][v.edge], sims[v.hot][v.edge]
        mine = (h < c) if v.edge == "rise" else (h > c)       # hot rise faster / hot fall slower
        if v.says not in ("yes", "no"):
            miss.append(Miss(where, "verdict", f"{v.says!r} is neither yes nor no"))
        elif (v.says == "yes") != mine:
            text_ = f"says {v.says}, bench cold {c:.3f} ps, hot {h:.3f} ps"
            if abs(h - c) <= verdict_band(c, h, rel):
                notes.append(f"{where}: {text_}: equal within the tolerance, not told apart")
            else:
                miss.append(Miss(where, "verdict", text_))
    if len(summary) != 2:
        miss.append(Miss("summary", "summary", "no line 'rise a % to b %, fall c % to d %'"))
    for e, what, said, mine, tol, n in summary_checks(text, sims, rel, rounding):
        if abs(said - mine) > tol:
            miss.append(Miss(f"summary {e} {what}", "summary",
                             f"{said:+.1f} %, bench {mine:+.2f} % ({n}) within {tol:.2f}"))
    return miss, notes


def verdict_band(cold: float, hot: float, rel: float = INV_REL) -> float:
    """ps: a pair's cold and hot closer than this are equal at this bench's tolerance
    (the writer's unrounded figures, from which it read yes or no, lie within rel of
    this bench's each)."""
    return rel * (cold + hot)


def summary_checks(text: str, sims: dict, rel: float = INV_REL, rounding: float = INV_ROUND) -> list[tuple]:
    """(edge, "lowest" / "highest", the summary's %, this bench's %, tolerance in
    percentage points, corner) for the summary line of ours against the kit's Liberty.
    The tolerance: ours within rel, the kit lib figure printed to 0.1 ps (rounding), the
    percentage printed to 0.1 (0.05)."""
    lib = kit_lib_column(text)
    out = []
    for e, lo, hi in read_kit_doc(text)[2]:
        devs = {n: (sims[n][e] / lib[(n, e)] - 1) * 100 for n in sims if (n, e) in lib}
        for what, said, n in (("lowest", lo, min(devs, key=devs.get)), ("highest", hi, max(devs, key=devs.get))):
            mine = devs[n]
            out.append((e, what, said, mine, (100 + mine) * (rel + rounding / lib[(n, e)]) + 0.05, n))
    return out


def inv_deviations(text: str, sims: dict) -> list[tuple[float, float, str]]:
    """(|figure - bench| beyond the markdown's rounding / bench, |figure / bench - 1|,
    where) of every "ours" figure, largest first."""
    out = []
    for f in read_kit_doc(text)[0]:
        s = sims[f.corner][f.edge]
        out.append((max(abs(f.ps - s) - INV_ROUND, 0.0) / s, abs(f.ps / s - 1),
                    f"{f.where} ({f.corner}): {f.ps:.1f} ps, bench {s:.3f} ps"))
    return sorted(out, reverse=True)


def set_figure(text: str, row: str, column: str, value: str) -> str:
    """docs/kit-inv1.md text with one cell (the row whose first cell is `row`, the named
    column) replaced by value; the row must be there once."""
    lines = text.splitlines(keepends=True)
    cols, hits = None, 0
    for i, line in enumerate(lines):
        if not line.strip().startswith("|"):
            cols = None
            continue
        cells = _cells(line)
        if cols is None:
            cols = cells
            continue
        if cells[0] == row and column in cols:
            cells[cols.index(column)] = value
            lines[i] = "| " + " | ".join(cells) + " |\n"
            hits += 1
    if hits != 1:
        raise ValueError(f"{row!r} / {column!r}: {hits} cells")
    return "".join(lines)


def get_figure(text: str, row: str, column: str) -> str:
    for rows in tables(text).values():
        for r in rows:
            if next(iter(r.values())) == row and column in r:
                return r[column]
    raise ValueError(f"{row!r} / {column!r}: no such cell")
