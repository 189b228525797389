"""Stick parsing and compiling: bad input is one line `file:line:col: message`, exit 2,
and leaves no output; good input compiles through the template and rule table."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ugfab import build, stick
from ugfab.tech import rules, template

CASES = Path(__file__).parent / "cases" / "bad"
UGFAB = [sys.executable, "-m", "ugfab.cli"]


@pytest.mark.parametrize("case", sorted(CASES.glob("*.stk")), ids=lambda p: p.stem)
def test_malformed_stick_is_one_line_exit_2_no_output(case, tmp_path, kit):
    expect = case.read_text().splitlines()[0].removeprefix("# expect: ")
    pos, msg = expect.split(": ", 1)
    out = tmp_path / "out"
    p = subprocess.run(UGFAB + ["stick", str(case), "-o", str(out), "--no-klayout"],
                       capture_output=True, text=True)
    assert p.returncode == 2, p.stdout + p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1, p.stderr
    assert re.match(rf"^ugfab: {re.escape(str(case))}:{pos}: cell \w+: .*{re.escape(msg)}", lines[0]), lines[0]
    assert "Traceback" not in p.stderr
    assert not out.exists()


def test_parse_error_names_file_line_col_without_kit(tmp_path):
    bad = tmp_path / "x.stk"
    bad.write_text("cell x\nsites 1\nkind core\nplane diff\nvpwr  ..?..\n")
    with pytest.raises(stick.StickError) as e:
        stick.parse(bad)
    assert str(e.value).startswith(f"{bad}:5:9: cell x: plane diff: symbol '?' unknown")


def test_unknown_cell_is_one_line_error(kit):
    p = subprocess.run(UGFAB + ["char", "nosuchcell", "--corners", "tt_025C_1v80"],
                       capture_output=True, text=True)
    assert p.returncode == 1
    assert p.stderr.strip().splitlines() == [p.stderr.strip()]
    assert "cell 'nosuchcell': unknown" in p.stderr


@pytest.mark.parametrize("corner,why", [("tt_25C_1v80x", "malformed"), ("xx_025C_1v80", "unknown process"),
                                        ("tt_150C_1v80", "outside"), ("tt_025C_1v8", "malformed")])
def test_bad_corner_is_one_line_error(corner, why, kit):
    p = subprocess.run(UGFAB + ["char", "tgmux2", "--corners", corner], capture_output=True, text=True)
    assert p.returncode == 1
    assert len(p.stderr.strip().splitlines()) == 1 and why in p.stderr and corner in p.stderr


def test_corner_names_parse_as_the_kit_writes_them():
    from ugfab import corners
    c = corners.parse("ss_n40C_1v60")
    assert (c.process, c.temp, c.vdd) == ("ss", -40.0, 1.6)
    assert corners.parse("ff_125C_1v95").temp == 125.0


def test_compiled_widths_come_from_the_rule_table():
    g = build.geometry("tgmux2")
    R = rules()
    from ugfab import layers as L
    cuts = g.shapes[L.LICON1]
    assert all(x1 - x0 == stick.nm(R.licon_size) == y1 - y0 for x0, y0, x1, y1 in cuts)
    poly = g.shapes[L.POLY]
    w = stick.nm(R.poly_width)
    # wires are drawn at the rule's width: one side of every piece is exactly it or wider
    assert all(max(x1 - x0, y1 - y0) >= w and (w in (x1 - x0, y1 - y0) or min(x1 - x0, y1 - y0) >= w)
               for x0, y0, x1, y1 in poly)
    assert any((x1 - x0, y1 - y0) == (w, w) for x0, y0, x1, y1 in poly)
    st = g.stick
    assert st.width == stick.nm(template()["site"]["width"]) * st.sites


def test_ugfab_stick_writes_gds_and_mag_and_reports_clean(kit, tmp_path):
    out = tmp_path / "tgmux2"
    p = subprocess.run(UGFAB + ["stick", "cells/tgmux2.stk", "-o", str(out)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert (out / "tgmux2.gds").stat().st_size > 0 and (out / "tgmux2.mag").read_text().startswith("magic")
    assert "magic drc(full) tap|tgmux2|tap: 0 boxes" in p.stdout
    assert re.search(r"klayout sky130A_mr.drc tap\|tgmux2\|tap: 0 errors \(\d{3} rules ran\)", p.stdout)
    assert "netgen lvs: Final result: Circuits match uniquely." in p.stdout


def test_ugfab_stick_exits_nonzero_on_a_drc_error_and_names_the_stick_line(kit, tmp_path):
    # the S gate contact moved one column right: its li1 pad comes within li.3 of D1
    text = build.stick_path("tgmux2").read_text()
    g_li1 = "g     ...x...|...x..|.."
    assert g_li1 in text
    bad = tmp_path / "tgmux2.stk"
    bad.write_text(text.replace(g_li1, "g     ...x...|....x.|..").replace("pin S input at 11 g", "pin S input at 12 g")
                   .replace("g     ...--+...+--.....", "g     ...--+...+---....", 1))
    p = subprocess.run(UGFAB + ["stick", str(bad), "-o", str(tmp_path / "out"), "--no-klayout"],
                       capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    line = next(i for i, ln in enumerate(bad.read_text().splitlines(), 1) if ln == "g     ...x...|....x.|..")
    assert re.search(rf"{re.escape(str(bad))}:{line}:\d+: cell tgmux2: .*\(li\.3\)", p.stdout), p.stdout
