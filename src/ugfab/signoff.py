"""DRC of cells in context: a lone cell has tap faults in Magic's full DRC, so every cell
is checked between taps, and rows are checked abutted and mirrored as a placer sets them."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import arrays, build, kdrc, kit, layout, magic, stick
from .kit import UgfabError
from .tech import template

TAP = "tap"


def context_rows(cell: str) -> list[list[str]]:
    return [[TAP, cell, TAP]]


def array_rows(cell: str, per_row: int = 3, rows: int = 2) -> list[list[str]]:
    """At least two rows, the second mirrored, each tap | cell x per_row | tap."""
    return [[TAP] + [cell] * per_row + [TAP] for _ in range(rows)]


# one site of nothing but the kit's rails, to shift a row by whole sites
SHIM = "sky130_fd_sc_hd__fill_1"


def offset_rows(cell: str, per_row: int = 2) -> list[list[str]]:
    """Rows of tap | cell x per_row | tap, every other one shifted right by k sites (k = 1
    up to the cell's width less one, by kit fill_1 shims), so that across each shared rail
    the cell meets its mirror image at every offset a placer can give it: the cell's own
    drawing near a rail must abut itself shifted, not only aligned."""
    sites = stick.parse(build.stick_path(cell)).sites
    rows = []
    for k in range(1, max(sites, 2)):
        rows += [[TAP] + [cell] * per_row + [TAP], [SHIM] * k + [TAP] + [cell] * per_row + [TAP]]
    return rows


@dataclass
class ArrayDrc:
    name: str
    gds: Path
    magic: list          # DrcBox
    klayout: kdrc.KlayoutDrc | None


KIT_PREFIX = "sky130_fd_sc_hd__"


def kit_cells(names: list[str]) -> dict:
    """Kit cells by name, with the cells they reference, read from the kit's GDS."""
    import gdstk
    lib = gdstk.read_gds(str(kit.hd_gds()))
    by_name = {c.name: c for c in lib.cells}
    missing = [n for n in names if n not in by_name]
    if missing:
        raise UgfabError(f"kit cells not in {kit.hd_gds().name}: {', '.join(missing)}")
    return {n: by_name[n] for n in names}


def array_gds(name: str, rows: list[list[str]], workdir: Path, cells: dict | None = None) -> Path:
    """Rows of our cells and, by their full names, kit cells."""
    names = sorted({c for row in rows for c in row})
    if cells is None:
        ours = [n for n in names if not n.startswith(KIT_PREFIX)]
        cells = {**build.gds_cells(ours), **kit_cells([n for n in names if n.startswith(KIT_PREFIX)])}
    top = arrays.tile(name, rows, cells, template()["site"]["height"])
    gds = workdir.resolve() / f"{name}.gds"
    every = {c.name: c for n in names for c in [cells[n], *cells[n].dependencies(True)]}
    layout.write_gds(list(every.values()) + [top], gds)
    return gds


def drc_array(name: str, rows: list[list[str]], workdir: Path, with_klayout: bool = True,
              cells: dict | None = None) -> ArrayDrc:
    gds = array_gds(name, rows, workdir, cells)
    boxes = magic.drc(gds, name, workdir)
    kl = kdrc.run(gds, name, workdir) if with_klayout else None
    return ArrayDrc(name, gds, boxes, kl)


def locate(box: magic.DrcBox, rows: list[list[str]], geometries: dict) -> tuple[str, int, int, str] | None:
    """The stick file, line and column a DRC box of an array comes from."""
    H = template()["site"]["height"]
    cx, cy = (box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2
    r = min(max(int(cy // H), 0), len(rows) - 1)
    x = 0.0
    for cname in rows[r]:
        g = geometries[cname]
        w = g.stick.width / 1000
        if x <= cx <= x + w:
            ly = cy - r * H if r % 2 == 0 else (r + 1) * H - cy
            line, col = g.nearest_source(cx - x, ly, stick.plane_of_rule(box.why))
            return str(g.stick.path), line, col, cname
        x += w
    return None
