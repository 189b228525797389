"""Schematics of the cells in hdl21: the reference side of LVS, never read from layout.

The kit's devices are declared as ExternalModules with plain-micron w and l, because
sky130-hdl21's own device params write area expressions netgen cannot read and its
generic path maps a multiplier onto `mult`, which the models ignore (hdl21-notes.md).
The device flavours match what the template draws: nfet_01v8, and pfet_01v8_hvt
because the pfet band lies under the kit row's hvtp.
"""
from __future__ import annotations

import inspect
import io
import re
from pathlib import Path

import hdl21 as h

from .kit import UgfabError


@h.paramclass
class MosParams:
    w = h.Param(dtype=float, desc="width in um", default=0.42)
    l = h.Param(dtype=float, desc="length in um", default=0.15)  # noqa: E741


NFET = h.ExternalModule(
    name="sky130_fd_pr__nfet_01v8", desc="kit nfet 1.8 V",
    port_list=[h.Inout(name="d"), h.Inout(name="g"), h.Inout(name="s"), h.Inout(name="b")],
    paramtype=MosParams)
PFET = h.ExternalModule(
    name="sky130_fd_pr__pfet_01v8_hvt", desc="kit high-Vt pfet 1.8 V",
    port_list=[h.Inout(name="d"), h.Inout(name="g"), h.Inout(name="s"), h.Inout(name="b")],
    paramtype=MosParams)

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
class tap:
    """Well and substrate tie: VPWR to the nwell, VGND to the p-substrate. No devices."""
    VGND, VPWR = h.Inout(), h.Inout()


CELLS = {"tgmux2": tgmux2, "tap": tap}


def module(name: str):
    try:
        return CELLS[name]
    except KeyError:
        raise UgfabError(f"cell {name}: no hdl21 schematic in ugfab.netlist (known: {', '.join(CELLS)})") from None


def spice(names: list[str] | None = None) -> str:
    """SPICE of the named cells (all by default), netlisted in one call."""
    mods = [module(n) for n in (names or CELLS)]
    buf = io.StringIO()
    h.netlist(mods, buf, fmt="spice")
    return _plain(buf.getvalue())


def _plain(text: str) -> str:
    """One card per line, numbers unquoted: hdl21 writes w='0.65' across '+' lines."""
    cards: list[str] = []
    for ln in text.splitlines():
        ln = ln.rstrip()
        if ln.startswith("+"):
            cards[-1] += " " + ln[1:].strip()
        elif ln and not ln.startswith("*"):
            cards.append(ln)
    return "\n".join(re.sub(r"='([-+0-9.eE]+)'", r"=\1", c) for c in cards) + "\n"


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
