"""Functional check of the extracted cell against its Verilog model.

The vectors walk an Euler circuit of the free-input cube: every input combination is
visited and every single-input transition (each free input, each direction, from every
state) is taken exactly once. A complementary input is not free: it switches with its
partner (SB with S), as the latch that drives the pair does.

The expected value of every vector comes from the Verilog model itself, run in
iverilog over the same vectors, and is cross-checked against the stick's Liberty
function; no truth table is typed anywhere.

A latch (a stick's `latch Q QB enable EN data D`) is walked by LATCH_WALK instead: a
write of each value, the data input toggled both ways while each value is held, and the
output following the data while the enable is high; the reference is the latch itself
(Q takes D while EN is high, holds while it is low), stepped over the same vectors.

The analogue side is ngspice on the Magic extraction with parasitic C, one session per
corner: inputs are ideal sources with RAMP edges (a pass-gate cell has no drive of its
own, so an ideal source stands for the driver of its data and select nets), the output
carries C_LOAD, and the output at the end of each vector must be within RAIL_TOL of the
rail the model predicts.
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import boolexpr, corners as _corners, kit, spicebench, tech
from .char import DEFAULT_WORK, free_states, function_of, levels
from .kit import UgfabError
from .spicebench import Dut, node

C_LOAD = 5e-15          # F: a few fF, a short wire and one gate input
RAMP = 5e-11            # s, 0-100 % input edges
STEP = 1e-9             # s per vector; tens of RC constants even at ss -40 C
SAMPLE_BEFORE = 2e-11   # sample this long before the next edge
RAIL_TOL = 0.10         # fraction of VDD


@dataclass
class CornerCheck:
    corner: str
    vectors: int
    failures: list = field(default_factory=list)
    worst_high: float = float("inf")   # lowest V of an expected 1
    worst_low: float = float("-inf")   # highest V of an expected 0


@dataclass
class Report:
    cell: str
    vectors: list                       # [{pin: bool}] applied in order (free inputs)
    expected: list                      # {out: bool} per vector, from the Verilog model
    corners: list = field(default_factory=list)
    failures: list = field(default_factory=list)   # model-level problems

    @property
    def ok(self) -> bool:
        return not self.failures and all(not c.failures for c in self.corners)

    def text(self) -> str:
        lines = [f"functional {self.cell}: {len(self.vectors)} vectors "
                 f"({len(self.vectors) - 1} single-input transitions)"]
        lines += [f"  model: {f}" for f in self.failures]
        for c in self.corners:
            lines.append(f"  {c.corner}: {'PASS' if not c.failures else 'FAIL'}"
                         f"  lowest 1 {c.worst_high:.3f} V, highest 0 {c.worst_low:.3f} V")
            lines += [f"    {f}" for f in c.failures]
        return "\n".join(lines)


def euler_vectors(free: list[str]) -> list[dict[str, bool]]:
    """States visited by a closed walk that takes every single-bit flip of the cube once,
    starting from all zeros (Hierholzer; deterministic)."""
    n = len(free)
    unused = {v: [v ^ (1 << b) for b in range(n)] for v in range(1 << n)}
    stack, walk = [0], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop(0))
        else:
            walk.append(stack.pop())
    walk.reverse()
    return [{p: bool(v >> (n - 1 - k) & 1) for k, p in enumerate(free)} for v in walk]


# (enable, data) per vector of a latch: write 0, hold 0 while D toggles both ways, write 1
# (D set up before the enable rises), hold 1 while D toggles both ways, write 0, then
# transparent: Q follows D up and down, and closes on a 1.
LATCH_WALK = ((1, 0), (0, 0), (0, 1), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0), (0, 1), (0, 0),
              (1, 0), (1, 1), (1, 0), (1, 1), (0, 1))


def vectors(d: Dut) -> list[dict[str, bool]]:
    """The free inputs' levels per vector: LATCH_WALK for a latch, else the Euler walk."""
    lt = d.stick.latch
    if lt is None:
        return euler_vectors(d.independent_inputs())
    free = d.independent_inputs()
    if sorted(free) != sorted([lt.enable, lt.data]):
        raise UgfabError(f"cell {d.cell}: a latch's free inputs must be its enable and data pin, "
                         f"not {', '.join(free)}")
    return [{lt.enable: bool(e), lt.data: bool(v)} for e, v in LATCH_WALK]


def reference(d: Dut, vecs: list[dict[str, bool]]) -> list[dict[str, bool | None]]:
    """What each output must be after each vector, from the stick alone: the function of
    a combinational output, the stored bit (None before the first write) of a latch's."""
    lt = d.stick.latch
    bit = None
    out = []
    for v in vecs:
        lv = levels(d, v)
        if lt is not None and lv[lt.enable]:
            bit = lv[lt.data]
        row = {}
        for o in d.outputs:
            if lt is not None and o in (lt.q, lt.qn):
                row[o] = None if bit is None else (bit if o == lt.q else not bit)
            else:
                row[o] = boolexpr.evaluate(function_of(d, o), lv)
        out.append(row)
    return out


def model_values(d: Dut, model: Path, vectors: list[dict[str, bool]], workdir: Path) -> list[dict]:
    """Run the Verilog model over the vectors in iverilog; one {out: bool|None} per vector
    (None for x or z)."""
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / f"tb_{d.cell}.v"
    regs = d.inputs
    body = ["`timescale 1ns / 1ps", f"module tb_{d.cell};",
            "    reg " + ", ".join(regs) + ";",
            "    wire " + ", ".join(d.outputs) + ";",
            f"    {d.cell} dut (" + ", ".join(f".{p}({p})" for p in regs + d.outputs) + ");",
            "    initial begin"]
    for k, v in enumerate(vectors):
        lv = levels(d, v)
        body.append("        " + " ".join(f"{p} = 1'b{int(lv[p])};" for p in regs) + " #10;")
        fmt = " ".join("%b" for _ in d.outputs)
        body.append(f'        $display("V {k} {fmt}", ' + ", ".join(d.outputs) + ");")
    body += ["        $finish;", "    end", "endmodule", ""]
    tb.write_text("\n".join(body))
    vvp = workdir / f"tb_{d.cell}.vvp"
    # -gspecify: the model must also compile with its timing paths on
    comp = subprocess.run([kit.tool("iverilog"), "-gspecify", "-o", str(vvp), str(model), str(tb)],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        raise UgfabError(f"iverilog {model}: {(comp.stderr or comp.stdout).strip().splitlines()[0]}")
    run = subprocess.run([kit.tool("vvp"), "-n", str(vvp)], capture_output=True, text=True)
    if run.returncode != 0:
        raise UgfabError(f"vvp {vvp}: exit {run.returncode}")
    got = {}
    for line in run.stdout.splitlines():
        w = line.split()
        if w and w[0] == "V" and len(w) == 2 + len(d.outputs):
            got[int(w[1])] = {o: {"0": False, "1": True}.get(x.lower()) for o, x in zip(d.outputs, w[2:])}
    if len(got) != len(vectors):
        raise UgfabError(f"vvp {vvp}: {len(got)} of {len(vectors)} vectors printed")
    return [got[k] for k in range(len(vectors))]


def _pwl(d: Dut, pin: str, vectors, vdd: float) -> str:
    pts = []
    prev = None
    for k, v in enumerate(vectors):
        level = levels(d, v)[pin]
        t = k * STEP
        if prev is None:
            pts.append((0.0, level))
        elif level != prev:
            pts += [(t, prev), (t + RAMP, level)]
        prev = level
    return "PWL(" + " ".join(f"{t:.6e} {vdd if lv else 0:g}" for t, lv in pts) + ")"


def simulate(d: Dut, c: _corners.Corner, vectors, rundir: Path) -> list[dict[str, float]]:
    L = spicebench.header(d, c, f"ugfab functional check of {d.cell} at {c.name}")
    L += [f"V{node(p)} {node(p)} 0 {_pwl(d, p, vectors, c.vdd)}" for p in d.inputs]
    L.append(spicebench.instance(d))
    L += [f"C{node(o)} {node(o)} 0 {C_LOAD:g}" for o in d.outputs]
    tstop = len(vectors) * STEP
    L += [".control", f"tran {STEP / 1000:.6e} {tstop:.6e}"]
    for k in range(len(vectors)):
        t = (k + 1) * STEP - SAMPLE_BEFORE
        for o in d.outputs:
            L.append(f"meas tran v{k}_{node(o)} find v({node(o)}) at={t:.6e}")
        L.append(f'echo "FN {k} ' + " ".join(f"$&v{k}_{node(o)}" for o in d.outputs) + '"')
    L += ["quit", ".endc", ".end", ""]
    out = spicebench.run("\n".join(L), rundir, f"functional_{c.name}")
    rows = spicebench.records(out, "FN", 1 + len(d.outputs), f"ngspice {rundir}/functional_{c.name}.log")
    if len(rows) != len(vectors):
        raise UgfabError(f"ngspice {rundir}: {len(rows)} of {len(vectors)} vectors measured")
    return [dict(zip(d.outputs, r[1:])) for r in sorted(rows)]


def off_rail(volt: float, one: bool, vdd: float) -> bool:
    """Whether an output at volt misses the rail the model predicts: an expected 1 below
    (1 - RAIL_TOL) x VDD, an expected 0 above RAIL_TOL x VDD."""
    return volt < (1 - RAIL_TOL) * vdd if one else volt > RAIL_TOL * vdd


def functional(cell: str, corners: list[str] | None = None, outdir: Path | None = None,
               model: Path | None = None, pex: Path | None = None, jobs: int = 2) -> Report:
    """Check the extracted cell (or the given pex netlist) against its Verilog model
    (default: the committed views/<cell>/<cell>.v) at each corner."""
    cs = [_corners.parse(n) for n in (corners or _corners.FUNCTIONAL_CORNERS)]
    work = Path(outdir) if outdir else DEFAULT_WORK / cell / "functional"
    model = Path(model) if model else tech.view_dir(cell) / f"{cell}.v"
    if not model.exists():
        raise UgfabError(f"{model}: no Verilog model (run `ugfab char {cell}`)")
    d = spicebench.dut(cell, work, pex)
    rep = check_model(d, model, work / "iverilog")

    def one(c):
        got = simulate(d, c, rep.vectors, work / c.name)
        cc = CornerCheck(c.name, len(rep.vectors))
        for k, (v, e, g) in enumerate(zip(rep.vectors, rep.expected, got)):
            for o in d.outputs:
                if e[o] is None:
                    continue
                volt = g[o]
                if e[o]:
                    cc.worst_high = min(cc.worst_high, volt)
                else:
                    cc.worst_low = max(cc.worst_low, volt)
                if off_rail(volt, e[o], c.vdd):
                    cc.failures.append(f"vector {k} {_show(d, v)}: {o} = {volt:.3f} V, model {int(e[o])}")
        return cc

    rep.corners = spicebench.parallel(one, cs, jobs)
    return rep


def check_model(d: Dut, model: Path, workdir: Path) -> Report:
    """The Verilog model over the Euler vectors, cross-checked against the Liberty
    function; model-level failures go to Report.failures (no simulation yet)."""
    vecs = vectors(d)
    expected = model_values(d, model, vecs, workdir)
    rep = Report(d.cell, vecs, expected)
    what = "the latch" if d.stick.latch else "Liberty function"
    for k, (v, e, want) in enumerate(zip(vecs, expected, reference(d, vecs))):
        for o in d.outputs:
            if e[o] is None:
                rep.failures.append(f"vector {k} {_show(d, v)}: model gives x for {o}")
            elif e[o] != want[o]:
                rep.failures.append(f"vector {k} {_show(d, v)}: model {o}={int(e[o])}, "
                                    f"{what} {int(want[o])}")
    seen = {tuple(v.values()) for v in vecs}
    if len(seen) != len(free_states(d)):
        rep.failures.append(f"vectors visit {len(seen)} of {len(free_states(d))} states")
    return rep


def _show(d: Dut, v: dict) -> str:
    lv = levels(d, v)
    return " ".join(f"{p}={int(lv[p])}" for p in d.inputs)
