"""`make bench` (a benchmark, not a test): seconds per arc-point of `ugfab char`, which
loads a corner's models once and runs every vector in that one ngspice session, against
the independent bench, which runs one ngspice process per point as CharLib and lctime
do. Both are measured in this one run on this machine, one core each; the result is
printed as a ratio against its goal (UNMET.md lists it while it is not met).

An arc-point is one (related pin, state, slew, load) transient: both output edges with
their delays and transitions.
"""
from __future__ import annotations

import sys
import tempfile
import time
from pathlib import Path

from ugfab import char, corners, spicebench

# the independent bench lives with the tests (a package named `tests` in site-packages
# would shadow the repository's, so its folder goes on the path instead)
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests"))
from independent import bench  # noqa: E402

CELL = "tgmux2"
CORNER = "tt_025C_1v80"
POINTS = 12           # per-point decks of the independent bench
GOAL = 5.0            # ugfab char at least this many times faster per arc-point


def main() -> int:
    work = Path(tempfile.mkdtemp(prefix="ugfab_bench_"))
    d = spicebench.dut(CELL, work / "dut")
    exps = char.experiments(d)

    t0 = time.monotonic()
    char.simulate(d, corners.parse(CORNER), work / "char")
    t_char = time.monotonic() - t0
    n_char = len(exps) * len(char.SLEWS) * len(char.LOADS)

    t_ind = bench.time_timing_decks(CORNER, POINTS, work / "independent", pex=d.pex, jobs=1)
    dut = bench.make_dut(work / "independent_dut", CELL, d.pex)
    pins = [p for p in dut.cell.free if dut.cell.sensitising(p)]
    n_ind = sum(len(dut.cell.sensitising(pins[k % len(pins)])) for k in range(POINTS))

    per_char, per_ind = t_char / n_char, t_ind / n_ind
    ratio = per_ind / per_char
    print(f"ugfab char, {CELL} at {CORNER}: one ngspice session, {n_char} arc-points (with its "
          f"capacitance, internal-power and leakage runs) in {t_char:.1f} s: {per_char * 1e3:.1f} ms per arc-point")
    print(f"independent bench: {POINTS} decks, one ngspice process each, {n_ind} arc-points in "
          f"{t_ind:.1f} s: {per_ind * 1e3:.1f} ms per arc-point")
    print(f"ratio: ugfab char is {ratio:.1f}x faster per arc-point (goal {GOAL:g}x: "
          f"{'met' if ratio >= GOAL else 'NOT MET, a row of UNMET.md'})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
