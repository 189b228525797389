"""Check 2: netgen LVS of the Magic extraction against the hdl21 netlist."""
import pytest

from ugfab import build, lvs


@pytest.mark.parametrize("cell", build.all_cells())
def test_lvs_matches(cell, built):
    b = built[cell]
    assert b.lvs.ok, f"{cell}: {b.lvs.why} ({b.lvs.report})"


def test_verdict_reads_the_last_final_result():
    ok = "Final result: Circuits match uniquely.\n"
    assert lvs.verdict(ok)[0]
    assert not lvs.verdict(ok + "Property errors were found.\n")[0]
    assert not lvs.verdict("Final result: Netlists do not match.\n" )[0]
    assert not lvs.verdict("Top level cell failed pin matching.\n" + ok)[0]
    assert not lvs.verdict("no result here")[0]
