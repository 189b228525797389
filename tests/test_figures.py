"""Figures the specification sets and figures the project reports, measured. A figure not met is
a row of UNMET.md; this test checks the measurement against the target and that UNMET.md
says the same. Reported figures are checked against the views they come from: the
README's areas against the LEF, the datasheet against one regenerated from the Liberty
(whose entries the independent bench checks against simulation)."""
import re
from pathlib import Path

import pytest

from ugfab import build, datasheet, tech

ROOT = Path(__file__).resolve().parents[1]
# area targets, um2: tgmux2 half of the kit's mux2_1 (11.26 um2); cfg_latch 0.45 x the
# kit's dlxtp_1 (15.01 um2)
AREA_TARGETS = {"tgmux2": 5.6, "cfg_latch": 6.8}


def _unmet_rows():
    return [ln for ln in (ROOT / "UNMET.md").read_text().splitlines()
            if ln.startswith("|") and not ln.startswith("|---") and not ln.startswith("| figure")]


def area_verdict(cell: str, area: float, rows: list[str]) -> str | None:
    """What is wrong between a cell's area, its target and UNMET.md's rows; None if they agree."""
    target = AREA_TARGETS[cell]
    listed = [r for r in rows if f"{cell} area" in r]
    if area <= target:
        return f"{cell} area is met: remove its UNMET.md row" if listed else None
    if not listed:
        return f"{cell} area {area:.3f} um2 > {target}: add it to UNMET.md"
    if f"{area:.3f}" not in listed[0]:
        return f"{cell} area: UNMET.md row does not give the measured {area:.3f} um2"
    return None


@pytest.mark.parametrize("cell", sorted(AREA_TARGETS))
def test_area_against_its_target(cell):
    st = build.geometry(cell).stick
    assert area_verdict(cell, st.width * st.height / 1e6, _unmet_rows()) is None


def test_area_verdict_just_either_side_of_the_target():
    row = "| cfg_latch area | <= 6.8 um2 | 6.801 um2 | x |"
    assert area_verdict("cfg_latch", 6.8, []) is None
    assert area_verdict("cfg_latch", 6.8, [row]) is not None       # met but still listed
    assert area_verdict("cfg_latch", 6.801, []) is not None         # unmet and not listed
    assert area_verdict("cfg_latch", 6.801, [row]) is None
    assert area_verdict("cfg_latch", 6.802, [row]) is not None      # listed with another figure


def readme_cells(text: str) -> dict[str, tuple[int, float]]:
    """cell -> (sites, area um2) from the README's table of cells."""
    sec = text[text.index("## Cells"):]
    sec = sec[:sec.index("\n## ", 3)]
    out = {}
    for m in re.finditer(r"^\| `(\w+)` \|[^|]*\| (\d+) \| ([0-9.]+) um² \|$", sec, re.M):
        out[m[1]] = (int(m[2]), float(m[3]))
    return out


def lef_size(cell: str) -> tuple[float, float]:
    m = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", (tech.view_dir(cell) / f"{cell}.lef").read_text(), re.M)
    return float(m[1]), float(m[2])


def area_misses(readme: str) -> list[str]:
    """README rows whose sites or area (to its printed 0.001 um2) are not the LEF's."""
    cells = readme_cells(readme)
    out = [f"README lists {sorted(cells)}, cells/ has {build.all_cells()}"] if sorted(cells) != build.all_cells() else []
    site = tech.template()["site"]["width"]
    for cell, (sites, area) in cells.items():
        w, h = lef_size(cell)
        if abs(area - w * h) > 0.0005 or sites != round(w / site):
            out.append(f"{cell}: README {sites} sites, {area} um2; LEF {w} x {h}")
    return out


def test_readme_areas_are_the_lefs():
    assert area_misses((ROOT / "README.md").read_text()) == []


def test_readme_area_check_catches_a_wrong_area():
    text = (ROOT / "README.md").read_text()
    good = readme_cells(text)["tgmux2"][1]
    for wrong in (good + 0.001, good - 0.001):
        bad = text.replace(f"| {good:.3f} um² |", f"| {wrong:.3f} um² |")
        assert bad != text and area_misses(bad)


def test_committed_datasheet_is_its_views():
    """The datasheet written again from the committed Liberty and chain report is the
    committed one, word for word."""
    cell = "tgmux2"
    committed = tech.view_dir(cell) / f"{cell}.md"
    assert datasheet.text(cell, tech.view_dir(cell)) == committed.read_text()
