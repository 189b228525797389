"""Liberty: a small reader, NLDM interpolation, the writer of ugfab's views, the
comparison used by CI, and an evaluator for Liberty boolean functions.

The reader covers what Liberty files of standard-cell libraries use: groups
`name (args) { ... }`, simple attributes `name : value ;`, complex attributes
`name (v, v) ;`, /* */ comments and backslash line continuations.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .kit import UgfabError

# header conventions copied from the kit's sky130_fd_sc_hd Liberty, so that tools mixing
# our cells with the kit's see the same units and measurement points
TIME_UNIT = "1ns"
CAP_UNIT = (1.0, "pf")
LEAKAGE_UNIT = "1nW"
THRESHOLDS = {
    "input_threshold_pct_fall": 50.0, "input_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
    "slew_lower_threshold_pct_fall": 20.0, "slew_lower_threshold_pct_rise": 20.0,
    "slew_upper_threshold_pct_fall": 80.0, "slew_upper_threshold_pct_rise": 80.0,
    "slew_derate_from_library": 1.0,
}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
POWER_INPUTS, POWER_OUTPUTS = "power_inputs_1", "power_outputs_1"   # the kit's template names

# The comparison of a committed view with a regenerated one: 1 % of the value, or an
# absolute floor per kind in the library's units (ns, pF, pJ) that only keeps values
# crossing zero (a negative delay, an internal energy) from failing on noise. The floors
# are far below 1 % of any entry that is not near zero; leakage has none, so no change
# of a leakage figure above the tolerance can pass however small the figure.
TOL_REL = 0.01
FLOOR = {"time": 0.00001, "cap": 0.0000001, "energy": 0.000001, "leakage": 0.0, "other": 0.0}
_CAP_ATTRS = {"capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"}
_TIME_ATTRS = {"max_transition", "default_max_transition"}
_LEAKAGE_ATTRS = {"cell_leakage_power"}


# ----------------------------------------------------------------------------- reader

@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: list[tuple[str, object]] = field(default_factory=list)  # simple: str; complex: list[str]
    groups: list["Group"] = field(default_factory=list)
    line: int = 0
    comments: list[str] = field(default_factory=list)   # /* */ text inside the group

    def get(self, name: str, default=None):
        for k, v in self.attrs:
            if k == name:
                return v
        return default

    def all(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def one(self, kind: str, *args: str) -> "Group":
        hits = [g for g in self.groups if g.kind == kind and (not args or g.args == list(args))]
        if len(hits) != 1:
            raise UgfabError(f"liberty: {len(hits)} groups {kind}({', '.join(args)}) in {self.kind}({', '.join(self.args)})")
        return hits[0]

    def key(self) -> str:
        """Identity of a group among its siblings: timing and internal_power groups by
        related pin and condition, leakage_power and pin-level internal_power by
        condition, others by their arguments."""
        if self.kind == "timing":
            # a latch's data pin has a setup and a hold group against the same enable
            return (f"timing(related_pin={self.get('related_pin')}, when={self.get('when')}, "
                    f"timing_type={self.get('timing_type')})")
        if self.kind == "internal_power":
            return f"{self.kind}(related_pin={self.get('related_pin')}, when={self.get('when')})"
        if self.kind == "leakage_power":
            return f"leakage_power(when={self.get('when')})"
        return f"{self.kind}({', '.join(self.args)})"


_TOKEN = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(text: str):
    """Tokens with their line numbers; a comment is one token."""
    text = re.sub(r"\\\r?\n", " ", text)
    line = 1
    pos = 0
    for m in _TOKEN.finditer(text):
        line += text.count("\n", pos, m.start())
        pos = m.start()
        yield m[0], line


def _unquote(t: str) -> str:
    return t[1:-1] if len(t) >= 2 and t[0] == t[-1] == '"' else t


def parse_text(text: str, where: str = "liberty") -> Group:
    toks = list(_tokens(text))
    pos = 0

    def err(msg):
        line = toks[min(pos, len(toks) - 1)][1] if toks else 0
        return UgfabError(f"{where}:{line}: {msg}")

    def peek():
        nonlocal pos
        while pos < len(toks) and toks[pos][0].startswith("/*"):
            pos += 1     # a comment inside a statement
        return toks[pos][0] if pos < len(toks) else None

    def skip_comments(g: Group | None):
        nonlocal pos
        while pos < len(toks) and toks[pos][0].startswith("/*"):
            if g is not None:
                body = toks[pos][0][2:-2].split("\n")
                g.comments.append("\n".join(re.sub(r"^\s*\* ?", "", ln) if k else ln.strip()
                                             for k, ln in enumerate(body)).strip())
            pos += 1

    def take(expect=None):
        nonlocal pos
        peek()
        if pos >= len(toks):
            raise err("unexpected end of file")
        t = toks[pos][0]
        if expect is not None and t != expect:
            raise err(f"expected '{expect}', found '{t}'")
        pos += 1
        return t

    def statement(parent: Group):
        name = take()
        line = toks[pos - 1][1]
        if peek() == ":":
            take(":")
            words = []
            while peek() not in (";", "}", None):
                words.append(_unquote(take()))
            if peek() == ";":
                take(";")
            parent.attrs.append((name, " ".join(words)))
            return
        take("(")
        args = []
        while peek() != ")":
            t = take()
            if t != ",":
                args.append(_unquote(t))
        take(")")
        if peek() == "{":
            take("{")
            g = Group(name, args, line=line)
            skip_comments(g)
            while peek() != "}":
                if peek() is None:
                    raise err(f"group {name} not closed")
                statement(g)
                skip_comments(g)
            take("}")
            parent.groups.append(g)
        else:
            if peek() == ";":
                take(";")
            parent.attrs.append((name, args))

    root = Group("", [])
    skip_comments(root)
    while pos < len(toks):
        statement(root)
        skip_comments(root)
    if len(root.groups) != 1 or root.groups[0].kind != "library":
        raise UgfabError(f"{where}: expected one library group")
    lib = root.groups[0]
    lib.comments[:0] = root.comments     # the file's header comment belongs to its library
    return lib


def read(path: Path) -> Group:
    path = Path(path)
    try:
        return parse_text(path.read_text(), str(path))
    except OSError as e:
        raise UgfabError(f"{path}: cannot read: {e.strerror}") from None


def read_cell(path: Path, cellname: str) -> Group:
    """One cell of a large library (the kit's are megabytes), as a library holding only
    that cell: its text is cut out by brace matching before it is parsed."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise UgfabError(f"{path}: cannot read: {e.strerror}") from None
    m = re.search(rf'\bcell\s*\(\s*"?{re.escape(cellname)}"?\s*\)\s*{{', text)
    if not m:
        raise UgfabError(f"{path}: no cell {cellname}")
    depth, k = 0, m.end() - 1
    for k in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
    return parse_text(f'library ("{path.stem}") {{\n{text[m.start():k + 1]}\n}}\n', str(path))


def numbers(v) -> list[float]:
    """The numbers of an index_x/values attribute (a list of comma-separated strings)."""
    items = v if isinstance(v, list) else [v]
    return [float(x) for s in items for x in str(s).replace(",", " ").split()]


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]          # [] for a table over index_1 alone (input-pin power)
    values: list[list[float]]     # values[i][j]; values[i][0] for a 1-D table

    def at(self, x: float, y: float = 0.0) -> float:
        """Bilinear interpolation (linear extrapolation outside), as OpenSTA does."""
        i = _segment(self.index_1, x)
        x0, x1 = self.index_1[i], self.index_1[i + 1]
        tx = (x - x0) / (x1 - x0)
        v = self.values
        if not self.index_2:
            return (1 - tx) * v[i][0] + tx * v[i + 1][0]
        j = _segment(self.index_2, y)
        y0, y1 = self.index_2[j], self.index_2[j + 1]
        ty = (y - y0) / (y1 - y0)
        return ((1 - tx) * (1 - ty) * v[i][j] + tx * (1 - ty) * v[i + 1][j]
                + (1 - tx) * ty * v[i][j + 1] + tx * ty * v[i + 1][j + 1])


def _segment(index: list[float], x: float) -> int:
    for k in range(len(index) - 2):
        if x < index[k + 1]:
            return k
    return len(index) - 2


def table(g: Group) -> Table:
    i1 = numbers(g.get("index_1"))
    i2 = numbers(g.get("index_2")) if g.get("index_2") is not None else []
    flat = numbers(g.get("values"))
    n2 = len(i2) or 1
    if len(flat) != len(i1) * n2:
        raise UgfabError(f"liberty: {g.kind} has {len(flat)} values for a {len(i1)}x{n2} table")
    return Table(i1, i2, [flat[k * n2:(k + 1) * n2] for k in range(len(i1))])


def cell(lib: Group, name: str) -> Group:
    return lib.one("cell", name)


def timing_groups(lib: Group, cellname: str, out: str, related: str | None = None) -> list[Group]:
    pin = cell(lib, cellname).one("pin", out)
    return [t for t in pin.all("timing") if related is None or t.get("related_pin") == related]


def _pick(groups: list[Group], what: str, when: str | None) -> Group:
    hits = [g for g in groups if when is None or g.get("when") == when]
    if len(hits) != 1:
        raise UgfabError(f"liberty: {len(hits)} {what}" + (f" when {when}" if when else ""))
    return hits[0]


def arc_tables(lib: Group, cellname: str, out: str, related: str, when: str | None = None) -> dict[str, Table]:
    """The timing tables of the group related -> out (the one with `when`, if several)."""
    g = _pick(timing_groups(lib, cellname, out, related), f"timing groups {related}->{out} in {cellname}", when)
    return {t.kind: table(t) for t in g.groups if t.kind in TABLES}


def power_tables(lib: Group, cellname: str, pin: str, related: str | None = None,
                 when: str | None = None) -> dict[str, Table]:
    """rise_power/fall_power of an internal_power group: of output `pin` with related pin
    `related`, or of input `pin` itself (related None)."""
    groups = [g for g in cell(lib, cellname).one("pin", pin).all("internal_power")
              if g.get("related_pin") == related]
    g = _pick(groups, f"internal_power groups of {pin}" + (f" from {related}" if related else ""), when)
    return {t.kind: table(t) for t in g.groups if t.kind in POWER_TABLES}


# ----------------------------------------------------------------------------- comparison

def _kind(attr: str, path: list[str]) -> str:
    table_kind = path[-1].split("(")[0] if path else ""
    if attr in TABLES or table_kind in TABLES or attr in _TIME_ATTRS:
        return "time"
    if attr in POWER_TABLES or table_kind in POWER_TABLES:
        return "energy"
    if attr in _CAP_ATTRS:
        return "cap"
    if attr in _LEAKAGE_ATTRS or (attr == "value" and table_kind == "leakage_power"):
        return "leakage"
    return "other"


def _close(a: float, b: float, kind: str) -> bool:
    return abs(a - b) <= max(TOL_REL * max(abs(a), abs(b)), FLOOR[kind])


def _as_numbers(v):
    try:
        return numbers(v)
    except ValueError:
        return None


def compare(a: Group, b: Group) -> list[str]:
    """Every figure of a within tolerance of b's, and the same structure and strings.
    Index vectors are compared exactly (a changed grid is not a drift)."""
    out: list[str] = []

    def walk(x: Group, y: Group, path: list[str]):
        where = "/".join(path)
        xa, ya = dict(), dict()
        for k, v in x.attrs:
            xa.setdefault(k, []).append(v)
        for k, v in y.attrs:
            ya.setdefault(k, []).append(v)
        for k in sorted(set(xa) | set(ya)):
            if k not in xa or k not in ya or len(xa[k]) != len(ya[k]):
                out.append(f"{where}: attribute {k} present in only one file")
                continue
            for va, vb in zip(xa[k], ya[k]):
                na, nb = _as_numbers(va), _as_numbers(vb)
                if k in ("index_1", "index_2") or na is None or nb is None:
                    if va != vb:
                        out.append(f"{where}: {k} {va!r} != {vb!r}")
                    continue
                if len(na) != len(nb):
                    out.append(f"{where}: {k} has {len(na)} numbers against {len(nb)}")
                    continue
                kind = _kind(k, path)
                for n, (p, q) in enumerate(zip(na, nb)):
                    if not _close(p, q, kind):
                        pos = f"[{n}]" if len(na) > 1 else ""
                        out.append(f"{where}: {k}{pos} {p:g} != {q:g}")
        xg, yg = {}, {}
        for g in x.groups:
            xg.setdefault(g.key(), []).append(g)
        for g in y.groups:
            yg.setdefault(g.key(), []).append(g)
        for k in sorted(set(xg) | set(yg)):
            if k not in xg or k not in yg or len(xg[k]) != len(yg[k]):
                out.append(f"{where}: group {k} present in only one file")
                continue
            for ga, gb in zip(xg[k], yg[k]):
                walk(ga, gb, path + [k])

    walk(a, b, [a.key()])
    return out


def compare_liberty(committed: Path, regenerated: Path) -> list[str]:
    """Mismatches between a committed Liberty view and a fresh one (empty = equal
    within 1 % or the unit's floor, see FLOOR)."""
    return compare(read(committed), read(regenerated))


# ----------------------------------------------------------------------------- writer

def fmt(x: float) -> str:
    return f"{x:.10f}" if abs(x) >= 1e-4 or x == 0 else f"{x:.6e}"


def _vec(xs) -> str:
    return '"' + ", ".join(fmt(x) for x in xs) + '"'


class Writer:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def comment(self, text: str):
        pad = "    " * self.depth
        body = text.strip("\n").split("\n")
        self.lines.append(pad + "/* " + body[0])
        self.lines += [pad + " * " + s if s else pad + " *" for s in body[1:]]
        self.lines[-1] += " */"

    def attr(self, name: str, value, quote: bool = False):
        if isinstance(value, float):
            value = fmt(value)
        elif quote:
            value = f'"{value}"'
        self.lines.append("    " * self.depth + f"{name} : {value};")

    def cattr(self, name: str, *vals: str):
        self.lines.append("    " * self.depth + f"{name}({', '.join(vals)});")

    def open(self, kind: str, arg: str = ""):
        self.lines.append("    " * self.depth + f"{kind} ({arg}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.lines.append("    " * self.depth + "}")

    def table(self, kind: str, template: str, index_1, index_2, values):
        """A table over index_1 x index_2, or over index_1 alone (index_2 None, values a
        list), as the kit writes its power_inputs tables."""
        self.open(kind, f'"{template}"')
        self.cattr("index_1", _vec(index_1))
        if index_2 is None:
            values = [values]
        else:
            self.cattr("index_2", _vec(index_2))
        pad = "    " * self.depth
        rows = [_vec(r) for r in values]
        self.lines.append(pad + "values(" + (", \\\n" + pad + "       ").join(rows) + ");")
        self.close()

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"
