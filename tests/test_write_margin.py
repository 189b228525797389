"""The configuration latch's write on its extraction: written at the probe's hardest
corner with the Liberty's pulse, the pulse gate on both sides of the measured minimum,
a layout copy with the feedback pfet widened fails the write check, and the held bit
rides out its neighbours switching (and a planted disturb is caught)."""
from __future__ import annotations

import dataclasses

import pytest

import gdsfaults
from ugfab import build, corners, magic, probing, stick, tech
from ugfab import layers as L
from ugfab import writemargin as wm

JOBS = 1                # one ngspice at a time: the test run's other worker has the other core
# Until the latch's Liberty views exist, the write pulse (ns) for a corner without one:
# about twice the narrowest write at the slowest corner the tests use (fs_125C_1v80)
STANDIN_PULSE_NS = 0.3
GATE_STEP = 0.02        # "just above" and "just below" the narrowest write: +-2 %
# the feedback pfet widened to this (um) fails a write even with a long pulse at the
# probe's process at 27 C (the sweep of layout copies first fails at 3.5 um there)
FAULT_W_UM = 4.5
PLANT_COUPLE_FF = 5.0   # D to Q: far beyond the layout's own coupling (0.03 fF extracted)


def _pulse(c: corners.Corner) -> float:
    p = wm.liberty_pulse(c)
    return p.ns if p.ns is not None else STANDIN_PULSE_NS


@pytest.fixture(scope="module")
def parts(kit, tmp_path_factory):
    return wm.parts(tmp_path_factory.mktemp("wm_parts"))


@pytest.fixture(scope="module")
def picked(kit, parts):
    return wm.picked_process(extracted=parts.latch)


def test_picked_process_comes_from_the_rows(kit, parts):
    rows = probing.read_csv(probing.RECORD)
    assert wm.picked_process(rows, parts.latch) == "fs"
    # the same rows with the fs and sf currents traded: the choice follows the numbers
    swap = {"fs": "sf", "sf": "fs"}
    traded = [dataclasses.replace(r, corner=swap.get(r.corner, r.corner)) for r in rows]
    assert wm.picked_process(traded, parts.latch) == "sf"
    assert wm.device_pair(parts.latch) == ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8")
    names = [c.name for c in wm.margin_corners("fs")]
    assert names[:4] == ["fs_n40C_1v80", "fs_125C_1v80", "fs_n40C_1v60", "fs_125C_1v60"]
    assert set(corners.LIBERTY_CORNERS) <= set(names)


def _liberty(path, corner: str, values: tuple[float, float, float]):
    path.write_text(f"""library ("ugfab_{corner}") {{
  cell ("{wm.CELL}") {{
    pin ("WE") {{
      direction : "input";
      timing () {{
        related_pin : "WE";
        timing_type : "min_pulse_width";
        rise_constraint ("constraint_3_0_1") {{
          index_1("0.01, 0.5, 1.5");
          values("{values[0]}, {values[1]}, {values[2]}");
        }}
      }}
    }}
  }}
}}
""")


def test_pulse_is_read_from_the_corner_liberty(tmp_path):
    _liberty(tech.liberty_path(wm.CELL, "tt_025C_1v80", tmp_path), "tt_025C_1v80", (0.2, 0.7, 1.7))
    _liberty(tech.liberty_path(wm.CELL, "tt_100C_1v80", tmp_path), "tt_100C_1v80", (0.25, 0.75, 1.75))
    own = wm.liberty_pulse(corners.parse("tt_025C_1v80"), tmp_path)
    # interpolated at the bench's WE slew between the 0.01 and 0.5 ns points
    want = 0.2 + (wm.WE_SLEW_NS - 0.01) / (0.5 - 0.01) * 0.5
    assert own.ns == pytest.approx(want) and own.rule == "tt_025C_1v80"
    # a corner outside the set: the largest of the set at its supply
    extra = wm.liberty_pulse(corners.parse("fs_125C_1v80"), tmp_path)
    assert extra.ns == pytest.approx(0.25 + (wm.WE_SLEW_NS - 0.01) / 0.49 * 0.5)
    assert "tt_100C_1v80" in extra.rule
    # nothing at 1.60 V and no view of a Liberty corner: no width at all
    assert wm.liberty_pulse(corners.parse("fs_125C_1v60"), tmp_path).ns is None
    assert wm.liberty_pulse(corners.parse("ss_100C_1v60"), tmp_path).ns is None


def test_write_at_liberty_pulse_and_the_gate_around_the_minimum(kit, parts, picked, tmp_path):
    hot, cold = (corners.make(picked, t, wm.NOMINAL_VDD) for t in (max(wm.HARD_TEMPS), min(wm.HARD_TEMPS)))
    pulse = _pulse(hot)
    [m] = wm.margin([hot], parts, JOBS, tmp_path / "margin", pulses={hot.name: pulse})
    assert m.at_liberty == {"0": True, "1": True}, m
    assert all(m.narrowest.values()) and not any(m.floor.values()), m
    assert wm.write_ok(parts.latch, cold, _pulse(cold), parts, tmp_path / "cold")
    # the gate on both sides of the narrowest write (the slower direction decides), in
    # one session
    above, below = m.worst_ns * (1 + GATE_STEP), m.worst_ns * (1 - GATE_STEP)
    [res] = wm.write_results([parts.latch], hot, [above, below], parts, tmp_path / "gate")
    assert all(res[(above, q)] for q in wm.DIRECTIONS), res
    assert not all(res[(below, q)] for q in wm.DIRECTIONS), res


def test_widened_feedback_pfet_fails_the_write_check(kit, parts, picked, tmp_path):
    c = corners.make(picked, 27, wm.NOMINAL_VDD)
    b = build.build(build.stick_path(wm.CELL), tmp_path / "built", signoff=False)
    gate_w = _drawn(b)
    _gate, edits = gdsfaults.widened_pfet(b.geometry, wm.latch_pins().q, stick.nm(FAULT_W_UM) - gate_w)
    gds = gdsfaults.edited(b.gds, wm.CELL, tmp_path / "wide", *edits)
    pex = magic.extract(gds, wm.CELL, tmp_path / "wide", "pex")
    # the copy extracts as the same cell with that one pfet wider
    assert _pfet_widths(pex) == sorted([gate_w / 1000, FAULT_W_UM])
    assert _pfet_widths(parts.latch) == [gate_w / 1000] * 2
    pulse = _pulse(c)
    assert wm.write_ok(parts.latch, c, pulse, parts, tmp_path / "real")
    assert not wm.write_ok(pex, c, pulse, parts, tmp_path / "fault")
    # the same two in one circuit: only the write the widened pfet fights fails
    real, fault = wm.write_results([parts.latch, pex], c, [pulse], parts, tmp_path / "both")
    assert all(real.values()), real
    assert fault == {(pulse, "0"): False, (pulse, "1"): True}, fault


def _drawn(b) -> int:
    """The drawn width (nm) of the p diffusion, from the compiled geometry."""
    ws = {r[3] - r[1] for r in b.geometry.shapes[L.DIFF] if r[1] > b.geometry.stick.height // 2}
    assert len(ws) == 1
    return ws.pop()


def _pfet_widths(pex) -> list[float]:
    out = []
    for line in pex.read_text().splitlines():
        if "pfet" in line:
            out.append(float(line.split(" w=")[1].split()[0]))
    return sorted(out)


def test_hold_survives_toggling_at_fast_and_slow_corner(kit, parts, tmp_path):
    res = wm.disturb([corners.parse("ff_n40C_1v95"), corners.parse("ss_n40C_1v60")], parts, JOBS, tmp_path)
    for d in res:
        assert d.ok, d
        assert len(d.excursion) == len(wm.DIRECTIONS) * len(wm.PHASES)
        assert 0 < d.worst < wm.RAIL_FRAC, d


def test_planted_disturb_is_caught(kit, parts, tmp_path):
    [d] = wm.disturb([corners.parse("ff_n40C_1v95")], parts, JOBS, tmp_path, couple_ff=PLANT_COUPLE_FF)
    assert not d.ok, d
    assert d.worst > wm.RAIL_FRAC, d


def test_report_is_deterministic():
    pulse = wm.Pulse(0.25, "tt_025C_1v80")
    ms = [wm.Margin("tt_025C_1v80", pulse, {"0": True, "1": True}, {"0": 0.2031, "1": 0.2042},
                    {"0": False, "1": False}),
          wm.Margin("fs_125C_1v60", wm.Pulse(None, "no Liberty at 1.60 V"), None,
                    {"0": 0.321, "1": None}, {"0": False, "1": False})]
    us = [wm.Upsize("fs_027C_1v80", 0.25, {("schematic", "static"): 3.25, ("schematic", "pulse"): 2.0},
                    {"schematic": [1.0, 1.25, 1.5]}),
          wm.Upsize("ff_027C_1v80", 0.25, {("schematic", "static"): 5.5, ("schematic", "pulse"): 3.0},
                    {"schematic": [1.0, 1.25, 1.5]}, {("schematic", "pulse"): [4.5, 5.0]})]
    ds = [wm.Disturb("ff_n40C_1v95", {(b, p): 0.031 for b in wm.DIRECTIONS for p in wm.PHASES},
                     {(b, p): False for b in wm.DIRECTIONS for p in wm.PHASES})]
    text = wm.report(ms, us, ds, "fs")
    assert text == wm.report(ms, us, ds, "fs")
    assert "| tt_025C_1v80 | 250 (tt_025C_1v80) | yes / yes | 203 / 204 | 1.22 |" in text
    assert "| fs_125C_1v60 | - (no Liberty at 1.60 V) | - | 321 / - | - |" in text
    assert "| fs_027C_1v80 | 3.25 | 2.00 |" in text
    assert "| ff_027C_1v80 | 5.50 | 3.00 (writes again: 4.5, 5) |" in text
    assert "schematic, pulse: smallest 2.00 at fs_027C_1v80" in text
    assert "| ff_n40C_1v95 | 3.1% / 3.1% | 3.1% / 3.1% | no | yes |" in text


# ----------------------------------------------------------------------------- the record
RECORD = tech.view_dir(wm.CELL) / wm.file_name()
# the record's rows re-run here: the probe's process (the margin at both temperature
# extremes and supplies, the fault at its hottest corner) and the disturb at one corner
RECHECK_FAULT_TEMP = 125
RECHECK_DISTURB = "ss_n40C_1v60"
RECORD_REL = 0.01       # as every other committed figure


def _rows_of(text: str, corners_: set[str]) -> dict[tuple[str, str], str]:
    """(section heading, corner) -> the table row of that corner in that section."""
    out, sec = {}, ""
    for ln in text.splitlines():
        if ln.startswith("## "):
            sec = ln
        elif ln.startswith("| ") and ln.split("|")[1].strip() in corners_:
            out[(sec, ln.split("|")[1].strip())] = ln
    return out


def test_committed_record_is_a_fresh_run(kit, parts, picked, tmp_path):
    """The committed write record's rows at the probe's process (margin and fault) and
    one disturb row, against the same studies run now (the layout copies of the fault
    study at the record's widths)."""
    from ugfab import views
    text = RECORD.read_text()
    assert f"(probe record): {picked}." in text
    ms = wm.margin([c for c in wm.margin_corners(picked) if c.process == picked], parts, JOBS, tmp_path / "m")
    hot = corners.make(picked, RECHECK_FAULT_TEMP, wm.NOMINAL_VDD)
    b = build.build(build.stick_path(wm.CELL), tmp_path / "built", signoff=False)
    layouts = {w: (parts.latch if w == 1.0 else wm.widened_copy(b, w, tmp_path / "lay" / f"w{w:g}"))
               for w in wm.RECORD_LAYOUT_WIDTHS}
    us = wm.upsize([hot], parts, JOBS, tmp_path / "u", layouts=layouts)
    ds = wm.disturb([corners.parse(RECHECK_DISTURB)], parts, JOBS, tmp_path / "d")
    fresh = wm.report(ms, us, ds, picked)
    names = {m.corner for m in ms} | {u.corner for u in us} | {d.corner for d in ds}
    want, have = _rows_of(fresh, names), _rows_of(text, names)
    # each fresh row is in the record, in the same section (the record has more rows)
    assert len(want) == len(ms) + len(us) + len(ds) and set(want) <= set(have), sorted(set(want) - set(have))
    for k in want:
        assert views.figure_differences(have[k], want[k], RECORD_REL) == [], (have[k], want[k])
