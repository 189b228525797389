"""tgmux2's Liberty views.

(1) the committed Liberty views parse and hold what docs/liberty.md says: kit-style state
    groups with when/sdf_cond, internal power, gmin-free leakage, limits;
(2) each figure lies within 1 % of a freshly regenerated one, and that gate fails just
    past 1 % for every kind of figure;
(3) the grid interpolates: every group's tables at the centre of the coarsest grid cell
    at every corner, and at the centre of every grid cell at the corner where the ridge
    of the pass gate's output transition is sharpest, lie within 5 % or 2 ps of a
    simulation there, and that gate fails just past its limits;
(4) states that share a group lie within 2 % of each other;
(5) the committed Verilog follows the groups.
"""
from __future__ import annotations

import json
import re

import pytest

from ugfab import boolexpr, char, corners, liberty, spicebench, stick, tech, verilog, views
from ugfab.build import stick_path
from ugfab.kit import UgfabError

CELL = "tgmux2"
VIEWS = tech.view_dir(CELL)
LIBS = {c: tech.liberty_path(CELL, c) for c in corners.LIBERTY_CORNERS}
VFILE = VIEWS / f"{CELL}.v"
# the corner where bilinear reading of the old 9x9 grid missed most (18 %, fall_transition)
DENSE_CORNER = "ss_n40C_1v60"


def _groups(lib, out="Z"):
    return [(t.get("related_pin"), t.get("timing_sense"), t.get("when"), t.get("sdf_cond"))
            for t in liberty.timing_groups(lib, CELL, out)]


# ----------------------------------------------------------------------------- no kit needed

@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_committed_liberty_is_complete(corner):
    lib = liberty.read(LIBS[corner])
    st = stick.parse(stick_path(CELL))
    d = spicebench.logical(CELL)
    assert lib.args == [char.library_name(corner, CELL)]
    for k, v in liberty.THRESHOLDS.items():
        assert float(lib.get(k)) == v, k
    assert lib.get("time_unit") == "1ns" and lib.get("capacitive_load_unit") == ["1", "pf"]
    c = liberty.cell(lib, CELL)
    assert float(c.get("area")) == pytest.approx(st.width * st.height / 1e6)
    assert sorted(g.args[0] for g in c.all("pg_pin")) == sorted(st.supply_pins)
    whens = {g.get("when") for g in c.all("leakage_power")}
    assert whens == {char.condition(d, s.items()) for s in char.free_states(d)}
    for p in st.pin_names("input"):
        pin = c.one("pin", p)
        cap = float(pin.get("capacitance"))
        assert 0.0002 < cap < 0.02, (p, cap)        # 0.2 .. 20 fF: a real, measured value
        assert float(pin.get("max_transition")) == char.MAX_TRANSITION
    # a pass gate's data inputs reach the output; the pair S/SB switches gates only: the
    # sense of S depends on D0/D1, so S and SB get a group per sense with when/sdf_cond
    assert _groups(lib) == [
        ("D0", "positive_unate", None, None),
        ("D1", "positive_unate", None, None),
        ("S", "positive_unate", "!D0&D1", "D0 == 1'b0 && D1 == 1'b1"),
        ("S", "negative_unate", "D0&!D1", "D0 == 1'b1 && D1 == 1'b0"),
        ("SB", "positive_unate", "D0&!D1", "D0 == 1'b1 && D1 == 1'b0"),
        ("SB", "negative_unate", "!D0&D1", "D0 == 1'b0 && D1 == 1'b1"),
    ]
    out = c.one("pin", "Z")
    assert out.get("function") == st.functions["Z"]
    power = [(g.get("related_pin"), g.get("when")) for g in out.all("internal_power")]
    assert power == [(p, w) for p, _, w, _ in _groups(lib)]
    for rel, _sense, when, _ in _groups(lib):
        tabs = liberty.arc_tables(lib, CELL, "Z", rel, when)
        assert set(tabs) == set(liberty.TABLES)
        energy = liberty.power_tables(lib, CELL, "Z", rel, when)
        assert set(energy) == set(liberty.POWER_TABLES)
        for t in list(tabs.values()) + list(energy.values()):
            assert t.index_1 == list(char.SLEWS) and t.index_2 == list(char.LOADS)
        # delays can be negative at slow input slews (the output of a pass gate crosses
        # 50 % before a slowly ramping select does), transitions cannot
        for name in ("rise_transition", "fall_transition"):
            assert all(v > 0 for row in tabs[name].values for v in row), (rel, name)
        i, j = char.SLEWS.index(char.REF_SLEW), char.LOADS.index(char.REF_LOAD)
        assert all(tabs[name].values[i][j] > 0 for name in liberty.TABLES), rel
        # a rising output stores 1/2 C V^2 in the load that the supplies paid more than;
        # at the largest load the internal energy of a rise is positive, of a fall negative
        assert energy["rise_power"].values[-1][-1] > 0 > energy["fall_power"].values[-1][-1], rel
    # an input that toggles while no output moves: D0 when S selects D1, S when D0 = D1
    quiet = {(p, g.get("when")) for p in st.pin_names("input") for g in c.one("pin", p).all("internal_power")}
    assert quiet == {("D0", "!D1&S&!SB"), ("D0", "D1&S&!SB"), ("D1", "!D0&!S&SB"), ("D1", "D0&!S&SB"),
                     ("S", "!D0&!D1"), ("S", "D0&D1")}
    for p, when in quiet:
        t = liberty.power_tables(lib, CELL, p, None, when)
        assert t["rise_power"].index_1 == list(char.SLEWS) and not t["rise_power"].index_2


def test_liberty_reader_matches_writer_and_interpolates():
    t = liberty.arc_tables(liberty.read(LIBS["tt_025C_1v80"]), CELL, "Z", "D0")["cell_rise"]
    i, j = 3, 4
    assert t.at(t.index_1[i], t.index_2[j]) == pytest.approx(t.values[i][j])
    mid = t.at((t.index_1[i] + t.index_1[i + 1]) / 2, (t.index_2[j] + t.index_2[j + 1]) / 2)
    corners4 = t.values[i][j] + t.values[i + 1][j] + t.values[i][j + 1] + t.values[i + 1][j + 1]
    assert mid == pytest.approx(corners4 / 4)
    q = liberty.power_tables(liberty.read(LIBS["tt_025C_1v80"]), CELL, "S", None, "D0&D1")["rise_power"]
    assert q.at((q.index_1[2] + q.index_1[3]) / 2) == pytest.approx((q.values[2][0] + q.values[3][0]) / 2)


def test_liberty_reader_keeps_comments_and_rejects_garbage(tmp_path):
    lib = liberty.read(LIBS["tt_025C_1v80"])
    assert "docs/liberty.md" in " ".join(lib.comments)
    d0 = liberty.timing_groups(lib, CELL, "Z", "D0")[0]
    assert "smallest lies within" in " ".join(d0.comments)
    bad = tmp_path / "bad.lib"
    bad.write_text('library ("x") {\n  cell ("y") {\n    area : 1;\n')
    with pytest.raises(UgfabError, match="not closed|end of file"):
        liberty.read(bad)


def test_function_precedence_is_the_liberty_manuals():
    """Inversion first, then ^, then & (or a blank), then |: A ^ B & C is (A ^ B) & C, which
    differs from A ^ (B & C) at A=B=1, C=0."""
    from itertools import product
    for a, b, c in product((False, True), repeat=3):
        v = {"A": a, "B": b, "C": c}
        assert boolexpr.evaluate("A ^ B & C", v) == ((a != b) and c)
        assert boolexpr.evaluate("A & B ^ C", v) == (a and (b != c))
        assert boolexpr.evaluate("A B | C", v) == ((a and b) or c)
        assert boolexpr.evaluate("!A ^ B", v) == ((not a) != b)
    assert boolexpr.evaluate("A ^ B & C", {"A": True, "B": True, "C": False}) is False


def test_arc_tables_needs_when_where_a_pin_has_two_groups():
    lib = liberty.read(LIBS["tt_025C_1v80"])
    with pytest.raises(UgfabError, match="2 timing groups S->Z"):
        liberty.arc_tables(lib, CELL, "Z", "S")
    with pytest.raises(UgfabError, match="0 timing groups"):
        liberty.arc_tables(lib, CELL, "Z", "S", "D0&D1")


def test_sdf_cond_says_what_when_says():
    """Every conditional group's sdf_cond (Verilog) and when (Liberty) hold in exactly the
    same states of the inputs."""
    d = spicebench.logical(CELL)
    lib = liberty.read(LIBS["tt_025C_1v80"])
    for rel, _, when, sdf in _groups(lib):
        if when is None:
            assert sdf is None
            continue
        for st in char.free_states(d):
            lv = char.levels(d, st)
            by_sdf = all(lv[p] == bool(int(v)) for p, v in re.findall(r"(\w+) == 1'b([01])", sdf))
            assert boolexpr.evaluate(when, lv) == by_sdf, (rel, when, sdf, st)


# --- the committed-against-regenerated gate, just past and just inside 1 %, every kind

def _scale(text: str, kind: str, factor: float, only: str | None = None) -> str:
    """The Liberty text with every figure of one kind multiplied (or only the attribute
    or when-condition named)."""
    def num(x: str) -> str:
        return liberty.fmt(float(x) * factor)

    def values(m):
        body = re.sub(r"-?[0-9.]+(?:e-?\d+)?", lambda n: num(n[0]), m[2])
        return m[1] + body + m[3]

    if kind in liberty.TABLES + liberty.POWER_TABLES:
        # every table of that name
        pat = re.compile(rf"({kind} \([^)]*\) {{.*?values\()(.*?)(\);)", re.S)
        return pat.sub(values, text)
    if kind == "leakage_state":
        pat = re.compile(rf"(value : )([0-9.e-]+)(;\s*when : \"{re.escape(only)}\";)")
        return pat.sub(lambda m: m[1] + num(m[2]) + m[3], text)
    pat = re.compile(rf"(\b{kind} : )([0-9.e-]+)(;)")
    return pat.sub(lambda m: m[1] + num(m[2]) + m[3], text)


KINDS = ["cell_rise", "rise_transition", "rise_power", "fall_power", "capacitance",
         "rise_capacitance", "cell_leakage_power", "max_transition", "max_capacitance"]


@pytest.mark.parametrize("kind", KINDS)
def test_compare_liberty_gate_just_past_one_percent(kind, tmp_path):
    src = LIBS["ss_n40C_1v60"]
    text = src.read_text()
    assert liberty.compare_liberty(src, src) == []
    for factor, caught in ((1.012, True), (0.988, True), (1.008, False), (0.992, False)):
        damaged = _scale(text, kind, factor)
        assert damaged != text, kind
        p = tmp_path / f"{kind}_{factor}.lib"
        p.write_text(damaged)
        miss = liberty.compare_liberty(src, p)
        assert bool(miss) == caught, (kind, factor, miss[:3])


def test_every_leakage_state_is_held_to_one_percent(tmp_path):
    """No floor lets a leakage change through, however small the state's figure (the
    D0 = D1 = 1 states at ff_n40C_1v95 are written at char.LEAK_FLOOR)."""
    src = LIBS["ff_n40C_1v95"]
    text = src.read_text()
    whens = [g.get("when") for g in liberty.cell(liberty.read(src), CELL).all("leakage_power")]
    assert min(float(g.get("value")) for g in liberty.cell(liberty.read(src), CELL).all("leakage_power")) == char.LEAK_FLOOR
    for when in whens:
        for factor, caught in ((1.012, True), (0.988, True), (1.05, True), (1.008, False)):
            p = tmp_path / "leak.lib"
            damaged = _scale(text, "leakage_state", factor, when)
            assert damaged != text
            p.write_text(damaged)
            assert bool(liberty.compare_liberty(src, p)) == caught, (when, factor)


# --- the interpolation gate, just past and just inside 5 % or 2 ps

def _one_point_result(lib, pin: str, name: str, slew: float, load: float, factor: float = 1.0,
                      add: float = 0.0):
    """A CornerResult holding, for the first group of `pin`, the table's own interpolation
    at one point moved by a factor or an offset (ns) on one quantity: what a simulation
    there would have to say to be just inside or just past the gate."""
    d = spicebench.logical(CELL)
    exps = char.experiments(d, [pin])
    e = exps[0]
    conditional = len({x.follows for x in exps}) > 1
    g = char.Group(pin, "Z", "positive_unate" if e.follows else "negative_unate", [e.state], conditional, {})
    cond = char.group_when(d, g)
    tabs = liberty.arc_tables(lib, CELL, "Z", pin, cond[0] if cond else None)
    vals = {n: [[tabs[n].at(slew, load)]] for n in liberty.TABLES}
    vals[name] = [[vals[name][0][0] * factor + add]]
    g.tables, g.per_state = vals, {e.state: vals}
    return char.CornerResult(CELL, corners.parse("tt_025C_1v80"), (slew,), (load,), [g], {}, [], [], {})


@pytest.mark.parametrize("name", liberty.TABLES)
def test_interpolation_gate_relative(name):
    lib = liberty.read(LIBS["tt_025C_1v80"])
    # a point where 5 % of the value is well above 2 ps: the relative limit governs
    slew, load = 0.9, 0.12
    assert liberty.arc_tables(lib, CELL, "Z", "D0")[name].at(slew, load) * 0.945 > char.CHECK_ABS / char.CHECK_REL
    for f, caught in ((1.055, True), (0.945, True), (1.045, False), (0.955, False)):
        r = _one_point_result(lib, "D0", name, slew, load, factor=f)
        assert bool(char.interpolation_misses(LIBS["tt_025C_1v80"], CELL, r)) == caught, (name, f)


@pytest.mark.parametrize("name", liberty.TABLES)
def test_interpolation_gate_floor(name, tmp_path):
    # a table scaled down until 5 % of its values lies below 2 ps: the 2 ps floor governs
    src = LIBS["ff_n40C_1v95"]
    small = tmp_path / src.name
    small.write_text(_scale(src.read_text(), name, 0.3))
    lib = liberty.read(small)
    slew, load = 0.015, 0.0007
    lut = liberty.arc_tables(lib, CELL, "Z", "S", "!D0&D1")[name].at(slew, load)
    assert abs(lut) + 0.0022 < char.CHECK_ABS / char.CHECK_REL
    for add, caught in ((0.0022, True), (-0.0022, True), (0.0018, False), (-0.0018, False)):
        r = _one_point_result(lib, "S", name, slew, load, add=add)
        assert bool(char.interpolation_misses(small, CELL, r)) == caught, (name, add)


def test_coarsest_cell_is_the_largest_step_product():
    cells = char.coarsest_cells()
    ds = max(b - a for a, b in zip(char.SLEWS, char.SLEWS[1:]))
    dl = max(b - a for a, b in zip(char.LOADS, char.LOADS[1:]))
    assert cells and all(char.LOADS[-2] < ld < char.LOADS[-1] for _, ld in cells)
    for s, _ in cells:
        k = next(i for i in range(len(char.SLEWS) - 1) if char.SLEWS[i] < s < char.SLEWS[i + 1])
        assert char.SLEWS[k + 1] - char.SLEWS[k] == pytest.approx(ds)
    assert dl == pytest.approx(char.LOADS[-1] - char.LOADS[-2])


# --- Verilog

def test_committed_verilog_equals_regenerated(tmp_path):
    regen = verilog.write_verilog(CELL, LIBS[verilog.REF_CORNER], tmp_path / VFILE.name)
    assert views.text_differences(VFILE, regen) == []
    bad = tmp_path / "bad.v"
    text = VFILE.read_text()
    m = re.search(r"= \(([0-9.]+),", text)
    bad.write_text(text[:m.start(1)] + f"{float(m[1]) / 2:.3f}" + text[m.end(1):])
    assert views.text_differences(bad, regen)


def test_verilog_specify_follows_the_groups():
    """One path per timing group, conditioned by its sdf_cond, with its polarity and its
    delays at the table point nearest the reference."""
    lib = liberty.read(LIBS[verilog.REF_CORNER])
    paths = re.findall(r"^\s*(?:if \((.*?)\) )?\((\w+) ([+-])=> (\w+)\) = \(([0-9.]+), ([0-9.]+)\);",
                       VFILE.read_text(), re.M)
    i, j = char.SLEWS.index(char.REF_SLEW), char.LOADS.index(char.REF_LOAD)
    want = []
    for rel, sense, when, sdf in _groups(lib):
        t = liberty.arc_tables(lib, CELL, "Z", rel, when)
        want.append((sdf or "", rel, "+" if sense == "positive_unate" else "-", "Z",
                     f"{t['cell_rise'].values[i][j]:.3f}", f"{t['cell_fall'].values[i][j]:.3f}"))
    assert paths == want


def test_bad_corner_and_cell_are_one_line_errors(tmp_path):
    with pytest.raises(UgfabError, match="^corner 'xx_25C_1v80'"):
        char.characterise(CELL, ["xx_25C_1v80"], tmp_path)
    with pytest.raises(UgfabError, match="^cell 'nocell'"):
        char.characterise("nocell", ["tt_025C_1v80"], tmp_path)


# ----------------------------------------------------------------------------- kit

@pytest.fixture(scope="session")
def regenerated(char_cli, tmp_path_factory):
    """Liberty regenerated the way a user asks for it: `ugfab char CELL --corners ...`."""
    return char_cli(CELL, tmp_path_factory.mktemp("liberty"))


@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_committed_liberty_matches_regenerated(regenerated, corner):
    fresh = tech.liberty_path(CELL, corner, regenerated)
    assert liberty.compare_liberty(LIBS[corner], fresh) == []


def test_committed_verilog_matches_fresh_liberty(regenerated, tmp_path):
    regen = verilog.write_verilog(CELL, tech.liberty_path(CELL, verilog.REF_CORNER, regenerated),
                                  tmp_path / VFILE.name)
    assert views.text_differences(VFILE, regen) == []


@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_shared_states_lie_within_two_percent(regenerated, corner):
    """Each group's table is its largest state at every entry, and where states share a
    group the smallest lies within 2 % of it (the record the characteriser keeps)."""
    rec = json.loads((regenerated / "sim" / corner / "states.json").read_text())
    lib = liberty.read(tech.liberty_path(CELL, corner, regenerated))
    shared = 0
    for g in rec["groups"]:
        tabs = liberty.arc_tables(lib, CELL, g["out"], g["pin"], g["when"] or None)
        states = list(g["states"].values())
        shared += len(states) > 1
        for name in liberty.TABLES:
            for i in range(len(rec["slews"])):
                for j in range(len(rec["loads"])):
                    vals = [s[name][i][j] for s in states]
                    hi, lo = max(vals), min(vals)
                    assert tabs[name].values[i][j] == pytest.approx(hi, rel=1e-6, abs=1e-9)
                    assert hi - lo <= char.SPREAD_MAX * max(abs(hi), char.SPREAD_FLOOR), (g["pin"], name, i, j)
    assert shared == 2      # D0 (over D1) and D1 (over D0)


def test_spread_gate_splits_a_group_just_past_two_percent():
    """Two states 2.1 % apart are split into groups of their own with when; 1.9 % apart
    they share one group holding the larger."""
    d = spicebench.logical(CELL)
    exps = char.experiments(d, ["D0"])
    assert len(exps) == 2
    for ratio, split in ((1.021, True), (1.019, False)):
        raw = {}
        for k, _ in enumerate(exps):
            v = 0.1 * (ratio if k else 1.0)
            raw[(k, 0, 0)] = {n: v for n in liberty.TABLES}
        gs = [g for g in char._groups(d, exps, raw, (0.1,), (0.005,)) if g.pin == "D0"]
        assert (len(gs) == 2) == split, ratio
        assert all(g.conditional for g in gs) == split
        assert max(g.tables["cell_rise"][0][0] for g in gs) == pytest.approx(0.1 * ratio)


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
    assert len(re.findall(r"^PIN \d+ ", log, re.M)) == 6 * len(char.SLEWS)


@pytest.fixture(scope="session")
def coarsest(kit, tmp_path_factory):
    """Every group simulated at the centre of the coarsest grid cell(s), every corner."""
    work = tmp_path_factory.mktemp("coarsest")
    pts = char.coarsest_cells()
    slews = sorted({s for s, _ in pts})
    loads = sorted({ld for _, ld in pts})
    return dict(zip(corners.LIBERTY_CORNERS, spicebench.parallel(
        lambda c: char.resimulate(CELL, c, work / c, slews, loads), list(corners.LIBERTY_CORNERS), 2)))


@pytest.mark.parametrize("corner", corners.LIBERTY_CORNERS)
def test_coarsest_cell_interpolates(coarsest, corner):
    r = coarsest[corner]
    assert len(r.groups) == 6
    for idx, xs in ((char.SLEWS, r.slews), (char.LOADS, r.loads)):
        assert all(not any(abs(x - g) < 1e-9 for g in idx) and idx[0] < x < idx[-1] for x in xs)
    assert char.interpolation_misses(LIBS[corner], CELL, r) == []


def test_every_grid_cell_interpolates_at_the_sharpest_corner(kit, tmp_path):
    slews, loads = char.cell_centres()
    r = char.resimulate(CELL, DENSE_CORNER, tmp_path, slews, loads)
    assert len(r.slews) * len(r.loads) == (len(char.SLEWS) - 1) * (len(char.LOADS) - 1)
    assert char.interpolation_misses(LIBS[DENSE_CORNER], CELL, r) == []


def test_interpolation_check_catches_a_halved_entry(coarsest, tmp_path):
    corner = "ss_n40C_1v60"
    src = LIBS[corner]
    text = src.read_text()
    # the last entry of D0's cell_fall table: a corner of the coarsest grid cell
    start = text.index("values(", text.index("cell_fall (", text.index('related_pin : "D0"', text.index("timing ()"))))
    end = text.index(");", start)
    m = list(re.finditer(r"([0-9.]+)\"", text[start:end]))[-1]
    bad = tmp_path / src.name
    k = start + m.start(1)
    bad.write_text(text[:k] + liberty.fmt(float(m[1]) / 2) + text[k + len(m[1]):])
    miss = char.interpolation_misses(bad, CELL, coarsest[corner])
    assert miss and all("D0->Z" in x and "cell_fall" in x for x in miss), miss


def figure_differences(a: str, b: str) -> list[str]:
    """The datasheet's figures: within 1 %, the Liberty comparison's tolerance."""
    return views.figure_differences(a, b, liberty.TOL_REL)


def test_figure_differences_gate():
    assert figure_differences("| a | 86.7 | 1.5 |", "| a | 86.8 | 1.5 |") == []
    assert figure_differences("| a | 86.7 | 1.5 |", "| a | 87.7 | 1.5 |")      # 1.2 %
    assert figure_differences("| a | 86.7 |", "| b | 86.7 |")


def test_datasheet_from_fresh_liberty_says_the_same(regenerated):
    """The datasheet regenerated from a fresh characterisation (and the committed chain
    report and inversion record) gives the committed datasheet's figures within 1 %."""
    import shutil

    from ugfab import chain, datasheet, inversion
    shutil.copy(chain.report_path(CELL), chain.report_path(CELL, regenerated))
    # the cold-against-hot record is not from the Liberty; tests/test_invert.py holds it
    shutil.copy(VIEWS / inversion.file_name(CELL), regenerated)
    fresh = datasheet.text(CELL, regenerated)
    assert figure_differences((VIEWS / f"{CELL}.md").read_text(), fresh) == []
