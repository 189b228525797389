"""Kit copy check: is one of our cells a copy of a sky130_fd_sc_hd cell?

Each of our cells is XORed, layer by layer (layers.XOR_LAYERS), in all 8 orientations,
against every cell of the kit's GDS. The two are aligned on the centre of the bounding box
of diff+tap+poly, so a moved, rotated or mirrored copy lines up, and an edit that grows
shapes evenly does not throw the alignment off. A cell without any of those layers (a
fill) is aligned on its cell boundary, else on li1.

Per layer, similarity = 1 - XOR area / union area; a layer empty in both counts as equal.
A match is a copy when every compared layer reaches THRESHOLD.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import cache
from pathlib import Path

import klayout.db as kdb

from . import kit as _kit
from . import layers as L

# Probe (signoff-recipes §7): an edited copy (inv_1 with diff grown 0.1 um) scores
# 0.94-0.98, a different kit cell at most 0.69. 0.90 sits between with margin both ways.
THRESHOLD = 0.90

_ALIGN = ("diff", "tap", "poly")
_FALLBACK = (L.KIT_BOUNDARY, L.PR_BOUNDARY, L.LI1)
_ORIENT = {t.to_s().split()[0]: t for t in (kdb.Trans(r % 4, r >= 4, 0, 0) for r in range(8))}


@dataclass(frozen=True)
class Shape:
    """One cell, flattened and merged per compared layer, centred on its alignment box."""
    name: str
    layers: dict[str, kdb.Region]
    areas: dict[str, int]
    dbu: float


@dataclass(frozen=True)
class Match:
    ours: str
    kit_cell: str
    orientation: str                 # applied to our cell (KLayout notation: r0 ... m135)
    similarity: dict[str, float]     # per layer of XOR_LAYERS

    @property
    def score(self) -> float:
        return min(self.similarity.values())

    @property
    def copy(self) -> bool:
        return self.score >= THRESHOLD

    def __str__(self) -> str:
        per = " ".join(f"{k}={v:.3f}" for k, v in self.similarity.items())
        return (f"{self.ours} vs {self.kit_cell} ({self.orientation}): score {self.score:.3f} "
                f"{'COPY' if self.copy else 'different'} [{per}]")


def _shape(layout: kdb.Layout, cell: kdb.Cell, dbu: float) -> Shape:
    # bring every layout to one grid, so our (gdstk) and the kit's areas compare
    mag = kdb.ICplxTrans(layout.dbu / dbu)

    def region(ld: tuple[int, int]) -> kdb.Region:
        li = layout.find_layer(*ld)
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        return r.transformed(mag).merged()

    regs = {name: region(ld) for name, ld in L.XOR_LAYERS.items()}
    box = kdb.Box()
    for name in _ALIGN:
        box += regs[name].bbox()
    for ld in _FALLBACK:
        if not box.empty():
            break
        box = region(ld).bbox()
    if box.empty():
        for r in regs.values():
            box += r.bbox()
    c = box.center()
    move = kdb.Trans(-c.x, -c.y)
    regs = {k: r.transformed(move) for k, r in regs.items()}
    return Shape(cell.name, regs, {k: r.area() for k, r in regs.items()}, dbu)


def _read(gds: Path) -> kdb.Layout:
    if not Path(gds).is_file():
        raise _kit.UgfabError(f"{gds}: no such GDS")
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly


@cache
def kit_shapes(kit_gds: Path) -> tuple[float, tuple[Shape, ...]]:
    """Every cell of the kit GDS, flattened once per session (the scan then only XORs)."""
    ly = _read(kit_gds)
    return ly.dbu, tuple(_shape(ly, c, ly.dbu) for c in ly.each_cell())


def _layer_similarity(a: Shape, b: Shape, k: str) -> float:
    A, B = a.areas[k], b.areas[k]
    if A == 0 and B == 0:
        return 1.0
    both = (a.layers[k] & b.layers[k]).area() if A and B else 0
    return both / (A + B - both)   # 1 - XOR/union, since XOR = union - both


def _bound(a: Shape, b: Shape, k: str) -> float:
    """Upper bound of a layer's similarity in any orientation: both <= min, union >= max."""
    A, B = a.areas[k], b.areas[k]
    return 1.0 if A == B else min(A, B) / max(A, B)


def _orientations(s: Shape) -> list[tuple[str, Shape]]:
    # the alignment box is centred on the origin, so rotating about it keeps it centred
    return [(n, Shape(s.name, {k: r.transformed(t) for k, r in s.layers.items()}, s.areas, s.dbu))
            for n, t in _ORIENT.items()]


def _best(ours: list[tuple[str, Shape]], other: Shape) -> Match:
    """The orientation with the highest score, scored exactly; the rest are dropped as soon
    as one layer shows they cannot beat it (most of the scan's time is saved this way)."""
    order = sorted(other.layers, key=lambda k: _bound(ours[0][1], other, k))
    best: Match | None = None
    for orient, o in ours:
        sim = {}
        for k in order:
            sim[k] = _layer_similarity(o, other, k)
            if best is not None and sim[k] <= best.score:
                break
        else:
            best = Match(o.name, other.name, orient, {k: sim[k] for k in other.layers})
    return best


def _load(gds: Path, cell: str, dbu: float | None = None) -> Shape:
    ly = _read(gds)
    c = ly.cell(cell)
    if c is None:
        raise _kit.UgfabError(f"{gds}: no cell '{cell}'")
    return _shape(ly, c, dbu or ly.dbu)


def scan(our_gds: Path, cell: str, kit_gds: Path | None = None) -> list[Match]:
    """Best orientation against each kit cell, best score first."""
    dbu, kits = kit_shapes(Path(kit_gds or _kit.hd_gds()))
    ours = _orientations(_load(our_gds, cell, dbu))
    return sorted((_best(ours, k) for k in kits), key=lambda m: -m.score)


def compare(a_gds: Path, a_cell: str, b_gds: Path, b_cell: str) -> Match:
    """One pair, best of the 8 orientations of a."""
    b = _load(b_gds, b_cell)
    a = _load(a_gds, a_cell, b.dbu)
    return _best(_orientations(a), b)


def is_copy(our_gds: Path, cell: str, kit_gds: Path | None = None) -> list[Match]:
    """The kit cells ours copies (empty when ours is its own design)."""
    return [m for m in scan(our_gds, cell, kit_gds) if m.copy]
