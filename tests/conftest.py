"""Shared fixtures. A test that needs the kit asks for `kit`; with no kit it stops with
the word `nokit` (which .ci/run turns into a failure, because CI has the kit)."""
from __future__ import annotations

import os

import pytest

from ugfab import kit as _kit

os.environ.setdefault("OMP_NUM_THREADS", "1")


@pytest.fixture(scope="session")
def kit():
    try:
        return _kit.sky130a()
    except _kit.NoKit as e:
        pytest.skip(str(e))  # the message starts with "nokit"


@pytest.fixture(scope="session")
def built(kit, tmp_path_factory):
    """Every cell built and signed off once per test session (per xdist worker)."""
    from ugfab import build
    root = tmp_path_factory.mktemp("cells")
    return {c: build.build(build.stick_path(c), root / c) for c in build.all_cells()}


@pytest.fixture(scope="session")
def cell_kdrc(kit, tmp_path_factory):
    """The kit deck on tap|tgmux2|tap, run as a cell's sign-off runs it: the rule
    categories a block's run must match."""
    from ugfab import kdrc, signoff
    work = tmp_path_factory.mktemp("cell_kdrc")
    name = "ctx_tgmux2"
    return kdrc.run(signoff.array_gds(name, signoff.context_rows("tgmux2"), work), name, work)


@pytest.fixture(scope="session")
def char_cli(kit):
    """Liberty regenerated the way a user asks for it, `ugfab char CELL --corners ...` at
    every Liberty corner into a folder: the folder, once the command has said it wrote
    exactly those files."""
    import subprocess
    import sys

    from ugfab import corners, tech

    def run(cell: str, out):
        p = subprocess.run([sys.executable, "-m", "ugfab.cli", "char", cell, "--corners",
                            ",".join(corners.LIBERTY_CORNERS), "-o", str(out), "-j", "2"],
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        assert sorted(p.stdout.split()) == sorted(str(tech.liberty_path(cell, c, out))
                                                  for c in corners.LIBERTY_CORNERS)
        return out
    return run
