"""DRC gates: exactly at each kind of rule passes, one grid step past it fails.

Copies of tap|tgmux2|tap as signoff.array_gds writes it, in each of which one shape of
tgmux2 is edited (klayout.db) so that one rule is met exactly, or missed by one step of
the kit's manufacturing grid (rules.toml mfg_grid). The exact copy must come out clean
from Magic drc(full) and from the kit's KLayout deck; the other must be flagged under
that rule's kit ID and no other. Kinds: width (met1.1), spacing (li.3), enclosure (li.5),
extension (poly.7, which only Magic has), area (li.6) and off-grid (x.1b, which only the
deck checks: Magic snaps what it reads onto the grid and ugfab reports the snapping). Every edited shape is found in the
layout at run time (a rail by its label, a pad by its gap to a neighbour, a wire beyond a
licon, an nfet's drain, a straight run of wire), never by coordinate, so the gates still
hold when the cell is redrawn."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import pytest

from ugfab import kit as _kit
from ugfab import kdrc, magic, signoff
from ugfab import layers as L
from ugfab.tech import rules, template

CELL = "tgmux2"
TOP = "gates"
SIDES = ("left", "right", "bottom", "top")
OPPOSITE = dict(zip(SIDES, ("right", "left", "top", "bottom")))
# Magic's GDS reader names what it rounds onto its grid: "off lambda grid by 1/5"
SNAPPED = re.compile(r"Input off lambda grid by (\d+)/(\d+); snapped to grid")


@dataclass
class Edit:
    """Boxes (top-cell database units) added to or cut from one layer of CELL; a cut
    takes the pin shapes over the metal too, which Magic reads as metal."""
    layer: tuple
    add: list = field(default_factory=list)
    cut: list = field(default_factory=list)


class Context:
    """The base layout, read once: where CELL sits in it, each layer merged at top level."""

    def __init__(self, gds: Path):
        self.gds = gds
        self.ly = kdb.Layout()
        self.ly.read(str(gds))
        self.top = self.ly.cell(TOP)
        insts = [i for i in self.top.each_inst() if i.cell.name == CELL]
        assert len(insts) == 1, f"{len(insts)} instances of {CELL} in {TOP}"
        self.trans = insts[0].trans
        cell = self.ly.cell(CELL)
        self.bound = self.trans * cell.bbox_per_layer(self.ly.find_layer(*L.PR_BOUNDARY))
        self.step = self.dbu(rules().mfg_grid)

    def dbu(self, um: float) -> int:
        v = um / self.ly.dbu
        assert abs(v - round(v)) < 1e-6, f"{um} um is not a whole number of database units"
        return round(v)

    def dbu2(self, um2: float) -> int:
        v = um2 / self.ly.dbu ** 2
        assert abs(v - round(v)) < 1e-6, f"{um2} um^2 is not a whole number of database units"
        return round(v)

    def region(self, ld) -> kdb.Region:
        idx = self.ly.find_layer(*ld)
        return kdb.Region(self.top.begin_shapes_rec(idx)).merged() if idx is not None else kdb.Region()

    def mine(self, ld) -> list[kdb.Polygon]:
        """The merged polygons of a layer that lie within CELL."""
        return [p for p in self.region(ld).each() if p.bbox().inside(self.bound)]

    def label(self, ld, text: str) -> kdb.Point:
        shapes = self.ly.cell(CELL).shapes(self.ly.find_layer(*ld))
        at = [s.text_pos for s in shapes.each() if s.is_text() and s.text_string == text]
        assert len(at) == 1, f"{CELL}: {len(at)} labels {text} on {ld}"
        return self.trans * at[0]


def _beyond(b: kdb.Box, side: str, depth: int, gap: int = 0) -> kdb.Box:
    """The box `depth` deep beyond one side of b, `gap` away from it, as long as that side."""
    if side == "left":
        return kdb.Box(b.left - gap - depth, b.bottom, b.left - gap, b.top)
    if side == "right":
        return kdb.Box(b.right + gap, b.bottom, b.right + gap + depth, b.top)
    if side == "bottom":
        return kdb.Box(b.left, b.bottom - gap - depth, b.right, b.bottom - gap)
    return kdb.Box(b.left, b.top + gap, b.right, b.top + gap + depth)


def _across(side: str, b: kdb.Box) -> tuple[int, int]:
    """b's extent along a side (y for left/right, x for bottom/top)."""
    return (b.bottom, b.top) if side in ("left", "right") else (b.left, b.right)


def _band(side: str, lo: int, hi: int) -> kdb.Box:
    """Everything between lo and hi along a side."""
    big = 10 ** 9
    return kdb.Box(-big, lo, big, hi) if side in ("left", "right") else kdb.Box(lo, -big, hi, big)


def _depth(side: str, b: kdb.Box) -> int:
    return b.width() if side in ("left", "right") else b.height()


def _region(*boxes) -> kdb.Region:
    r = kdb.Region()
    for b in boxes:
        r.insert(b)
    return r


def _covers(region: kdb.Region, box: kdb.Box) -> bool:
    return (region & _region(box)).area() == box.area()


def _gaps(ctx: Context, ld, reach: int) -> list[tuple[int, kdb.Box, str]]:
    """(gap, box, side) for every side of every rectangle of a layer in CELL: the distance
    to the nearest other shape straight out from that side (reach when none is nearer)."""
    everything = ctx.region(ld)
    out = []
    for p in ctx.mine(ld):
        if not p.is_box():
            continue
        b = p.bbox()
        others = everything - _region(b)
        for side in SIDES:
            hits = [h.bbox() for h in (others & _region(_beyond(b, side, reach))).each()]
            near = [{"left": b.left - h.right, "right": h.left - b.right,
                     "bottom": b.bottom - h.top, "top": h.bottom - b.top}[side] for h in hits]
            out.append((min(near, default=reach), b, side))
    return out


# ---- one edit per kind: (exact, one step past) ---------------------------------------

def width(ctx: Context) -> tuple[Edit, Edit]:
    """The ground rail notched from its inner edge along the cell, so that a stretch of it
    is exactly met1.1 wide (and one step less), clear of any contact on the rail."""
    w, space = ctx.dbu(rules().m1_width), ctx.dbu(rules().m1_space)
    at = ctx.label(L.LABEL["met1"], template()["rails"]["ground"])
    rail = next(p for p in ctx.region(L.MET1).each() if p.inside(at))
    piece = kdb.Region(rail) & _region(kdb.Box(ctx.bound.left, rail.bbox().bottom, ctx.bound.right, rail.bbox().top))
    assert piece.is_box(), f"{CELL}: the ground rail is no plain strip"
    r = piece.bbox()
    inner_top = r.center().y < ctx.bound.center().y
    # the notch runs between the cell's edges and keeps met1.5's enclosure of any contact
    span = _region(kdb.Box(ctx.bound.left + space, r.bottom, ctx.bound.right - space, r.top))
    span -= ctx.region(L.MCON).sized(ctx.dbu(rules().m1_mcon_encl_dir) + space)
    free = max((p.bbox() for p in span.each()), key=kdb.Box.width, default=kdb.Box())
    assert free.width() >= space, f"{CELL}: no stretch of the ground rail clear of contacts"

    def notch(keep):
        if inner_top:
            return Edit(L.MET1, cut=[kdb.Box(free.left, r.bottom + keep, free.right, r.top)])
        return Edit(L.MET1, cut=[kdb.Box(free.left, r.bottom, free.right, r.top - keep)])
    return notch(w), notch(w - ctx.step)


def spacing(ctx: Context) -> tuple[Edit, Edit]:
    """The li1 pad with the narrowest gap wider than li.3, grown towards its neighbour
    until the gap is exactly li.3 (and one step less)."""
    s = ctx.dbu(rules().li_space)
    gap, b, side = min((g for g in _gaps(ctx, L.LI1, 2 * s) if g[0] >= s + ctx.step), key=lambda g: g[0])
    return (Edit(L.LI1, add=[_beyond(b, side, gap - s)]),
            Edit(L.LI1, add=[_beyond(b, side, gap - s + ctx.step)]))


def enclosure(ctx: Context) -> tuple[Edit, Edit]:
    """A wire of li1 cut across, li.3 wide, exactly li.5 from a licon (and one step
    nearer), on a side where that licon needs it: li1 encloses the licon by less than
    li.5 across the wire and by li.5 on the far side. Every piece left keeps li.6."""
    e, s, area, step = (ctx.dbu(rules().li_licon_encl_dir), ctx.dbu(rules().li_space),
                        ctx.dbu2(rules().li_area), ctx.step)
    li, contacts = ctx.region(L.LI1), ctx.region(L.LICON1) + ctx.region(L.MCON)
    best = None
    for k in ctx.mine(L.LICON1):
        kb = k.bbox()
        wire = li.interacting(_region(kb))
        for side in SIDES:
            across = ("left", "right") if side in ("bottom", "top") else ("bottom", "top")
            cuts = [_beyond(kb, side, s, gap=e), _beyond(kb, side, s, gap=e - step)]
            if (not _covers(wire, _beyond(kb, OPPOSITE[side], e))
                    or all(_covers(wire, _beyond(kb, a, e)) for a in across)
                    or not all(_covers(wire, c) for c in cuts)
                    # the cut severs the wire: nothing of it beside the cut
                    or not (wire & _region(*(_beyond(c, a, 1) for c in cuts for a in across))).is_empty()
                    # nor a contact in the cut or within li.5 beyond it
                    or not (contacts & _region(_beyond(kb, side, s + e + step, gap=e - step))).is_empty()):
                continue
            smallest = min(p.area() for c in cuts for p in (wire - _region(c)).each())
            if smallest >= area and (best is None or smallest > best[0]):
                best = (smallest, cuts)
    assert best, f"{CELL}: no li1 wire beyond a licon to cut across"
    return Edit(L.LI1, cut=[best[1][0]]), Edit(L.LI1, cut=[best[1][1]])


def extension(ctx: Context) -> tuple[Edit, Edit]:
    """An nfet's diffusion beyond its gate (poly.7), cut back at a corner of the diffusion
    so that it extends exactly poly.7 past the gate there (and one step less), the
    corner reaching no nearer to a diffusion licon than licon.5a."""
    x, encl = ctx.dbu(rules().diff_gate_overhang), ctx.dbu(rules().licon_diff_encl)
    poly, licon = ctx.region(L.POLY), ctx.region(L.LICON1)
    ndiff = ctx.region(L.DIFF).interacting(ctx.region(L.NSDM)).not_interacting(ctx.region(L.NWELL))
    best = None
    for g in (poly & ndiff).each():
        gb = g.bbox()
        for side in SIDES:
            drain = ndiff & _region(_beyond(gb, side, 10 ** 6))
            drain = next((d for d in drain.each() if d.bbox().touches(gb)), None)
            if drain is None or not drain.is_box() or not (poly & kdb.Region(drain)).is_empty():
                continue
            db = drain.bbox()
            if _across(side, db) != _across(side, gb) or _depth(side, db) < x + ctx.step:
                continue
            lo, hi = _across(side, gb)
            ks = [_across(side, k.bbox()) for k in (licon & kdb.Region(drain)).each()]
            spans = [(lo, min(k[0] for k in ks) - encl), (max(k[1] for k in ks) + encl, hi)] if ks else [(lo, hi)]
            a, b = max(spans, key=lambda s: s[1] - s[0])
            if b <= a:
                continue
            # the corner of the drain from its far end to x (and one step less) from the gate
            corners = [_beyond(gb, side, _depth(side, db) - keep, gap=keep) & _band(side, a, b)
                       for keep in (x, x - ctx.step)]
            if best is None or corners[0].area() > best[0].area():
                best = corners
    assert best, f"{CELL}: no nfet drain longer than poly.7 to cut back"
    return Edit(L.DIFF, cut=[best[0]]), Edit(L.DIFF, cut=[best[1]])


def area(ctx: Context) -> tuple[Edit, Edit]:
    """An island of li1 cut out of a straight contact-free run of a wire, li.3 from the
    rest on both ends, of exactly li.6 area (and one step shorter); the longest such run
    whose other pieces keep li.6."""
    a, w, s = ctx.dbu2(rules().li_area), ctx.dbu(rules().li_width), ctx.dbu(rules().li_space)
    keep, step = ctx.dbu(rules().li_licon_encl_dir), ctx.step
    n = a // w
    assert n * w == a and n % step == 0, "li.6 is no li.1-wide rectangle on the grid"
    contacts = ctx.region(L.LICON1) + ctx.region(L.MCON)
    runs = []
    for p in ctx.mine(L.LI1):
        for mode, along in ((kdb.Polygon.TD_htrapezoids, "bottom"), (kdb.Polygon.TD_vtrapezoids, "left")):
            for slab in p.decompose_trapezoids(mode):
                sb = slab.bbox()
                if _depth(along, sb) != w:      # across the run
                    continue
                # where both long sides are the wire's outline, nothing branches off
                sides = [_region(*(_line(e, along) for e in p.each_edge() if _on(e, sb, side)))
                         for side in (("bottom", "top") if along == "bottom" else ("left", "right"))]
                free = sides[0] & sides[1]
                for k in contacts.interacting(_region(sb.enlarged(keep, keep))).each():
                    lo, hi = _across(along, k.bbox())
                    free -= _region(kdb.Box(lo - keep, 0, hi + keep, 1))
                runs += [(f.bbox().left, f.bbox().right, sb, along, p) for f in free.each()]

    def box(sb, along, c0, c1):
        return kdb.Box(c0, sb.bottom, c1, sb.top) if along == "bottom" else kdb.Box(sb.left, c0, sb.right, c1)
    for lo, hi, sb, along, p in sorted(runs, key=lambda r: r[0] - r[1]):
        start = lo + (hi - lo - n - 2 * s) // 2 // step * step
        if start < lo:
            break
        bands = [(start, start + s), (start + s + n, start + 2 * s + n)]
        island = box(sb, along, start + s, start + s + n)
        rest = kdb.Region(p) - _region(*(box(sb, along, *c) for c in bands)) - _region(island)
        if all(q.area() >= a for q in rest.each()):
            exact = Edit(L.LI1, cut=[box(sb, along, *c) for c in bands])
            past = Edit(L.LI1, cut=[box(sb, along, *bands[0]), box(sb, along, bands[1][0] - step, bands[1][1])])
            return exact, past
    raise AssertionError(f"{CELL}: no straight li1 run of {n + 2 * s} nm without contacts to cut an island from")


def offgrid(ctx: Context) -> tuple[Edit, Edit]:
    """The li1 pad side with the most room, moved out by one grid step (on the grid) and
    by one database unit (off it)."""
    s = ctx.dbu(rules().li_space)
    gap, b, side = max(_gaps(ctx, L.LI1, 2 * s), key=lambda g: g[0])
    assert gap >= s + ctx.step
    return Edit(L.LI1, add=[_beyond(b, side, ctx.step)]), Edit(L.LI1, add=[_beyond(b, side, 1)])


def _on(e: kdb.Edge, sb: kdb.Box, side: str) -> bool:
    """e lies on that side of the slab."""
    if side in ("bottom", "top"):
        y = sb.bottom if side == "bottom" else sb.top
        return e.y1 == e.y2 == y
    x = sb.left if side == "left" else sb.right
    return e.x1 == e.x2 == x


def _line(e: kdb.Edge, along: str) -> kdb.Box:
    """An edge's extent as a 1-dbu box on a number line (intervals by Region arithmetic)."""
    lo, hi = sorted((e.x1, e.x2) if along == "bottom" else (e.y1, e.y2))
    return kdb.Box(lo, 0, hi, 1)


# ---- running the tools on a copy -----------------------------------------------------

def _copy(ctx: Context, edit: Edit, wd: Path) -> Path:
    ly = kdb.Layout()
    ly.read(str(ctx.gds))
    cell = ly.cell(CELL)
    back = ctx.trans.inverted()
    cut, add = _region(*(back * b for b in edit.cut)), _region(*(back * b for b in edit.add))
    pin = {L.LI1: L.PIN["li1"], L.MET1: L.PIN["met1"]}.get(edit.layer)
    for ld in (edit.layer, pin):
        idx = ly.find_layer(*ld) if ld else None
        if idx is None:
            continue
        shapes = cell.shapes(idx)
        was = kdb.Region(shapes)
        now = was - cut + (add if ld == edit.layer else kdb.Region())
        if ld == pin and (was & cut).is_empty():
            continue
        for s in [s for s in shapes.each() if not s.is_text()]:
            shapes.erase(s)
        shapes.insert(now.merged())
    wd.mkdir(parents=True, exist_ok=True)
    gds = wd / f"{TOP}.gds"
    ly.write(str(gds))
    return gds


def _off_grid(ctx: Context, edit: Edit) -> set[int]:
    """How far off the grid the edited boxes lie in CELL's own frame, which is what Magic
    reads and reports."""
    back = ctx.trans.inverted()
    return {v % ctx.step for b in edit.add + edit.cut for c in [back * b]
            for v in (c.left, c.bottom, c.right, c.top) if v % ctx.step}


@dataclass
class MagicRun:
    rules: set
    boxes: list
    snapped: list      # (off, grid) of each rounding Magic's GDS reader reported


def _magic(ctx: Context, edit: Edit, wd: Path) -> MagicRun:
    boxes = magic.drc(_copy(ctx, edit, wd), TOP, wd)
    log = (wd / f"drc_{TOP}.log").read_text()
    return MagicRun({b.why.rsplit("(", 1)[-1].rstrip(")") for b in boxes}, boxes,
                    [tuple(map(int, m)) for m in SNAPPED.findall(log)])


def _klayout(ctx: Context, edit: Edit, wd: Path) -> kdrc.KlayoutDrc:
    res = kdrc.run(_copy(ctx, edit, wd), TOP, wd)
    assert res.categories >= 200, f"the deck ran {res.categories} rule categories"
    return res


@pytest.fixture(scope="module")
def ctx(kit, tmp_path_factory) -> Context:
    d = tmp_path_factory.mktemp("gates")
    return Context(signoff.array_gds(TOP, signoff.context_rows(CELL), d))


# kind -> (edits, rules.toml entry, the deck's name for that rule; None: the deck has none)
KINDS = {
    "width": (width, "m1_width", "m1.1"),          # the deck names met1's rules m1.*
    "spacing": (spacing, "li_space", "li.3"),
    "enclosure": (enclosure, "li_licon_encl_dir", "li.5"),
    "extension": (extension, "diff_gate_overhang", None),
    "area": (area, "li_area", "li.6"),
}


def _applied(ctx: Context, edit: Edit) -> kdb.Region:
    return ctx.region(edit.layer) - _region(*edit.cut) + _region(*edit.add)


@pytest.mark.parametrize("kind", [*KINDS, "offgrid"])
def test_edits_are_one_step_apart(kind, ctx):
    """The exact copy really is edited, and the other differs from it by strips one grid
    step wide (off-grid: one database unit against one step)."""
    exact, past = offgrid(ctx) if kind == "offgrid" else KINDS[kind][0](ctx)
    assert not (_applied(ctx, exact) ^ ctx.region(exact.layer)).is_empty()
    diff = list((_applied(ctx, exact) ^ _applied(ctx, past)).each())
    want = ctx.step - 1 if kind == "offgrid" else ctx.step
    assert diff and all(p.is_box() and min(p.bbox().width(), p.bbox().height()) == want for p in diff), diff


@pytest.mark.parametrize("kind", KINDS)
def test_magic_gate(kind, ctx, tmp_path):
    edits, rule, _ = KINDS[kind]
    exact, past = edits(ctx)
    ok = _magic(ctx, exact, tmp_path / "exact")
    assert ok.boxes == [] and ok.snapped == [], (ok.rules, ok.snapped)
    bad = _magic(ctx, past, tmp_path / "past")
    assert bad.rules == {rules().id(rule)} and bad.snapped == [], bad.rules


@pytest.mark.parametrize("kind", [k for k, v in KINDS.items() if v[2]])
def test_klayout_gate(kind, ctx, tmp_path):
    edits, _, name = KINDS[kind]
    exact, past = edits(ctx)
    ok = _klayout(ctx, exact, tmp_path / "exact")
    assert ok.count == 0, ok.by_rule
    bad = _klayout(ctx, past, tmp_path / "past")
    assert set(bad.by_rule) == {name}, bad.by_rule


def _deck_outputs() -> list[tuple[str, str]]:
    """(name, message) of every check of the kit's KLayout deck."""
    text = _kit.klayout_deck().read_text()
    return re.findall(r"""\.output\(\s*["']([^"']+)["']\s*,\s*["']([^"']*)["']""", text)


def test_klayout_deck_has_no_extension_rule(ctx, tmp_path):
    """The deck checks no extension (poly.7 drain, poly.8 endcap, nor any other 'extension'
    or 'overhang'): read from its text, and the copy Magic flags for poly.7 passes it."""
    outputs = _deck_outputs()
    assert len(outputs) >= 200, "the deck's checks were not read"
    ids = {rules().id(n) for n in ("diff_gate_overhang", "poly_endcap")}
    assert not ids & {name for name, _ in outputs}
    words = re.compile(r"exten|overhang|endcap|beyond", re.I)
    assert not [m for _, m in outputs if words.search(m)]
    _, past = extension(ctx)
    res = _klayout(ctx, past, tmp_path)
    assert res.count == 0, res.by_rule


def _magic_drc_statements() -> list[str]:
    """The statements of the drc section of the kit's Magic tech file, first word first."""
    lines = _kit.magic_tech().read_text().splitlines()
    start = lines.index("drc")
    end = next(i for i in range(start + 1, len(lines)) if lines[i].strip() == "end")
    return [ln.split("#", 1)[0].strip() for ln in lines[start + 1:end] if ln.split("#", 1)[0].strip()]


def test_magic_poly7_has_no_hvt_pfet(ctx):
    """Why the extension gate is an nfet's: Magic's poly.7 statements name the fets whose
    drain they measure, and pfet_01v8_hvt (Magic's pfethvt), the pfet of our rows, is not
    among them; nor is poly.7 in the deck, so no tool checks a p-side drain length."""
    pgates = ctx.region(L.POLY) & ctx.region(L.DIFF).interacting(ctx.region(L.PSDM))
    assert not pgates.is_empty() and (pgates - ctx.region(L.HVTP)).is_empty()
    stmts = " ".join(_magic_drc_statements())
    fets = set()
    for m in re.finditer(r"overhang\s+(\S+)\s+(\S+)\s+\d+\s+\\?\s*\"[^\"]*\(poly\.7\)\"", stmts):
        fets |= set(m[2].split(","))
    assert "nfet" in fets, fets
    assert "pfethvt" not in fets, fets


def test_offgrid_klayout(ctx, tmp_path):
    """x.1b: an li1 edge moved one grid step into free space is clean; one database unit
    leaves its vertices off the grid and the deck flags x.1b and nothing else."""
    exact, past = offgrid(ctx)
    ok = _klayout(ctx, exact, tmp_path / "exact")
    assert ok.count == 0, ok.by_rule
    bad = _klayout(ctx, past, tmp_path / "past")
    assert bad.count > 0
    assert _messages(bad.report, bad.by_rule) == {rules().id("mfg_grid")}, bad.by_rule


def _messages(report: Path, names) -> set:
    """The rule ID at the head of the message of each named category of a report."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(report))
    return {c.description.split(":", 1)[0].strip() for c in db.each_category() if c.name() in names}


def test_offgrid_magic(ctx, tmp_path):
    """Magic's DRC has no off-grid rule (no off_grid statement, no x.1b message in its tech
    file): its GDS reader rounds each coordinate to the nearest grid point and only says so
    in the log, so ugfab's magic.drc turns that note into an x.1b finding. The one-step copy
    is clean; the one-unit copy is flagged x.1b and nothing else."""
    stmts = _magic_drc_statements()
    assert len(stmts) > 500, "the tech file's drc section was not read"
    assert not [s for s in stmts if s.split()[0] == "off_grid" or f"({rules().id('mfg_grid')})" in s]
    exact, past = offgrid(ctx)
    ok = _magic(ctx, exact, tmp_path / "exact")
    assert ok.boxes == [] and ok.snapped == []
    bad = _magic(ctx, past, tmp_path / "past")
    (off,) = _off_grid(ctx, past)
    assert bad.snapped == [(off, ctx.step)], bad.snapped
    assert bad.rules == {rules().id("mfg_grid")} and len(bad.boxes) == 1, bad.rules


def test_magic_snaps_to_the_nearest_grid_point(ctx, tmp_path):
    """What Magic's rules check is the snapped layout: an li.3 gap short by less than half a
    grid step is rounded back to the rule and only the off-grid finding (x.1b) remains;
    short by more, it is rounded to one step short and li.3 is flagged as well."""
    s = ctx.dbu(rules().li_space)
    gap, b, side = min((g for g in _gaps(ctx, L.LI1, 2 * s) if g[0] >= s + ctx.step), key=lambda g: g[0])
    half = ctx.step // 2
    grid = rules().id("mfg_grid")
    for d, flagged in ((gap - s + half, {grid}), (gap - s + half + 1, {grid, rules().id("li_space")})):
        edit = Edit(L.LI1, add=[_beyond(b, side, d)])
        run = _magic(ctx, edit, tmp_path / str(d))
        (off,) = _off_grid(ctx, edit)
        assert run.rules == flagged and run.snapped == [(off, ctx.step)], (d, run.rules, run.snapped)
