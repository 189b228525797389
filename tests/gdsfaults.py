"""Real layout faults on GDS copies of a built cell (klayout.db), each placed from the
cell's compiled geometry at run time, never from fixed coordinates: an li1 bridge between
two pins' wires, a cut through one pin's wire, an nfet with contacts. Geometry is in nm."""
from __future__ import annotations

from itertools import combinations
from pathlib import Path

import klayout.db as kdb

from ugfab import layers as L
from ugfab import lvs, magic
from ugfab.stick import nm
from ugfab.tech import rules, template


def edited(gds: Path, cell: str, out: Path, *edits) -> Path:
    """A copy of `gds` with each edit(layout, cell) applied, as out/<cell>.gds."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    for e in edits:
        e(ly, top)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.gds"
    ly.write(str(path))
    return path


def extract_and_lvs(gds: Path, cell: str, schematic: Path, workdir: Path):
    spice = magic.extract(gds, cell, workdir, "lvs")
    return spice, lvs.lvs(spice, schematic, cell, workdir)


def _box(ly, rect) -> kdb.Box:
    return kdb.DBox(*(v / 1000 for v in rect)).to_itype(ly.dbu)


def add(layer, rect):
    def edit(ly, top):
        top.shapes(ly.layer(*layer)).insert(_box(ly, rect))
    return edit


def erase(layers, rect):
    """Take `rect` out of every shape of the given layers; their texts (the pin labels on
    the pin purpose) stay."""
    def edit(ly, top):
        for layer in layers:
            sh = top.shapes(ly.layer(*layer))
            left = kdb.Region(sh) - kdb.Region(_box(ly, rect))
            for s in [s for s in sh.each() if not s.is_text()]:
                sh.erase(s)
            sh.insert(left)
    return edit


def _touch(a, b) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def li1_nets(g) -> dict:
    return {n: rects for n, (layer, rects, _) in g.pins.items() if layer == "li1"}


def bridge(g) -> tuple[str, str, tuple]:
    """The shortest li1 strap, li.1 wide, straight across the gap between two pins' wires,
    touching no other shape of li1."""
    w = nm(rules().li_width)
    nets = li1_nets(g)
    every = g.shapes[L.LI1]
    best = None
    for a, b in combinations(sorted(nets), 2):
        for ra in nets[a]:
            for rb in nets[b]:
                for ax in (0, 1):  # 0: the wires face each other in y, the strap runs in y
                    lo, hi = max(ra[ax], rb[ax]), min(ra[ax + 2], rb[ax + 2])
                    o = 1 - ax
                    lo_r, hi_r = (ra, rb) if ra[o + 2] <= rb[o] else (rb, ra)
                    if hi - lo < w or lo_r[o + 2] > hi_r[o]:
                        continue
                    c = (lo + hi) // 2
                    g0, g1 = lo_r[o + 2], hi_r[o]
                    rect = (c - w // 2, g0, c + w // 2, g1) if ax == 0 else (g0, c - w // 2, g1, c + w // 2)
                    if any(_touch(rect, r) for r in every if r not in nets[a] and r not in nets[b]):
                        continue
                    if best is None or g1 - g0 < best[0]:
                        best = (g1 - g0, a, b, rect)
    assert best, "no two pin wires of li1 face each other"
    return best[1:]


def cut(g) -> tuple[str, tuple]:
    """A slab across one pin's li1 wire that leaves two pieces, each with a contact on it
    (a dangling stub cut off changes no net), clear of the pin's label and of every
    contact (a contact under the slab would join the ends through its pad)."""
    w = nm(rules().li_width)
    cuts = g.shapes.get(L.LICON1, []) + g.shapes.get(L.MCON, [])
    contacts = kdb.Region([kdb.Box(*c) for c in cuts])
    nets = li1_nets(g)
    for name in sorted(nets):
        rects = nets[name]
        x, y = g.pins[name][2]
        wire = kdb.Region([kdb.Box(*r) for r in rects]).merged()
        for r in sorted(rects, key=lambda r: -max(r[2] - r[0], r[3] - r[1])):
            if max(r[2] - r[0], r[3] - r[1]) <= w:
                continue  # a node's square, not a run of wire
            if r[3] - r[1] > r[2] - r[0]:
                m = (r[1] + r[3]) // 2
                slab = (r[0], m - w // 4, r[2], m + w // 4)
            else:
                m = (r[0] + r[2]) // 2
                slab = (m - w // 4, r[1], m + w // 4, r[3])
            if _touch(slab, (x, y, x, y)) or any(_touch(slab, c) for c in cuts):
                continue
            pieces = (wire - kdb.Region(kdb.Box(*slab))).merged()
            if pieces.interacting(contacts).count() >= 2:
                return name, slab
    raise AssertionError("no pin wire of li1 can be cut in two")


def nfet(g) -> list:
    """Edits that draw an nfet with both contacts beside the cell: p-substrate clear of the
    row's n-well, diffusion in the template's n band, sizes from the rule table."""
    R, T = rules(), template()
    x = g.stick.width + nm(T["wells"]["nwell_overhang"]) + nm(R.ndiff_nwell_space)
    y0, y1 = (nm(v) for v in T["bands"]["n"])
    enc, con, gap, lg = (nm(v) for v in (R.licon_diff_encl_dir, R.licon_size, R.licon_gate_space, R.poly_width))
    gate = x + enc + con + gap
    x1 = gate + lg + gap + con + enc
    cy = (y0 + y1) // 2
    ext, sdm, li5 = nm(R.poly_endcap), nm(R.sdm_diff_encl), nm(R.li_licon_encl_dir)
    edits = [add(L.DIFF, (x, y0, x1, y1)),
             add(L.NSDM, (x - sdm, y0 - sdm, x1 + sdm, y1 + sdm)),
             add(L.POLY, (gate, y0 - ext, gate + lg, y1 + ext))]
    for cx in (x + enc, x1 - enc - con):
        edits += [add(L.LICON1, (cx, cy - con // 2, cx + con, cy + con // 2)),
                  add(L.LI1, (cx, cy - con // 2 - li5, cx + con, cy + con // 2 + li5))]
    return edits



def widened_pfet(g, pin: str, dw: int) -> tuple[tuple, list]:
    """ugfab.writemargin.widened_pfet's rectangles as edits of a GDS copy."""
    from ugfab import writemargin
    gate, rects = writemargin.widened_pfet(g, pin, dw)
    return gate, [add(layer, rect) for layer, rect in rects]
