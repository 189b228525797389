"""Corner names as the kit writes them: <process>_<temp>C_<v>v<mv>, e.g. ss_n40C_1v60."""
from __future__ import annotations

import re
from dataclasses import dataclass

from .kit import UgfabError

# process sections of libs.tech/combined/sky130.lib.spice
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMP_RANGE = (-40.0, 125.0)
VDD_RANGE = (1.40, 1.95)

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
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise UgfabError(f"corner '{name}': temperature {temp:g} C outside {TEMP_RANGE[0]:g}..{TEMP_RANGE[1]:g} C")
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise UgfabError(f"corner '{name}': supply {vdd:.2f} V outside {VDD_RANGE[0]:.2f}..{VDD_RANGE[1]:.2f} V")
    return Corner(name, proc, temp, vdd)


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
# corners of the extracted functional simulation (issue 2, check 3)
FUNCTIONAL_CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60")
