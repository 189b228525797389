"""Stick diagrams as text (docs/stick-format.md) and their compiler to polygons.

The compiler knows no number of its own: pitches, rows, bands, rails and implant edges
come from cells/template.toml, every width, enclosure and extension from cells/rules.toml.
All geometry is in integer nanometres so that sums stay on the 5 nm grid.
"""
from __future__ import annotations

import re
import unicodedata
from dataclasses import dataclass, field
from pathlib import Path

from . import layers as L
from . import boolexpr
from .kit import UgfabError
from .tech import rules, template

PLANES = ("diff", "poly", "li1", "met1")
CLIPPED = {L.DIFF, L.TAP, L.POLY, L.LICON1, L.LI1, L.MCON, L.MET1}
SYMBOLS = {
    "diff": set(".npNP"),
    "poly": set(".|-+"),
    "li1": set(".|-+x"),
    "met1": set(".|-+x"),
}
DIRECTIONS = ("input", "output", "inout")
KINDS = ("core", "tap")
_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class StickError(UgfabError):
    """A malformed stick file: `file:line:col: message`, exit code 2."""

    exit_code = 2

    def __init__(self, path, line: int, col: int, msg: str):
        self.path, self.line, self.col = str(path), line, col
        super().__init__(f"{path}:{line}:{col}: {msg}")


def nm(um: float) -> int:
    return int(round(um * 1000))


@dataclass
class Node:
    char: str
    line: int
    col: int


@dataclass
class Plane:
    name: str
    nodes: dict = field(default_factory=dict)   # (i, r) -> Node; r counts rows top-down
    vjoins: dict = field(default_factory=dict)  # (i, r) -> (line, col): joins row r and r+1
    line: int = 0

    def hjoined(self, i: int, r: int) -> bool:
        return (i, r) in self.nodes and (i + 1, r) in self.nodes


@dataclass
class PinDecl:
    name: str
    direction: str
    col: int
    row: str
    line: int
    at: int = 1   # text column of COLUMN on the pin line


@dataclass(frozen=True)
class Latch:
    """`latch Q QB enable WE data D`: Q follows D while WE is high and holds its value
    while WE is low; QB is always !Q (Liberty's latch group with IQ and IQN)."""
    q: str
    qn: str
    enable: str
    data: str
    line: int


@dataclass
class Stick:
    path: Path
    name: str = ""
    sites: int = 0
    kind: str = ""
    pins: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)    # output -> Liberty expression
    complements: dict = field(default_factory=dict)  # pin -> the pin it is always the inverse of
    latch: Latch | None = None                       # a level-sensitive storage element, if any
    planes: dict = field(default_factory=dict)

    @property
    def ncols(self) -> int:
        return self.sites * 4 + 1

    @property
    def width(self) -> int:
        return nm(template()["site"]["width"]) * self.sites

    @property
    def height(self) -> int:
        return nm(template()["site"]["height"])

    def pin_names(self, direction: str | None = None) -> list[str]:
        return [p.name for p in self.pins if direction is None or p.direction == direction]

    @property
    def supply_pins(self) -> list[str]:
        t = template()
        pins = [t["rails"]["power"], t["rails"]["ground"]]
        return pins + (list(t["pins"]["bulk"]) if self.kind == "core" else [])

    def err(self, line: int, col: int, msg: str) -> StickError:
        return StickError(self.path, line, col, f"cell {self.name or '?'}: {msg}")


# ----------------------------------------------------------------------------- parsing

# Outside a comment a line holds printable ASCII and tabs: every name, number and grid
# symbol of the format is ASCII, and str.isdigit()/split() would take look-alikes.
_ODD = re.compile(r"[^\t\x20-\x7e]")
_NUMBER = re.compile(r"[0-9]+")


def _lines(st: Stick, data: bytes):
    """(line number, text) as an editor counts lines: only \\n (or \\r\\n) ends one, so a
    form feed or U+2028 inside a line stays in it. A line is decoded when it is reached,
    so an error in it names the cell if the `cell` line came before."""
    chunks = data.split(b"\n")
    for ln, chunk in enumerate(chunks, 1):
        if ln < len(chunks) and chunk.endswith(b"\r"):
            chunk = chunk[:-1]
        try:
            text = chunk.decode("utf-8")
        except UnicodeDecodeError as e:
            col = len(chunk[:e.start].decode("utf-8")) + 1
            raise st.err(ln, col, f"byte 0x{chunk[e.start]:02x} is not UTF-8") from None
        yield ln, text


def _odd(ch: str) -> str:
    what = f"U+{ord(ch):04X} {unicodedata.name(ch, '(a control character)')}"
    if ch.isdigit():
        return f"{what} is no ASCII digit: write numbers with 0-9"
    return f"{what}: only ASCII and tabs outside a comment"


def _number(word: str) -> int | None:
    if not _NUMBER.fullmatch(word):
        return None
    try:
        return int(word)
    except ValueError:  # more digits than int() reads
        return None


def parse(path) -> Stick:
    path = Path(path)
    st = Stick(path)
    try:
        data = path.read_bytes()
    except OSError as e:
        raise st.err(0, 0, f"cannot read: {e.strerror}") from None
    rows = list(template()["stick"]["rows"])
    plane: Plane | None = None
    gstart = None
    expect_row = 0
    last_row_line = None
    seen: dict = {}   # "cell", "sites", "kind", ("function", out), ("complement", pin) -> line
    refs: list = []   # (line, col, name, role): names checked against the pins at the end

    def close_plane(at_line: int):
        if plane is not None and expect_row != len(rows):
            raise st.err(at_line, 1, f"plane {plane.name}: rows end at '{rows[expect_row - 1] if expect_row else '-'}',"
                         f" expected all of {' '.join(rows)}")

    ln, raw = 1, ""
    for ln, raw in _lines(st, data):
        line = raw.split("#", 1)[0]
        odd = _ODD.search(line)
        if odd:
            raise st.err(ln, odd.start() + 1, _odd(odd[0]))
        line = line.rstrip()
        if not line.strip():
            continue
        if line[0].isspace():
            # a connector line: '|' joins the row above to the row below
            if plane is None:
                raise st.err(ln, 1, "indented line outside a plane")
            if last_row_line is None or expect_row >= len(rows):
                raise st.err(ln, 1, f"plane {plane.name}: a connector line must stand between two rows")
            if gstart is None or line[:gstart].strip():
                raise st.err(ln, 1, f"plane {plane.name}: connector line must start its grid at column {gstart + 1 if gstart else '?'}")
            grid = line[gstart:]
            if len(grid) > st.ncols:
                raise st.err(ln, gstart + st.ncols + 1, f"plane {plane.name}: {len(grid)} columns, the cell has {st.ncols}")
            if plane.name == "diff" and "|" in grid:
                raise st.err(ln, gstart + grid.index("|") + 1, "plane diff: diffusion takes no connectors")
            for i, ch in enumerate(grid):
                if ch in ". ":
                    continue
                if ch != "|":
                    raise st.err(ln, gstart + i + 1, f"plane {plane.name}: connector symbol {ch!r} unknown, use '|' or '.'")
                plane.vjoins[(i, expect_row - 1)] = (ln, gstart + i + 1)
            continue
        words = line.split()
        key = words[0]
        if key == "plane":
            close_plane(ln)
            if len(words) != 2 or words[1] not in PLANES:
                raise st.err(ln, 1, f"plane: expected one of {', '.join(PLANES)}")
            if words[1] in st.planes:
                raise st.err(ln, 1, f"plane {words[1]} given twice")
            if not st.sites:
                raise st.err(ln, 1, "'sites' must come before the first plane")
            plane = Plane(words[1], line=ln)
            st.planes[plane.name] = plane
            gstart, expect_row, last_row_line = None, 0, None
            continue
        if plane is None:
            _header(st, ln, line, seen, refs)
            continue
        # a row line: <row name> <grid>
        if key not in rows:
            raise st.err(ln, 1, f"plane {plane.name}: '{key}' is no row of the template ({' '.join(rows)})")
        if expect_row >= len(rows) or key != rows[expect_row]:
            want = rows[expect_row] if expect_row < len(rows) else "no more rows"
            raise st.err(ln, 1, f"plane {plane.name}: row '{key}' out of order, expected {want}")
        m = re.match(r"^\S+\s+", line)
        start = m.end() if m else len(line)
        if gstart is None:
            gstart = start
        elif start != gstart:
            raise st.err(ln, start + 1, f"plane {plane.name}: grid must start at column {gstart + 1}")
        grid = line[gstart:]
        if len(grid) != st.ncols:
            raise st.err(ln, gstart + 1, f"plane {plane.name}: row {key} has {len(grid)} columns, "
                         f"a {st.sites}-site cell has {st.ncols}")
        for i, ch in enumerate(grid):
            if ch not in SYMBOLS[plane.name]:
                raise st.err(ln, gstart + i + 1, f"plane {plane.name}: symbol {ch!r} unknown "
                             f"(allowed: {''.join(sorted(SYMBOLS[plane.name]))})")
            if ch != ".":
                plane.nodes[(i, expect_row)] = Node(ch, ln, gstart + i + 1)
        expect_row += 1
        last_row_line = ln
    # what is missing at the end is reported at the end: the last line, after its text
    end, end_col = ln, len(raw) + 1
    close_plane(end)
    for key in ("name", "sites", "kind"):
        if not getattr(st, key):
            raise st.err(end, end_col, f"missing header '{'cell' if key == 'name' else key}'")
    for p in PLANES:
        if p not in st.planes:
            raise st.err(end, end_col, f"missing plane {p}")
    for pl in st.planes.values():
        for (i, r), (ln, col) in pl.vjoins.items():
            if (i, r) not in pl.nodes or (i, r + 1) not in pl.nodes:
                raise st.err(ln, col, f"plane {pl.name}: connector joins nothing (needs a symbol above and below)")
    for p in st.pins:
        r = rows.index(p.row)
        if (p.col, r) not in st.planes["li1"].nodes:
            raise st.err(p.line, p.at, f"pin {p.name}: no li1 at column {p.col}, row {p.row}")
    outputs, inputs = st.pin_names("output"), st.pin_names("input")
    if st.latch is not None:
        for out in (st.latch.q, st.latch.qn):
            if out in st.functions:
                raise st.err(st.latch.line, 1, f"latch: output {out} also has a function: a latch output "
                                               "is its stored bit")
    for ln, col, name, role in refs:
        if role in ("output", "latch output") and name not in outputs:
            raise st.err(ln, col, f"{'function' if role == 'output' else 'latch'}: '{name}' is no output pin")
        if role not in ("output", "latch output") and name not in inputs:
            kind = "an output" if name in outputs else "no input"
            raise st.err(ln, col, f"{role}: '{name}' is {kind} pin")
    return st


def _header(st: Stick, ln: int, line: str, seen: dict, refs: list):
    words = line.split()
    at = [m.start() + 1 for m in re.finditer(r"\S+", line)]  # column of each word
    key = words[0]
    if key in ("cell", "sites", "kind"):
        # a repeat is refused even when it says the same: one place for each fact
        if key in seen:
            raise st.err(ln, 1, f"{key}: given twice (first on line {seen[key]})")
        seen[key] = ln
    if key == "cell":
        if len(words) != 2 or not _IDENT.match(words[1]):
            raise st.err(ln, at[min(len(at), 3) - 1], "cell: expected one name")
        st.name = words[1]
    elif key == "sites":
        n = _number(words[1]) if len(words) == 2 else None
        if not n:
            raise st.err(ln, at[min(len(at), 3) - 1], "sites: expected a whole number of sites >= 1")
        st.sites = n
    elif key == "kind":
        if len(words) != 2 or words[1] not in KINDS:
            raise st.err(ln, at[min(len(at), 3) - 1], f"kind: expected one of {', '.join(KINDS)}")
        st.kind = words[1]
    elif key == "pin":
        # pin NAME DIRECTION at COL ROW
        col = _number(words[4]) if len(words) == 6 and words[3] == "at" else None
        if col is None:
            raise st.err(ln, 1, "pin: expected 'pin NAME input|output|inout at COLUMN ROW'")
        name, direction, row = words[1], words[2], words[5]
        if not _IDENT.match(name) or name in st.pin_names() or name in st.supply_pins:
            raise st.err(ln, at[1], f"pin: '{name}' is no new pin name")
        if direction not in DIRECTIONS:
            raise st.err(ln, at[2], f"pin {name}: direction '{direction}' unknown, use {', '.join(DIRECTIONS)}")
        if row not in template()["stick"]["rows"]:
            raise st.err(ln, at[5], f"pin {name}: '{row}' is no row of the template")
        if not st.sites:
            raise st.err(ln, 1, f"pin {name}: 'sites' must come before the pins")
        if col >= st.ncols:
            raise st.err(ln, at[4], f"pin {name}: column {col} outside the cell (0..{st.ncols - 1})")
        st.pins.append(PinDecl(name, direction, col, row, ln, at[4]))
    elif key == "function":
        m = re.match(r"function[ \t]+([A-Za-z_][A-Za-z0-9_]*)[ \t]*=", line)
        if not m:
            raise st.err(ln, 1, "function: expected 'function OUT = <Liberty expression>'")
        out = m[1]
        if ("function", out) in seen:
            raise st.err(ln, m.start(1) + 1, f"function {out}: given twice (first on line {seen['function', out]})")
        seen["function", out] = ln
        refs.append((ln, m.start(1) + 1, out, "output"))
        names = []
        _function(st, ln, line, m.end(), names)
        refs += [(ln, col, name, f"function {out}") for name, col in names]
        st.functions[out] = line[m.end():].strip()
    elif key == "latch":
        # latch Q QB enable WE data D
        if len(words) != 7 or words[3] != "enable" or words[5] != "data":
            raise st.err(ln, 1, "latch: expected 'latch Q QB enable EN data D'")
        if "latch" in seen:
            raise st.err(ln, 1, f"latch: given twice (first on line {seen['latch']})")
        seen["latch"] = ln
        names = (words[1], words[2], words[4], words[6])
        if len(set(names)) != 4:
            raise st.err(ln, at[1], "latch: Q, QB, the enable and the data pin must be four different pins")
        refs += [(ln, at[1], words[1], "latch output"), (ln, at[2], words[2], "latch output"),
                 (ln, at[4], words[4], "latch enable"), (ln, at[6], words[6], "latch data")]
        st.latch = Latch(words[1], words[2], words[4], words[6], ln)
    elif key == "complement":
        if len(words) != 3:
            raise st.err(ln, 1, "complement: expected 'complement PIN OTHER' (PIN is always !OTHER)")
        a, b = words[1], words[2]
        if a == b:
            raise st.err(ln, at[2], f"complement: '{a}' cannot be its own complement")
        for name, col in ((a, at[1]), (b, at[2])):
            if ("complement", name) in seen:
                raise st.err(ln, col, f"complement: '{name}' has a complement already (line {seen['complement', name]})")
            seen["complement", name] = ln
            refs.append((ln, col, name, "complement"))
        st.complements[a] = b
    else:
        raise st.err(ln, 1, f"unknown keyword '{key}'")


def _function(st: Stick, ln: int, line: str, start: int, names: list):
    """Read the Liberty expression line[start:] with ugfab.boolexpr's reader, strictly (no
    ^ beside & without parentheses), so that every function the stick takes means the same
    to Liberty and Verilog readers; a fault is reported at its column of the line, and
    every operand's (name, column) goes to `names`."""
    found = []
    try:
        tree = boolexpr.parse_function(line[start:], strict=True, names=found)
    except boolexpr.FunctionError as e:
        raise st.err(ln, start + e.col, f"function: {e.msg}") from None
    names += [(n, start + c) for n, c in found]
    return tree


# ----------------------------------------------------------------------------- geometry

@dataclass
class Geometry:
    """Rectangles per layer, (x0, y0, x1, y1) in nm, plus pins and their labels."""
    stick: Stick
    shapes: dict = field(default_factory=dict)       # layer tuple -> list of rects
    pins: dict = field(default_factory=dict)         # pin name -> (pin layer name, [rects], label xy)
    origin: dict = field(default_factory=dict)       # (plane, i, r) -> (line, col) for error mapping

    def add(self, layer, rect):
        x0, y0, x1, y1 = min(rect[0], rect[2]), min(rect[1], rect[3]), max(rect[0], rect[2]), max(rect[1], rect[3])
        if layer in CLIPPED:
            # drawn layers stop at the cell edge, so a wire on the edge column meets its
            # neighbour's flush (rails) instead of overlapping into it
            x0, x1 = max(x0, 0), min(x1, self.stick.width)
        self.shapes.setdefault(layer, []).append((x0, y0, x1, y1))

    def nearest_source(self, x_um: float, y_um: float, plane: str | None = None) -> tuple[int, int]:
        """The stick line and column closest to a point of the layout (for DRC reports),
        looking first in the plane the violated rule belongs to."""
        t = template()
        col = nm(t["stick"]["column"])
        ys = [nm(v) for v in t["stick"]["rows"].values()]
        if plane not in {k[0] for k in self.origin}:
            plane = None
        best = None
        for (pl, i, r), lc in self.origin.items():
            if plane and pl != plane:
                continue
            d = (i * col - x_um * 1000) ** 2 + (ys[r] - y_um * 1000) ** 2
            if best is None or d < best[0]:
                best = (d, lc)
        return best[1] if best else (0, 0)


# which stick plane a kit rule ID speaks of
RULE_PLANE = (("li.", "li1"), ("licon.", "li1"), ("met1.", "met1"), ("mcon.", "met1"),
              ("poly.", "poly"), ("diff/tap.", "diff"), ("nsd.", "diff"), ("psd.", "diff"))


def plane_of_rule(why: str) -> str | None:
    m = re.search(r"\(([^()]+)\)\s*$", why)
    rid = m[1] if m else ""
    return next((pl for pre, pl in RULE_PLANE if rid.startswith(pre)), None)


def compile_stick(st: Stick) -> Geometry:
    R, T = rules(), template()
    col = nm(T["stick"]["column"])
    ys = [nm(v) for v in T["stick"]["rows"].values()]
    W, H = st.width, st.height
    g = Geometry(st)
    X = lambda i: i * col  # noqa: E731
    for pname, pl in st.planes.items():
        for (i, r), n in pl.nodes.items():
            g.origin[(pname, i, r)] = (n.line, n.col)

    half_licon = nm(R.licon_size) // 2
    bands = {k: (nm(v[0]), nm(v[1])) for k, v in T["bands"].items()}

    # diffusion: a run of one symbol in a row is a strip; its height is the template band
    diff = st.planes["diff"]
    strips = []  # (char, x0, x1, y0, y1)
    for (i, r), n in sorted(diff.nodes.items(), key=lambda kv: (kv[0][1], kv[0][0])):
        if (i - 1, r) in diff.nodes and diff.nodes[(i - 1, r)].char == n.char:
            continue
        if n.char in "np" and st.kind != "core" or n.char in "NP" and st.kind != "tap":
            raise st.err(n.line, n.col, f"diff symbol '{n.char}' does not belong in a {st.kind} cell")
        b0, b1 = bands[n.char]
        if not b0 <= ys[r] <= b1:
            raise st.err(n.line, n.col, f"diff '{n.char}' on row {list(T['stick']['rows'])[r]} "
                                        f"lies outside its band {b0 / 1000:g}..{b1 / 1000:g} um")
        j = i
        while (j + 1, r) in diff.nodes and diff.nodes[(j + 1, r)].char == n.char:
            j += 1
        enc = nm(R.licon_diff_encl_dir if n.char in "np" else R.licon_tap_encl_dir)
        s = (n.char, X(i) - half_licon - enc, X(j) + half_licon + enc, b0, b1)
        if s not in strips:
            strips.append(s)
    for ch, x0, x1, y0, y1 in strips:
        g.add(L.DIFF if ch in "np" else L.TAP, (x0, y0, x1, y1))

    def strip_at(i, r):
        for s in strips:
            if s[1] <= X(i) <= s[2] and s[3] <= ys[r] <= s[4]:
                return s
        return None

    def wires(plane: Plane, width: int, layer):
        hw = width // 2
        for (i, r) in plane.nodes:
            g.add(layer, (X(i) - hw, ys[r] - hw, X(i) + hw, ys[r] + hw))
            if plane.hjoined(i, r):
                g.add(layer, (X(i), ys[r] - hw, X(i + 1), ys[r] + hw))
            if (i, r) in plane.vjoins:
                g.add(layer, (X(i) - hw, ys[r + 1], X(i) + hw, ys[r]))

    def up(plane, i, r):
        return (i, r - 1) in plane.vjoins

    def down(plane, i, r):
        return (i, r) in plane.vjoins

    def horizontal(plane, i, r):
        return (i - 1, r) in plane.nodes or (i + 1, r) in plane.nodes

    # poly: gates are the poly that crosses a strip; their ends run on by poly.8
    poly = st.planes["poly"]
    wires(poly, nm(R.poly_width), L.POLY)
    hp = nm(R.poly_width) // 2
    for (i, r), n in poly.nodes.items():
        s = strip_at(i, r)
        if s is None:
            continue
        if any((j, r) in poly.nodes and strip_at(j, r) == s for j in (i - 1, i + 1)):
            raise st.err(n.line, n.col, "poly runs along a diffusion: gates must cross it vertically (poly.11)")
        if not down(poly, i, r):
            g.add(L.POLY, (X(i) - hp, s[3] - nm(R.poly_endcap), X(i) + hp, ys[r]))
        if not up(poly, i, r):
            g.add(L.POLY, (X(i) - hp, ys[r], X(i) + hp, s[4] + nm(R.poly_endcap)))

    # li1 and its contacts down to diffusion and poly
    li = st.planes["li1"]
    wires(li, nm(R.li_width), L.LI1)
    has_pcon = False
    for (i, r), n in li.nodes.items():
        if n.char != "x":
            continue
        x, y = X(i), ys[r]
        cut = (x - half_licon, y - half_licon, x + half_licon, y + half_licon)
        s = strip_at(i, r)
        if (i, r) in poly.nodes:
            if s is not None:
                raise st.err(n.line, n.col, "licon on a gate: a gate contact must sit off the diffusion")
            has_pcon = True
            e0, e1 = nm(R.licon_poly_encl), nm(R.licon_poly_encl_dir)
            ex, ey = (e1, e0) if horizontal(poly, i, r) else (e0, e1)
            g.add(L.POLY, (cut[0] - ex, cut[1] - ey, cut[2] + ex, cut[3] + ey))
        elif s is not None:
            need = nm(R.licon_diff_encl)
            if cut[1] - s[3] < need or s[4] - cut[3] < need:
                raise st.err(n.line, n.col, f"licon not enclosed by its diffusion band by {need / 1000:g} um "
                                            f"({R.id('licon_diff_encl')})")
        else:
            raise st.err(n.line, n.col, "licon with no diffusion, tap or poly under it")
        g.add(L.LICON1, cut)
        # li.5: li1 must run on past the cut on two opposite sides
        enc = nm(R.li_licon_encl_dir)
        reach_v = up(li, i, r) and down(li, i, r)
        reach_h = (i - 1, r) in li.nodes and (i + 1, r) in li.nodes
        if not (reach_v or reach_h):
            if horizontal(li, i, r) and not (up(li, i, r) or down(li, i, r)):
                g.add(L.LI1, (cut[0] - enc, cut[1], cut[2] + enc, cut[3]))
            else:
                g.add(L.LI1, (cut[0], cut[1] - enc, cut[2], cut[3] + enc))

    # met1 and its mcons down to li1
    m1 = st.planes["met1"]
    wires(m1, nm(R.m1_width), L.MET1)
    half_mcon = nm(R.mcon_size) // 2
    site = nm(T["site"]["width"])
    rail_rows = {0, len(ys) - 1}  # the template lists vpwr first and vgnd last
    for (i, r), n in m1.nodes.items():
        if n.char != "x":
            continue
        if (i, r) not in li.nodes:
            raise st.err(n.line, n.col, "mcon with no li1 under it")
        x, y = X(i), ys[r]
        if r in rail_rows and (x - site // 2) % site:
            raise st.err(n.line, n.col, "mcon on a rail off a site centre: a kit cell across the rail "
                                        f"puts its own rail mcons there ({R.id('mcon_space')})")
        cut = (x - half_mcon, y - half_mcon, x + half_mcon, y + half_mcon)
        g.add(L.MCON, cut)
        # met1.5 taken across the row: a pad wider than its wire would leave notches
        # beside wires that turn a column away
        e0, e1 = nm(R.m1_mcon_encl), nm(R.m1_mcon_encl_dir)
        g.add(L.MET1, (cut[0] - e0, cut[1] - e1, cut[2] + e0, cut[3] + e1))

    # the template's share of every cell: rails, wells, implants, markers
    rw = nm(T["rails"]["width"]) // 2
    g.add(L.MET1, (0, -rw, W, rw))
    g.add(L.MET1, (0, H - rw, W, H + rw))
    ov = nm(T["wells"]["nwell_overhang"])
    nw = T["wells"]["nwell"]
    g.add(L.NWELL, (-ov, nm(nw[0]), W + ov, nm(nw[1])))
    g.add(L.HVTP, (0, nm(T["wells"]["hvtp"][0]), W, nm(T["wells"]["hvtp"][1])))
    if has_pcon:
        g.add(L.NPC, (0, nm(T["wells"]["npc"][0]), W, nm(T["wells"]["npc"][1])))
    for name, layer in (("nsdm", L.NSDM), ("psdm", L.PSDM)):
        for y0, y1 in T["implants"][st.kind][name]:
            g.add(layer, (0, nm(y0), W, nm(y1)))
    g.add(L.AREAID_SC, (0, 0, W, H))
    g.add(L.PR_BOUNDARY, (0, 0, W, H))

    # pins: a signal pin is the whole li1 wire through its node
    rows = list(T["stick"]["rows"])
    for p in st.pins:
        comp = _component(li, (p.col, rows.index(p.row)))
        rects = [rc for rc in _rects_of(g, L.LI1) if any(_touches(rc, X(i), ys[r]) for i, r in comp)]
        g.pins[p.name] = ("li1", rects, (X(p.col), ys[rows.index(p.row)]))
    g.pins[T["rails"]["ground"]] = ("met1", [(0, -rw, W, rw)], (W // 2, 0))
    g.pins[T["rails"]["power"]] = ("met1", [(0, H - rw, W, H + rw)], (W // 2, H))
    if st.kind == "core":
        b = nm(R.li_width) // 2
        g.pins["VPB"] = ("nwell", [(W // 2 - b, H - b, W // 2 + b, H + b)], (W // 2, H))
        g.pins["VNB"] = ("pwell", [(W // 2 - b, -b, W // 2 + b, b)], (W // 2, 0))
    return g


def _component(plane: Plane, start) -> set:
    seen, todo = set(), [start]
    while todo:
        i, r = todo.pop()
        if (i, r) in seen or (i, r) not in plane.nodes:
            continue
        seen.add((i, r))
        todo += [(i + 1, r), (i - 1, r)]
        if (i, r) in plane.vjoins:
            todo.append((i, r + 1))
        if (i, r - 1) in plane.vjoins:
            todo.append((i, r - 1))
    return seen


def _rects_of(g: Geometry, layer):
    return g.shapes.get(layer, [])


def _touches(rc, x, y) -> bool:
    return rc[0] <= x <= rc[2] and rc[1] <= y <= rc[3]
