"""Loads the one template (cells/template.toml) and the one rule table (cells/rules.toml);
where views live; and the CSV records beside them."""
from __future__ import annotations

import csv
import io
import os
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
VIEWS = ROOT / "views"


def view_dir(cell: str) -> Path:
    """The committed views of a cell."""
    return VIEWS / cell


def liberty_path(cell: str, corner: str, root: Path | None = None) -> Path:
    return (Path(root) if root else view_dir(cell)) / f"{cell}__{corner}.lib"


def csv_text(columns, rows) -> str:
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(columns)
    w.writerows(rows)
    return buf.getvalue()


def write_csv(path: Path, columns, rows) -> Path:
    """A CSV record written whole or not at all: rows are formatted before the file is
    opened, and a temporary name is renamed at the end."""
    from .kit import UgfabError
    path = Path(path)
    text = csv_text(columns, rows)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    except OSError as e:
        raise UgfabError(f"{path}: cannot write: {e.strerror}") from None
    finally:
        tmp.unlink(missing_ok=True)
    return path


def read_csv(path: Path, columns) -> list[tuple[int, list[str]]]:
    """(line number, fields) of each row of a CSV record whose header is `columns`."""
    from .kit import UgfabError
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise UgfabError(f"{path}: cannot read: {getattr(e, 'strerror', None) or e}") from None
    rd = csv.reader(text.splitlines())
    head = next(rd, None)
    if head is None or tuple(head) != tuple(columns):
        raise UgfabError(f"{path}:1: header must be {','.join(columns)}")
    out = []
    for n, w in enumerate(rd, start=2):
        if not w:
            continue
        if len(w) != len(columns):
            raise UgfabError(f"{path}:{n}: {len(w)} fields, expected {len(columns)}")
        out.append((n, w))
    return out


@dataclass(frozen=True)
class Rule:
    name: str
    id: str
    value: float
    kit: str


class Rules:
    def __init__(self, table: dict):
        self._rules = {k: Rule(k, v["id"], float(v["value"]), v["kit"]) for k, v in table.items()}

    def __getattr__(self, name: str) -> float:
        try:
            return self._rules[name].value
        except KeyError:
            raise AttributeError(f"no rule '{name}' in cells/rules.toml") from None

    def id(self, name: str) -> str:
        return self._rules[name].id

    def all(self) -> list[Rule]:
        return list(self._rules.values())


@cache
def rules() -> Rules:
    with open(CELLS / "rules.toml", "rb") as f:
        return Rules(tomllib.load(f))


@cache
def template() -> dict:
    with open(CELLS / "template.toml", "rb") as f:
        return tomllib.load(f)
