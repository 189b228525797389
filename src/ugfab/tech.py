"""Loads the one template (cells/template.toml) and the one rule table (cells/rules.toml)."""
from __future__ import annotations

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
