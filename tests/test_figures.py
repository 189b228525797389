"""Figures the issues set, measured. A figure not met is a row of UNMET.md; this test
checks the measurement against the target and that UNMET.md says the same."""
from pathlib import Path

from ugfab import build

ROOT = Path(__file__).resolve().parents[1]
TGMUX2_AREA_UM2 = 5.6  # half of the kit's mux2_1 (11.26 um2), issue 2


def _unmet_rows():
    return [ln for ln in (ROOT / "UNMET.md").read_text().splitlines()
            if ln.startswith("|") and not ln.startswith("|---") and not ln.startswith("| figure")]


def test_tgmux2_area():
    st = build.geometry("tgmux2").stick
    area = st.width * st.height / 1e6
    listed = any("tgmux2 area" in r for r in _unmet_rows())
    if area <= TGMUX2_AREA_UM2:
        assert not listed, "tgmux2 area is met: remove its UNMET.md row"
    else:
        assert listed, f"tgmux2 area {area:.3f} um2 > {TGMUX2_AREA_UM2}: add it to UNMET.md"
