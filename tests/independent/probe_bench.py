"""Independent bench for views/probe.csv.

Re-measures every row of the probe record with decks of its own: one deck per (corner,
temperature) the record holds, every device and size of it inside, a `.dc` sweep of ONE
gate source that drives every nfet gate directly and every pfet gate through a gain -1
VCVS, and `.meas dc ... find i(...) at=|VGS|` per device and bias, printed by ngspice
itself. The probe instead loops `op` under `alter` inside one session per corner and
echoes its results; the two share no deck code: nothing here imports ugfab.probing or
ugfab.spicebench, and the record is read with Python's csv module here. ugfab.kit gives
the paths (models, ngspice, the kit's own ngspice init file).
"""
from __future__ import annotations

import csv
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "views" / "probe.csv"
JOBS = 2                     # ngspice processes at once
REL = 0.005                  # bench against record, per row
SWEEP_STEP = 0.05            # V: every |VGS| of the record lies on this grid


@dataclass(frozen=True)
class Point:
    device: str
    w: float
    l: float
    corner: str
    temp: float
    vgs: float
    vds: float
    id_uA: float


def read(path: Path) -> list[Point]:
    with Path(path).open(newline="") as f:
        return [Point(r["device"], float(r["w"]), float(r["l"]), r["corner"], float(r["temp"]),
                      float(r["vgs"]), float(r["vds"]), float(r["id_uA"]))
                for r in csv.DictReader(f)]


def _is_p(device: str) -> bool:
    return "__pfet" in device


def _spiceinit() -> str:
    from ugfab import kit
    # the kit's own init file (compatibility mode, model check), one thread per process
    init = (kit.sky130a() / "libs.tech/ngspice/spinit").read_text()
    return init + "\nset num_threads=1\n"


def deck(corner: str, temp: float, points: list[Point]) -> tuple[str, dict]:
    """The deck and, per .meas name, the (device, w, l, vgs, vds) it measures."""
    from ugfab import kit
    devs = sorted({(p.device, p.w, p.l, p.vds) for p in points})
    vmax = max(p.vgs for p in points)
    lines = [f"* independent probe bench {corner} {temp:g} C",
             f".lib {kit.spice_lib()} {corner}",
             f".temp {temp:g}",
             "VG gn 0 0",
             "EGP gp 0 gn 0 -1"]
    names = {}
    for k, (d, w, l, vds) in enumerate(devs):
        p = _is_p(d)
        lines += [f"XM{k} dr{k} {'gp' if p else 'gn'} 0 0 {d} W={w:g} L={l:g}",
                  f"VD{k} dr{k} 0 {-vds if p else vds:g}"]
        for j, v in enumerate(sorted({q.vgs for q in points if (q.device, q.w, q.l, q.vds) == (d, w, l, vds)})):
            n = f"m{k}_{j}"
            names[n] = (d, w, l, v, vds)
            lines.append(f".meas dc {n} find i(VD{k}) at={v:g}")
    steps = round(vmax / SWEEP_STEP)
    lines += [f".dc VG 0 {steps * SWEEP_STEP:g} {SWEEP_STEP:g}", ".end"]
    return "\n".join(lines) + "\n", names


def simulate(points: list[Point], workdir: Path, jobs: int = JOBS) -> dict[tuple, float]:
    """|ID| in uA for every (device, w, l, corner, temp, vgs, vds) of the points."""
    from ugfab import kit
    groups = sorted({(p.corner, p.temp) for p in points})
    init = _spiceinit()
    ngspice = kit.tool("ngspice")

    def one(g):
        corner, temp = g
        text, names = deck(corner, temp, [p for p in points if (p.corner, p.temp) == g])
        run = Path(workdir) / f"{corner}_{temp:g}C"
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text(init)
        (run / "bench.sp").write_text(text)
        proc = subprocess.run([ngspice, "-b", "bench.sp"], cwd=run, capture_output=True, text=True,
                              env={**os.environ, "OMP_NUM_THREADS": "1"}, stdin=subprocess.DEVNULL)
        (run / "bench.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise RuntimeError(f"ngspice {run}: exit {proc.returncode}")
        got = {}
        for m in re.finditer(r"^\s*(m\d+_\d+)\s*=\s*(\S+)", proc.stdout, re.M):
            got[m[1]] = float(m[2])
        out = {}
        for n, (d, w, l, v, vds) in names.items():
            if n not in got or not math.isfinite(got[n]):
                raise RuntimeError(f"{run}: measurement {n} missing")
            # current into the drain source: out of an nfet's drain, into a pfet's
            if (got[n] > 0) != _is_p(d):
                raise RuntimeError(f"{run}: {n} = {got[n]:g} A flows the wrong way for {d}")
            out[(d, w, l, corner, temp, v, vds)] = abs(got[n]) * 1e6
        return out

    res = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for part in ex.map(one, groups):
            res.update(part)
    return res


def misses(points: list[Point], sim: dict[tuple, float], rel: float = REL) -> list[str]:
    """Rows whose current is more than rel away from the bench's; empty when all agree."""
    bad = []
    for p in points:
        k = (p.device, p.w, p.l, p.corner, p.temp, p.vgs, p.vds)
        s = sim.get(k)
        if s is None:
            bad.append(f"{k}: not simulated")
        elif abs(p.id_uA - s) > rel * s:
            bad.append(f"{k}: record {p.id_uA:.6g} uA, bench {s:.6g} uA")
    return bad


def worst(points: list[Point], sim: dict[tuple, float]) -> float:
    return max(abs(p.id_uA - sim[(p.device, p.w, p.l, p.corner, p.temp, p.vgs, p.vds)])
               / sim[(p.device, p.w, p.l, p.corner, p.temp, p.vgs, p.vds)] for p in points)
