"""Issue 2, check 4 (Liberty and Verilog views of tgmux2).

(1) the committed Liberty views parse, hold what a Liberty view must, and each figure lies
    within 1 % (or the unit's floor) of a freshly regenerated one;
(2) one arc re-simulated between table points lies within 5 % or 2 ps of the table's
    bilinear interpolation;
(3) the committed Verilog equals the one regenerated from the Liberty.
Each comparison is also shown to fail on a damaged copy."""
from __future__ import annotations

import re
import subprocess
import sys

import pytest

from ugfab import char, corners, liberty, spicebench, stick, tech, verilog, views
from ugfab.build import stick_path
from ugfab.kit import UgfabError

CELL = "tgmux2"
VIEWS = tech.view_dir(CELL)
LIBS = {c: tech.liberty_path(CELL, c) for c in corners.LIBERTY_CORNERS}
VFILE = VIEWS / f"{CELL}.v"


def _halve_first_value(text: str, related: str, table: str) -> str:
    """The same Liberty with the first entry of one table of one arc halved."""
    start = text.index(f'related_pin : "{related}"')
    at = text.index(f"{table} (", start)
    m = re.compile(r'values\("([0-9.]+)').search(text, at)
    v = float(m[1])
    return text[:m.start(1)] + f"{v / 2:.10f}" + text[m.end(1):]


def _halve_ref_entry(src, table: str, out) -> float:
    """Write src with the D0 -> Z entry of one table at the reference point halved;
    return the original value."""
    text = src.read_text()
    tabs = liberty.arc_tables(liberty.read(src), CELL, "Z", "D0")
    i, j = char.SLEWS.index(char.REF_SLEW), char.LOADS.index(char.REF_LOAD)
    v = tabs[table].values[i][j]
    start = text.index(f"{table} (", text.index('related_pin : "D0"'))
    k = text.index(liberty.fmt(v), start)
    out.write_text(text[:k] + liberty.fmt(v / 2) + text[k + len(liberty.fmt(v)):])
    return v


# ----------------------------------------------------------------------------- no kit needed

@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_committed_liberty_is_complete(corner):
    lib = liberty.read(LIBS[corner])
    st = stick.parse(stick_path(CELL))
    assert lib.args == [char.library_name(corner)]
    for k, v in liberty.THRESHOLDS.items():
        assert float(lib.get(k)) == v, k
    assert lib.get("time_unit") == "1ns" and lib.get("capacitive_load_unit") == ["1", "pf"]
    c = liberty.cell(lib, CELL)
    assert float(c.get("area")) == pytest.approx(st.width * st.height / 1e6)
    assert sorted(g.args[0] for g in c.all("pg_pin")) == sorted(st.supply_pins)
    assert len(c.all("leakage_power")) == 2 ** len(spicebench.logical(CELL).independent_inputs())
    assert float(c.get("cell_leakage_power")) > 0
    for p in st.pin_names("input"):
        cap = float(c.one("pin", p).get("capacitance"))
        assert 0.0002 < cap < 0.02, (p, cap)        # 0.2 .. 20 fF: a real, measured value
    out = c.one("pin", "Z")
    assert out.get("function") == st.functions["Z"]
    senses = {t.get("related_pin"): t.get("timing_sense") for t in out.all("timing")}
    assert senses == {"D0": "positive_unate", "D1": "positive_unate",
                      "S": "non_unate", "SB": "non_unate"}
    for rel in senses:
        tabs = liberty.arc_tables(lib, CELL, "Z", rel)
        assert set(tabs) == set(liberty.TABLES)
        for t in tabs.values():
            assert len(t.index_1) >= 5 and len(t.index_2) >= 5
            assert t.index_1 == list(char.SLEWS) and t.index_2 == list(char.LOADS)
        # delays can be negative at slow input slews (the output of a pass gate crosses
        # 50 % before a slowly ramping select does), transitions cannot
        for name in ("rise_transition", "fall_transition"):
            assert all(v > 0 for row in tabs[name].values for v in row), (rel, name)
        i, j = char.SLEWS.index(char.REF_SLEW), char.LOADS.index(char.REF_LOAD)
        assert all(tabs[name].values[i][j] > 0 for name in liberty.TABLES), rel


def test_liberty_reader_matches_writer_and_interpolates():
    t = liberty.arc_tables(liberty.read(LIBS["tt_025C_1v80"]), CELL, "Z", "D0")["cell_rise"]
    i, j = 3, 4
    assert t.at(t.index_1[i], t.index_2[j]) == pytest.approx(t.values[i][j])
    mid = t.at((t.index_1[i] + t.index_1[i + 1]) / 2, (t.index_2[j] + t.index_2[j + 1]) / 2)
    corners4 = t.values[i][j] + t.values[i + 1][j] + t.values[i][j + 1] + t.values[i + 1][j + 1]
    assert mid == pytest.approx(corners4 / 4)


def test_liberty_reader_rejects_garbage(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text('library ("x") {\n  cell ("y") {\n    area : 1;\n')
    with pytest.raises(UgfabError, match="not closed|end of file"):
        liberty.read(bad)


def test_compare_liberty_catches_a_halved_delay(tmp_path):
    src = LIBS["tt_025C_1v80"]
    assert liberty.compare_liberty(src, src) == []
    bad = tmp_path / src.name
    bad.write_text(_halve_first_value(src.read_text(), "S", "cell_fall"))
    miss = liberty.compare_liberty(src, bad)
    assert len(miss) == 1 and "cell_fall" in miss[0] and "related_pin=S" in miss[0], miss


def test_compare_liberty_catches_a_changed_cap_and_leakage(tmp_path):
    src = LIBS["ss_n40C_1v60"]
    text = src.read_text()
    m = re.search(r"(\n\s*capacitance : )([0-9.]+);", text)
    bad = text[:m.start(2)] + f"{float(m[2]) * 1.05:.10f}" + text[m.end(2):]
    m = re.search(r"(cell_leakage_power : )([0-9.e-]+);", bad)
    bad = bad[:m.start(2)] + f"{float(m[2]) * 3 + 0.01:.10f}" + bad[m.end(2):]
    (tmp_path / "b.lib").write_text(bad)
    miss = liberty.compare_liberty(src, tmp_path / "b.lib")
    assert any("capacitance" in x for x in miss) and any("cell_leakage_power" in x for x in miss), miss


def test_compare_liberty_allows_small_drift(tmp_path):
    src = LIBS["tt_025C_1v80"]
    text = src.read_text()
    # +0.5 % on every table value: inside 1 %
    def nudge(m):
        return "values(" + ", ".join(f'"{", ".join(f"{float(x) * 1.005:.10f}" for x in row.split(","))}"'
                                      for row in re.findall(r'"([^"]*)"', m[0])) + ");"
    drift = re.sub(r"values\((?:[^;])*\);", nudge, text)
    assert drift != text
    (tmp_path / "d.lib").write_text(drift)
    assert liberty.compare_liberty(src, tmp_path / "d.lib") == []


def test_committed_verilog_equals_regenerated(tmp_path):
    regen = verilog.write_verilog(CELL, LIBS[verilog.REF_CORNER], tmp_path / VFILE.name)
    assert views.text_differences(VFILE, regen) == []
    # and the comparison sees a changed delay
    bad = tmp_path / "bad.v"
    text = VFILE.read_text()
    m = re.search(r"= \(([0-9.]+),", text)
    bad.write_text(text[:m.start(1)] + f"{float(m[1]) / 2:.3f}" + text[m.end(1):])
    assert views.text_differences(bad, regen)


def test_verilog_delays_come_from_the_liberty(tmp_path):
    lib = tmp_path / "half.lib"
    src = LIBS[verilog.REF_CORNER]
    v = _halve_ref_entry(src, "cell_rise", lib)
    regen = verilog.verilog_text(CELL, lib)
    assert f"(D0 +=> Z) = ({v / 2:.3f}," in regen
    assert f"(D0 +=> Z) = ({v:.3f}," in VFILE.read_text()


def test_bad_corner_and_cell_are_one_line_errors(tmp_path):
    with pytest.raises(UgfabError, match="^corner 'xx_25C_1v80'"):
        char.characterise(CELL, ["xx_25C_1v80"], tmp_path)
    with pytest.raises(UgfabError, match="^cell 'nocell'"):
        char.characterise("nocell", ["tt_025C_1v80"], tmp_path)


# ----------------------------------------------------------------------------- kit

@pytest.fixture(scope="session")
def regenerated(kit, tmp_path_factory):
    """Liberty regenerated the way a user asks for it: `ugfab char CELL --corners ...`."""
    out = tmp_path_factory.mktemp("liberty")
    p = subprocess.run([sys.executable, "-m", "ugfab.cli", "char", CELL, "--corners",
                        ",".join(corners.LIBERTY_CORNERS), "-o", str(out), "-j", "2"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert sorted(p.stdout.split()) == sorted(str(tech.liberty_path(CELL, c, out)) for c in corners.LIBERTY_CORNERS)
    return out


@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_committed_liberty_matches_regenerated(regenerated, corner):
    fresh = tech.liberty_path(CELL, corner, regenerated)
    assert liberty.compare_liberty(LIBS[corner], fresh) == []


def test_committed_verilog_matches_fresh_liberty(regenerated, tmp_path):
    regen = verilog.write_verilog(CELL, tech.liberty_path(CELL, verilog.REF_CORNER, regenerated),
                                  tmp_path / VFILE.name)
    assert views.text_differences(VFILE, regen) == []


@pytest.fixture(scope="session")
def resimulated(kit, tmp_path_factory):
    """The check arc at the check point, once per Liberty corner."""
    work = tmp_path_factory.mktemp("interp")
    return dict(zip(corners.LIBERTY_CORNERS, spicebench.parallel(
        lambda c: char.resimulate_arc(CELL, c, work / c), list(corners.LIBERTY_CORNERS), 2)))


@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_table_interpolation_matches_resimulation(resimulated, corner):
    # the check point lies strictly inside a grid cell on both axes
    for idx, x in ((char.SLEWS, char.CHECK_SLEW), (char.LOADS, char.CHECK_LOAD)):
        assert not any(abs(x - g) < 1e-9 for g in idx) and idx[0] < x < idx[-1]
    assert char.interpolation_misses(LIBS[corner], CELL, resimulated[corner]) == []


def test_interpolation_check_catches_a_halved_delay(resimulated, tmp_path):
    corner = corners.LIBERTY_CORNERS[0]
    src = LIBS[corner]
    # the reference point is a corner of the check point's grid cell
    bad = tmp_path / src.name
    _halve_ref_entry(src, "cell_fall", bad)
    miss = char.interpolation_misses(bad, CELL, resimulated[corner])
    assert len(miss) == 1 and "cell_fall" in miss[0], miss


@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_one_ngspice_session_per_corner_runs_every_vector(regenerated, corner):
    """Each corner's models are loaded once: one deck with one .lib, one circuit in the
    log, and every slew x load point of every arc measured inside that session."""
    run = regenerated / "sim" / corner
    decks = list(run.glob("*.sp"))
    assert len(decks) == 1, decks
    deck = decks[0].read_text()
    assert len(re.findall(r"^\.lib ", deck, re.M)) == 1
    log = decks[0].with_suffix(".log").read_text()
    assert log.count("\nCircuit: ") == 1
    arcs = re.findall(r"^ARC (\d+) ", log, re.M)
    per_arc = {a: arcs.count(a) for a in set(arcs)}
    assert per_arc and all(n == len(char.SLEWS) * len(char.LOADS) for n in per_arc.values()), per_arc
