"""Every row of views/probe.csv re-measured by probe_bench.py, decks
of its own (a .dc sweep and .meas per deck, one deck per corner and temperature), within
probe_bench.REL; damaged copies of the record (a current doubled, sf and fs swapped)
must fail; and the bench imports nothing of the probe."""
from __future__ import annotations

import csv
from pathlib import Path

import pytest

from . import probe_bench as B



@pytest.fixture(scope="session")
def bench(kit, tmp_path_factory):
    points = B.read(B.RECORD)
    return points, B.simulate(points, tmp_path_factory.mktemp("probe_bench"), jobs=B.JOBS)


def damaged(tmp_path: Path, edit) -> list[B.Point]:
    """A copy of the committed record, each row passed through edit(dict) -> dict."""
    with B.RECORD.open(newline="") as f:
        rd = csv.DictReader(f)
        rows = [edit(dict(r)) for r in rd]
        cols = rd.fieldnames
    p = tmp_path / "probe.csv"
    with p.open("w", newline="") as f:
        w = csv.DictWriter(f, cols, lineterminator="\n")
        w.writeheader()
        w.writerows(rows)
    return B.read(p)


def test_every_row_agrees(bench):
    points, sim = bench
    assert len(sim) == len(points) == len({(p.device, p.w, p.l, p.corner, p.temp, p.vgs, p.vds)
                                           for p in points})
    bad = B.misses(points, sim)
    print(f"\nprobe record against the independent bench: {len(points)} rows, worst "
          f"{B.worst(points, sim) * 100:.4f} %")
    assert not bad, "\n".join(bad)


def test_a_doubled_current_is_caught(bench, tmp_path):
    points, sim = bench
    target = ("sky130_fd_pr__pfet_01v8_hvt", "ss", "1.2")

    def edit(r):
        if (r["device"], r["corner"], r["vgs"], r["w"]) == (*target, "2"):
            r["id_uA"] = repr(2 * float(r["id_uA"]))
        return r
    bad = B.misses(damaged(tmp_path, edit), sim)
    assert len(bad) == 1 and target[0] in bad[0] and "'ss'" in bad[0], bad


def test_swapped_sf_fs_is_caught(bench, tmp_path):
    points, sim = bench
    swap = {"sf": "fs", "fs": "sf"}

    def edit(r):
        r["corner"] = swap.get(r["corner"], r["corner"])
        return r
    bad = B.misses(damaged(tmp_path, edit), sim)
    skewed = [p for p in points if p.corner in swap]
    # every skewed row moves by more than the tolerance between the two corners
    assert len(bad) == len(skewed), "\n".join(bad)


@pytest.mark.parametrize("f,fails", [(1 + 1.02 * B.REL, True), (1 - 1.02 * B.REL, True),
                                     (1 + 0.98 * B.REL, False), (1 - 0.98 * B.REL, False)])
def test_bench_gate(bench, tmp_path, f, fails):
    points, sim = bench
    key = (points[0].device, points[0].w, points[0].l, points[0].corner, points[0].temp,
           points[0].vgs, points[0].vds)
    # the row set exactly to the bench's value, then moved by f: the record's own rounding
    # stays out of the test
    moved = [B.Point(*k, sim[k] * (f if k == key else 1.0))
             for k in ((p.device, p.w, p.l, p.corner, p.temp, p.vgs, p.vds) for p in points)]
    assert bool(B.misses(moved, sim)) == fails
