"""The slow and the fast corner of each timing arc of a cell: for every timing
group and each output edge, the corner among corners.LIBERTY_CORNERS with the largest
delay (setup is checked there) and the one with the smallest (hold is checked there), at
char.REF_SLEW and char.REF_LOAD, read from the cell's own Liberty views.

The choice is the measurements' alone: a corner is known only by the file it came from,
never by what its name says about process, temperature or supply. Whether the reference
point speaks for the whole table is measured too: a side is `everywhere` when no other
corner is slower (faster) at any point of the table grid that every corner allows (loads
up to the smallest max_capacitance of the output); else it says at how many grid
points, which corners, and by how much at most. An exact tie goes to the corner listed
first in LIBERTY_CORNERS, and a tie at a grid point is no miss: the chosen corner is as
slow (fast) as any there.

The datasheet's section and views/<cell>/<cell>.corners.csv are both written from rows().
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import char, corners, liberty, tech
from .kit import UgfabError

# output edge -> the table of its delay; transitions do not decide which corner is critical
EDGES = (("rise", "cell_rise"), ("fall", "cell_fall"))
COLUMNS = ("cell", "arc", "when", "edge", "slowest", "slowest_ps", "fastest", "fastest_ps",
           "slowest_everywhere", "fastest_everywhere", "slowest_misses", "fastest_misses",
           "slowest_elsewhere", "fastest_elsewhere", "slowest_by_ps", "fastest_by_ps", "grid_points")
LIST_SEP = ";"      # corners within one CSV field


def file_name(cell: str) -> str:
    return f"{cell}.corners.csv"


@dataclass(frozen=True)
class Side:
    corner: str
    delay: float     # ns, at the reference point
    misses: int      # grid points where another corner is strictly slower (faster)
    elsewhere: tuple[str, ...]   # those other corners, in LIBERTY_CORNERS order
    by: float        # ns, the most one of them is slower (faster) than `corner` at a grid point

    @property
    def everywhere(self) -> bool:
        return self.misses == 0


@dataclass(frozen=True)
class Row:
    cell: str
    related: str
    out: str
    when: str | None
    edge: str
    slowest: Side
    fastest: Side
    points: int      # points of the table grid

    @property
    def arc(self) -> str:
        return f"{self.related}->{self.out}"


def _keys(lib: liberty.Group, cell: str) -> list[tuple[str, str, str | None]]:
    """(output, related pin, when) of every delay group (one with cell_rise), in the file's
    order; a latch's setup, hold and pulse-width groups are constraints, not arcs."""
    return [(p.args[0], t.get("related_pin"), t.get("when"))
            for p in liberty.cell(lib, cell).all("pin") for t in p.all("timing")
            if any(g.kind == "cell_rise" for g in t.groups)]


def _side(tabs: dict[str, liberty.Table], ref: dict[str, float], worse, loads: int) -> Side:
    """The corner `worse` picks at the reference point (max: slowest, min: fastest), and
    the grid points among the first `loads` loads where another corner is strictly worse."""
    # max/min keep the first of equals: a tie goes to the corner listed first
    pick = worse(ref, key=ref.get)
    own = tabs[pick].values
    misses, by, others = 0, 0.0, set()
    for i, row in enumerate(own):
        for j, v in enumerate(row[:loads]):
            at = {c: t.values[i][j] for c, t in tabs.items()}
            beyond = [c for c, x in at.items() if worse(x, v) != v]
            if beyond:
                misses += 1
                others.update(beyond)
                by = max(by, abs(worse(at.values()) - v))
    return Side(pick, ref[pick], misses, tuple(c for c in tabs if c in others), by)


def rows(cell: str, libdir: Path) -> list[Row]:
    """Every timing group of `cell` and each output edge, from the Liberty views in libdir
    of every corner in corners.LIBERTY_CORNERS."""
    paths = {c: tech.liberty_path(cell, c, libdir) for c in corners.LIBERTY_CORNERS}
    for p in paths.values():
        if not p.is_file():
            raise UgfabError(f"{p}: missing; the slow and fast corners are chosen among all of "
                             f"{', '.join(corners.LIBERTY_CORNERS)}")
    libs = {c: liberty.read(p) for c, p in paths.items()}
    first = corners.LIBERTY_CORNERS[0]
    keys = _keys(libs[first], cell)
    for c, lib in libs.items():
        if _keys(lib, cell) != keys:
            raise UgfabError(f"{paths[c]}: timing groups of {cell} differ from those of {paths[first].name}; "
                             "corners are compared arc by arc")
    out: list[Row] = []
    for o, rel, when in keys:
        for edge, kind in EDGES:
            tabs = {c: liberty.arc_tables(lib, cell, o, rel, when)[kind] for c, lib in libs.items()}
            grid = (tabs[first].index_1, tabs[first].index_2)
            for c, t in tabs.items():
                if (t.index_1, t.index_2) != grid:
                    raise UgfabError(f"{paths[c]}: {rel}->{o} {kind} grid differs from that of "
                                     f"{paths[first].name}; corners are compared point by point")
            ref = {c: t.at(char.REF_SLEW, char.REF_LOAD) for c, t in tabs.items()}
            # a point past any corner's max_capacitance is one a design may not use
            limit = min(float(liberty.cell(lib, cell).one("pin", o).get("max_capacitance")) for lib in libs.values())
            n = sum(1 for x in grid[1] if x <= limit) or 1
            out.append(Row(cell, rel, o, when, edge, _side(tabs, ref, max, n), _side(tabs, ref, min, n),
                           len(grid[0]) * n))
    return out


def ps(x: float) -> str:
    """A delay in ps to 1 fs: the six significant digits the Liberty's ~0.1 ns delays carry."""
    return f"{x * 1000:.3f}"


def _fields(r: Row) -> list:
    return [r.cell, r.arc, r.when or "", r.edge, r.slowest.corner, ps(r.slowest.delay),
            r.fastest.corner, ps(r.fastest.delay), str(r.slowest.everywhere).lower(),
            str(r.fastest.everywhere).lower(), r.slowest.misses, r.fastest.misses,
            LIST_SEP.join(r.slowest.elsewhere), LIST_SEP.join(r.fastest.elsewhere),
            ps(r.slowest.by), ps(r.fastest.by), r.points]


def csv_text(rs: list[Row]) -> str:
    return tech.csv_text(COLUMNS, [_fields(r) for r in rs])


def write(cell: str, libdir: Path, out: Path) -> Path:
    return tech.write_csv(Path(out) / file_name(cell), COLUMNS, [_fields(r) for r in rows(cell, libdir)])
