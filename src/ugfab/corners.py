"""Corner names as the kit writes them: <process>_<temp>C_<v>v<mv>, e.g. ss_n40C_1v60."""
from __future__ import annotations

import re
from dataclasses import dataclass

from .kit import UgfabError

# process sections of libs.tech/combined/sky130.lib.spice: typical, the two even, the two skewed
PROCESSES = ("tt", "ff", "ss", "sf", "fs")
TEMP_RANGE = (-40.0, 125.0)
# supplies a corner may name: the kit's Liberty runs from 1.28 V (ss_n40C_1v28) to 1.95 V,
# `ugfab invert` sweeps 1.2-2.0 V
VDD_RANGE = (1.20, 2.00)

_NAME = re.compile(r"^(?P<p>[a-z]{2})_(?P<n>n?)(?P<t>\d{1,3})C_(?P<vi>\d)v(?P<vf>\d{2})$")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def parse(name: str) -> Corner:
    m = _NAME.match(name)
    if not m:
        raise UgfabError(
            f"corner '{name}': malformed, expected <process>_<temp>C_<v>v<mv> such as ss_n40C_1v60")
    proc = m["p"]
    if proc not in PROCESSES:
        raise UgfabError(f"corner '{name}': unknown process '{proc}', known: {', '.join(PROCESSES)}")
    temp = float(m["t"]) * (-1 if m["n"] else 1)
    vdd = int(m["vi"]) + int(m["vf"]) / 100
    _check(name, temp, vdd)
    return Corner(name, proc, temp, vdd)


def _check(name: str, temp: float, vdd: float):
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise UgfabError(f"corner '{name}': temperature {temp:g} C outside {TEMP_RANGE[0]:g}..{TEMP_RANGE[1]:g} C")
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise UgfabError(f"corner '{name}': supply {vdd:g} V outside {VDD_RANGE[0]:.2f}..{VDD_RANGE[1]:.2f} V")


def make(process: str, temp: float, vdd: float) -> Corner:
    """The corner of a process, temperature and supply, named as the kit would name it."""
    if process not in PROCESSES:
        raise UgfabError(f"process '{process}': unknown, known: {', '.join(PROCESSES)}")
    if round(temp) != temp:
        raise UgfabError(f"temperature {temp:g} C: corners are named in whole degrees")
    mv = round(vdd * 100)
    if abs(mv - vdd * 100) > 1e-6:
        raise UgfabError(f"supply {vdd:g} V: corners are named to 10 mV")
    t = f"n{-int(temp)}" if temp < 0 else f"{int(temp):03d}"     # the kit's n40C, 025C
    name = f"{process}_{t}C_{mv // 100}v{mv % 100:02d}"
    _check(name, float(temp), mv / 100)
    return Corner(name, process, float(temp), mv / 100)


def parse_list(text: str) -> list[Corner]:
    names = [n.strip() for n in text.split(",") if n.strip()]
    if not names:
        raise UgfabError("corners: empty list")
    return [parse(n) for n in names]


# Liberty views the library ships: the kit's sky130_fd_sc_hd corners at the three
# supplies of the reference article's temperature pairs, plus ss at 125 C (the kit
# stops at 100 C); the first is the typical one the Verilog and datasheet quote
LIBERTY_CORNERS = ("tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ss_n40C_1v60",
                   "ss_125C_1v60", "ff_n40C_1v95", "ff_100C_1v95")
# corners of the extracted functional simulation
FUNCTIONAL_CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60")
