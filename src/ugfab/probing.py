"""The devices our cells use, simulated at every process corner.

`probe` runs one ngspice session per process corner (the kit's `.lib` section is read when
the deck loads, so a corner cannot change inside a session). Each session holds every
device at every size, each with its own drain and gate sources, and loops over |VGS| by
`alter` and, at tt only, over the temperatures by `option temp`.

The record (`write_csv`, committed as views/probe.csv) has one row per point:
`device,w,l,corner,temp,vgs,vds,id_uA,shift_pct_vs_tt`. The device is the kit's name;
w and l are in um; vgs, vds and id_uA are MAGNITUDES (a pfet's gate and drain are driven
below its grounded source and bulk, and its current flows out of the drain);
shift_pct_vs_tt is signed: (id - id at tt, 27 C) / (id at tt, 27 C) * 100 for the same
device, size and bias, so the tt 27 C rows are 0 and the other tt rows are the
temperature's shift.

`strongest_pfet_corner` reads the corner where a pfet is strongest against an nfet from
the rows alone, never from the corner's name: the kit's header comment has sf and fs the
wrong way round (README, "Process corners, measured").
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import corners, kit, spicebench, tech
from .kit import UgfabError
from .tech import VIEWS

# ----------------------------------------------------------------------------- the numbers
# the only copy: devices, sizes, biases, temperatures, corners and gates
KIT_PREFIX = "sky130_fd_pr__"
# device -> (polarity, shortest L in um): the lvt pfet's minimum is 0.35
DEVICES = {"nfet_01v8": ("n", 0.15),
           "pfet_01v8": ("p", 0.15),
           "pfet_01v8_hvt": ("p", 0.15),
           "nfet_01v8_lvt": ("n", 0.15),
           "pfet_01v8_lvt": ("p", 0.35)}
SHORT_W = 2.0                      # um, at the device's shortest L
LONG_WL = (5.0, 1.0)               # um
VDS = 1.8                          # |VDS|, V
VGS = (0.9, 1.2, 1.8)              # |VGS|, V
CORNERS = corners.PROCESSES
SKEWED = ("sf", "fs")              # one kind fast, the other slow, whichever way round
TT = "tt"                          # the corner every shift is taken against
NOMINAL_TEMP = 27.0                # C: every corner
TT_EXTRA_TEMPS = (-40.0, 125.0)    # C: tt only
REF_VGS = 0.9                      # the bias strongest_pfet_corner compares at (the lab's)
DEFAULT_PAIRS = (("pfet_01v8_hvt", "nfet_01v8"),   # the configuration latch
                 ("pfet_01v8", "nfet_01v8"))
RECORD = VIEWS / "probe.csv"       # the committed record
RECORD_REL = 0.001                 # committed record against a fresh run
LAB_REL = 0.005                    # our run against the reference lab's table
ID_DIGITS = 7                      # significant digits of id_uA in the record
SHIFT_DECIMALS = 3                 # of shift_pct_vs_tt

# ngspice's settings (the run folder's .spiceinit). "kit": the kit's spinit, which every
# bench of our cells uses (spicebench.SPICEINIT), so the record is made with it. "lab":
# ngspice as it comes, as the reference lab ran it: BSIM4's model check on, which clamps
# the ff pfet_01v8's A2 (1.1475) to 1, where the kit's ng_nomodcheck skips it; and
# ngspice's own choice among model bins, where ngbehavior=hsa follows HSPICE's and picks
# another bin at an exact bin corner such as 5/1. The lab's table is reproduced with "lab".
SETTINGS = {"kit": spicebench.SPICEINIT, "lab": "set num_threads=1\n"}

TAG = "PROBE"
COLUMNS = ("device", "w", "l", "corner", "temp", "vgs", "vds", "id_uA", "shift_pct_vs_tt")


@dataclass(frozen=True)
class Row:
    device: str            # the kit's name, sky130_fd_pr__...
    w: float               # um
    l: float               # um
    corner: str
    temp: float            # C
    vgs: float             # |VGS|, V
    vds: float             # |VDS|, V
    id_uA: float           # |ID|, uA
    shift_pct_vs_tt: float

    @property
    def key(self) -> tuple:
        return (self.device, self.w, self.l, self.corner, self.temp, self.vgs, self.vds)


def full_name(device: str) -> str:
    """The kit's name of a device given short (pfet_01v8_hvt) or full; unknown is an error."""
    short = device[len(KIT_PREFIX):] if device.startswith(KIT_PREFIX) else device
    if short not in DEVICES:
        raise UgfabError(f"unknown device {device!r} (known: {', '.join(DEVICES)})")
    return KIT_PREFIX + short


def _short(device: str) -> str:
    return full_name(device)[len(KIT_PREFIX):]


def sizes(device: str) -> list[tuple[float, float]]:
    return [(SHORT_W, DEVICES[_short(device)][1]), LONG_WL]


def temps(corner: str) -> list[float]:
    return [NOMINAL_TEMP, *TT_EXTRA_TEMPS] if corner == TT else [NOMINAL_TEMP]


def _instances() -> list[tuple[str, float, float]]:
    return [(d, w, l) for d in DEVICES for w, l in sizes(d)]


def deck(corner: str) -> str:
    """One session: every device and size, |VGS| looped by alter, tt's temperatures too."""
    insts = _instances()
    lines = [f"* ugfab probe, corner {corner}",
             f".lib {kit.spice_lib()} {corner}",
             f".temp {NOMINAL_TEMP:g}"]
    for k, (d, w, l) in enumerate(insts):
        sign = -1 if DEVICES[d][0] == "p" else 1
        # source and bulk at 0: a pfet's drain and gate go below them
        lines += [f"X{k} d{k} g{k} 0 0 {KIT_PREFIX}{d} W={w:g} L={l:g}",
                  f"Vd{k} d{k} 0 {sign * VDS:g}",
                  f"Vg{k} g{k} 0 {sign * VGS[0]:g}"]
    ctl = [".control",
           f"foreach t {' '.join(f'{t:g}' for t in temps(corner))}",
           "option temp=$t",
           f"foreach v {' '.join(f'{v:g}' for v in VGS)}",
           "let vneg = -$v"]
    for k, (d, _w, _l) in enumerate(insts):
        ctl.append(f"alter vg{k} = {'vneg' if DEVICES[d][0] == 'p' else '$v'}")
    ctl.append("op")
    fields_ = []
    for k, (d, _w, _l) in enumerate(insts):
        # current into the drain source's + node is ID for a pfet, -ID for an nfet;
        # `$&` prints only 6 digits, so the remainder is echoed too and added back
        sign = "" if DEVICES[d][0] == "p" else "-"
        ctl += [f"let i{k} = {sign}i(vd{k})",
                f"set s{k} = \"$&i{k}\"",
                f"let r{k} = i{k} - $s{k}"]
        fields_.append(f"$s{k} $&r{k}")
    ctl += [f"echo {TAG} $t $v " + " ".join(fields_), "end", "end", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def _session(corner: str, rundir: Path, settings: str) -> list[Row]:
    insts = _instances()
    out = spicebench.run(deck(corner), rundir / corner, f"probe_{corner}", SETTINGS[settings])
    recs = spicebench.records(out, TAG, 2 + 2 * len(insts), f"probe {corner}")
    want = len(temps(corner)) * len(VGS)
    if len(recs) != want:
        raise UgfabError(f"probe {corner}: {len(recs)} result lines, expected {want}")
    rows = []
    for rec in recs:
        t, v, vals = rec[0], rec[1], rec[2:]
        for k, (d, w, l) in enumerate(insts):
            amps = vals[2 * k] + vals[2 * k + 1]
            rows.append(Row(KIT_PREFIX + d, w, l, corner, t, v, VDS, amps * 1e6, 0.0))
    return rows


def with_shifts(rows: list[Row]) -> list[Row]:
    """Rows with shift_pct_vs_tt filled in from the tt, nominal-temperature rows."""
    ref = {(r.device, r.w, r.l, r.vgs, r.vds): r.id_uA for r in rows
           if r.corner == TT and r.temp == NOMINAL_TEMP}
    out = []
    for r in rows:
        k = (r.device, r.w, r.l, r.vgs, r.vds)
        if k not in ref:
            raise UgfabError(f"no {TT} {NOMINAL_TEMP:g} C row for {r.device} {r.w:g}/{r.l:g} "
                             f"at |VGS| {r.vgs:g} V")
        out.append(Row(*r.key, r.id_uA, (r.id_uA - ref[k]) / ref[k] * 100))
    return out


def _order(rows: list[Row]) -> list[Row]:
    dev = {KIT_PREFIX + d: i for i, d in enumerate(DEVICES)}
    cor = {c: i for i, c in enumerate(CORNERS)}
    return sorted(rows, key=lambda r: (dev.get(r.device, len(dev)), r.device, r.w, r.l,
                                       cor.get(r.corner, len(cor)), r.corner, r.temp, r.vgs))


def probe(jobs: int = 2, workdir: Path | None = None, settings: str = "kit") -> list[Row]:
    """Every device, size, corner, |VGS| and temperature of the tables above; at most
    `jobs` ngspice sessions at once, with ngspice's SETTINGS[settings], in workdir or a
    folder of the run's own (spicebench.run_folder)."""
    kit.pdk_root()
    if settings not in SETTINGS:
        raise UgfabError(f"ngspice settings {settings!r}: unknown, known: {', '.join(SETTINGS)}")
    with spicebench.run_folder(workdir, "probe") as root:
        rows = spicebench.parallel(lambda c: _session(c, root, settings), list(CORNERS), jobs)
    return _order(with_shifts([r for rs in rows for r in rs]))


# ----------------------------------------------------------------------------- the record
def write_csv(rows: list[Row], path: Path) -> Path:
    """Write the record; an error leaves no file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    return tech.write_csv(path, COLUMNS, [
        [r.device, f"{r.w:g}", f"{r.l:g}", r.corner, f"{r.temp:g}", f"{r.vgs:g}", f"{r.vds:g}",
         f"{r.id_uA:.{ID_DIGITS}g}", f"{r.shift_pct_vs_tt:+.{SHIFT_DECIMALS}f}"] for r in rows])


def read_csv(path: Path) -> list[Row]:
    rows = []
    for n, w in tech.read_csv(path, COLUMNS):
        try:
            nums = [float(x) for x in (w[1], w[2], w[4], w[5], w[6], w[7], w[8])]
        except ValueError:
            raise UgfabError(f"{path}:{n}: a number field is not a number") from None
        wd, l, t, vgs, vds, i, s = nums
        rows.append(Row(w[0], wd, l, w[3], t, vgs, vds, i, s))
    return rows


def deviation(value: float, ref: float) -> float:
    """|value - ref| / |ref|, the measure of every gate here."""
    return abs(value - ref) / abs(ref)


def compare(committed: list[Row], fresh: list[Row], rel: float = RECORD_REL) -> list[str]:
    """Points whose current differs by more than rel of the fresh run, or that only one
    of the two has; empty when the record stands."""
    a = {r.key: r for r in committed}
    b = {r.key: r for r in fresh}
    bad = [f"only in the record: {_where(a[k])}" for k in a if k not in b]
    bad += [f"only in the fresh run: {_where(b[k])}" for k in b if k not in a]
    for k in a.keys() & b.keys():
        d = deviation(a[k].id_uA, b[k].id_uA)
        if d > rel:
            bad.append(f"{_where(a[k])}: record {a[k].id_uA:.{ID_DIGITS}g} uA, fresh "
                       f"{b[k].id_uA:.{ID_DIGITS}g} uA ({d * 100:.3f} % > {rel * 100:g} %)")
    return sorted(bad)


def _where(r: Row) -> str:
    return (f"{r.device} {r.w:g}/{r.l:g} {r.corner} {r.temp:g} C |VGS| {r.vgs:g} V "
            f"|VDS| {r.vds:g} V")


# ----------------------------------------------------------------------------- the choice
def pair(text: str) -> tuple[str, str]:
    """`PFET/NFET` (short or kit names) -> the kit's names; wrong kinds are an error."""
    parts = text.split("/")
    if len(parts) != 2:
        raise UgfabError(f"pair {text!r}: expected PFET/NFET, e.g. pfet_01v8_hvt/nfet_01v8")
    p, n = full_name(parts[0].strip()), full_name(parts[1].strip())
    if DEVICES[_short(p)][0] != "p" or DEVICES[_short(n)][0] != "n":
        raise UgfabError(f"pair {text!r}: expected a pfet, then an nfet")
    return p, n


def cell_pair(cell: str) -> tuple[str, str]:
    """The (pfet, nfet) a cell of ours is built from, read from its schematic's CDL; a cell
    with more than one kind of either has no one pair, and says so."""
    from . import netlist
    netlist.module(cell)
    kinds = {"p": set(), "n": set()}
    for line in netlist.cdl([cell]).splitlines():
        for w in line.split():
            if w.startswith(KIT_PREFIX):
                kinds[DEVICES[_short(w)][0]].add(w)
    if len(kinds["p"]) != 1 or len(kinds["n"]) != 1:
        raise UgfabError(f"cell {cell}: pfets {sorted(kinds['p']) or 'none'}, nfets "
                         f"{sorted(kinds['n']) or 'none'}: not one pair")
    return kinds["p"].pop(), kinds["n"].pop()


def ref_current(rows: list[Row], device: str, corner: str) -> float:
    """The device's current at the reference bias: W = SHORT_W at its shortest L,
    |VGS| = REF_VGS, |VDS| = VDS, NOMINAL_TEMP."""
    dev = full_name(device)
    key = (dev, SHORT_W, DEVICES[_short(dev)][1], corner, NOMINAL_TEMP, REF_VGS, VDS)
    hit = [r for r in rows if r.key == key]
    if len(hit) != 1:
        raise UgfabError(f"record: {len(hit)} rows for {dev} {SHORT_W:g}/{key[2]:g} {corner} "
                         f"{NOMINAL_TEMP:g} C |VGS| {REF_VGS:g} V, expected 1")
    return hit[0].id_uA


def strongest_pfet_corner(rows: list[Row], pfet: str, nfet: str) -> tuple[str, float]:
    """The corner with the largest Ip/In relative to tt's at the reference bias, and
    that ratio; the corners are those the rows hold, their names play no part."""
    pfet, nfet = pair(f"{pfet}/{nfet}")
    base = ref_current(rows, pfet, TT) / ref_current(rows, nfet, TT)
    found = {r.corner for r in rows if r.temp == NOMINAL_TEMP}
    ratios = {c: ref_current(rows, pfet, c) / ref_current(rows, nfet, c) / base
              for c in sorted(found)}
    best = max(ratios, key=ratios.get)
    return best, ratios[best]


# ----------------------------------------------------------------------------- printing
def _cell(r: Row, tt: Row | None) -> str:
    if tt is None or r is tt:
        return f"{r.id_uA:.4g}"
    return f"{r.id_uA:.4g} ({r.shift_pct_vs_tt:+.1f} %)"


def table(rows: list[Row]) -> str:
    """Current in uA per corner with its signed shift against tt, then tt's temperatures."""
    at = {r.key: r for r in rows}
    found = [c for c in CORNERS if any(r.corner == c for r in rows)]
    found += sorted({r.corner for r in rows} - set(found))
    points = list(dict.fromkeys((r.device, r.w, r.l, r.vgs, r.vds) for r in _order(rows)))
    extra = sorted({r.temp for r in rows if r.corner == TT} - {NOMINAL_TEMP})
    head = ["device", "W/L um", "|VGS| V"]
    corner_rows, temp_rows = [], []
    for d, w, l, v, vds in points:
        def row(c, t):
            return at.get((d, w, l, c, t, v, vds))
        tt = row(TT, NOMINAL_TEMP)
        lead = [d, f"{w:g}/{l:g}", f"{v:g}"]
        corner_rows.append(lead + [_cell(row(c, NOMINAL_TEMP), tt) if row(c, NOMINAL_TEMP) else "-"
                                   for c in found])
        temp_rows.append(lead + [_cell(row(TT, t), tt) if row(TT, t) else "-"
                                 for t in [NOMINAL_TEMP, *extra]])
    vds = sorted({r.vds for r in rows})
    out = [f"|ID| in uA at |VDS| {'/'.join(f'{x:g}' for x in vds)} V, {NOMINAL_TEMP:g} C; "
           f"(%) against {TT}",
           _grid(head + found, corner_rows)]
    if extra:
        out += ["", f"{TT}, |ID| in uA by temperature; (%) against {NOMINAL_TEMP:g} C",
                _grid(head + [f"{t:g} C" for t in [NOMINAL_TEMP, *extra]], temp_rows)]
    return "\n".join(out)


def _grid(head: list[str], body: list[list[str]]) -> str:
    wid = [max(len(x[i]) for x in [head, *body]) for i in range(len(head))]
    return "\n".join("  ".join(x[i].ljust(wid[i]) for i in range(len(x))).rstrip()
                     for x in [head, *body])


def choice(rows: list[Row], pfet: str, nfet: str) -> str:
    """One line: the corner strongest_pfet_corner picks, its ratio and both shifts."""
    p, n = pair(f"{pfet}/{nfet}")
    corner, ratio = strongest_pfet_corner(rows, p, n)
    sp = (ref_current(rows, p, corner) / ref_current(rows, p, TT) - 1) * 100
    sn = (ref_current(rows, n, corner) / ref_current(rows, n, TT) - 1) * 100
    return (f"{_short(p)}/{_short(n)}: pfet strongest against nfet in {corner}, Ip/In "
            f"{ratio:.3f} x {TT}'s (pfet {sp:+.1f} %, nfet {sn:+.1f} %; W {SHORT_W:g} um at "
            f"shortest L, |VGS| {REF_VGS:g} V, |VDS| {VDS:g} V, {NOMINAL_TEMP:g} C)")
