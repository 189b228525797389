"""The "kit lib" columns of docs/kit-inv1.md, read again by the independent Liberty reader
(libread.py: its own parser and interpolation) from the kit's own files: inv_1's A -> Y
cell_rise and cell_fall at 0.1 ns and 5 fF, at every corner the report names. Nothing of
ugfab.liberty or ugfab.kitinv1 is used."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from . import invert_bench as I
from . import libread as L

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "docs" / "kit-inv1.md"
CELL = "sky130_fd_sc_hd__inv_1"
SLEW, LOAD = 0.1, 0.005          # ns, pF: the report's point
PRINTED = 0.05                   # ps: half a unit of the report's one decimal


def kit_lib(corner: str) -> Path:
    from ugfab import kit
    return kit.hd_dir() / "lib" / f"sky130_fd_sc_hd__{corner}.lib"


def cell_text(path: Path, cell: str) -> str:
    """The cell's group cut out of a library of megabytes, inside a library group."""
    text = path.read_text()
    m = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text)
    assert m, f"{path}: no cell {cell}"
    depth = 0
    for k in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return f"library (cut) {{\n{text[m.start():k + 1]}\n}}\n"
    raise AssertionError(f"{path}: cell {cell} never closes")


def read_point(corner: str) -> tuple[float, float]:
    lib = L.parse(cell_text(kit_lib(corner), CELL))
    t = lib.one("cell", CELL).one("pin", "Y").sub("timing")
    assert len(t) == 1 and t[0].attr("related_pin").strip('"') == "A"
    return tuple(L.table(t[0].sub(k)[0]).at(SLEW, LOAD) * 1000 for k in ("cell_rise", "cell_fall"))


def report_values(text: str) -> dict[str, tuple[float, float]]:
    """corner -> (rise, fall) of the "kit lib" columns, from both tables of the report
    (read by invert_bench's table reader)."""
    t = I.tables(text)
    out = {r["corner"]: (float(r["rise kit lib"]), float(r["fall kit lib"])) for r in t[I.SIX]}
    for r in t[I.PAIRS]:
        for k, name in enumerate(I.pair_corners(r)):
            out[name] = (float(r["rise kit lib"].split("/")[k]), float(r["fall kit lib"].split("/")[k]))
    return out


def misses(values: dict[str, tuple[float, float]], measured: dict[str, tuple[float, float]]) -> list[str]:
    out = []
    for c, (r, f) in values.items():
        mr, mf = measured[c]
        for what, a, b in (("rise", r, mr), ("fall", f, mf)):
            if abs(a - b) > PRINTED + 1e-9:
                out.append(f"{c} {what}: report {a} ps, kit Liberty {b:.3f} ps")
    return out


@pytest.fixture(scope="module")
def both(kit):
    values = report_values(REPORT.read_text())
    return values, {c: read_point(c) for c in values}


def test_report_reads_the_kits_liberty(both):
    values, measured = both
    assert len(values) == 11
    assert misses(values, measured) == []


def test_damaged_reports_fail(both):
    values, measured = both
    c, hot = "ss_n40C_1v60", "ss_100C_1v60"
    r, f = values[c]
    assert misses({**values, c: (f, r)}, measured)                          # rise and fall swapped
    assert misses({**values, c: values[hot], hot: values[c]}, measured)     # cold and hot swapped
    assert misses({**values, c: (2 * r, f)}, measured)                      # a factor of 2


@pytest.mark.parametrize("got, fails", [((100.049, 50.0), False), ((100.051, 50.0), True),
                                        ((100.0, 49.951), False), ((100.0, 49.949), True)])
def test_printed_resolution_gate(got, fails):
    assert bool(misses({"x": got}, {"x": (100.0, 50.0)})) is fails
