"""docs/cfg-latch-vs-kit.md: the kit's sky130_fd_sc_hd__dlxtp_1 (a positive-enable latch)
re-simulated on cfg_latch's own characterisation bench, beside cfg_latch.

Both cells run through ugfab.latchchar's deck and criteria, unchanged: the same time
plan, the same setup, hold and pulse-width searches, the same leakage states and the
same energy bookkeeping. The kit cell is its SPICE netlist from the kit (devices only:
the kit ships no parasitics), cfg_latch its Magic extraction with parasitic C. What
differs is only what the cells are: dlxtp_1 has an enable GATE, a data pin D that
reaches gates only (so, as latchchar does for any such pin, an ideal source drives it),
and a buffered output Q with no complement; cfg_latch's D and DB reach its write
devices' sources and drains and are driven through the kit inv_1's resistance, and its
Q and QB are the storage nodes themselves, each loaded in every run.

Each (cell, corner) is one latchchar session with a one-point grid, REF_SLEW x REF_LOAD:
every run of latchchar depends on its own slew and load only, so its figures are the
Liberty's at that table point.
"""
from __future__ import annotations

import math
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from . import char, corners as _corners, kit, latchchar, liberty, spicebench, stick
from .kit import UgfabError
from .spicebench import Dut
from .tech import ROOT

KIT_CELL = "sky130_fd_sc_hd__dlxtp_1"
CELL = "cfg_latch"
# the typical corner and the kit's slow Liberty corners (ss at 125 C is ours: the kit's
# models run there in ngspice)
CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60", "ss_125C_1v60")
PAGE = ROOT / "docs" / "cfg-latch-vs-kit.md"
# the point of the delays and of the write energy: input slew (ns) x load on every output (pF)
SLEW, LOAD = char.REF_SLEW, char.REF_LOAD
# the constraint tables' point quoted: the first enable slew and data slew (0.01 ns)
CONSTRAINT_AT = 0
# significant digits of a figure on the page, and the width its prose is wrapped to
DIGITS = 4
WRAP = 88

# (key, label, unit) of the page's rows, in order
FIGURES = (
    ("dq_rise", "D -> Q rise", "ps"), ("dq_fall", "D -> Q fall", "ps"),
    ("eq_rise", "enable -> Q rise (write 1)", "ps"), ("eq_fall", "enable -> Q fall (write 0)", "ps"),
    ("setup_rise", "setup, D rising", "ps"), ("setup_fall", "setup, D falling", "ps"),
    ("hold_rise", "hold, D rising", "ps"), ("hold_fall", "hold, D falling", "ps"),
    ("mpw", "min_pulse_width", "ps"),
    ("leakage", "leakage, mean over states", "pW"),
    ("e_write1", "energy of a write of 1", "fJ"), ("e_write0", "energy of a write of 0", "fJ"),
    ("c_data", "D capacitance", "fF"), ("c_enable", "enable capacitance", "fF"),
    ("area", "area", "um2"),
)


# ----------------------------------------------------------------------------- the kit cell

@dataclass
class KitLatchPins:
    """What a stick gives latchchar, for a kit latch: its pins, supplies, latch group and
    area, read from the kit's SPICE netlist and typical Liberty."""
    name: str
    pins: list                # (name, direction), in the Liberty's order
    supply_pins: list
    latch: stick.Latch
    area: float               # um2, the kit Liberty's
    functions: dict = field(default_factory=dict)
    complements: dict = field(default_factory=dict)

    def pin_names(self, direction: str | None = None) -> list[str]:
        return [n for n, d in self.pins if direction is None or d == direction]


def kit_latch_pins(cell: str = KIT_CELL) -> KitLatchPins:
    """A kit latch's pins and its latch group (enable, data_in, the output of IQ and, if
    any, of its complement) from the kit's typical Liberty."""
    ports, _text = spicebench.kit_subckt(cell)
    lib = liberty.read_cell(kit.hd_lib(spicebench.KIT_PIN_CORNER), cell)
    cg = liberty.cell(lib, cell)
    groups = cg.all("latch")
    if len(groups) != 1:
        raise UgfabError(f"cell '{cell}': {len(groups)} latch groups in the kit's Liberty, expected 1")
    la = groups[0]
    iq, iqn = la.args[0], (la.args[1] if len(la.args) > 1 else None)
    pins, funcs = [], {}
    for g in cg.all("pin"):
        pins.append((g.args[0], g.get("direction")))
        if g.get("direction") == "output":
            funcs[g.args[0]] = g.get("function")
    outs = {f: p for p, f in funcs.items()}
    if iq not in outs:
        raise UgfabError(f"cell '{cell}': no output has the function {iq}")
    latch = stick.Latch(outs[iq], outs.get(iqn), la.get("enable"), la.get("data_in"), 0)
    return KitLatchPins(cell, pins, [p for p in ports if p not in dict(pins)], latch,
                        float(cg.get("area")), funcs)


def dut(workdir: Path, cell: str = KIT_CELL) -> Dut:
    """The kit latch's own SPICE netlist as a Dut that latchchar benches."""
    pins = kit_latch_pins(cell)
    ports, text = spicebench.kit_subckt(cell)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    net = (workdir / f"{cell}.spice").resolve()
    net.write_text(f"* {cell} from the kit's sky130_fd_sc_hd.spice\n{text}")
    return Dut(cell, pins, net, ports)


def area(d: Dut) -> float:
    """um2: a stick's drawn outline, a kit cell's Liberty area."""
    st = d.stick
    return st.area if isinstance(st, KitLatchPins) else st.width * st.height / 1e6


# ----------------------------------------------------------------------------- figures

@dataclass
class Row:
    corner: str
    cell: str
    figures: dict             # FIGURES key -> value in its unit


def figures(d: Dut, r: latchchar.LatchResult) -> dict:
    """The page's figures of one latchchar result at (SLEW, LOAD) and CONSTRAINT_AT.

    A write's energy is Q's internal energy of the enable-rising write of that value (the
    Liberty's rise_power or fall_power related to the enable) plus 1/2 C V^2 of the load
    on every output that switched (Q and QB on cfg_latch, Q on dlxtp_1): what the supplies
    and every input's source (D's driver included) deliver over the write, less the
    enable's own rise_capacitance x VDD^2."""
    la = d.stick.latch
    vdd = r.corner.vdd
    i, j = r.slews.index(SLEW), r.loads.index(LOAD)
    dq, eq = r.arc(la.data, la.q).tables, r.arc(la.enable, la.q).tables
    loads = 0.5 * LOAD * len(d.outputs) * vdd ** 2              # pJ
    k = CONSTRAINT_AT
    return {
        "dq_rise": dq["cell_rise"][i][j] * 1e3, "dq_fall": dq["cell_fall"][i][j] * 1e3,
        "eq_rise": eq["cell_rise"][i][j] * 1e3, "eq_fall": eq["cell_fall"][i][j] * 1e3,
        "setup_rise": r.setup["rise"][k][k].value * 1e3, "setup_fall": r.setup["fall"][k][k].value * 1e3,
        "hold_rise": r.hold["rise"][k][k].value * 1e3, "hold_fall": r.hold["fall"][k][k].value * 1e3,
        "mpw": r.mpw[k].value * 1e3,
        "leakage": sum(v for _, v in r.leakage) / len(r.leakage) * 1e3,
        "e_write1": (eq["rise_power"][i][j] + loads) * 1e3,
        "e_write0": (eq["fall_power"][i][j] + loads) * 1e3,
        "c_data": max(r.caps[la.data]) * 1e3, "c_enable": max(r.caps[la.enable]) * 1e3,
        "area": area(d),
    }


def _session(job) -> Row:
    d, c, rundir = job
    r = latchchar.simulate(d, c, rundir, slews=(SLEW,), loads=(LOAD,))
    return Row(c.name, d.cell, figures(d, r))


def compare(corner_list=CORNERS, jobs: int = 2, workdir: Path | None = None) -> list[Row]:
    """cfg_latch (extracted) and the kit's dlxtp_1 on latchchar's bench at each corner:
    one Row per (corner, cell), cfg_latch first."""
    cs = [c if isinstance(c, _corners.Corner) else _corners.parse(c) for c in corner_list]
    if not cs:
        raise UgfabError("corners: empty list")
    with spicebench.run_folder(workdir, "kitlatch") as work:
        ours = spicebench.dut(CELL, work / CELL)
        theirs = dut(work / "kit")
        todo = [(d, c, work / d.cell / c.name) for c in cs for d in (ours, theirs)]
        return spicebench.parallel(_session, todo, jobs)


# ----------------------------------------------------------------------------- the page

def _fmt(x: float) -> str:
    """DIGITS significant digits, fixed point."""
    if x == 0:
        return "0"
    return f"{x:.{max(0, DIGITS - 1 - math.floor(math.log10(abs(x))))}f}"


def _by(rows: list[Row]) -> tuple[list[str], dict]:
    order, got = [], {}
    for r in rows:
        if r.corner not in order:
            order.append(r.corner)
        got[(r.corner, r.cell)] = r.figures
    return order, got


def table(rows: list[Row]) -> str:
    """Markdown: one line per figure, one column per corner, each cell
    "cfg_latch / dlxtp_1"."""
    order, got = _by(rows)
    head = ["| figure | unit | " + " | ".join(order) + " |", "|---|---|" + "---|" * len(order)]
    lines = []
    for key, label, unit in FIGURES:
        cells = []
        for c in order:
            a, b = got[(c, CELL)][key], got[(c, KIT_CELL)][key]
            cells.append(f"{_fmt(a)} / {_fmt(b)}")
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(head + lines) + "\n"


def read_table(text: str) -> dict:
    """The figures of a page written by `table`: {(corner, cell): {key: value}}."""
    lines = [ln for ln in text.splitlines() if ln.startswith("| ")]
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    order = head[2:]
    labels = {label: key for key, label, _ in FIGURES}
    out = {(c, cell): {} for c in order for cell in (CELL, KIT_CELL)}
    for ln in lines[1:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if cells[0] not in labels:
            continue
        for c, v in zip(order, cells[2:]):
            a, b = (float(x) for x in v.split(" / "))
            out[(c, CELL)][labels[cells[0]]] = a
            out[(c, KIT_CELL)][labels[cells[0]]] = b
    return out


def _ratios(got, order, key_or_fn) -> list[float]:
    """cfg_latch's figure over dlxtp_1's, per corner."""
    f = key_or_fn if callable(key_or_fn) else (lambda fig: fig[key_or_fn])
    return [f(got[(c, CELL)]) / f(got[(c, KIT_CELL)]) for c in order]


def _span(xs: list[float]) -> str:
    """'a-b x' over the corners (or 'a x' if they round alike)."""
    lo, hi = f"{min(xs):.2g}", f"{max(xs):.2g}"
    return f"{lo}x" if lo == hi else f"{lo}-{hi}x"


def _per_corner(order, xs: list[float]) -> str:
    return ", ".join(f"{x:.2g}x at {c}" for c, x in zip(order, xs))


def _window(fig: dict) -> float:
    """ps: how long D must hold still around the enable's fall, the worse of its edges."""
    return max(fig["setup_rise"] + fig["hold_rise"], fig["setup_fall"] + fig["hold_fall"])


def _setup(fig: dict) -> float:
    return max(fig["setup_rise"], fig["setup_fall"])


def _energy(fig: dict) -> float:
    return (fig["e_write1"] + fig["e_write0"]) / 2


def _delay(kind: str):
    return lambda fig: max(fig[f"{kind}_rise"], fig[f"{kind}_fall"])


def text(rows: list[Row]) -> str:
    order, got = _by(rows)
    tt = order[0]
    la = latchchar
    win = {cell: [_window(got[(c, cell)]) for c in order] for cell in (CELL, KIT_CELL)}
    bench = f"""`cfg_latch` (our configuration latch: two cross-coupled inverters written
    differentially through two pass nfets) and the kit's `{KIT_CELL}` (a positive-enable
    latch: an input inverter, a clocked inverter onto the storage node with a clocked
    keeper, and two inverters to Q), both run through `ugfab.latchchar`'s own decks and
    criteria at {", ".join(order)}; docs/liberty.md, Latches, defines every figure.
    cfg_latch is its Magic extraction with parasitic C; dlxtp_1 is the kit's SPICE
    netlist (devices only: the kit ships no parasitics). cfg_latch's D and DB reach its
    write devices' sources and drains and are driven through the kit inv_1's resistance;
    dlxtp_1's D reaches gates only and, like every enable, has an ideal source. Delays
    run from the input's 50 % to Q's 50 % at {SLEW:g} ns input slew (20-80 %) with
    {LOAD * 1e3:g} fF on every output (Q and QB of cfg_latch, Q of dlxtp_1). Setup, hold and
    min_pulse_width are at the constraint tables' {la.CONSTRAINT_SLEWS[CONSTRAINT_AT]:g} ns
    point, setup and pulse width by the kit's criterion (no output delayed by more than
    {la.DEGRADE * 100:g} %). Leakage is the mean over the states of D, the enable and Q. A
    write's energy is Q's internal energy of the enable-rising write of that value plus
    1/2 C V^2 of each output's load: what the supplies and every input's source (D's
    driver included) deliver over the write, less the enable's own C V^2. D's capacitance
    is with the enable low. Area is cfg_latch's drawn outline and dlxtp_1's Liberty area.
    Each cell of the table is cfg_latch / dlxtp_1."""
    regen = f"""Regenerate with `ugfab.kitlatch.write()`; tests/test_kitlatch.py checks the
    {tt} column against a fresh run."""
    shows = f"""cfg_latch holds the bit in {_span(_ratios(got, order, "area"))} of dlxtp_1's area
    (and dlxtp_1 would need an inverter more to drive a tgmux2's SB). Its Q is the storage
    node, reached through one pass nfet, so the slower edge of D -> Q takes
    {_span(_ratios(got, order, _delay("dq")))} of dlxtp_1's time and of enable -> Q
    {_span(_ratios(got, order, _delay("eq")))}, where dlxtp_1 goes through four inverting
    stages. The price is the ratioed write: the pass nfet pulling a storage node down
    fights that node's pull-up, and both storage nodes swing with their loads, so a write
    costs {_span(_ratios(got, order, _energy))} of dlxtp_1's energy; the enable pulse must
    last {_span(_ratios(got, order, "mpw"))} of dlxtp_1's and setup is
    {_span(_ratios(got, order, _setup))} of dlxtp_1's, but D must hold still around the
    enable's fall for {min(win[CELL]):.0f}-{max(win[CELL]):.0f} ps against dlxtp_1's
    {min(win[KIT_CELL]):.0f}-{max(win[KIT_CELL]):.0f} ps (setup plus hold, the worse edge), and
    the enable loads its driver with {_span(_ratios(got, order, "c_enable"))} of dlxtp_1's
    GATE (D with {_span(_ratios(got, order, "c_data"))}). Leakage is
    {_per_corner(order, _ratios(got, order, "leakage"))} of dlxtp_1's. A configuration
    bit is written once, with D set up and held around the enable; in use it only holds
    and drives two gates, where what counts is the area and the leakage."""
    paras = [textwrap.fill(" ".join(x.split()), WRAP) for x in (bench, regen)]
    return ("# cfg_latch beside the kit's dlxtp_1\n\n" + "\n\n".join(paras) + "\n\n" + table(rows)
            + "\n" + textwrap.fill(" ".join(shows.split()), WRAP) + "\n")


def write(path: Path = PAGE, jobs: int = 2, workdir: Path | None = None) -> Path:
    """Simulate both cells at CORNERS and write the page."""
    path = Path(path)
    path.write_text(text(compare(CORNERS, jobs, workdir)))
    return path


def differences(committed: str, fresh: list[Row], rel: float) -> list[str]:
    """Figures of the committed page that differ from fresh rows (of any of its corners)
    by more than rel of the fresh value."""
    page = read_table(committed)
    out = []
    for r in fresh:
        mine = page.get((r.corner, r.cell))
        if not mine:
            out.append(f"{r.corner} {r.cell}: not on the page")
            continue
        for key, _label, _unit in FIGURES:
            a, b = mine.get(key), r.figures[key]
            if a is None or abs(a - b) > rel * abs(b):
                out.append(f"{r.corner} {r.cell} {key}: page {a}, fresh {b}")
    return out
