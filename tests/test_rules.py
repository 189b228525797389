"""The rule table (cells/rules.toml) against the kit's own decks (README, "Where things are")."""
from __future__ import annotations

import ast
import tomllib
from pathlib import Path

from ugfab import rulecheck
from ugfab.tech import CELLS, ROOT, Rules, rules

TABLE = CELLS / "rules.toml"


def _write_table(table: dict, path: Path) -> Path:
    # tomllib cannot write, and the table is flat: [name] with id/value/kit
    lines = []
    for name, e in table.items():
        lines += [f"[{name}]", f'id = "{e["id"]}"', f"value = {e['value']!r}", f'kit = "{e["kit"]}"', ""]
    path.write_text("\n".join(lines))
    return path


def _table() -> dict:
    with open(TABLE, "rb") as f:
        return tomllib.load(f)


def test_every_rule_matches_the_kit(kit):
    misses = rulecheck.check()
    assert not misses, "\n".join(map(str, misses))


def test_a_mistyped_rule_is_reported(kit, tmp_path):
    t = _table()
    name = next(k for k, e in t.items() if e["id"] == "poly.1a")
    t[name]["value"] = 0.16
    misses = rulecheck.check(_write_table(t, tmp_path / "rules.toml"))
    assert [m.rule.name for m in misses] == [name]


def test_every_entry_can_fail(kit, tmp_path):
    # one wrong value per entry, so each kind of lookup (magic, klayout, magic-cif, areas)
    # is shown to reject a number the kit does not carry
    t = _table()
    for e in t.values():
        e["value"] = round(e["value"] + 0.01, 6)
    misses = rulecheck.check(_write_table(t, tmp_path / "rules.toml"))
    assert sorted(m.rule.name for m in misses) == sorted(t)


def test_an_unknown_id_or_kit_is_reported(kit, tmp_path):
    t = _table()
    first, second = list(t)[:2]
    t[first]["id"] = "poly.99"
    t[second]["kit"] = "magic-cif:NOSUCH:grow"
    misses = rulecheck.check(_write_table(t, tmp_path / "rules.toml"))
    assert sorted(m.rule.name for m in misses) == sorted([first, second])


def test_every_entry_has_an_id_value_and_kit():
    for name, e in _table().items():
        assert str(e.get("id", "")).strip(), f"{name}: empty id"
        assert float(e["value"]) > 0, f"{name}: value"
        assert e.get("kit", "") in ("magic", "klayout") or str(e["kit"]).startswith("magic-cif:"), name


def _used_rule_names() -> set[str]:
    """Rule names the package reads: `R.name` / `R.id("name")` where R = rules()."""
    methods = {m for m in dir(Rules) if not m.startswith("_")}
    used = set()
    for py in (ROOT / "src/ugfab").glob("*.py"):
        tree = ast.parse(py.read_text())
        bound = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Assign):
                for tgt in node.targets:
                    pairs = (zip(tgt.elts, node.value.elts)
                             if isinstance(tgt, ast.Tuple) and isinstance(node.value, ast.Tuple)
                             else [(tgt, node.value)])
                    for t, v in pairs:
                        if (isinstance(t, ast.Name) and isinstance(v, ast.Call)
                                and getattr(v.func, "id", getattr(v.func, "attr", None)) == "rules"):
                            bound.add(t.id)
        for node in ast.walk(tree):
            if not isinstance(node, ast.Attribute):
                continue
            base = node.value
            is_rules = (isinstance(base, ast.Name) and base.id in bound) or (
                isinstance(base, ast.Call) and getattr(base.func, "id", getattr(base.func, "attr", None)) == "rules")
            if not is_rules:
                continue
            if node.attr not in methods:
                used.add(node.attr)
        for node in ast.walk(tree):
            if (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "id"
                    and isinstance(node.func.value, ast.Name) and node.func.value.id in bound
                    and node.args and isinstance(node.args[0], ast.Constant)):
                used.add(node.args[0].value)
    return used


def test_every_rule_the_code_uses_exists():
    used = _used_rule_names()
    assert used, "found no use of rules() in src/ugfab: the scan is broken"
    missing = sorted(u for u in used if u not in _table())
    assert not missing, f"used but not in {TABLE.name}: {missing}"
    for u in used:
        getattr(rules(), u)
