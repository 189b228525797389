"""netgen LVS and its verdict. netgen exits 0 whatever it finds, so the verdict is read
from its report: the last 'Final result:' must say the circuits match uniquely, with no
property errors after it and no pin-matching or netlist mismatch anywhere."""
from __future__ import annotations

import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .kit import UgfabError


@dataclass
class LvsResult:
    ok: bool
    why: str
    report: Path


def verdict(report_text: str) -> tuple[bool, str]:
    finals = [ln.strip() for ln in report_text.splitlines() if ln.strip().startswith("Final result:")]
    if not finals:
        return False, "no 'Final result:' in the netgen report"
    last = finals[-1]
    tail = report_text[report_text.rfind("Final result:"):]
    if "failed pin matching" in report_text:
        return False, "top level cell failed pin matching"
    if "Netlists do not match" in report_text:
        return False, "netlists do not match"
    if last.endswith("has no elements and/or nodes.  Not checked."):
        # a device-less cell (tap) is checked on its pins alone
        if "Cell pin lists are equivalent." in tail or "Cell pin lists are equivalent." in report_text:
            return True, "no devices; pin lists are equivalent"
        return False, last
    if last != "Final result: Circuits match uniquely.":
        return False, last
    if "Property errors were found" in tail:
        return False, "circuits match but property errors were found"
    return True, last


def lvs(layout_spice: Path, schematic_spice: Path, cell: str, workdir: Path,
        schematic_cell: str | None = None) -> LvsResult:
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"lvs_{cell}.out"
    proc = subprocess.run(
        [kit.tool("netgen"), "-batch", "lvs", f"{Path(layout_spice).resolve()} {cell}",
         f"{Path(schematic_spice).resolve()} {schematic_cell or cell}", str(kit.netgen_setup()), str(report)],
        cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (workdir / f"lvs_{cell}.log").write_text(proc.stdout + proc.stderr)
    if not report.exists():
        raise UgfabError(f"netgen lvs {cell}: no report written, see {workdir}/lvs_{cell}.log")
    ok, why = verdict(report.read_text())
    return LvsResult(ok, why, report)
