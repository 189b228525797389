"""Abutment arrays: cells side by side by their boundary, odd rows mirrored to share rails."""
from __future__ import annotations

import gdstk

from . import layers as L
from .kit import UgfabError


def boundary_width(cell: gdstk.Cell) -> float:
    # the kit's fill and tap cells carry no prBoundary, only their standard-cell area
    for p in cell.polygons:
        if (p.layer, p.datatype) in (L.PR_BOUNDARY, L.KIT_BOUNDARY, L.AREAID_SC):
            (x0, _), (x1, _) = p.bounding_box()
            return x1 - x0
    raise UgfabError(f"cell {cell.name}: no prBoundary ({L.PR_BOUNDARY[0]}/{L.PR_BOUNDARY[1]})")


def tile(name: str, rows: list[list[str]], cells: dict[str, gdstk.Cell], height: float) -> gdstk.Cell:
    """rows[0] is the bottom row; every odd row is mirrored about x so rails are shared."""
    top = gdstk.Cell(name)
    for r, row in enumerate(rows):
        x = 0.0
        for cname in row:
            if cname not in cells:
                raise UgfabError(f"tile {name}: unknown cell '{cname}' in row {r}")
            c = cells[cname]
            if r % 2:
                top.add(gdstk.Reference(c, (x, (r + 1) * height), x_reflection=True))
            else:
                top.add(gdstk.Reference(c, (x, r * height)))
            x += boundary_width(c)
    return top


def parse_rows(spec: str) -> list[list[str]]:
    """'tap,tgmux2,tap;tap,tgmux2,tap' -> rows, bottom first."""
    return [[c.strip() for c in row.split(",") if c.strip()] for row in spec.split(";") if row.strip()]
