"""Check 8: with PDK_ROOT unset or empty, kit tests stop with the word nokit and no
traceback, and the command line says nokit and exits non-zero."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_kit_tests_report_nokit(value, tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    if value is not None:
        env["PDK_ROOT"] = value
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rs", "-p", "no:cacheprovider",
                        "tests/test_lvs.py", "tests/test_drc.py", "-k", "not verdict"],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert "nokit" in out and " passed" not in out
    assert "Traceback" not in out and "Error" not in out, out
    assert p.returncode == 0, out


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_cli_reports_nokit(value):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    if value is not None:
        env["PDK_ROOT"] = value
    p = subprocess.run([sys.executable, "-m", "ugfab.cli", "stick", "cells/tgmux2.stk"],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 3
    assert p.stderr.startswith("nokit") and "Traceback" not in p.stderr
