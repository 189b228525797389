"""Where the SKY130 kit and the sign-off tools live on this machine.

Every kit-dependent step asks this module for paths; with no kit it raises
NoKit, whose message starts with the word the CI greps for.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path


class NoKit(RuntimeError):
    """The kit is not installed: tests report it as `nokit`, never as a traceback."""


class UgfabError(RuntimeError):
    """A user-facing one-line error (bad input, failed sign-off step)."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise NoKit("nokit: PDK_ROOT is unset or empty")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise NoKit(f"nokit: no sky130A under PDK_ROOT={root}")
    return Path(root)


def sky130a() -> Path:
    return pdk_root() / "sky130A"


def magicrc() -> Path:
    return sky130a() / "libs.tech/magic/sky130A.magicrc"


def magic_tech() -> Path:
    return sky130a() / "libs.tech/magic/sky130A.tech"


def netgen_setup() -> Path:
    return sky130a() / "libs.tech/netgen/sky130A_setup.tcl"


def klayout_deck() -> Path:
    return sky130a() / "libs.tech/klayout/drc/sky130A_mr.drc"


def spice_lib() -> Path:
    # the combined library loads ~4x faster than libs.tech/ngspice's
    return sky130a() / "libs.tech/combined/sky130.lib.spice"


def hd_dir() -> Path:
    return sky130a() / "libs.ref/sky130_fd_sc_hd"


def hd_gds() -> Path:
    return hd_dir() / "gds/sky130_fd_sc_hd.gds"


def hd_lib(corner: str) -> Path:
    return hd_dir() / f"lib/sky130_fd_sc_hd__{corner}.lib"


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise UgfabError(f"{name}: not on PATH (run `make` to install what is missing)")
    return path
