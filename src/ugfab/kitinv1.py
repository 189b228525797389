"""docs/kit-inv1.md: the kit's inv_1 re-simulated on our bench beside the reference
article's published table and beside the kit's own Liberty read at the same point.

The article (tests/fixtures/pvt-corners-signoff-sky130-article.ko.txt, copied from shared/references)
reads inv_1's rise and fall delay from the kit's Liberty at 0.1 ns input slew and 5 fF,
at six corners and at five temperature pairs. We re-simulate the kit's netlist of inv_1
(no parasitics: the kit ships none) with `ugfab invert`'s bench at the same points, one
ngspice session per corner. The published numbers are context, not pass marks.

The article's tables lost their cell separators when the page was saved as text
("tt_025C_1v8084593351220.0053" is tt_025C_1v80 | 84 | 59 | 335 | 122 | 0.0053), so
`published` splits the digits under stated rules and refuses a row that the rules do not
split one way only: an inverter delay has 2 or 3 digits and a clk-to-Q 3 or 4, no
number starts with 0; the temperature-pair table keeps its " / " inside a cell, which
fixes its splits; a six-corner row must agree with the pair table where that corner is a
pair's end, and otherwise be no faster than the same process and temperature at a higher
supply.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import corners, inversion, kit, liberty, spicebench, views
from .kit import UgfabError
from .tech import ROOT

CELL = "sky130_fd_sc_hd__inv_1"
PIN, OUT = "A", "Y"
ARTICLE = ROOT / "tests" / "fixtures" / "pvt-corners-signoff-sky130-article.ko.txt"
REPORT = ROOT / "docs" / "kit-inv1.md"
SLEW_NS, LOAD_FF = 0.1, 5.0              # the article's point
INV_DIGITS = (2, 3)                      # digits of an inverter delay in ps
CLKQ_DIGITS = (3, 4)                     # of a flip-flop's clk-to-Q in ps
# A regenerated report equals the committed one when every number is within this
# fraction of it or one unit of its last printed digit (text otherwise identical): the
# bench reproduces to far better.
REPORT_REL = 0.001


@dataclass(frozen=True)
class Pair:
    process: str
    vdd: float
    cold: float
    hot: float
    rise: tuple[float, float]            # ps, (cold, hot)
    fall: tuple[float, float]

    def corner(self, temp: float) -> corners.Corner:
        return corners.make(self.process, temp, self.vdd)

    @property
    def label(self) -> str:
        return f"{self.process.upper()} {self.vdd:.2f} V"


@dataclass(frozen=True)
class Published:
    rows: dict                            # corner name -> (rise, fall) ps
    pairs: list                           # of Pair


def _splits(digits: str, widths_a, widths_b) -> list[tuple[int, int]]:
    """Every way to read digits as two numbers of the given digit counts, no leading 0."""
    out = []
    for wa in widths_a:
        a, b = digits[:wa], digits[wa:]
        if len(b) in widths_b and a[:1] != "0" and b[:1] != "0":
            out.append((int(a), int(b)))
    return out


def _one(cands: list, where: str):
    if len(cands) != 1:
        raise UgfabError(f"{where}: the digits split {len(cands)} ways under the rules of kitinv1.py, not one")
    return cands[0]


def published(path: Path = ARTICLE) -> Published:
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise UgfabError(f"{path}: cannot read: {e.strerror}") from None
    lines = text.splitlines()

    m = re.search(r"TT는 (\d+)°C와 (\d+)°C, 나머지는 [−-](\d+)°C와 (\d+)°C", text)
    if not m:
        raise UgfabError(f"{path}: no sentence naming the pairs' temperatures")
    temps = {"tt": (float(m[1]), float(m[2]))}
    other = (-float(m[3]), float(m[4]))
    pairs = []
    for n, ln in enumerate(lines, 1):
        pm = re.match(r"^(SS|TT|FF), (\d\.\d\d) V(\d+) / (\d+) / (\d+) / (\d+)$", ln)
        if not pm:
            continue
        where = f"{path}:{n}"
        rh, fc = _one(_splits(pm[4], INV_DIGITS, INV_DIGITS), where)
        fh, _qc = _one(_splits(pm[5], INV_DIGITS, CLKQ_DIGITS), where)
        proc = pm[1].lower()
        cold, hot = temps.get(proc, other)
        pairs.append(Pair(proc, float(pm[2]), cold, hot, (float(pm[3]), float(rh)), (float(fc), float(fh))))
    if not pairs:
        raise UgfabError(f"{path}: no temperature-pair table")

    ends = {}
    for p in pairs:
        ends[p.corner(p.cold).name] = (p.rise[0], p.fall[0])
        ends[p.corner(p.hot).name] = (p.rise[1], p.fall[1])
    rows = {}
    loose = []
    for n, ln in enumerate(lines, 1):
        cm = re.match(r"^([a-z]{2}_n?\d+C_\dv\d\d)(\d+)", ln)
        if not cm:
            continue
        c = corners.parse(cm[1])
        cands = [(a, b) for wa in INV_DIGITS for wb in INV_DIGITS
                 for a, b in _splits(cm[2][:wa + wb], (wa,), (wb,))]
        if c.name in ends:
            cands = [x for x in cands if x == ends[c.name]]
            rows[c.name] = tuple(map(float, _one(cands, f"{path}:{n}")))
        else:
            loose.append((n, c, cands))
    for n, c, cands in loose:
        known = {corners.parse(k): v for k, v in {**ends, **rows}.items()}
        above = [v for o, v in known.items() if o.process == c.process and o.temp == c.temp and o.vdd > c.vdd]
        cands = [x for x in cands if all(x[0] >= r and x[1] >= f for r, f in above)]
        rows[c.name] = tuple(map(float, _one(cands, f"{path}:{n}")))
    if not rows:
        raise UgfabError(f"{path}: no six-corner table")
    return Published(rows, pairs)


def corner_names(pub: Published) -> list[str]:
    names = list(pub.rows)
    for p in pub.pairs:
        names += [p.corner(p.cold).name, p.corner(p.hot).name]
    return list(dict.fromkeys(names))


def measure(names: list[str], jobs: int = 2, workdir: Path | None = None) -> dict[str, tuple[float, float]]:
    """Corner -> (rise, fall) ps of the kit's inv_1 on our bench, one session per corner."""
    cs = [corners.parse(n) for n in names]
    with spicebench.run_folder(workdir, "kit-inv1") as work:
        d = spicebench.kit_dut(CELL, work)
        res = spicebench.parallel(lambda c: inversion.delays(d, c, work / c.name, SLEW_NS, LOAD_FF), cs, jobs)
    arc = f"{PIN}->{OUT}"
    return {c.name: (r[(arc, "rise")], r[(arc, "fall")]) for c, r in zip(cs, res)}


def kit_liberty(name: str) -> tuple[float, float]:
    """(rise, fall) ps read from the kit's Liberty at the article's point, bilinear."""
    lib = liberty.read_cell(kit.hd_lib(name), CELL)
    t = liberty.arc_tables(lib, CELL, OUT, PIN)
    return tuple(t[k].at(SLEW_NS, LOAD_FF / 1000) * 1000 for k in ("cell_rise", "cell_fall"))


def _f(x: float) -> str:
    return f"{x:.1f}"


def text(pub: Published, ours: dict, lib: dict) -> str:
    ports, sub = spicebench.kit_subckt(CELL)
    devices = [ln.strip() for ln in sub.splitlines() if ln.strip()[:1] in "Xx"]
    L = ["# The kit's inv_1 beside the published table", "",
         f"`{CELL}` at {SLEW_NS:g} ns input slew (20-80 %) and {LOAD_FF:g} fF, in ps. Three sources:", "",
         "- **published**: the reference article's tables (`tests/fixtures/pvt-corners-signoff-sky130-article.ko.txt`, "
         "parsed by `ugfab.kitinv1.published`), which it read from the kit's Liberty;",
         "- **kit lib**: the kit's Liberty (`libs.ref/sky130_fd_sc_hd/lib`) read by us at the same point, bilinear;",
         "- **ours**: the kit's SPICE netlist re-simulated on `ugfab invert`'s bench (ideal ramp, "
         "50 % to 50 %, the kit's combined models, one ngspice session per corner):", "",
         "```", *devices, "```", "",
         "The published numbers are context, not pass marks. Regenerate with `ugfab kit-inv1`; "
         "`make test` checks this file against a fresh run.", "",
         "## Six corners", "",
         "| corner | rise published | rise kit lib | rise ours | fall published | fall kit lib | fall ours |",
         "|---|---|---|---|---|---|---|"]
    for name, (r, f) in pub.rows.items():
        L.append(f"| {name} | {_f(r)} | {_f(lib[name][0])} | {_f(ours[name][0])} | "
                 f"{_f(f)} | {_f(lib[name][1])} | {_f(ours[name][1])} |")
    L += ["", "## Temperature pairs", "",
          "Each cell is cold / hot. `hot rise faster` and `hot fall slower` are the article's claim, "
          "read from our re-simulation.", "",
          "| process, supply | cold / hot (C) | rise published | rise kit lib | rise ours | hot rise faster | "
          "fall published | fall kit lib | fall ours | hot fall slower |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for p in pub.pairs:
        c, h = p.corner(p.cold).name, p.corner(p.hot).name
        rises = [ours[c][0], ours[h][0]]
        falls = [ours[c][1], ours[h][1]]
        L.append(f"| {p.label} | {p.cold:g} / {p.hot:g} | {_f(p.rise[0])} / {_f(p.rise[1])} | "
                 f"{_f(lib[c][0])} / {_f(lib[h][0])} | {_f(rises[0])} / {_f(rises[1])} | "
                 f"{'yes' if rises[1] < rises[0] else 'no'} | "
                 f"{_f(p.fall[0])} / {_f(p.fall[1])} | {_f(lib[c][1])} / {_f(lib[h][1])} | "
                 f"{_f(falls[0])} / {_f(falls[1])} | {'yes' if falls[1] > falls[0] else 'no'} |")
    dev = {k: [(ours[n][i] / lib[n][i] - 1) * 100 for n in ours] for i, k in enumerate(("rise", "fall"))}
    L += ["", "Ours against the kit's Liberty at these 11 corners: rise "
          f"{min(dev['rise']):+.1f} % to {max(dev['rise']):+.1f} %, fall {min(dev['fall']):+.1f} % to "
          f"{max(dev['fall']):+.1f} %. The kit's netlist carries no parasitics and the kit does not "
          "publish the bench its Liberty came from, so the two are not expected to agree; the "
          "direction of every temperature shift does.", "",
          "As the article explains, the rise is the high-Vt pfet pulling up: its gate overdrive is "
          "small at these supplies, so the falling threshold wins and heat speeds it up; the nfet's "
          "is larger and the falling mobility wins (`ugfab probe` measures both devices).", ""]
    return "\n".join(L)


def generate(jobs: int = 2, workdir: Path | None = None) -> tuple[Published, dict, dict]:
    pub = published()
    names = corner_names(pub)
    return pub, measure(names, jobs, workdir), {n: kit_liberty(n) for n in names}


def write(path: Path = REPORT, jobs: int = 2, workdir: Path | None = None) -> Path:
    """The report; simulations in workdir, or in a folder of this run's own (measure)."""
    body = text(*generate(jobs, workdir))
    path = Path(path)
    path.write_text(body)
    return path


def differences(committed: str, regenerated: str) -> list[str]:
    return views.figure_differences(committed, regenerated, REPORT_REL)
