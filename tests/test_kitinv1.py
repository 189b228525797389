"""The kit's inv_1 re-simulated beside the article's published table
(docs/kit-inv1.md), and the article's claim checked by measurement."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from ugfab import kitinv1, views
from ugfab.kit import UgfabError

FIXTURE = Path(__file__).parent / "fixtures" / "pvt-corners-signoff-sky130-article.ko.txt"


@pytest.fixture(scope="module")
def fresh(kit, tmp_path_factory):
    return kitinv1.generate(jobs=2, workdir=tmp_path_factory.mktemp("kitinv1"))


def test_committed_report_equals_a_fresh_run(fresh):
    assert kitinv1.differences(kitinv1.REPORT.read_text(), kitinv1.text(*fresh)) == []


@pytest.mark.parametrize("new, differs", [("84.2", False), ("84.3", True), ("84.0", False), ("83.9", True)])
def test_report_comparison_gate(new, differs):
    """REPORT_REL of 84.1 is 0.08 ps, under one unit of the last digit: 0.1 ps either way passes, 0.2 fails."""
    a = "| tt_025C_1v80 | 84.0 | 84.1 | 92.9 |"
    assert bool(kitinv1.differences(a, a.replace("84.1", new))) is differs
    assert kitinv1.differences(a, a.replace("tt_025C", "tt_100C"))


def test_report_comparison_gate_relative():
    rel = kitinv1.REPORT_REL
    a = "| x | 1000.0 |"
    assert kitinv1.differences(a, f"| x | {1000 * (1 + rel) - 0.11:.1f} |") == []
    assert kitinv1.differences(a, f"| x | {1000 * (1 + rel) + 0.11:.1f} |")


def test_hot_rise_is_faster_and_hot_fall_slower_at_every_pair(fresh):
    """The article's claim, confirmed by our own simulation of the kit's netlist."""
    pub, ours, _lib = fresh
    assert len(pub.pairs) == 5
    for p in pub.pairs:
        cold, hot = ours[p.corner(p.cold).name], ours[p.corner(p.hot).name]
        assert hot[0] < cold[0], (p.label, "rise", cold, hot)
        assert hot[1] > cold[1], (p.label, "fall", cold, hot)


def test_the_report_says_yes_where_the_measurement_does(fresh):
    text = kitinv1.text(*fresh)
    rows = [ln for ln in text.splitlines() if ln.startswith("| SS ") or ln.startswith("| TT ") or ln.startswith("| FF ")]
    assert len(rows) == 5
    for ln in rows:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        assert cells[5] == "yes" and cells[9] == "yes", ln


def test_published_tables_are_parsed_from_the_copied_reference():
    pub = kitinv1.published(FIXTURE)
    # the six corners and five pairs the article publishes, every number read from the file
    assert list(pub.rows) == ["tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95",
                              "ff_100C_1v95", "ss_n40C_1v28"]
    assert [(p.process, p.vdd, p.cold, p.hot) for p in pub.pairs] == [
        ("ss", 1.40, -40, 100), ("ss", 1.60, -40, 100), ("tt", 1.80, 25, 100), ("ff", 1.65, -40, 100),
        ("ff", 1.95, -40, 100)]
    text = FIXTURE.read_text()
    for name, (r, f) in pub.rows.items():
        assert re.search(rf"^{name}{r:.0f}{f:.0f}\d", text, re.M), name
    for p in pub.pairs:
        line = next(ln for ln in text.splitlines() if ln.startswith(f"{p.process.upper()}, {p.vdd:.2f} V"))
        assert f"{p.rise[0]:.0f} / {p.rise[1]:.0f}{p.fall[0]:.0f} / {p.fall[1]:.0f}" in line
    # the fixture is the reference, byte for byte
    ref = Path(__file__).resolve().parents[2] / "shared" / "references" / FIXTURE.name
    if ref.exists():
        assert ref.read_bytes() == FIXTURE.read_bytes()


def test_the_pair_ends_agree_with_the_six_corner_table():
    pub = kitinv1.published(FIXTURE)
    for p in pub.pairs:
        for t, k in ((p.cold, 0), (p.hot, 1)):
            name = p.corner(t).name
            if name in pub.rows:
                assert pub.rows[name] == (p.rise[k], p.fall[k])


@pytest.mark.parametrize("old, new, says", [
    # ss_n40C_1v60's row no longer matches its pair's ends
    ("ss_n40C_1v60138877", "ss_n40C_1v60139877", "split 0 ways"),
    # a 1.28 V row faster than the same corner at 1.40 V: no split left
    ("ss_n40C_1v282851362", "ss_n40C_1v281851362", "split 0 ways"),
    # a pair cell that splits two ways (3+2 and 2+3 digits)
    ("138 / 11087 / 95724", "138 / 11187 / 95724", "split 2 ways"),
])
def test_an_ambiguous_or_inconsistent_table_is_refused(tmp_path, old, new, says):
    bad = tmp_path / FIXTURE.name
    text = FIXTURE.read_text()
    assert old in text
    bad.write_text(text.replace(old, new))
    with pytest.raises(UgfabError, match=says):
        kitinv1.published(bad)


def test_cli_writes_the_report_where_asked(kit, tmp_path):
    out = tmp_path / "inv1.md"
    p = subprocess.run([sys.executable, "-m", "ugfab.cli", "kit-inv1", "-o", str(out), "-j", "2"],
                       capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    assert kitinv1.differences(kitinv1.REPORT.read_text(), out.read_text()) == []
