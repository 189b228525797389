"""The sign-off table of docs/signoff.md against what OpenSTA loaded
from the flow files (flow/block.sdc, flow/corners.toml): the clock, io delays, transition
and load, derates, limits, and which Liberty and SPEF each corner read. The readback is
OpenSTA at every corner on chain.v, each rule file's SPEF giving net m a capacitance of
its own; moving any number of a flow file, or swapping two corners' RC files or checks,
must show up as a difference naming the item."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import pytest

from ugfab import flow, timing
from ugfab.kit import UgfabError

CHAIN = Path(__file__).parent / "cases" / "block" / "chain.v"
SDC, CORNERS = flow.FLOW_DIR / "block.sdc", timing.CORNERS_FILE
NET = "m"   # m0/Z -> m1/D0


def fake_spef(cap: float) -> str:
    """A SPEF of chain.v with one net, m, of `cap` pF."""
    return "\n".join([
        '*SPEF "ieee 1481-1999"', '*DESIGN "chain"', '*DATE "0"', '*VENDOR "ugfab"',
        '*PROGRAM "test_signoff_spec"', '*VERSION "0"', '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"',
        "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER []",
        "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
        f"*D_NET {NET} {cap:g}", "*CONN", "*I m0:Z O", "*I m1:D0 I",
        "*CAP", f"1 m0:Z {cap / 2:g}", f"2 m1:D0 {cap / 2:g}", "*RES", "1 m0:Z m1:D0 10", "*END", ""])


def readback(work: Path, sdc: Path = SDC, corner_file: Path = CORNERS, tweak=None):
    """(timing, problems): the comparison's differences, or the flow's refusal of the files."""
    try:
        cs = timing.signoff_corners(corner_file)
    except UgfabError as e:
        return None, [str(e)]
    if tweak:
        cs = tweak(cs)
    spefs = {}
    for i, rules in enumerate(sorted({c.rules for c in cs})):
        spefs[rules] = timing.spef_path(work, "chain", rules)
        spefs[rules].write_text(fake_spef(0.001 * (i + 1)))
    t = timing.time_corners(CHAIN, "chain", cs, spefs, work, sdc=sdc)
    return t, timing.spec_mismatches(t, timing.signoff_table())


@pytest.fixture(scope="module")
def clean(kit, tmp_path_factory):
    return readback(tmp_path_factory.mktemp("readback"))


def test_flow_files_hold_the_table(clean):
    t, problems = clean
    assert problems == []
    assert t.ok and t.warnings == [], t.why
    table = timing.signoff_table()
    # every corner of the table was defined and read its own SPEF: net m has that file's capacitance
    named = re.findall(r"\w+_\w+C_\dv\d\d", " ".join(table[k] for k in ("setup (max paths)", "hold (min paths)", "typical")))
    assert sorted(c.corner.name for c in t.corners) == sorted(named) and len(named) == 7
    for c in t.corners:
        assert c.wire_cap[NET] == pytest.approx(timing.spef_caps(t.spefs[c.corner.rules])[NET], rel=1e-6)
    caps = {c.corner.check: c.wire_cap[NET] for c in t.corners}
    assert len(set(caps.values())) == 3, caps


# every number of the flow files, outside comments, and the table item that holds it
def _numbers():
    items = {"clk_period": "clock", "io_delay": "input / output delay",
             "set_input_transition": "input transition, output load", "set_load": "input transition, output load",
             "set_timing_derate": "derate", "set_max_transition": "max_transition",
             "max =": "setup (max paths)", "min =": "hold (min paths)", "nom =": "typical"}
    for path in (SDC, CORNERS):
        for n, ln in enumerate(path.read_text().splitlines()):
            code = ln.split("#")[0]
            for m in re.finditer(r"\d+(\.\d+)?", code):
                item = next((v for k, v in items.items() if k in code), None)
                yield pytest.param(path, n, m.start(), m[0], item, id=f"{path.name}:{n + 1}:{m.start() + 1}:{m[0]}")


def _bump(s: str) -> str:
    if "." not in s:
        return str(int(s) + 1)
    places = len(s.split(".")[1])
    return f"{float(s) + 10 ** -places:.{places}f}"


@pytest.mark.parametrize("path,line,col,number,item", list(_numbers()))
def test_moved_number_is_reported(kit, tmp_path, path, line, col, number, item):
    lines = path.read_text().splitlines()
    ln = lines[line]
    lines[line] = ln[:col] + _bump(number) + ln[col + len(number):]
    copy = tmp_path / path.name
    copy.write_text("\n".join(lines) + "\n")
    t, problems = readback(tmp_path, **({"sdc": copy} if path == SDC else {"corner_file": copy}))
    # a corner name is its own item: the flow refuses a corner it has no Liberty for
    want = item or re.search(r"\w+_\w+C_\dv\d\d", lines[line])[0]
    assert any(want in p for p in problems), (lines[line], problems)


SS, FF = "ss_n40C_1v60 = ", "ff_n40C_1v95 = "


@pytest.mark.parametrize("edits,items", [
    # the RC corners of a setup and a hold corner swapped
    ([(SS + '{ check = "setup", rc = "max" }', SS + '{ check = "setup", rc = "min" }'),
      (FF + '{ check = "hold", rc = "min" }', FF + '{ check = "hold", rc = "max" }')],
     ("setup (max paths)", "hold (min paths)")),
    # the max and min rule files swapped
    ([("sky130A.max.calibre", "@"), ("sky130A.min.calibre", "sky130A.max.calibre"), ("@", "sky130A.min.calibre")],
     ("setup (max paths)", "hold (min paths)")),
    # the checks of a setup and a hold corner swapped
    ([(SS + '{ check = "setup"', SS + '{ check = "hold"'), (FF + '{ check = "hold"', FF + '{ check = "setup"')],
     ("setup (max paths)", "hold (min paths)")),
], ids=["rc-of-two-corners", "rc-rule-files", "check-of-two-corners"])
def test_swapped_rc_or_check_is_reported(kit, tmp_path, edits, items):
    text = CORNERS.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    copy = tmp_path / CORNERS.name
    copy.write_text(text)
    _, problems = readback(tmp_path, corner_file=copy)
    for item in items:
        assert any(p.startswith(item) for p in problems), (item, problems)


def test_liberty_of_another_corner_is_reported(kit, tmp_path):
    """The corner file cannot name a Liberty, so a corner is handed another corner's files:
    the comparison sees both the files read and the P/V/T they time the cells at."""
    def tweak(cs):
        other = next(c for c in cs if c.name == "ss_100C_1v60")
        return [dataclasses.replace(c, libs=other.libs) if c.name == "ss_n40C_1v60" else c for c in cs]
    _, problems = readback(tmp_path, tweak=tweak)
    assert any("ss_n40C_1v60 read" in p and "sky130_fd_sc_hd__ss_100C_1v60.lib" in p for p in problems), problems
    assert any("ss_n40C_1v60 times tgmux2 at 1.6 V 100 C" in p for p in problems), problems
    assert any("ss_n40C_1v60 times sky130_fd_sc_hd__dfxbp_1 at 1.6 V 100 C" in p for p in problems), problems


def test_stand_in_is_said(clean, tmp_path):
    t, problems = clean
    assert problems == []
    note = "the kit has no ss_125C_1v60: its ss_100C_1v60 stands in"
    assert note in t.report.read_text()
    assert t.log.read_text().count(note) == 1
    # the kit cells at ss_125C_1v60 are timed at 100 C, ours at 125 C
    pvt = t.corner("ss_125C_1v60").pvt
    assert pvt["sky130_fd_sc_hd__dfxbp_1"] == (1.6, 100.0) and pvt["tgmux2"] == (1.6, 125.0)
    # and without the note the comparison says so
    report = tmp_path / t.report.name
    report.write_text(t.report.read_text().replace("stands in", "is used"))
    problems = timing.spec_mismatches(dataclasses.replace(t, report=report), timing.signoff_table())
    assert [p for p in problems if p.startswith("kit cells at 125 C")], problems


def test_any_warning_fails_a_multi_corner_run(clean, tmp_path):
    bad = tmp_path / "nosuch.sdc"
    bad.write_text(SDC.read_text() + "set_load 0.005 [get_ports nosuch]\n")
    t, _ = readback(tmp_path, sdc=bad)
    assert not t.ok
    assert t.why.startswith("Warning") and "nosuch" in t.why, t.why
    assert "FAILED" in t.report.read_text()
    # the same run without the line passes
    assert clean[0].ok and clean[0].warnings == [], clean[0].why


@pytest.mark.parametrize("old,new,says", [
    ('check = "hold"', 'check = "hols"', "corner ff_n40C_1v95: check 'hols' is none of setup, hold, typical"),
    ('rc = "nom"', 'rc = "typ"', "corner tt_025C_1v80: rc 'typ' is not in [rc] (max, min, nom)"),
    ("[rc]", "[rc", "Expected ']'"),
], ids=["unknown-check", "unknown-rc", "toml-syntax"])
def test_bad_corner_file_is_one_line(kit, tmp_path, old, new, says):
    copy = tmp_path / CORNERS.name
    copy.write_text(CORNERS.read_text().replace(old, new))
    with pytest.raises(UgfabError) as e:
        timing.signoff_corners(copy)
    assert str(e.value).startswith(f"{copy}: ") and says in str(e.value) and "\n" not in str(e.value), e.value


def test_read_back_tolerances_just_either_side():
    """A value write_sdc prints to 4 decimals matches within half its last digit, no more;
    an annotated wire C matches the SPEF within CAP_REL, or CAP_ABS for a vanishing net."""
    d = timing.SDC_ABS
    for v in (1.0, 0.005):
        assert timing._close(v, v + 0.98 * d) and timing._close(v, v - 0.98 * d)
        assert not timing._close(v, v + 1.02 * d) and not timing._close(v, v - 1.02 * d)
    c, r = 0.01, timing.CAP_REL
    assert timing._same_cap(c * (1 + 0.99 * r), c) and timing._same_cap(c * (1 - 0.99 * r), c)
    assert not timing._same_cap(c * (1 + 1.01 * r), c) and not timing._same_cap(c * (1 - 1.01 * r), c)
    assert timing._same_cap(0.99 * timing.CAP_ABS, 0.0) and not timing._same_cap(1.01 * timing.CAP_ABS, 0.0)
