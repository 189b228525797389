"""Schematics of the cells in hdl21: the reference side of LVS, never read from layout.

The devices are the kit's own, as sky130-hdl21 declares them (`sky130_hdl21.primitives`);
what it writes for them is brought into the form netgen and ngspice read correctly by one
function, `_kit_cards`, through which every netlist of this module passes. The device
flavours match what the template draws: nfet_01v8, and pfet_01v8_hvt because the pfet
band lies under the kit row's hvtp.
"""
from __future__ import annotations

import dataclasses
import inspect
import io
import re
from pathlib import Path

import hdl21 as h
import sky130_hdl21.primitives as kitprims

from .kit import UgfabError

NFET = kitprims.NMOS_1p8V_STD        # sky130_fd_pr__nfet_01v8
PFET = kitprims.PMOS_1p8V_HIGH       # sky130_fd_pr__pfet_01v8_hvt
MosParams = kitprims.MosParams       # w, l in um, and the geometry `_kit_cards` drops

DOCS: dict[str, str] = {}


def cell(cls):
    """h.module, keeping the class docstring (the cell's description) for the datasheet."""
    DOCS[cls.__name__] = inspect.cleandoc(cls.__doc__ or "")
    return h.module(cls)


# device widths follow the template's diffusion bands (cells/template.toml [bands])
WN, WP, L = 0.65, 1.00, 0.15


@cell
class tgmux2:
    """Transmission-gate 2:1 mux, Z = S ? D1 : D0.

    Devices: four, two transmission gates sharing Z, and no select inverter: S and SB
    are both inputs, driven by a configuration latch's Q and QB (the eFPGA case), which
    keeps the cell at four sites. SB must be the inverse of S; with S = SB the output
    is contended or floats, and the Verilog model gives X.
      TG0 (passes D0 when S = 0): nfet_01v8 gate SB, pfet_01v8_hvt gate S
      TG1 (passes D1 when S = 1): nfet_01v8 gate S,  pfet_01v8_hvt gate SB
    nfet W = 0.65 um, pfet W = 1.00 um, L = 0.15 um.
    """
    D0, D1, S, SB = h.Input(), h.Input(), h.Input(), h.Input()
    Z = h.Output()
    VGND, VNB, VPB, VPWR = h.Inout(), h.Inout(), h.Inout(), h.Inout()

    n0 = NFET(MosParams(w=WN, l=L))(d=D0, g=SB, s=Z, b=VNB)
    n1 = NFET(MosParams(w=WN, l=L))(d=D1, g=S, s=Z, b=VNB)
    p0 = PFET(MosParams(w=WP, l=L))(d=D0, g=S, s=Z, b=VPB)
    p1 = PFET(MosParams(w=WP, l=L))(d=D1, g=SB, s=Z, b=VPB)


@cell
class cfg_latch:
    """Configuration latch, Q = D and QB = DB while WE = 1, held while WE = 0.

    Devices: six, a differential, ratioed write. Two storage inverters cross-coupled
    (nq/pq drive Q from QB, nqb/pqb drive QB from Q) and two write pass nfets gated by
    WE, one on each storage node:
      npd  (write pass for Q):  nfet_01v8 D to Q,   gate WE
      npdb (write pass for QB): nfet_01v8 DB to QB, gate WE
      nq, pq:   nfet_01v8 Q to VGND, pfet_01v8_hvt Q to VPWR, gates QB
      nqb, pqb: nfet_01v8 QB to VGND, pfet_01v8_hvt QB to VPWR, gates Q
    nfet W = 0.65 um, pfet W = 1.00 um, L = 0.15 um, the template's diffusion bands.

    WE = 1 is transparent (write), WE = 0 holds. DB must be the inverse of D, supplied by
    the column's data driver (one per column, as an SRAM's bit-line pair). With D and DB
    complementary a write always pulls one storage node low, through its pass nfet,
    against that node's hvt pfet, which gives only a small fraction of the nfet's current
    per um: the write is ratioed nfet against pfet for either value, and the other node
    follows through its inverter. A single-ended write would have to pull a node high
    through an nfet against an equal nfet holding it low; at tt that node stalls near
    0.3 V and the latch does not flip.
    The pfets are hvt for low leakage, since the cell holds its bit for as long as the
    fabric stays configured, and because the pfet band lies under the kit row's hvtp.
    Q and QB drive a tgmux2's S and SB directly.
    """
    D, DB, WE = h.Input(), h.Input(), h.Input()
    Q, QB = h.Output(), h.Output()
    VGND, VNB, VPB, VPWR = h.Inout(), h.Inout(), h.Inout(), h.Inout()

    npd = NFET(MosParams(w=WN, l=L))(d=D, g=WE, s=Q, b=VNB)
    npdb = NFET(MosParams(w=WN, l=L))(d=DB, g=WE, s=QB, b=VNB)
    nq = NFET(MosParams(w=WN, l=L))(d=Q, g=QB, s=VGND, b=VNB)
    nqb = NFET(MosParams(w=WN, l=L))(d=QB, g=Q, s=VGND, b=VNB)
    pq = PFET(MosParams(w=WP, l=L))(d=Q, g=QB, s=VPWR, b=VPB)
    pqb = PFET(MosParams(w=WP, l=L))(d=QB, g=Q, s=VPWR, b=VPB)


@cell
class tap:
    """Well and substrate tie: VPWR to the nwell, VGND to the p-substrate. No devices."""
    VGND, VPWR = h.Inout(), h.Inout()


CELLS = {"tgmux2": tgmux2, "cfg_latch": cfg_latch, "tap": tap}


def module(name: str):
    try:
        return CELLS[name]
    except KeyError:
        raise UgfabError(f"cell {name}: no hdl21 schematic in ugfab.netlist (known: {', '.join(CELLS)})") from None


def spice(names: list[str] | None = None) -> str:
    """SPICE of the named cells (all by default), netlisted in one call."""
    return _kit_cards(_hdl21_spice(names))


def _hdl21_spice(names: list[str] | None = None) -> str:
    """hdl21's own SPICE of the named cells, as sky130-hdl21 writes the devices."""
    mods = [module(n) for n in (names or CELLS)]
    buf = io.StringIO()
    h.netlist(mods, buf, fmt="spice")
    return buf.getvalue()


def spice_with_width(cell: str, device: str, w: float) -> str:
    """SPICE of `cell` with device `device` at width `w` um, every other device as drawn:
    a sizing fault, e.g. cfg_latch's feedback pfet pq made stronger than its write nfet.

    The device's parameters are swapped on the cell's own module for the one netlisting
    and put back, so the card is written by hdl21 and `_kit_cards` like any other."""
    inst = module(cell).instances.get(device)
    if inst is None or getattr(inst.of, "module", None) not in (NFET, PFET):
        raise UgfabError(f"cell {cell}: no device {device}")
    drawn = inst.of
    inst.of = drawn.module(dataclasses.replace(drawn.params, w=w))
    try:
        return spice([cell])
    finally:
        inst.of = drawn


# What sky130-hdl21 writes on every device card besides w and l, at its own defaults
_HDL21_DEFAULTS = {k.lower(): p.default.text if isinstance(p.default, h.Literal) else str(p.default)
                   for k, p in MosParams.__params__.items() if k not in ("w", "l")}
_SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def _kit_cards(text: str) -> str:
    """hdl21's SPICE made into what netgen and ngspice read as meant: the one fix-up.

    sky130-hdl21 (7.0.0) writes a kit transistor as
        xn0
        + D0 SB Z VNB
        + sky130_fd_pr__nfet_01v8
        + w='0.65' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29'
          As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)'
          ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w'
          sa='0' sb='0' sd='0' mult='1' m='1'
    (the parameters all on one '+' line), and this returns
        xn0 D0 SB Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
    the form of the kit's own cell netlists:
    - One card per line, no '*' comments, numbers bare: the form the kit's netlists
      have and that every reader of cards in this project (and its tests) takes.
    - ad, As, pd, ps, nrd, nrs dropped. netgen splits their quoted expressions at the
      spaces and reports each piece ('Token "*" is not a parameter!', "w/nf", "0.29'",
      ...), 30 times a device. They also override the models' own defaults
      (ad = as = pd = ps = 0, nrd = nrs = 0.14/w) and the cell simulates about 8 %
      slower than with plain w and l. sa, sb, sd = 0 are the models' defaults, dropped.
    - `mult` dropped: the kit models take it as a mismatch divisor, not as a device
      count, and netgen ignores it, so a value other than 1 would be lost without a
      word; it is refused. `m` is the multiplier: it and nf are kept when not 1.
    - Any other value of those parameters than sky130-hdl21's default is refused
      rather than dropped: no cell here sets one.
    - w and l in plain microns. The kit sets `.option scale=1.0u`, so a size written
      with hdl21's micro prefix (w='0.65u', meant in metres) is read as 0.65e-12 m, a
      million times too small; sky130-hdl21's own default '650m' is 0.65 um. A size
      under 1e-3 um, far below any kit device, was meant in metres.
    The terminals stay in the order written, d g s b, the kit subckts' own order.
    """
    cards: list[str] = []
    for ln in text.splitlines():
        ln = ln.strip()
        if ln.startswith("+"):
            cards[-1] += " " + ln[1:].strip()
        elif ln and not ln.startswith("*"):
            cards.append(ln)
    return "\n".join(_kit_card(c) for c in cards) + "\n"


def _kit_card(card: str) -> str:
    dev = re.fullmatch(r"(x.*?\ssky130_fd_pr__[np]fet_\w+)((?:\s+\w+=(?:'[^']*'|\S+))*)\s*", card, re.I)
    if not dev:
        return re.sub(r"='([-+0-9.eE]+)'", r"=\1", card)
    keep = [dev[1]]
    for name, quoted, bare in re.findall(r"(\w+)=(?:'([^']*)'|(\S+))", dev[2]):
        key, value = name.lower(), quoted or bare
        if key in ("w", "l"):
            keep.append(f"{key}={_microns(value, card)}")
        elif key in ("nf", "m") and value != "1":
            keep.append(f"{key}={value}")
        elif value != _HDL21_DEFAULTS.get(key):
            raise UgfabError(f"device {card.split()[0]}: {name}={value!r} has no place on a kit device card")
    return " ".join(keep)


def _microns(value: str, card: str) -> str:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", value.strip(), re.I)
    if not m:
        raise UgfabError(f"device {card.split()[0]}: size {value!r} is not a number")
    um = float(m[1]) * _SI[(m[2] or "").lower()]
    return repr(round(um * 1e6 if um < 1e-3 else um, 6))


def cdl(names: list[str] | None = None) -> str:
    """CDL written from the SPICE netlist: X-cards with full kit names, w/l in plain microns.

    hdl21 has no CDL writer; CDL here is the SPICE subckts with `*.PININFO` lines
    (pin directions), which Calibre-style readers and netgen both accept.
    """
    out, dirs = [], {}
    for n in names or CELLS:
        mod = module(n)
        dirs[n] = {name: sig.direction.name for name, sig in mod.ports.items()}
    for line in spice(names).splitlines():
        out.append(line)
        m = re.match(r"^\.subckt\s+(\S+)\s+(.*)$", line, re.I)
        if m and m[1] in dirs:
            tag = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B", "NONE": "B"}
            pins = " ".join(f"{p}:{tag.get(d, 'B')}" for p, d in dirs[m[1]].items())
            out.append(f"*.PININFO {pins}")
    return "* CDL of ugfab cells, written from the hdl21 netlists\n" + "\n".join(out) + "\n"


def write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
