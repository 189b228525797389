"""A small Liberty reader of our own, with bilinear interpolation and boolean conditions.

Reads groups (`name (args) { ... }`), simple attributes (`name : value ;`, the `;` may be
left off at the end of a line), complex attributes (`name (a, b, ...) ;`), `/* */` and
`//` comments and backslash-newline continuations, inside strings too. Every value keeps
the character span it came from, so a test can damage a copy of the committed text in
place (`replace_spans`).

Also here: the bilinear interpolation of a table as OpenSTA does it (linear
extrapolation outside the index range), the Liberty boolean syntax (`function`, `when`)
and the Verilog condition syntax (`sdf_cond`), each parsed to a small tree and evaluated
over a dict of pin levels.
"""
from __future__ import annotations

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    """The text is not Liberty we can read."""


# ----------------------------------------------------------------------------- tokens

_PUNCT = set("(){}:;,")


@dataclass
class Tok:
    kind: str        # "word", "str" or one punctuation character
    text: str        # a string's content (continuations removed), else the raw text
    start: int       # span in the source text; a string's span includes its quotes
    end: int
    line: int


def _tokens(text: str) -> list[Tok]:
    toks: list[Tok] = []
    i, n, line = 0, len(text), 1
    while i < n:
        c = text[i]
        if c == "\n":
            line += 1
            i += 1
        elif c in " \t\r\f\v":
            i += 1
        elif c == "\\":
            # continuation: backslash, optional blanks, newline (a stray one is a blank)
            j = i + 1
            while j < n and text[j] in " \t\r":
                j += 1
            if j < n and text[j] == "\n":
                line += 1
                j += 1
            i = j
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise LibertyError(f"line {line}: comment never closed")
            line += text.count("\n", i, j)
            i = j + 2
        elif text.startswith("//", i):
            j = text.find("\n", i)
            i = n if j < 0 else j
        elif c == '"':
            j, buf, start, l0 = i + 1, [], i, line
            while True:
                if j >= n:
                    raise LibertyError(f"line {l0}: string never closed")
                d = text[j]
                if d == '"':
                    break
                if d == "\\":
                    k = j + 1
                    while k < n and text[k] in " \t\r":
                        k += 1
                    if k < n and text[k] == "\n":      # continuation inside a string
                        line += 1
                        j = k + 1
                        continue
                    if j + 1 < n:                      # an escaped character
                        buf.append(text[j + 1])
                        j += 2
                        continue
                if d == "\n":
                    line += 1
                buf.append(d)
                j += 1
            toks.append(Tok("str", "".join(buf), start, j + 1, l0))
            i = j + 1
        elif c in _PUNCT:
            toks.append(Tok(c, c, i, i + 1, line))
            i += 1
        else:
            j = i
            while j < n and text[j] not in _PUNCT and text[j] not in ' \t\r\n\f\v"\\' \
                    and not text.startswith("/*", j):
                j += 1
            toks.append(Tok("word", text[i:j], i, j, line))
            i = j
    return toks


# ----------------------------------------------------------------------------- tree

@dataclass
class Value:
    text: str                 # the value, quotes removed
    span: tuple[int, int]     # where the value (inside its quotes, if any) sits in the source
    line: int


@dataclass
class Attr:
    name: str
    value: Value


@dataclass
class Complex:
    name: str
    args: list[Value]


@dataclass
class Group:
    type: str
    args: list[str]
    line: int
    span: tuple[int, int] = (0, 0)
    attrs: list[Attr] = field(default_factory=list)
    complexes: list[Complex] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)
    parent: "Group | None" = field(default=None, repr=False)

    # simple attributes
    def attr(self, name: str) -> str | None:
        a = self.attr_obj(name)
        return None if a is None else a.value.text

    def attr_obj(self, name: str) -> Attr | None:
        return next((a for a in self.attrs if a.name == name), None)

    def num(self, name: str) -> float | None:
        v = self.attr(name)
        return None if v is None else float(v)

    # complex attributes
    def cattr(self, name: str) -> Complex | None:
        return next((c for c in self.complexes if c.name == name), None)

    # child groups
    def sub(self, type_: str) -> list["Group"]:
        return [g for g in self.groups if g.type == type_]

    def one(self, type_: str, arg: str) -> "Group":
        found = [g for g in self.groups if g.type == type_ and g.args[:1] == [arg]]
        if len(found) != 1:
            raise LibertyError(f"{self.type} {self.args}: {len(found)} {type_} groups named {arg!r}")
        return found[0]

    def root(self) -> "Group":
        g = self
        while g.parent is not None:
            g = g.parent
        return g


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.toks = _tokens(text)
        self.k = 0

    def peek(self, off: int = 0) -> Tok | None:
        j = self.k + off
        return self.toks[j] if j < len(self.toks) else None

    def take(self, kind: str | None = None) -> Tok:
        t = self.peek()
        if t is None:
            raise LibertyError("unexpected end of text")
        if kind is not None and t.kind != kind:
            raise LibertyError(f"line {t.line}: expected {kind!r}, found {t.text!r}")
        self.k += 1
        return t

    def value(self, toks: list[Tok]) -> Value:
        if not toks:
            raise LibertyError("empty value")
        if len(toks) == 1 and toks[0].kind == "str":
            t = toks[0]
            return Value(t.text, (t.start + 1, t.end - 1), t.line)
        s, e = toks[0].start, toks[-1].end
        return Value(" ".join(t.text for t in toks), (s, e), toks[0].line)

    def statement(self, parent: Group) -> None:
        name = self.take("word")
        t = self.take()
        if t.kind == ":":
            vals: list[Tok] = []
            while True:
                u = self.peek()
                if u is None or u.kind in ";}" or (vals and u.line > vals[-1].line):
                    break
                vals.append(self.take())
            if self.peek() is not None and self.peek().kind == ";":
                self.take()
            parent.attrs.append(Attr(name.text, self.value(vals)))
        elif t.kind == "(":
            args: list[Value] = []
            cur: list[Tok] = []
            while True:
                u = self.take()
                if u.kind == ")":
                    if cur:
                        args.append(self.value(cur))
                    break
                if u.kind == ",":
                    args.append(self.value(cur))
                    cur = []
                elif u.kind in "{};:":
                    raise LibertyError(f"line {u.line}: {u.text!r} inside the arguments of {name.text}")
                else:
                    cur.append(u)
            nxt = self.peek()
            if nxt is not None and nxt.kind == "{":
                self.take()
                g = Group(name.text, [a.text for a in args], name.line, parent=parent)
                while True:
                    u = self.peek()
                    if u is None:
                        raise LibertyError(f"line {name.line}: group {name.text} never closed")
                    if u.kind == "}":
                        end = self.take().end
                        break
                    if u.kind == ";":
                        self.take()
                        continue
                    self.statement(g)
                g.span = (name.start, end)
                parent.groups.append(g)
            else:
                if nxt is not None and nxt.kind == ";":
                    self.take()
                parent.complexes.append(Complex(name.text, args))
        else:
            raise LibertyError(f"line {t.line}: after {name.text!r} expected ':' or '(', found {t.text!r}")


def parse(text: str) -> Group:
    """The top group of a Liberty text (normally `library`)."""
    p = _Parser(text)
    top = Group("<file>", [], 0, (0, len(text)))
    while p.peek() is not None:
        if p.peek().kind == ";":
            p.take()
            continue
        p.statement(top)
    libs = top.groups
    if len(libs) != 1:
        raise LibertyError(f"expected one top group, found {len(libs)}")
    libs[0].parent = None
    return libs[0]


def read(path: Path) -> Group:
    return parse(Path(path).read_text())


def replace_spans(text: str, edits: list[tuple[tuple[int, int], str]]) -> str:
    """text with each span replaced (spans must not overlap)."""
    out, last = [], 0
    for (s, e), new in sorted(edits, key=lambda x: x[0][0]):
        if s < last:
            raise ValueError("overlapping edits")
        out += [text[last:s], new]
        last = e
    out.append(text[last:])
    return "".join(out)


# ----------------------------------------------------------------------------- tables

def floats(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


@dataclass
class Table:
    name: str                  # cell_rise, rise_power, ...
    index_1: list[float]
    index_2: list[float]       # empty for a one-index table
    values: list[list[float]]  # [slew][load] (one column for a one-index table)
    group: Group

    def at(self, x1: float, x2: float | None = None) -> float:
        if not self.index_2:
            return _interp1(self.index_1, [r[0] for r in self.values], x1)
        return bilinear(self.index_1, self.index_2, self.values, x1, x2)


def table(g: Group) -> Table:
    """A table group (cell_rise, rise_power, ...): its own index vectors, or its template's."""
    lib = g.root()
    tmpl = None
    if g.args and g.args[0] not in ("scalar",):
        found = [t for t in lib.groups if t.type.endswith("_template") and t.args[:1] == g.args[:1]]
        tmpl = found[0] if found else None

    def index(name):
        c = g.cattr(name) or (tmpl.cattr(name) if tmpl is not None else None)
        return floats(c.args[0].text) if c is not None else []

    i1, i2 = index("index_1"), index("index_2")
    vals = g.cattr("values")
    if vals is None:
        raise LibertyError(f"line {g.line}: {g.type} has no values")
    rows = [floats(a.text) for a in vals.args]
    if i2:
        if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
            raise LibertyError(f"line {g.line}: {g.type} is not {len(i1)} x {len(i2)}")
        v1 = (tmpl.attr("variable_1") or "") if tmpl is not None else ""
        if "capacitance" in v1:
            # a load x slew template: hand it back as slew x load, as every caller expects
            rows = [list(r) for r in zip(*rows)]
            i1, i2 = i2, i1
    else:
        flat = [x for r in rows for x in r]
        if len(flat) != len(i1):
            raise LibertyError(f"line {g.line}: {g.type} has {len(flat)} values for {len(i1)} indices")
        rows = [[x] for x in flat]
    return Table(g.type, i1, i2, rows, g)


def _cell(axis: list[float], x: float) -> int:
    """Index i of the axis interval used for x: clamped to the first/last interval."""
    if len(axis) < 2:
        return 0
    i = bisect.bisect_right(axis, x) - 1
    return min(max(i, 0), len(axis) - 2)


def _interp1(axis, ys, x):
    if len(axis) == 1:
        return ys[0]
    i = _cell(axis, x)
    t = (x - axis[i]) / (axis[i + 1] - axis[i])
    return ys[i] * (1 - t) + ys[i + 1] * t


def bilinear(ax1: list[float], ax2: list[float], v: list[list[float]], x1: float, x2: float) -> float:
    """As OpenSTA's table model: bilinear inside, linear extrapolation outside."""
    if len(ax1) == 1:
        return _interp1(ax2, v[0], x2)
    if len(ax2) == 1:
        return _interp1(ax1, [r[0] for r in v], x1)
    i, j = _cell(ax1, x1), _cell(ax2, x2)
    t = (x1 - ax1[i]) / (ax1[i + 1] - ax1[i])
    u = (x2 - ax2[j]) / (ax2[j + 1] - ax2[j])
    return ((1 - t) * (1 - u) * v[i][j] + t * (1 - u) * v[i + 1][j]
            + (1 - t) * u * v[i][j + 1] + t * u * v[i + 1][j + 1])


# ----------------------------------------------------------------------------- conditions

class ExprError(ValueError):
    pass


def _lex(s: str, pattern: re.Pattern) -> list[str]:
    out, i = [], 0
    while i < len(s):
        if s[i].isspace():
            out.append(" ")
            while i < len(s) and s[i].isspace():
                i += 1
            continue
        m = pattern.match(s, i)
        if not m:
            raise ExprError(f"cannot read {s[i:]!r} in {s!r}")
        out.append(m.group(0))
        i = m.end()
    return out


_LIB_TOK = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]\.]*|[01]|[!'&*|+^()]")


class _Cursor:
    """Tokens with a cursor, and the pieces both condition grammars share: left-
    associative binary levels and the primary (a bracket, a constant, a pin)."""

    def __init__(self, toks: list[str], src: str):
        self.toks, self.src, self.pos = toks, src, 0

    def peek(self):
        return self.toks[self.pos] if self.pos < len(self.toks) else None

    def take(self):
        t = self.peek()
        if t is None:
            raise ExprError(f"unexpected end of {self.src!r}")
        self.pos += 1
        return t

    def binary(self, sub, ops: tuple, tag: str):
        a = sub()
        while self.peek() in ops:
            self.take()
            a = (tag, a, sub())
        return a

    def primary(self, top, consts: dict):
        t = self.take()
        if t == "(":
            a = top()
            if self.take() != ")":
                raise ExprError(f"')' missing in {self.src!r}")
            return a
        if t.lower() in consts:
            return ("const", consts[t.lower()])
        if t[0].isalpha() or t[0] == "_":
            return ("var", t)
        raise ExprError(f"unexpected {t!r} in {self.src!r}")

    def whole(self, top):
        tree = top()
        if self.peek() is not None:
            raise ExprError(f"trailing {self.peek()!r} in {self.src!r}")
        return tree


def parse_bool(s: str):
    """Liberty boolean syntax (function, when) -> tree. Precedence: ! and ' (postfix) >
    ^ > & * and juxtaposition > | +."""
    toks = _lex(s.strip(), _LIB_TOK)
    # a blank is an AND only between two operands; elsewhere it means nothing
    clean = []
    for k, t in enumerate(toks):
        if t == " ":
            prev = toks[k - 1] if k else None
            nxt = toks[k + 1] if k + 1 < len(toks) else None
            if prev is not None and nxt is not None and prev not in ("!", "&", "*", "|", "+", "^", "(") \
                    and nxt not in ("'", "&", "*", "|", "+", "^", ")"):
                clean.append("&")
            continue
        clean.append(t)
    c = _Cursor(clean, s)

    def p_or():
        return c.binary(p_and, ("|", "+"), "or")

    def p_and():
        return c.binary(p_xor, ("&", "*"), "and")

    def p_xor():
        return c.binary(p_unary, ("^",), "xor")

    def p_unary():
        if c.peek() == "!":
            c.take()
            return ("not", p_unary())
        a = c.primary(p_or, {"0": False, "1": True})
        while c.peek() == "'":
            c.take()
            a = ("not", a)
        return a

    return c.whole(p_or)


_V_TOK = re.compile(r"===|!==|==|!=|&&|\|\||1'b[01]|1'B[01]|[A-Za-z_][A-Za-z0-9_\[\]\.]*|[01]|[!~&|^()]")


def parse_verilog_cond(s: str):
    """Verilog condition syntax (sdf_cond, specify `if`) -> the same kind of tree."""
    c = _Cursor([t for t in _lex(s.strip(), _V_TOK) if t != " "], s)

    def p_or():
        return c.binary(p_and, ("||", "|"), "or")

    def p_and():
        return c.binary(p_xor, ("&&", "&"), "and")

    def p_xor():
        return c.binary(p_eq, ("^",), "xor")

    def p_eq():
        a = p_unary()
        if c.peek() in ("==", "===", "!=", "!=="):
            op = c.take()
            b = p_unary()
            a = ("not", ("xor", a, b)) if op in ("==", "===") else ("xor", a, b)
        return a

    def p_unary():
        if c.peek() in ("!", "~"):
            c.take()
            return ("not", p_unary())
        return c.primary(p_or, {"0": False, "1": True, "1'b0": False, "1'b1": True})

    return c.whole(p_or)


def evaluate(tree, levels: dict[str, bool]) -> bool:
    op = tree[0]
    if op == "var":
        if tree[1] not in levels:
            raise ExprError(f"no level for pin {tree[1]}")
        return bool(levels[tree[1]])
    if op == "const":
        return tree[1]
    if op == "not":
        return not evaluate(tree[1], levels)
    a, b = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": a and b, "or": a or b, "xor": a != b}[op]
