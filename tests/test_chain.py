"""Chain truth. The committed report views/tgmux2/tgmux2.chain.md (STA
against SPICE along k tgmux2 in series behind a kit inv_2) equals a fresh run; its rule
("buffer after k stages") is the largest k meeting the criterion; and the test block
keeps to it."""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import pytest

from ugfab import chain
from ugfab.kit import UgfabError

CELL = chain.CELL
CASES = Path(__file__).parent / "cases" / "block"
REPORT = chain.report_path(CELL)


@pytest.fixture(scope="module")
def fresh(kit, tmp_path_factory):
    work = tmp_path_factory.mktemp("chain")
    return work, chain.table(CELL, work, jobs=2)


def _key(r: chain.Row) -> tuple:
    return r.corner, r.k, r.edge


# ----------------------------------------------------------------------------- the report

def test_committed_report_equals_fresh_run(fresh):
    _, rows = fresh
    committed, stated = chain.read_report(REPORT)
    got = {_key(r): r for r in rows}
    want = {_key(r): r for r in committed}
    assert set(got) == set(want)
    assert {r.k for r in rows} == {chain.REF_K, *chain.KS}
    assert {r.corner for r in rows} == set(chain.CORNERS)
    off = [(k, want[k].ratio, got[k].ratio) for k in want
           if abs(got[k].ratio / want[k].ratio - 1) > 0.01]
    assert not off, f"ratios more than 1 % from the committed report: {off}"
    assert chain.rule_of(rows) == stated


def test_rule_is_the_largest_k_meeting_the_criterion(fresh):
    """Recomputed here from the fresh table: for every k up to the rule, both edges at
    every corner have STA/SPICE >= 0.90; the next k (if measured) misses somewhere."""
    _, rows = fresh
    meets = {k: all(round(r.sta / max(r.spice.values()), 3) >= 0.90 for r in rows if r.k == k)
             for k in chain.KS}
    assert all(sum(r.k == k for r in rows) == 2 * len(chain.CORNERS) for k in chain.KS)
    expect = 0
    for k in sorted(meets):
        if not meets[k]:
            break
        expect = k
    assert chain.rule_of(rows) == expect
    assert chain.rule(CELL) == expect


def test_spice_takes_the_slower_held_level(fresh):
    _, rows = fresh
    for r in rows:
        assert set(r.spice) == set(chain.D1_LEVELS)
        assert r.spice_worst == max(r.spice.values()) > 0
        assert r.sta > 0


def test_one_ngspice_session_per_corner(fresh):
    """Each corner's models are loaded once; every chain is measured in that session."""
    work, _ = fresh
    for corner in chain.CORNERS:
        decks = list((work / corner / "spice").glob("*.sp"))
        assert len(decks) == 1, decks
        deck = decks[0].read_text()
        assert len(re.findall(r"^\.lib ", deck, re.M)) == 1
        assert not re.search(r"^\.option.*\bscale\b", deck, re.M | re.I)
        log = decks[0].with_suffix(".log").read_text()
        assert log.count("\nCircuit: ") == 1
        lines = re.findall(r"^CHAIN (\d+) (\d+) ", log, re.M)
        assert len(lines) == len(set(lines)) == (1 + len(chain.KS)) * len(chain.D1_LEVELS)


def test_sta_fails_on_a_warning(kit, tmp_path, monkeypatch):
    good = chain.sta_verilog
    monkeypatch.setattr(chain, "sta_verilog", lambda cell=CELL: good(cell).replace(".SB(sb)", ".SBB(sb)", 1))
    with pytest.raises(UgfabError, match="Warning"):
        chain.time_sta(chain.CORNERS[0], tmp_path)


def test_committed_rule_is_read_and_guarded(tmp_path):
    rows, stated = chain.read_report(REPORT)
    assert chain.rule(CELL) == stated == chain.rule_of(rows)
    assert chain.rule("tap") is None          # no chain report: not a pass gate
    # a hand-edited rule line no longer matches its table
    text = REPORT.read_text()
    bad = tmp_path / REPORT.name
    bad.write_text(re.sub(r"^Rule: buffer after (\d+)", lambda m: f"Rule: buffer after {int(m[1]) + 1}",
                          text, flags=re.M))
    with pytest.raises(UgfabError, match="states buffer after"):
        chain.read_report(bad)


# ----------------------------------------------------------------------------- the rule's gate

def _table(ratio_at) -> list[chain.Row]:
    """A fabricated table: SPICE 1 ns everywhere, STA = ratio_at(corner, k, edge) ns."""
    return [chain.Row(c, k, e, {h: 1.0 for h in chain.D1_LEVELS}, ratio_at(c, k, e))
            for c in chain.CORNERS for k in (chain.REF_K, *chain.KS) for e in chain.EDGES]


@pytest.mark.parametrize("edge_ratio, rule", [
    (0.8994, 2),     # just past 0.90 (prints as 0.899): k = 3 misses
    (0.9000, 3),     # exactly 0.90 is inside
    (0.9004, 3),     # just inside
])
def test_rule_gate(edge_ratio, rule):
    """k = 3 at one corner and one edge only sits at the edge of the criterion; every
    other chain of up to 3 stages is exact and k = 4 misses everywhere."""
    c3, e3 = chain.CORNERS[-1], chain.EDGES[0]
    t = _table(lambda c, k, e: edge_ratio if (c, k, e) == (c3, 3, e3) else (1.0 if k <= 3 else 0.5))
    assert chain.rule_of(t) == rule


def test_rule_needs_every_shorter_chain():
    # k = 2 misses at one corner: k = 3 meeting the criterion does not count
    t = _table(lambda c, k, e: 0.8 if (k, c) == (2, chain.CORNERS[1]) else 1.0)
    assert chain.rule_of(t) == 1


def test_rule_is_zero_when_one_stage_misses():
    t = _table(lambda c, k, e: 0.85 if e == "rise" else 1.2)
    assert chain.rule_of(t) == 0
    # k = 0 (the driver alone) is a reference, not part of the rule
    t = _table(lambda c, k, e: 0.5 if k == chain.REF_K else 1.0)
    assert chain.rule_of(t) == max(chain.KS)


def test_pessimistic_sta_is_inside():
    assert chain.rule_of(_table(lambda c, k, e: 1.5)) == max(chain.KS)


def test_a_missing_row_counts_as_missed():
    t = [r for r in _table(lambda c, k, e: 1.0) if (r.k, r.edge, r.corner) != (2, "fall", chain.CORNERS[0])]
    assert chain.rule_of(t) == 1


def test_report_round_trips(kit, tmp_path):
    """What report() writes, read_report() reads back, ratios and rule included."""
    t = _table(lambda c, k, e: {0: 1.0, 1: 0.95, 2: 0.91, 3: 0.85, 4: 0.7}[k])
    t = [replace(r, spice={0: 1.0, 1: 0.98}) for r in t]
    p = tmp_path / REPORT.name
    p.write_text(chain.report(t))
    back, stated = chain.read_report(p)
    assert stated == 2 == chain.rule_of(t)
    assert "Rule: buffer after 2 stages" in p.read_text()
    assert {_key(r): round(r.ratio, 3) for r in back} == {_key(r): round(r.ratio, 3) for r in t}


# ----------------------------------------------------------------------------- designs

def test_series_depth_counts_stages(tmp_path):
    assert chain.series_depth(CASES / "chain.v", "chain", tmp_path / "chain") == 2
    # a buffer between two stages breaks the chain
    buffered = tmp_path / "chain_buf.v"
    buffered.write_text((CASES / "chain.v").read_text()
                        .replace("wire s, sb, m;", "wire s, sb, m, mb;")
                        .replace(".D0(m)", ".D0(mb)")
                        .replace("endmodule", "  sky130_fd_sc_hd__buf_2 buf0 (.A(m), .X(mb));\nendmodule"))
    assert chain.series_depth(buffered, "chain", tmp_path / "buf") == 1


def test_block_keeps_to_the_rule(tmp_path):
    """The test block (tests/cases/block/mux8.v) has no more tgmux2 in series than the
    committed rule allows."""
    k = chain.rule(CELL)
    depth = chain.series_depth(CASES / "mux8.v", "mux8", tmp_path)
    assert depth <= k, (f"mux8 has {depth} tgmux2 in series; {REPORT.name} says buffer after {k} "
                        f"stage(s)" + (" (with 0, no buffering makes a tgmux2 path meet the criterion)"
                                       if k == 0 else ""))
