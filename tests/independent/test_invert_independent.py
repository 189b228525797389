"""The two temperature-inversion records against an independent bench
(invert_bench.py, on bench.py's deck code; nothing of the code that wrote them).

1. views/tgmux2/tgmux2.invert.csv: every delay of every row re-measured at its corner
   (six: ss, -40 / 125 C, 1.40 / 1.60 / 1.80 V), the largest over the sensitising
   states, within invert_bench.REL = 0.2 %; every verdict recomputed from the bench's
   delays (a verdict the bench cannot tell from the record's within REL of the tie limit
   is printed, not failed); one row per arc, edge and supply.
   Measured (this bench against the record): where the characteriser's output has
   settled, within 0.072 % (D0->Z fall, ss_n40C_1v60); the bench's own numbers move by
   < 0.02 % with a 4x finer time step or a 4x longer hold. The record's D0->Z and D1->Z
   fall at ss_n40C_1v40 lie 0.56 % below the bench: there the characteriser's hold
   lets Z start its fall from 99.0 % of VDD (inside its own 2 % settle tolerance), which
   shortens the 50 % crossing; bench.py, holding Z to 0.5 % of its rail, reproduces the
   record's figure within 0.1 % when given the characteriser's hold (1.85 ns there).
   The characteriser itself, run with a 4x hold and its print step (which bounds the
   time step) at stop time / 4000 instead of / 1000, gives 155.844 ps against this
   bench's 155.850 (a 4x hold alone: 155.41, the step growing with the stop time).
   Those two rows fail here until the record is regenerated from a settled run.
   Verdicts: all 24 are the bench's; four lie within REL of the tie limit (D0->Z and
   D1->Z fall at 1.80 V, tie by 0.67 %; S->Z and SB->Z fall at 1.40 V, cold by 1.34 %),
   where the bench would also accept the neighbouring verdict (printed).
2. docs/kit-inv1.md: every "ours" figure (the six-corner table and the pair table, 11
   corners) re-measured on the kit's inv_1 netlist within invert_bench.INV_REL = 0.05 %
   plus the markdown's rounding (0.05 ps); each pair's yes/no and the summary line's
   range recomputed. Measured: beyond the rounding, within 0.04 ps (0.011 %,
   ss_n40C_1v28 rise).

Damaged copies (a delay doubled, rise and fall swapped, cold and hot swapped, a verdict
flipped, an arc's smallest state in place of its largest) must fail on what was damaged;
each tolerance has a case just inside (passes) and just past (fails) its limit.

The simulations run once per module (`make test` runs a module on one worker).
"""
from __future__ import annotations

import dataclasses
import re
import time
from pathlib import Path

import pytest

from . import bench as B
from . import invert_bench as I

# docs/kit-inv1.md's corners, as the report lists them
KIT_CORNERS = {"tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95", "ff_100C_1v95",
               "ss_n40C_1v28", "ss_n40C_1v40", "ss_100C_1v40", "tt_100C_1v80", "ff_n40C_1v65",
               "ff_100C_1v65"}
RECORD_CORNERS = {f"ss_{t}C_{v}" for t in ("n40", "125") for v in ("1v40", "1v60", "1v80")}


@pytest.fixture(scope="module")
def cell_run(kit, tmp_path_factory):
    """(cell, {corner: CellSims}, wall s) for every corner of the committed CSV."""
    folder = tmp_path_factory.mktemp("invert_cell")
    t0 = time.monotonic()
    dut = B.make_dut(folder / "dut", I.CELL)
    sims = I.simulate_cell(dut, I.record_corners(I.read_record()), folder / "sims")
    return B.read_stick(B.CELLS / f"{I.CELL}.stk"), sims, time.monotonic() - t0


@pytest.fixture(scope="module")
def inv_run(kit, tmp_path_factory):
    """({corner: {"rise", "fall"} ps}, wall s) for every corner of docs/kit-inv1.md."""
    folder = tmp_path_factory.mktemp("invert_inv")
    t0 = time.monotonic()
    sims = I.simulate_inv(I.inv_corners(I.KIT_DOC.read_text()), folder)
    return sims, time.monotonic() - t0


def _new(old: list, new: list) -> set:
    """Misses of a damaged copy that the committed file does not have (same row, field, text)."""
    return set(new) - set(old)


def _fields(misses) -> set[tuple[str, str]]:
    return {(m.where, m.field) for m in misses}


# ============================================================================ no kit needed

def test_corner_names_as_the_kit_writes_them():
    assert I.corner_name("ss", -40, 1.4) == "ss_n40C_1v40"
    assert I.corner_name("tt", 25, 1.8) == "tt_025C_1v80"
    assert I.corner_name("FF", 100, 1.95) == "ff_100C_1v95"
    assert I.corner_name("ss", 125, 1.28) == "ss_125C_1v28"
    assert B.corner(I.corner_name("ff", -40, 1.65)) == B.Corner("ff_n40C_1v65", "ff", -40.0, 1.65)


def test_record_shape():
    rows = I.read_record()
    assert len(rows) == 24
    assert {r.arc for r in rows} == {"D0->Z", "D1->Z", "S->Z", "SB->Z"}
    assert {r.edge for r in rows} == set(I.EDGES)
    assert {r.process for r in rows} == {"ss"} and {r.cell for r in rows} == {I.CELL}
    assert sorted({r.vdd for r in rows}) == [1.40, 1.60, 1.80]
    assert {(r.temp_cold, r.temp_hot) for r in rows} == {(-40.0, 125.0)}
    assert set(I.record_corners(rows)) == RECORD_CORNERS
    assert len({r.key for r in rows}) == 24


def test_kit_doc_shape():
    text = I.KIT_DOC.read_text()
    figs, verdicts, summary = I.read_kit_doc(text)
    assert set(I.inv_corners(text)) == KIT_CORNERS
    assert len([f for f in figs if f.table == I.SIX]) == 6 * 2
    assert len([f for f in figs if f.table == I.PAIRS]) == 5 * 2 * 2
    assert len(verdicts) == 10 and {v.says for v in verdicts} <= {"yes", "no"}
    assert [s[0] for s in summary] == ["rise", "fall"]
    # a six-corner row that is also a pair's end holds the same figure there
    six = {(f.corner, f.edge): f.ps for f in figs if f.table == I.SIX}
    both = [(f, six[(f.corner, f.edge)]) for f in figs if f.table == I.PAIRS and (f.corner, f.edge) in six]
    assert len(both) == 10
    assert all(f.ps == v for f, v in both), [(f.where, f.ps, v) for f, v in both if f.ps != v]


def test_verdict_regions():
    """The tie limit, and which verdicts a box of the bench's resolution reaches: just
    inside and just outside each boundary."""
    assert I.verdict(100, 99.01) == "tie" and I.verdict(100, 98.99) == "cold"
    assert I.verdict(99.01, 100) == "tie" and I.verdict(98.99, 100) == "hot"
    # cold 100 +- 0.2, hot h +- 0.2: "cold" is reachable while 0.99 x 100.2 >= h - 0.2
    assert "cold" in I.verdicts_within(100, 99.39, 0.2, 0.2)
    assert "cold" not in I.verdicts_within(100, 99.41, 0.2, 0.2)
    # "tie" is reachable from below while (100 - 0.2) - (h + 0.2) < 0.01 x (100 - 0.2)
    assert "tie" in I.verdicts_within(100, 98.61, 0.2, 0.2)
    assert I.verdicts_within(100, 98.59, 0.2, 0.2) == {"cold"}
    # and from above, mirrored
    assert "tie" in I.verdicts_within(98.61, 100, 0.2, 0.2)
    assert I.verdicts_within(98.59, 100, 0.2, 0.2) == {"hot"}
    assert I.verdicts_within(100, 100, 0.2, 0.2) == {"tie"}


def test_markdown_editing():
    text = I.KIT_DOC.read_text()
    bad = I.set_figure(text, "ss_n40C_1v28", "fall ours", "123.4")
    assert I.get_figure(bad, "ss_n40C_1v28", "fall ours") == "123.4"
    assert I.get_figure(bad, "ss_n40C_1v28", "rise ours") == I.get_figure(text, "ss_n40C_1v28", "rise ours")
    assert len(bad.splitlines()) == len(text.splitlines())
    with pytest.raises(ValueError):
        I.set_figure(text, "no such row", "fall ours", "1")


# ============================================================================ 1. tgmux2 record

def test_record_against_the_bench(cell_run):
    cell, sims, wall = cell_run
    rows = I.read_record()
    assert set(sims) == RECORD_CORNERS
    for n, s in sims.items():
        # every arc and edge, each state of it simulated
        assert set(s.delays) == {(a, e) for a, _, _ in I.arcs(cell) for e in I.EDGES}
        assert all(len(v) == 2 for v in s.delays.values()), n
        assert s.rdrv[0] > s.rdrv[1] > 0, (n, s.rdrv)      # the inv_1's pfet is the weaker
    misses, notes = I.check_record(rows, sims, cell)
    dev = I.deviations(rows, sims)
    print(f"\n{I.CELL} record against the independent bench ({sum(s.decks for s in sims.values())} "
          f"decks, {wall:.0f} s wall): largest deviations\n  "
          + "\n  ".join(f"{100 * d:.3f} %  {w}" for d, w in dev[:4])
          + ("\nnot told apart:\n  " + "\n  ".join(notes) if notes else ""))
    assert len(dev) == 48
    assert not misses, "\n".join(map(str, misses))


def test_record_verdicts_recomputed(cell_run):
    """Every verdict of the record is the bench's, or is one the bench cannot tell from its
    own within REL of the tie limit (printed)."""
    cell, sims, _ = cell_run
    rows = I.read_record()
    mine = I.bench_rows(rows, sims)
    same = [r for r, m in zip(rows, mine) if r.slower == m.slower]
    misses, notes = I.check_record(rows, sims, cell)
    assert not [m for m in misses if m.field in ("slower", "self")], "\n".join(map(str, misses))
    assert len(same) + len(notes) == len(rows)
    # all three verdicts occur, so each kind of verdict was compared
    assert {m.slower for m in mine} == {"cold", "hot", "tie"}
    near = [(m, I.verdicts_within(m.cold_ps, m.hot_ps, I.REL * m.cold_ps, I.REL * m.hot_ps)) for m in mine]
    print(f"\nverdicts: {len(same)} of {len(rows)} the bench's"
          + "".join(f"\n  {n}" for n in notes)
          + "\nwithin REL of the tie limit (a record saying any of these would pass):"
          + "".join(f"\n  {m.where}: bench {m.slower} ({m.cold_ps:.3f} / {m.hot_ps:.3f} ps): {sorted(v)}"
                    for m, v in near if len(v) > 1))


def test_record_gate(cell_run, tmp_path):
    """REL: the bench's own rows pass; one delay moved to just inside passes, just past fails."""
    cell, sims, _ = cell_run
    clean = I.bench_rows(I.read_record(), sims)
    assert I.check_record(clean, sims, cell) == ([], [])
    k = next(i for i, r in enumerate(clean) if (r.arc, r.edge, r.vdd) == ("S->Z", "rise", 1.60))
    for f, fails in ((1 + 1.02 * I.REL, True), (1 - 1.02 * I.REL, True),
                     (1 + 0.98 * I.REL, False), (1 - 0.98 * I.REL, False)):
        rows = list(clean)
        rows[k] = I.with_delays(clean[k], clean[k].cold_ps * f, clean[k].hot_ps)
        misses, _ = I.check_record(rows, sims, cell)
        assert bool(misses) == fails, (f, misses)
        if fails:
            assert _fields(misses) == {(clean[k].where, "cold")}


def test_tie_limit_handling(cell_run):
    """A record verdict the bench cannot tell from its own (its delays within REL of the
    tie limit) is noted, not failed; one beyond that fails."""
    cell, sims, _ = cell_run
    clean = I.bench_rows(I.read_record(), sims)
    k = next(i for i, r in enumerate(clean) if (r.arc, r.edge, r.vdd) == ("S->Z", "fall", 1.40))
    r = clean[k]
    fake = {n: dataclasses.replace(s, delays=dict(s.delays)) for n, s in sims.items()}

    def bench_says(cold, hot):
        for t, v in ((r.temp_cold, cold), (r.temp_hot, hot)):
            for arc in ("S->Z", "SB->Z"):
                fake[r.corner(t)].delays[(arc, "fall")] = {"a": v, "b": v * 0.999}
    # bench: a tie by 0.95 %; record: cold by 1.2 %, each delay within 0.15 % of the bench
    bench_says(100.0, 99.05)
    rows = [I.with_delays(x, 100.15, 98.95) if x.key[1:] == r.key[1:] and x.arc in ("S->Z", "SB->Z") else x
            for x in clean]
    assert all(x.slower == "cold" for x in rows if x.key[1:] == r.key[1:] and x.arc in ("S->Z", "SB->Z"))
    misses, notes = I.check_record(rows, sims=fake, cell=cell)
    assert not misses and len(notes) == 2 and all("tie limit" in n for n in notes), (misses, notes)
    # bench: a tie by 0.5 %: no record within REL of it can say cold
    bench_says(100.0, 99.5)
    misses, _ = I.check_record(rows, sims=fake, cell=cell)
    assert {m.field for m in misses} == {"slower", "hot"}, misses


def test_row_coverage(cell_run, tmp_path):
    """One row per arc, edge and supply: a row dropped, or written twice, fails."""
    cell, sims, _ = cell_run
    clean = I.bench_rows(I.read_record(), sims)
    r = clean[5]
    want = [(f"{r.arc} {r.edge} {r.vdd:.2f} V", "rows")]
    misses, _ = I.check_record(clean[:5] + clean[6:], sims, cell)
    assert [(m.where, m.field) for m in misses] == want, misses
    misses, _ = I.check_record(clean + [r], sims, cell)
    assert [(m.where, m.field) for m in misses] == want, misses
    other = dataclasses.replace(clean[0], arc="D0->Q")
    misses, _ = I.check_record(clean + [other], sims, cell)
    assert [(m.where, m.field) for m in misses] == [(other.where, "arc")], misses


# ---- damaged copies of the committed record

def _damaged(rows: list[I.Row], tmp_path: Path, edit) -> list[I.Row]:
    """Written and read back as a CSV: the damage survives the file's own format."""
    return I.read_record(I.write_record(edit(list(rows)), tmp_path / "damaged.csv"))


def test_a_doubled_delay_is_caught(cell_run, tmp_path):
    cell, sims, _ = cell_run
    rows = I.read_record()
    old, _ = I.check_record(rows, sims, cell)
    for k, r in enumerate(rows):
        for field in ("cold", "hot"):
            def edit(rs, k=k, r=r, field=field):
                rs[k] = I.with_delays(r, r.cold_ps * (2 if field == "cold" else 1),
                                      r.hot_ps * (2 if field == "hot" else 1))
                return rs
            new = _new(old, I.check_record(_damaged(rows, tmp_path, edit), sims, cell)[0])
            assert (r.where, field) in _fields(new), (r.where, field, new)


def _swap_edges(rs):
    by = {r.key: r for r in rs}
    other = {"rise": "fall", "fall": "rise"}
    return [I.with_delays(r, by[(r.arc, other[r.edge], r.key[2])].cold_ps,
                          by[(r.arc, other[r.edge], r.key[2])].hot_ps) for r in rs]


def test_rise_and_fall_swapped_are_caught(cell_run, tmp_path):
    cell, sims, _ = cell_run
    rows = I.read_record()
    old, _ = I.check_record(rows, sims, cell)
    new = _new(old, I.check_record(_damaged(rows, tmp_path, _swap_edges), sims, cell)[0])
    want = {(r.where, f) for r in rows for f in ("cold", "hot")}
    assert want <= _fields(new), sorted(want - _fields(new))


def test_cold_and_hot_swapped_are_caught(cell_run, tmp_path):
    """The delays swapped (the verdict following them), and the verdict alone flipped."""
    cell, sims, _ = cell_run
    rows = I.read_record()
    old, _ = I.check_record(rows, sims, cell)
    new = _new(old, I.check_record(
        _damaged(rows, tmp_path, lambda rs: [I.with_delays(r, r.hot_ps, r.cold_ps) for r in rs]), sims, cell)[0])
    # every row whose cold and hot differ by more than twice the tolerance, on both delays
    apart = [r for r in I.bench_rows(rows, sims) if abs(r.hot_ps - r.cold_ps) > 2 * I.REL * max(r.hot_ps, r.cold_ps)]
    assert len(apart) == len(rows)
    want = {(r.where, f) for r in apart for f in ("cold", "hot")}
    assert want <= _fields(new), sorted(want - _fields(new))
    flip = {"cold": "hot", "hot": "cold", "tie": "tie"}
    new = _new(old, I.check_record(
        _damaged(rows, tmp_path, lambda rs: [dataclasses.replace(r, slower=flip[r.slower]) for r in rs]),
        sims, cell)[0])
    flipped = [r for r in rows if r.slower != "tie"]
    assert flipped
    want = {(r.where, f) for r in flipped for f in ("self", "slower")}
    assert want <= _fields(new), sorted(want - _fields(new))


def test_smallest_state_instead_of_largest_is_caught(cell_run, tmp_path):
    """The record's rows of an arc holding the bench's smallest state: caught wherever the
    states differ by more than REL (tgmux2: S->Z and SB->Z rise, 0.17-0.27 %); where they
    differ by less (D0->Z, D1->Z, S->Z fall) no bench can tell the two apart."""
    cell, sims, _ = cell_run
    rows = I.read_record()
    old, _ = I.check_record(rows, sims, cell)
    small = {r.key: r for r in I.bench_rows(rows, sims, pick=I.smallest)}
    spread = {}
    for r in rows:
        for f, t in (("cold", r.temp_cold), ("hot", r.temp_hot)):
            hi = I.largest(sims, r.corner(t), r.arc, r.edge)
            spread[(r.where, f)] = (hi - I.smallest(sims, r.corner(t), r.arc, r.edge)) / hi
    for arc in ("D0->Z", "D1->Z", "S->Z", "SB->Z"):
        bad = _damaged(rows, tmp_path, lambda rs: [small[r.key] if r.arc == arc else r for r in rs])
        new = _new(old, I.check_record(bad, sims, cell)[0])
        want = {k for k, v in spread.items() if k[0].startswith(arc + " ") and v > I.REL * 1.001}
        got = {k for k in _fields(new) if k[1] in ("cold", "hot")}
        assert want <= got, (arc, sorted(want - got))
        assert all("smallest state" in m.what for m in new if (m.where, m.field) in want)
        print(f"\n{arc}: states differ by at most "
              f"{100 * max(v for k, v in spread.items() if k[0].startswith(arc + ' ')):.3f} %; "
              f"the smallest-state copy caught on {len(want)} of 12 delays")
    caught = [k for k, v in spread.items() if v > I.REL * 1.001]
    assert len(caught) >= 4 and all(k[0].split()[0] in ("S->Z", "SB->Z") for k in caught), caught


# ============================================================================ 2. kit inv_1 markdown

def test_kit_doc_against_the_bench(inv_run):
    sims, wall = inv_run
    text = I.KIT_DOC.read_text()
    assert set(sims) == KIT_CORNERS
    misses, notes = I.check_kit_doc(text, sims)
    dev = I.inv_deviations(text, sims)
    print(f"\ndocs/kit-inv1.md against the independent bench ({len(sims)} decks, {wall:.0f} s wall): "
          "largest deviations beyond the rounding\n  "
          + "\n  ".join(f"{100 * d:.4f} % ({100 * r:.3f} % in all)  {w}" for d, r, w in dev[:3])
          + ("\nnot told apart:\n  " + "\n  ".join(notes) if notes else ""))
    assert len(dev) == 32
    assert not misses and not notes, "\n".join(map(str, misses))


def _figs(text):
    return I.read_kit_doc(text)[0]


def test_kit_doc_gate(inv_run):
    """INV_REL + INV_ROUND: a figure set just inside passes, just past fails."""
    sims, _ = inv_run
    text = I.KIT_DOC.read_text()
    for row, col in (("ss_n40C_1v28", "rise ours"), ("ff_n40C_1v95", "fall ours")):
        s = sims[row][col.split()[0]]
        for f, fails in ((1.02, True), (-1.02, True), (0.98, False), (-0.98, False)):
            v = s + f * (I.INV_REL * s + I.INV_ROUND)
            misses, _ = I.check_kit_doc(I.set_figure(text, row, col, f"{v:.4f}"), sims)
            assert bool(misses) == fails, (row, col, f, misses)
            if fails:
                assert [m.where for m in misses] == [f"{I.SIX}: {row} {col.split()[0]}"]


def test_kit_doc_doubled_figure_is_caught(inv_run):
    sims, _ = inv_run
    text = I.KIT_DOC.read_text()
    for f in _figs(text):
        if f.table == I.SIX:
            bad = I.set_figure(text, f.row, f"{f.edge} ours", f"{2 * f.ps:.1f}")
        else:
            c, h = I.get_figure(text, f.row, f"{f.edge} ours").split("/")
            c, h = float(c), float(h)
            bad = I.set_figure(text, f.row, f"{f.edge} ours",
                               f"{2 * c:.1f} / {h:.1f}" if f.side == "cold" else f"{c:.1f} / {2 * h:.1f}")
        misses, _ = I.check_kit_doc(bad, sims)
        assert f.where in {m.where for m in misses}, (f.where, misses)


def test_kit_doc_rise_and_fall_swapped_are_caught(inv_run):
    sims, _ = inv_run
    text = I.KIT_DOC.read_text()
    rows = {(f.table, f.row) for f in _figs(text)}
    assert len(rows) == 11
    for table, row in rows:
        r, f = I.get_figure(text, row, "rise ours"), I.get_figure(text, row, "fall ours")
        bad = I.set_figure(I.set_figure(text, row, "rise ours", f), row, "fall ours", r)
        got = {m.where for m in I.check_kit_doc(bad, sims)[0]}
        want = {x.where for x in _figs(bad) if (x.table, x.row) == (table, row)}
        assert want <= got, (row, sorted(want - got))


def test_kit_doc_cold_and_hot_swapped_are_caught(inv_run):
    sims, _ = inv_run
    text = I.KIT_DOC.read_text()
    pairs = sorted({f.row for f in _figs(text) if f.table == I.PAIRS})
    assert len(pairs) == 5
    for row in pairs:
        for e in I.EDGES:
            c, h = I.get_figure(text, row, f"{e} ours").split("/")
            bad = I.set_figure(text, row, f"{e} ours", f"{h.strip()} / {c.strip()}")
            got = {m.where for m in I.check_kit_doc(bad, sims)[0]}
            assert {f"{I.PAIRS}: {row} {e} cold", f"{I.PAIRS}: {row} {e} hot"} <= got, (row, e, got)
        # the verdict columns flipped
        for col, e in (("hot rise faster", "rise"), ("hot fall slower", "fall")):
            say = I.get_figure(text, row, col)
            bad = I.set_figure(text, row, col, {"yes": "no", "no": "yes"}[say])
            got = [m for m in I.check_kit_doc(bad, sims)[0]]
            assert [(m.where, m.field) for m in got] == [(f"{I.PAIRS}: {row} {e}", "verdict")], got


def test_kit_doc_summary_line_is_checked(inv_run):
    sims, _ = inv_run
    text = I.KIT_DOC.read_text()
    m = re.search(r"rise ([-+][\d.]+) % to ([-+][\d.]+) %", text)
    bad = text.replace(m[0], f"rise {m[2]} % to {m[1]} %")          # lowest for highest
    got = {mm.where for mm in I.check_kit_doc(bad, sims)[0]}
    assert got == {"summary rise lowest", "summary rise highest"}, got
    hi = float(m[2])
    bad = text.replace(m[0], f"rise {m[1]} % to {2 * hi:+.1f} %")
    assert {mm.where for mm in I.check_kit_doc(bad, sims)[0]} == {"summary rise highest"}


def test_kit_doc_summary_gate(inv_run):
    """The summary's tolerance: a percentage just inside passes, just past fails."""
    sims, _ = inv_run
    text = I.KIT_DOC.read_text()
    checks = I.summary_checks(text, sims)
    assert len(checks) == 4
    m = re.search(r"rise ([-+][\d.]+) % to ([-+][\d.]+) %", text)
    _, _, said, mine, tol, _ = next(c for c in checks if c[:2] == ("rise", "highest"))
    assert abs(said - mine) <= tol
    for f, fails in ((1.02, True), (-1.02, True), (0.98, False), (-0.98, False)):
        bad = text.replace(m[0], f"rise {m[1]} % to {mine + f * tol:+.4f} %")
        got = {mm.where for mm in I.check_kit_doc(bad, sims)[0]}
        assert got == ({"summary rise highest"} if fails else set()), (f, got)


def test_kit_doc_verdict_band(inv_run):
    """A yes / no the bench cannot tell from its own (cold and hot within the band) is
    noted, not failed; just outside the band it fails."""
    sims, _ = inv_run
    text = I.KIT_DOC.read_text()
    v = next(x for x in I.read_kit_doc(text)[1] if x.row == "SS 1.40 V" and x.edge == "fall")
    assert v.says == "yes"                                # hot fall slower
    c = sims[v.cold]["fall"]
    for f, outcome in ((0.98, "note"), (1.02, "miss")):
        # the bench's hot faster than its cold by f x the band: "yes" is then wrong
        h = c
        for _ in range(50):                               # the band depends on h
            h = c - f * I.verdict_band(c, h)
        fake = {**sims, v.hot: {**sims[v.hot], "fall": h}}
        misses, notes = I.check_kit_doc(text, fake)
        verdict_misses = [m for m in misses if m.field == "verdict"]
        if outcome == "note":
            assert not verdict_misses and len(notes) == 1 and "SS 1.40 V fall" in notes[0], (misses, notes)
        else:
            assert [m.where for m in verdict_misses] == [f"{I.PAIRS}: SS 1.40 V fall"] and not notes
