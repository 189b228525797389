"""`ugfab probe`, its committed record views/probe.csv, the reference
lab's corner table reproduced, and the corner where the pfet is strongest against the
nfet chosen from the rows (never from the corner's name)."""
from __future__ import annotations

import dataclasses
import itertools
import re
from pathlib import Path

import pytest

from ugfab import cli, probing
from ugfab.kit import UgfabError

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "views" / "probe.csv"
LAB = Path(__file__).parent / "fixtures" / "corners-and-temperature-lab.txt"   # cp'd from shared/references
# the lab's device names, as its text defines them
LAB_DEVICES = {"NMOS": "sky130_fd_pr__nfet_01v8", "PMOS": "sky130_fd_pr__pfet_01v8"}
UNIT_UA = {"pA": 1e-6, "nA": 1e-3, "µA": 1.0, "mA": 1e3}
# the record's count: 5 devices x 2 sizes x 3 |VGS| x (5 corners + 2 more tt temperatures)
RECORD_ROWS = 210


@pytest.fixture(scope="session")
def fresh(kit, tmp_path_factory) -> list[probing.Row]:
    return probing.probe(jobs=2, workdir=tmp_path_factory.mktemp("probe"))


@pytest.fixture(scope="session")
def fresh_lab(kit, tmp_path_factory) -> list[probing.Row]:
    """The same probe with ngspice as the reference lab ran it (probing.SETTINGS)."""
    return probing.probe(jobs=2, workdir=tmp_path_factory.mktemp("probe_lab"), settings="lab")


@pytest.fixture(scope="session")
def committed() -> list[probing.Row]:
    return probing.read_csv(RECORD)


def scaled(rows: list[probing.Row], key: tuple, f: float) -> list[probing.Row]:
    return [dataclasses.replace(r, id_uA=r.id_uA * f) if r.key == key else r for r in rows]


# ============================================================================ (1) the record

def test_committed_record_equals_a_fresh_run(committed, fresh):
    bad = probing.compare(committed, fresh)
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("f", [1 + 1.1 * probing.RECORD_REL, 1 - 1.1 * probing.RECORD_REL])
def test_compare_fails_just_past_its_gate(committed, f):
    key = committed[len(committed) // 2].key
    bad = probing.compare(scaled(committed, key, f), committed)
    assert len(bad) == 1 and key[0] in bad[0], bad


@pytest.mark.parametrize("f", [1 + 0.9 * probing.RECORD_REL, 1 - 0.9 * probing.RECORD_REL])
def test_compare_passes_just_inside_its_gate(committed, f):
    key = committed[len(committed) // 2].key
    assert probing.compare(scaled(committed, key, f), committed) == []


def test_compare_names_a_point_only_one_side_has(committed):
    bad = probing.compare(committed[1:], committed)
    assert len(bad) == 1 and bad[0].startswith("only in the fresh run")


def test_record_round_trips(committed, tmp_path):
    back = probing.read_csv(probing.write_csv(committed, tmp_path / "p.csv"))
    assert back == committed
    assert (tmp_path / "p.csv").read_text() == RECORD.read_text()


# ============================================================================ (2) the lab

def lab_table() -> dict[tuple, tuple[float, int]]:
    """(device, w, l, vgs, corner) -> (uA, sign of the printed shift; 0 for tt), parsed
    from the lab's text: the header line names the columns."""
    head = re.compile(r"(NMOS|PMOS) ([\d.]+)/([\d.]+), ([\d.]+) V")
    cell = re.compile(r"([\d.]+) (pA|nA|µA|mA)(?: \(([+\u2212-])\d+ %\))?")
    lines = LAB.read_text().splitlines()
    i = next(k for k, s in enumerate(lines) if s.startswith("Corner") and head.search(s))
    cols = [(LAB_DEVICES[k], float(w), float(l), float(v)) for k, w, l, v in head.findall(lines[i])]
    table = {}
    for s in lines[i + 1:]:
        m = re.match(rf"({'|'.join(probing.CORNERS)})(?=\d)", s)
        if not m:
            break
        cells = cell.findall(s[m.end():])
        assert len(cells) == len(cols), s
        for col, (x, unit, sign) in zip(cols, cells):
            table[(*col, m[1])] = (float(x) * UNIT_UA[unit], {"": 0, "+": 1}.get(sign, -1))
    return table


def lab_misses(rows: list[probing.Row], table: dict) -> list[str]:
    at = {r.key: r for r in rows}
    bad = []
    for (dev, w, l, v, corner), (ua, sign) in table.items():
        r = at.get((dev, w, l, corner, probing.NOMINAL_TEMP, v, probing.VDS))
        if r is None:
            bad.append(f"{dev} {w:g}/{l:g} {corner} |VGS| {v:g}: no row")
            continue
        d = probing.deviation(r.id_uA, ua)
        if d > probing.LAB_REL:
            bad.append(f"{dev} {w:g}/{l:g} {corner} |VGS| {v:g}: {r.id_uA:.5g} uA, lab {ua:.5g} "
                       f"({d * 100:.2f} %)")
        if (r.shift_pct_vs_tt > 0) - (r.shift_pct_vs_tt < 0) != sign:
            bad.append(f"{dev} {w:g}/{l:g} {corner} |VGS| {v:g}: shift {r.shift_pct_vs_tt:+.1f} %, "
                       f"the lab's sign {sign:+d}")
    return bad


def test_lab_table_parsed_whole():
    t = lab_table()
    assert {k[4] for k in t} == set(probing.CORNERS)
    assert len(t) == 4 * len(probing.CORNERS)
    assert {k[:4] for k in t} == {(d, w, l, v) for d in LAB_DEVICES.values()
                                  for w, l, v in ((2.0, 0.15, 0.9), (5.0, 1.0, 1.2))}
    assert all(s == 0 for k, (_, s) in t.items() if k[4] == probing.TT)
    assert all(s != 0 for k, (_, s) in t.items() if k[4] != probing.TT)


def test_fresh_run_reproduces_the_lab(fresh_lab):
    t = lab_table()
    bad = lab_misses(fresh_lab, t)
    at = {r.key: r for r in fresh_lab}
    worst = max(probing.deviation(at[(d, w, l, c, probing.NOMINAL_TEMP, v, probing.VDS)].id_uA, ua)
                for (d, w, l, v, c), (ua, _) in t.items())
    print(f"\nworst deviation from the lab table: {worst * 100:.3f} %")
    assert not bad, "\n".join(bad)


def _lab_rows(table: dict) -> list[probing.Row]:
    """Rows that equal the lab's table exactly, with its shift signs."""
    return [probing.Row(d, w, l, c, probing.NOMINAL_TEMP, v, probing.VDS, ua, float(s))
            for (d, w, l, v, c), (ua, s) in table.items()]


@pytest.mark.parametrize("f,fails", [(1 + 1.02 * probing.LAB_REL, True), (1 - 1.02 * probing.LAB_REL, True),
                                     (1 + 0.98 * probing.LAB_REL, False), (1 - 0.98 * probing.LAB_REL, False)])
def test_lab_check_gate(f, fails):
    t = lab_table()
    rows = _lab_rows(t)
    assert lab_misses(rows, t) == []
    key = rows[len(rows) // 2].key
    assert bool(lab_misses(scaled(rows, key, f), t)) == fails


def test_lab_check_catches_a_wrong_sign():
    t = lab_table()
    rows = [dataclasses.replace(r, shift_pct_vs_tt=-r.shift_pct_vs_tt) if r.corner == "sf" else r
            for r in _lab_rows(t)]
    bad = lab_misses(rows, t)
    assert len(bad) == 4 and all("sign" in b for b in bad), bad


# ============================================================================ (3) the choice

def _ref(rows, dev, corner):
    return probing.ref_current(rows, dev, corner)


def test_choice_is_the_largest_ratio_by_the_shifts(committed):
    """The shifts column gives the same choice by another route: (1 + sp) / (1 + sn)."""
    for p, n in probing.DEFAULT_PAIRS:
        corner, ratio = probing.strongest_pfet_corner(committed, p, n)
        by_shift = {}
        for c in probing.CORNERS:
            sp, sn = (next(r.shift_pct_vs_tt for r in committed
                           if r.key == (probing.full_name(d), probing.SHORT_W, probing.DEVICES[d][1], c,
                                        probing.NOMINAL_TEMP, probing.REF_VGS, probing.VDS))
                      for d in (p, n))
            by_shift[c] = (1 + sp / 100) / (1 + sn / 100)
        assert max(by_shift, key=by_shift.get) == corner
        assert abs(by_shift[corner] - ratio) < 1e-4 * ratio
        assert ratio > 1
        # the measured corner: pfet faster and nfet slower than at tt
        assert _ref(committed, p, corner) > _ref(committed, p, probing.TT)
        assert _ref(committed, n, corner) < _ref(committed, n, probing.TT)


def test_choice_follows_the_rows_not_the_names(committed):
    swap = {"sf": "fs", "fs": "sf"}
    swapped = [dataclasses.replace(r, corner=swap.get(r.corner, r.corner)) for r in committed]
    for p, n in probing.DEFAULT_PAIRS:
        c0, r0 = probing.strongest_pfet_corner(committed, p, n)
        c1, r1 = probing.strongest_pfet_corner(swapped, p, n)
        assert c0 in swap and c1 == swap[c0] and r1 == r0


def test_choice_accepts_short_and_kit_names(committed):
    a = probing.strongest_pfet_corner(committed, "pfet_01v8_hvt", "nfet_01v8")
    b = probing.strongest_pfet_corner(committed, "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8")
    assert a == b


@pytest.mark.parametrize("p,n,msg", [("pfet_01v8_bogus", "nfet_01v8", "unknown device"),
                                     ("nfet_01v8", "pfet_01v8", "expected a pfet, then an nfet")])
def test_choice_refuses_bad_devices(committed, p, n, msg):
    with pytest.raises(UgfabError, match=msg) as e:
        probing.strongest_pfet_corner(committed, p, n)
    assert "\n" not in str(e.value)


# ============================================================================ (4) coverage

def test_record_covers_exactly_its_points(committed):
    keys = [r.key for r in committed]
    assert len(keys) == len(set(keys)) == RECORD_ROWS
    want = set()
    for short, c in itertools.product(probing.DEVICES, probing.CORNERS):
        for (w, l), t, v in itertools.product(probing.sizes(short), probing.temps(c), probing.VGS):
            want.add((probing.full_name(short), w, l, c, t, v, probing.VDS))
    assert set(keys) == want
    assert {r.device for r in committed} == {f"sky130_fd_pr__{d}" for d in probing.DEVICES}


def test_record_shifts_are_consistent(committed):
    at = {r.key: r for r in committed}
    for r in committed:
        tt = at[(r.device, r.w, r.l, probing.TT, probing.NOMINAL_TEMP, r.vgs, r.vds)]
        want = (r.id_uA - tt.id_uA) / tt.id_uA * 100
        assert abs(r.shift_pct_vs_tt - want) <= 1e-3 + 1e-6 * abs(want), r
        if r is tt:
            assert r.shift_pct_vs_tt == 0
    # a process corner moves every device of one polarity the same way, at every size and bias
    for c in set(probing.CORNERS) - {probing.TT}:
        for pol in "np":
            signs = {r.shift_pct_vs_tt > 0 for r in committed if r.corner == c
                     and probing.DEVICES[r.device.removeprefix(probing.KIT_PREFIX)][0] == pol}
            assert len(signs) == 1, (c, pol)


# ============================================================================ (5) bad input

@pytest.mark.parametrize("pair,msg", [("pfet_01v8/nfet_bogus", "unknown device 'nfet_bogus'"),
                                      ("nfet_01v8/pfet_01v8", "expected a pfet, then an nfet"),
                                      ("pfet_01v8", "expected PFET/NFET")])
def test_bad_pair_is_one_line_and_writes_nothing(kit, tmp_path, capsys, pair, msg):
    out = tmp_path / "probe.csv"
    rc = cli.main(["probe", "--pair", pair, "--csv", str(out), "--from", str(RECORD)])
    err = capsys.readouterr().err
    assert rc != 0
    assert err.count("\n") == 1 and err.startswith("ugfab: ") and msg in err, err
    assert list(tmp_path.iterdir()) == []


def test_from_record_prints_the_choice(kit, tmp_path, capsys, committed):
    out = tmp_path / "probe.csv"
    assert cli.main(["probe", "--from", str(RECORD), "--pair", "pfet_01v8_hvt/nfet_01v8",
                     "--csv", str(out)]) == 0
    text = capsys.readouterr().out
    corner, ratio = probing.strongest_pfet_corner(committed, "pfet_01v8_hvt", "nfet_01v8")
    assert f"pfet_01v8_hvt/nfet_01v8: pfet strongest against nfet in {corner}, Ip/In {ratio:.3f}" in text
    assert out.read_text() == RECORD.read_text()


def test_failed_write_leaves_no_file(tmp_path):
    bad = [probing.Row("sky130_fd_pr__nfet_01v8", 2, 0.15, "tt", 27, 0.9, 1.8, "x", 0.0)]
    with pytest.raises(ValueError):
        probing.write_csv(bad, tmp_path / "p.csv")
    assert list(tmp_path.iterdir()) == []


def test_malformed_record_is_one_line(tmp_path):
    p = tmp_path / "p.csv"
    p.write_text(RECORD.read_text().replace("id_uA", "id"))
    with pytest.raises(UgfabError, match="header must be") as e:
        probing.read_csv(p)
    assert "\n" not in str(e.value)


# ============================================================================ (6) the README

def readme_tables() -> list[dict[str, list[str]]]:
    text = (ROOT / "README.md").read_text()
    sec = text[text.index("## Process corners, measured"):]
    sec = sec[:sec.index("\n## ", 4)] if "\n## " in sec[4:] else sec
    tables, cur = [], None
    for line in sec.splitlines():
        if not (line.startswith("|") and line.rstrip().endswith("|")):
            cur = None
            continue
        cells = [c.strip().strip("`") for c in line.strip().strip("|").split("|")]
        if cur is None:
            cur = {"": cells[1:]}
            tables.append(cur)
        elif not set("".join(cells)) <= set("-"):
            cur[cells[0]] = cells[1:]
    return tables


def _pct(s: str) -> float:
    m = re.fullmatch(r"([+\u2212-])([\d.]+) %", s)
    assert m, s
    return float(m[2]) * (1 if m[1] == "+" else -1)


def test_readme_names_the_chosen_corner(committed):
    choice, skew = readme_tables()
    assert len(choice) == len(probing.DEFAULT_PAIRS) + 1
    for p, n in probing.DEFAULT_PAIRS:
        corner, ratio = probing.strongest_pfet_corner(committed, p, n)
        c, r, sp, sn = choice[f"{p}/{n}"]
        assert c == corner
        assert r == f"{ratio:.2f} x"
        assert _pct(sp) == round(_ref(committed, p, corner) / _ref(committed, p, probing.TT) * 100 - 100, 1)
        assert _pct(sn) == round(_ref(committed, n, corner) / _ref(committed, n, probing.TT) * 100 - 100, 1)
    # the skewed corners as measured, quoted from the record
    devs = skew[""]
    assert set(skew) - {""} == {"sf", "fs"}
    for c in ("sf", "fs"):
        for d, s in zip(devs, skew[c]):
            assert _pct(s) == round(_ref(committed, d, c) / _ref(committed, d, probing.TT) * 100 - 100, 1)


def test_readme_says_what_the_kit_settings_move(fresh, fresh_lab):
    """README: how many rows the kit's spinit moves against ngspice as it comes, by how
    much at most, and that no short device of our cells is among them."""
    text = (ROOT / "README.md").read_text()
    m = re.search(r"the kit's spinit moves (\d+) of the (\d+) rows by more than ([\d.]+) % \(at most "
                  r"([\d.]+) %, ([a-z0-9_]+) (\S+) in (\w\w)\)", text.replace("\n", " "))
    assert m, "README: sentence on the kit's settings not found"
    moved = probing.compare(fresh, fresh_lab)
    assert int(m[1]) == len(moved) and int(m[2]) == len(fresh) and float(m[3]) == probing.RECORD_REL * 100
    lab = {r.key: r for r in fresh_lab}
    worst = max(fresh, key=lambda r: probing.deviation(r.id_uA, lab[r.key].id_uA))
    assert float(m[4]) == round(probing.deviation(worst.id_uA, lab[worst.key].id_uA) * 100, 2)
    assert (probing.KIT_PREFIX + m[5], m[6], m[7]) == (worst.device, f"{worst.w:g}/{worst.l:g}", worst.corner)
    ours = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    assert not [x for x in moved if any(x.startswith(f"{d} {probing.SHORT_W:g}/") for d in ours)]


def test_a_cells_pair_comes_from_its_schematic():
    assert probing.cell_pair("tgmux2") == ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8")
    with pytest.raises(UgfabError, match="cell tap: pfets none, nfets none: not one pair"):
        probing.cell_pair("tap")


def test_datasheet_names_the_corner_of_the_cells_pair(committed):
    corner, ratio = probing.strongest_pfet_corner(committed, *probing.cell_pair("tgmux2"))
    page = (ROOT / "views" / "tgmux2" / "tgmux2.md").read_text()
    assert f"strongest against its nfet in process corner {corner}: Ip/In {ratio:.2f} x" in page


def test_cli_chooses_for_a_cell(kit, capsys, committed):
    assert cli.main(["probe", "--from", str(RECORD), "--cell", "tgmux2"]) == 0
    corner, ratio = probing.strongest_pfet_corner(committed, "pfet_01v8_hvt", "nfet_01v8")
    assert f"pfet_01v8_hvt/nfet_01v8: pfet strongest against nfet in {corner}, Ip/In {ratio:.3f}" in capsys.readouterr().out
