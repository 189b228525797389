"""`ugfab invert`: which end of the temperature range is slower, per arc, output edge and
supply, by measurement (never by assuming hot is slow).

The bench is the characteriser's (char.simulate) at one input slew and one load, so a
delay here is the Liberty's own definition (docs/liberty.md): 50 % to 50 %, the
input from an ideal linear ramp, a data input behind the kit inverter measured in the
same session. Our cells are simulated on their Magic extraction with parasitic C, a kit
cell on the kit's own SPICE netlist. One ngspice session per (process, supply,
temperature) loads that corner's models once and runs every vector inside it.

An arc's delay for an edge is the largest over the states that sensitise it (a timing
group's table holds the largest of its states; an arc with a positive and a negative
group, such as tgmux2's S->Z, takes the larger of the two).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import build, char, corners, spicebench, tech
from .kit import UgfabError

DEFAULT_VDDS = (1.40, 1.60, 1.80)
DEFAULT_PROCESS = "ss"
DEFAULT_TEMPS = (-40.0, 125.0)
DEFAULT_SLEW_NS = char.REF_SLEW
DEFAULT_LOAD_FF = char.REF_LOAD * 1000
# This bench must agree with our Liberty within AGREE_REL where both exist
# (tests/test_invert.py); a difference smaller than that, as a fraction of the slower
# delay, is not a measured one and is called a tie.
AGREE_REL = 0.01
TIE_REL = AGREE_REL
# Each output must be within SETTLE_TOL of its rail when the next edge starts: one that is
# a fraction f short crosses 50 % early by about f/2 of its delay (char.TimePlan), and the
# characteriser's 2 % is 0.56 % of tgmux2's fall at ss -40 C 1.40 V, past RECORD_REL. Where
# the levels are not held long enough for that (a weak output at a low supply), each retry
# holds them HOLD_GROWTH times longer with as many more time steps, at most HOLD_TRIES times.
SETTLE_TOL = 0.002
HOLD_GROWTH = 4
HOLD_TRIES = 3
EDGES = ("rise", "fall")           # of the output
COLUMNS = ("cell", "arc", "edge", "process", "vdd", "temp_cold", "temp_hot",
           "delay_cold_ps", "delay_hot_ps", "slower")


@dataclass(frozen=True)
class Row:
    cell: str
    arc: str                  # D0->Z
    edge: str                 # the output's edge
    process: str
    vdd: float
    temp_cold: float
    temp_hot: float
    cold_ps: float
    hot_ps: float

    @property
    def slower(self) -> str:
        return slower(self.cold_ps, self.hot_ps)

    @property
    def by_ps(self) -> float:
        return abs(self.hot_ps - self.cold_ps)

    @property
    def by_pct(self) -> float:
        return self.by_ps / min(self.cold_ps, self.hot_ps) * 100


def slower(cold: float, hot: float) -> str:
    """`cold`, `hot`, or `tie` when they differ by less than TIE_REL of the slower."""
    if abs(hot - cold) < TIE_REL * max(abs(cold), abs(hot)):
        return "tie"
    return "cold" if cold > hot else "hot"


def _floats(text: str, what: str) -> tuple[float, ...]:
    try:
        vals = tuple(float(x) for x in text.split(",") if x.strip())
    except ValueError:
        raise UgfabError(f"{what} '{text}': not a comma-separated list of numbers") from None
    if not vals:
        raise UgfabError(f"{what}: empty list")
    return vals


def parse_vdds(text: str) -> tuple[float, ...]:
    return _floats(text, "--vdd")


def parse_temps(text: str) -> tuple[float, ...]:
    return _floats(text, "--temps")


def corner_set(process: str, vdds, temps) -> list[corners.Corner]:
    """Every (supply, temperature) corner, named as the kit would, per supply the cold
    then the hot; a supply or temperature outside the ranges of corners.py is a one-line
    error."""
    if len(temps) != 2 or temps[0] == temps[1]:
        raise UgfabError(f"--temps: two different temperatures, cold and hot, not {','.join(f'{t:g}' for t in temps)}")
    if len(set(vdds)) != len(vdds):
        raise UgfabError("--vdd: a supply is named twice")
    return [corners.make(process, t, v) for v in vdds for t in sorted(temps)]


def device(cell: str, workdir: Path) -> spicebench.Dut:
    """Ours from its stick, laid out and extracted; else a kit cell by name."""
    if cell in build.all_cells():
        return spicebench.dut(cell, workdir)
    return spicebench.kit_dut(cell, workdir)


def known(cell: str):
    """A one-line error, before anything is simulated, for a cell that has no arc to time."""
    if cell in build.all_cells():
        pins = spicebench.logical(cell).stick
    else:
        try:
            spicebench.kit_subckt(cell)
        except UgfabError:
            raise UgfabError(f"cell '{cell}': unknown: not ours ({', '.join(build.all_cells())}) "
                             f"and not in the kit's sky130_fd_sc_hd (e.g. sky130_fd_sc_hd__inv_1)") from None
        pins = spicebench.kit_pins(cell)
    if not pins.pin_names("output"):
        raise UgfabError(f"cell {cell}: no output pin, no arc to time")


def delays(d: spicebench.Dut, c: corners.Corner, rundir: Path, slew_ns: float,
           load_ff: float) -> dict[tuple[str, str], float]:
    """(arc, edge) -> delay in ps at one corner, one ngspice session."""
    for k in range(HOLD_TRIES + 1):
        plan = char.TimePlan(char.T_HOLD * HOLD_GROWTH ** k, char.STEPS * HOLD_GROWTH ** k, SETTLE_TOL)
        try:
            r = char.simulate(d, c, rundir, (slew_ns,), (load_ff / 1000,), caps=False, leakage=False,
                              power=False, plan=plan)
            break
        except char.NotSettled:
            if k == HOLD_TRIES:
                raise
    out: dict[tuple[str, str], float] = {}
    for g in r.groups:
        arc = f"{g.pin}->{g.out}"
        for edge in EDGES:
            v = g.tables[f"cell_{edge}"][0][0] * 1000
            out[(arc, edge)] = max(out.get((arc, edge), v), v)
    return out


def invert(cell: str, vdds=DEFAULT_VDDS, process: str = DEFAULT_PROCESS, temps=DEFAULT_TEMPS,
           slew_ns: float = DEFAULT_SLEW_NS, load_ff: float = DEFAULT_LOAD_FF, jobs: int = 2,
           workdir: Path | None = None) -> list[Row]:
    """Cold against hot for every arc and output edge of a cell (ours or the kit's, by
    name) at each supply; rows in arc, edge, supply order."""
    cs = corner_set(process, tuple(vdds), tuple(temps))
    if not slew_ns > 0 or not load_ff > 0:
        raise UgfabError(f"--slew {slew_ns:g} ns, --load {load_ff:g} fF: both must be positive")
    known(cell)
    with spicebench.run_folder(workdir, "invert") as work:
        d = device(cell, work)
        res = spicebench.parallel(lambda c: delays(d, c, work / c.name, slew_ns, load_ff), cs, jobs)
    pairs = list(zip(res[0::2], res[1::2], cs[0::2], cs[1::2]))     # per supply: cold, hot
    return [Row(cell, arc, edge, process, c.vdd, c.temp, h.temp, rc[(arc, edge)], rh[(arc, edge)])
            for arc in dict.fromkeys(a for a, _ in res[0]) for edge in EDGES
            for rc, rh, c, h in pairs]


# the committed record (file_name) against a fresh run: every delay within this fraction
# and the same verdict; the bench reproduces far better
RECORD_REL = 0.001


def differences(committed: list[Row], fresh: list[Row]) -> list[str]:
    key = lambda r: (r.cell, r.arc, r.edge, r.process, r.vdd, r.temp_cold, r.temp_hot)  # noqa: E731
    a, b = {key(r): r for r in committed}, {key(r): r for r in fresh}
    out = [f"{k}: only in the {'committed' if k in a else 'fresh'} record" for k in a.keys() ^ b.keys()]
    for k in a.keys() & b.keys():
        x, y = a[k], b[k]
        for what, p, q in (("cold", x.cold_ps, y.cold_ps), ("hot", x.hot_ps, y.hot_ps)):
            if abs(p - q) > RECORD_REL * abs(q):
                out.append(f"{x.arc} {x.edge} {x.vdd:.2f} V {what}: {p:.3f} ps committed, {q:.3f} ps fresh")
        if x.slower != y.slower:
            out.append(f"{x.arc} {x.edge} {x.vdd:.2f} V: {x.slower} committed, {y.slower} fresh")
    return sorted(out)


def file_name(cell: str) -> str:
    """The record beside a cell's views: the defaults of this module."""
    return f"{cell}.invert.csv"


def write_csv(rows: list[Row], path: Path) -> Path:
    """The CSV of the record's columns."""
    return tech.write_csv(path, COLUMNS, [
        [r.cell, r.arc, r.edge, r.process, f"{r.vdd:.2f}", f"{r.temp_cold:g}", f"{r.temp_hot:g}",
         f"{r.cold_ps:.3f}", f"{r.hot_ps:.3f}", r.slower] for r in rows])


def read_csv(path: Path) -> list[Row]:
    rows = []
    for n, w in tech.read_csv(path, COLUMNS):
        x = dict(zip(COLUMNS, w))
        try:
            r = Row(x["cell"], x["arc"], x["edge"], x["process"], float(x["vdd"]), float(x["temp_cold"]),
                    float(x["temp_hot"]), float(x["delay_cold_ps"]), float(x["delay_hot_ps"]))
        except ValueError:
            raise UgfabError(f"{path}:{n}: a number field is not a number") from None
        if x["slower"] != r.slower:
            raise UgfabError(f"{path}:{n}: says {x['slower']} slower, its delays say {r.slower}")
        rows.append(r)
    return rows


def table(rows: list[Row], slew_ns: float, load_ff: float) -> str:
    """The printed table."""
    if not rows:
        return ""
    r0 = rows[0]
    lines = [f"{r0.cell}, process {r0.process}, {slew_ns:g} ns input slew, {load_ff:g} fF load: "
             f"{r0.temp_cold:g} C against {r0.temp_hot:g} C (a difference under "
             f"{TIE_REL * 100:g} % of the slower is a tie)",
             f"{'arc':<10} {'edge':<5} {'VDD':>5} {'cold ps':>9} {'hot ps':>9}  {'slower':<6} {'by ps':>8} {'by %':>7}"]
    for r in rows:
        lines.append(f"{r.arc:<10} {r.edge:<5} {r.vdd:>5.2f} {r.cold_ps:>9.2f} {r.hot_ps:>9.2f}  "
                     f"{r.slower:<6} {r.by_ps:>8.2f} {r.by_pct:>7.2f}")
    return "\n".join(lines)
