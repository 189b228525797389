"""Writes compiled stick geometry as GDS (gdstk), merged per layer, with pins and labels."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

import gdstk

from . import layers as L
from .stick import Geometry


def to_cell(g: Geometry) -> gdstk.Cell:
    cell = gdstk.Cell(g.stick.name)
    for (layer, dtype), rects in g.shapes.items():
        polys = [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)) for x0, y0, x1, y1 in rects]
        if (layer, dtype) in (L.LICON1, L.MCON):
            merged = polys  # cuts stay single squares
        else:
            merged = gdstk.boolean(polys, [], "or", precision=1e-4)
        for p in merged:
            p.layer, p.datatype = layer, dtype
            cell.add(p)
    for name, (lname, rects, (x, y)) in g.pins.items():
        pl, pd = L.PIN[lname]
        for x0, y0, x1, y1 in rects:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=pl, datatype=pd))
        tl, td = L.LABEL[lname]
        cell.add(gdstk.Label(name, (x / 1000, y / 1000), layer=tl, texttype=td))
        # the pin purpose carries the text too, so every reader finds the port
        cell.add(gdstk.Label(name, (x / 1000, y / 1000), layer=pl, texttype=pd))
    return cell


def write_gds(cells: list[gdstk.Cell], path: Path) -> None:
    """Write atomically: a failed run leaves no partial GDS behind."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(c)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(fd)
    try:
        lib.write_gds(tmp)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
