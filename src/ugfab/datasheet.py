"""One-page datasheet of a cell (views/<cell>/<cell>.md), written from its stick, its
schematic, its Liberty views and its chain report, so it can never say what the views
do not. Figures are the Liberty's at char.REF_SLEW and char.REF_LOAD."""
from __future__ import annotations

import re
from pathlib import Path

from . import chain, char, corners, inversion, liberty, netlist, probing, slowfast, stick
from .kit import UgfabError
from .build import stick_path

_SPREAD = re.compile(r"smallest lies within ([0-9.]+) %")
_DRIVER = re.compile(r"pull-up ([0-9.]+) kOhm, pull-down ([0-9.]+) kOhm")


def _ps(x: float) -> str:
    return f"{x * 1000:.1f}"


def group_label(t: liberty.Group, out: str) -> str:
    """How a timing group is named on the page: `S -> Z when !D0&D1`."""
    return arc_label(t.get("related_pin"), out, t.get("when"))


def arc_label(related: str, out: str, when: str | None) -> str:
    return f"{related} -> {out}" + (f" when {when}" if when else "")


def groups(lib: liberty.Group, cell: str, outs: list[str]) -> list[tuple[str, liberty.Group]]:
    return [(o, t) for o in outs for t in liberty.timing_groups(lib, cell, o)]


def _row(label: str, vals) -> str:
    return f"| {label} | " + " | ".join(vals) + " |"


def text(cell: str, libdir: Path) -> str:
    st = stick.parse(stick_path(cell))
    if st.latch is not None:
        return latch_text(cell, st, libdir)
    area = st.width * st.height / 1e6
    libs = {c: liberty.read(libdir / f"{cell}__{c}.lib") for c in corners.LIBERTY_CORNERS}
    cells = {c: liberty.cell(lib, cell) for c, lib in libs.items()}
    head = "| | " + " | ".join(libs) + " |"
    rule_line = "|---|" + "---|" * len(libs)
    outs = st.pin_names("output")
    slew, load = char.REF_SLEW, char.REF_LOAD
    out = [f"# {cell}", ""]
    netlist.module(cell)  # a one-line error for a cell with no schematic
    doc = netlist.DOCS[cell]
    out += [doc.split("\n\n")[0], ""]
    for o, f in st.functions.items():
        out.append(f"Function: `{o} = {f}`" + "".join(f"; `{a}` = !`{b}`" for a, b in st.complements.items()))
    out += ["", f"Size: {st.sites} sites of {st.width / st.sites / 1000:g} x {st.height / 1000:g} um, "
            f"{st.width / 1000:g} x {st.height / 1000:g} um = {area:.3f} um2.", ""]
    out += ["## Devices", "", "```", "\n\n".join(doc.split("\n\n")[1:]), "```", ""]
    out += skew_corner(cell)

    out += ["## Pins and limits", "", "Capacitance in fF; max_transition in ns, max_capacitance in fF.", "",
            head.replace("| |", "| pin |", 1), rule_line]
    for p in st.pins:
        pins = {c: cl.one("pin", p.name) for c, cl in cells.items()}
        if p.direction == "input":
            out.append(_row(f"{p.name} capacitance", [f"{float(g.get('capacitance')) * 1000:.2f}" for g in pins.values()]))
            out.append(_row(f"{p.name} max_transition", [f"{float(g.get('max_transition')):g}" for g in pins.values()]))
        else:
            out.append(_row(f"{p.name} max_capacitance", [f"{float(g.get('max_capacitance')) * 1000:.1f}" for g in pins.values()]))
    out.append(f"\nSupplies: {', '.join(st.supply_pins)}.")
    drivers = {c: _DRIVER.search(" ".join(lib.comments)) for c, lib in libs.items()}
    if any(drivers.values()):
        out += ["", f"Data inputs are characterised behind the kit's `{char.DRIVER}`, pull-up / "
                "pull-down in kOhm: " + ", ".join(f"{c} {m[1]} / {m[2]}" for c, m in drivers.items() if m)
                + ". A stronger driver makes the tables pessimistic."]
    k = chain.rule(cell, libdir)
    if k is not None:
        out += ["", f"**{chain.rule_sentence(k)}** Measured in `{chain.report_path(cell).name}`: STA against "
                "SPICE behind a kit driver."]

    ref = next(iter(libs.values()))
    gs = groups(ref, cell, outs)
    out += ["", f"## Timing at {slew:g} ns input slew (20-80 %) and {load * 1000:g} fF load (ps)", "",
            head.replace("| |", "| group, table |", 1), rule_line]
    for o, t in gs:
        for kind in liberty.TABLES:
            vals = [_ps(liberty.arc_tables(lib, cell, o, t.get("related_pin"), t.get("when"))[kind].at(slew, load))
                    for lib in libs.values()]
            out.append(_row(f"{group_label(t, o)} {kind}", vals))
    out += ["", "States that share a group: its tables hold the largest; the smallest lies within "
            "this much of it (%, largest over every entry):", "",
            head.replace("| |", "| group |", 1), rule_line]
    for o, t in gs:
        spreads = []
        for lib in libs.values():
            g = next(x for x in liberty.timing_groups(lib, cell, o, t.get("related_pin")) if x.get("when") == t.get("when"))
            m = _SPREAD.search(" ".join(g.comments))
            spreads.append(f"{float(m[1]):.4f}" if m else "one state")
        out.append(_row(group_label(t, o), spreads))

    out += ["", f"## Energy per transition at {slew:g} ns and {load * 1000:g} fF (fJ, internal power)", "",
            "Kit convention (docs/liberty.md): what the supplies and drivers deliver minus the "
            "½ C V² a power tool counts per toggle of each net.", "",
            head.replace("| |", "| group, edge |", 1), rule_line]
    for o, t in gs:
        for kind in liberty.POWER_TABLES:
            vals = [f"{liberty.power_tables(lib, cell, o, t.get('related_pin'), t.get('when'))[kind].at(slew, load) * 1000:.2f}"
                    for lib in libs.values()]
            out.append(_row(f"{group_label(t, o)} {kind.split('_')[0]}", vals))
    for p in st.pin_names("input"):
        for g in cells[next(iter(cells))].one("pin", p).all("internal_power"):
            when = g.get("when")
            for kind in liberty.POWER_TABLES:
                vals = [f"{liberty.power_tables(lib, cell, p, None, when)[kind].at(slew) * 1000:.2f}"
                        for lib in libs.values()]
                out.append(_row(f"{p} alone when {when} {kind.split('_')[0]}", vals))

    out += ["", "## Which temperature is slower (measured, same process and supply)", ""]
    by_pv: dict = {}
    for cn in libs:
        kc = corners.parse(cn)
        by_pv.setdefault((kc.process, kc.vdd), []).append(kc)
    for (proc, vdd), ks in by_pv.items():
        if len(ks) < 2:
            continue
        cold, hot = min(ks, key=lambda x: x.temp), max(ks, key=lambda x: x.temp)
        out.append(f"{proc} at {vdd:.2f} V, {cold.temp:g} C against {hot.temp:g} C:")
        out.append("")
        for o, t in gs:
            for kind in ("cell_rise", "cell_fall"):
                a, b = (liberty.arc_tables(libs[x.name], cell, o, t.get("related_pin"), t.get("when"))[kind].at(slew, load)
                        for x in (cold, hot))
                verdict = inversion.slower(a, b)
                said = "a tie" if verdict == "tie" else f"{(cold if verdict == 'cold' else hot).temp:g} C is slower"
                out.append(f"- {group_label(t, o)} {kind.split('_')[1]}: {said} "
                           f"({_ps(max(a, b))} against {_ps(min(a, b))} ps)")
        out.append("")

    out += inversion_section(cell, libdir)
    out += slow_fast_section(cell, libdir)

    out += ["## Leakage (pW)", "", "At gmin low enough not to matter; every source counted (docs/liberty.md).", "",
            head, rule_line]
    out.append(_row("cell_leakage_power", [f"{float(cl.get('cell_leakage_power')) * 1000:.4g}" for cl in cells.values()]))
    for lp in cells[next(iter(cells))].all("leakage_power"):
        when = lp.get("when")
        vals = [f"{float(next(x for x in cl.all('leakage_power') if x.get('when') == when).get('value')) * 1000:.4g}"
                for cl in cells.values()]
        out.append(_row(f"when {when}", vals))
    out += ["", "Views: LEF, CDL, Verilog (with specify), Liberty per corner, under `views/"
            f"{cell}/`; stick source `cells/{cell}.stk`. Generated by `ugfab views`; do not edit.", ""]
    return "\n".join(out)


def skew_corner(cell: str) -> list[str]:
    """The process corner where the cell's pfet is strongest against its nfet, from the
    committed device record (`ugfab probe`); nothing for a cell without one pair."""
    try:
        p, n = probing.cell_pair(cell)
    except UgfabError:
        return []
    rows = probing.read_csv(probing.RECORD)
    corner, ratio = probing.strongest_pfet_corner(rows, p, n)
    line = (f"Its pfet is strongest against its nfet in process corner {corner}: Ip/In {ratio:.2f} x "
            f"tt's at W {probing.SHORT_W:g} um, |VGS| {probing.REF_VGS:g} V (`views/{probing.RECORD.name}`, "
            "`ugfab probe`).")
    if corner in probing.SKEWED:
        line += (" The kit's header comment names that corner the other way round (README, "
                 "\"Process corners, measured\").")
    return [line, ""]


def inversion_section(cell: str, libdir: Path) -> list[str]:
    """The cell's `ugfab invert` record (<cell>.invert.csv beside the views)."""
    rows = inversion.read_csv(Path(libdir) / inversion.file_name(cell))
    r0 = rows[0]
    vdds = list(dict.fromkeys(r.vdd for r in rows))
    out = [f"## Cold against hot across the supply ({r0.process}, `ugfab invert`)", "",
           f"Delay at {inversion.DEFAULT_SLEW_NS:g} ns and {inversion.DEFAULT_LOAD_FF:g} fF, process {r0.process}, "
           f"{r0.temp_cold:g} C / {r0.temp_hot:g} C, in ps, on the characterisation bench; a difference "
           f"under {inversion.TIE_REL * 100:g} % of the slower is a tie. An arc's delay is the largest over "
           f"its states. Machine-readable: `{inversion.file_name(cell)}`.", "",
           "| arc | edge | " + " | ".join(f"{v:.2f} V" for v in vdds) + " |",
           "|---|---|" + "---|" * len(vdds)]
    for arc, edge in dict.fromkeys((r.arc, r.edge) for r in rows):
        cells = []
        for v in vdds:
            r = next(x for x in rows if (x.arc, x.edge, x.vdd) == (arc, edge, v))
            cells.append(f"{r.cold_ps:.1f} / {r.hot_ps:.1f}: {r.slower}")
        out.append(_row(arc.replace("->", " -> "), [edge, *cells]))
    return out + [""]


def _grid_note(side: slowfast.Side, points: int, than: str) -> str:
    if side.everywhere:
        return "yes"
    return f"no: {side.misses} of {points} points, {' '.join(side.elsewhere)} {than} by up to {_ps(side.by)} ps"


def slow_fast_section(cell: str, libdir: Path) -> list[str]:
    """The datasheet's view of slowfast.rows, which also writes <cell>.corners.csv."""
    out = ["## Slow and fast corner per arc", "",
           "Setup is checked at an arc's slowest corner, hold at its fastest, both chosen by "
           "measurement: the largest and the smallest delay among the Liberty corners above at "
           f"{char.REF_SLEW:g} ns and {char.REF_LOAD * 1000:g} fF (cell_rise for a rising output, "
           "cell_fall for a falling one), whatever a corner's name says. At every point: whether "
           "no other corner is slower (faster) at any point of the table grid, slews by loads up to "
           "the smallest max_capacitance among the corners; if one is, at how many points, which, "
           "and by how much at most. A tie goes to the corner listed first. The same rows, "
           f"machine-readable: `{slowfast.file_name(cell)}`.", "",
           "| arc | edge | slowest (setup) | ps | slowest at every point | fastest (hold) | ps | "
           "fastest at every point |", "|---|---|---|---|---|---|---|---|"]
    for r in slowfast.rows(cell, libdir):
        out.append(_row(arc_label(r.related, r.out, r.when),
                        [r.edge, r.slowest.corner, _ps(r.slowest.delay), _grid_note(r.slowest, r.points, "slower"),
                         r.fastest.corner, _ps(r.fastest.delay), _grid_note(r.fastest, r.points, "faster")]))
    return out + [""]


# a latch's constraint groups, in the order the page lists them
CONSTRAINTS = ("setup_falling", "hold_falling")


def _constraint(g: liberty.Group, kind: str) -> float:
    """A constraint table at the point nearest char.REF_SLEW on each of its axes."""
    t = liberty.table(next(x for x in g.groups if x.kind == kind))
    i = min(range(len(t.index_1)), key=lambda k: abs(t.index_1[k] - char.REF_SLEW))
    j = min(range(len(t.index_2)), key=lambda k: abs(t.index_2[k] - char.REF_SLEW)) if t.index_2 else 0
    return t.values[i][j]


def latch_text(cell: str, st: stick.Stick, libdir: Path) -> str:
    """The datasheet of a latch: what text() gives a combinational cell, with the latch's
    function, its setup, hold and pulse width, and where it was written hardest."""
    lt = st.latch
    area = st.width * st.height / 1e6
    libs = {c: liberty.read(Path(libdir) / f"{cell}__{c}.lib") for c in corners.LIBERTY_CORNERS}
    cells = {c: liberty.cell(lib, cell) for c, lib in libs.items()}
    head = "| | " + " | ".join(libs) + " |"
    rule_line = "|---|" + "---|" * len(libs)
    slew, load = char.REF_SLEW, char.REF_LOAD
    netlist.module(cell)
    doc = netlist.DOCS[cell]
    out = [f"# {cell}", "", doc.split("\n\n")[0], ""]
    out.append(f"Function: a latch. `{lt.q}` takes `{lt.data}` while `{lt.enable}` is 1 and holds while it is 0; "
               f"`{lt.qn}` = !`{lt.q}`" + "".join(f"; `{a}` = !`{b}`" for a, b in st.complements.items()) + ".")
    out += ["", f"Size: {st.sites} sites of {st.width / st.sites / 1000:g} x {st.height / 1000:g} um, "
            f"{st.width / 1000:g} x {st.height / 1000:g} um = {area:.3f} um2.", ""]
    out += ["## Devices", "", "```", "\n\n".join(doc.split("\n\n")[1:]), "```", ""]
    out += skew_corner(cell)
    out += ["## Pins and limits", "", "Capacitance in fF; max_capacitance in fF.", "",
            head.replace("| |", "| pin |", 1), rule_line]
    for p in st.pins:
        pins = {c: cl.one("pin", p.name) for c, cl in cells.items()}
        if p.direction == "input":
            out.append(_row(f"{p.name} capacitance", [f"{float(g.get('capacitance')) * 1000:.2f}" for g in pins.values()]))
        else:
            out.append(_row(f"{p.name} max_capacitance", [f"{float(g.get('max_capacitance')) * 1000:.1f}" for g in pins.values()]))
    out.append(f"\nEvery input's max_transition is {char.MAX_TRANSITION:g} ns. Supplies: {', '.join(st.supply_pins)}.")
    drivers = {c: _DRIVER.search(" ".join(lib.comments)) for c, lib in libs.items()}
    if any(drivers.values()):
        out += ["", f"Data inputs are characterised behind the kit's `{char.DRIVER}`, pull-up / "
                "pull-down in kOhm: " + ", ".join(f"{c} {m[1]} / {m[2]}" for c, m in drivers.items() if m) + "."]
    ref = next(iter(libs.values()))
    outs = st.pin_names("output")
    gs = groups(ref, cell, outs)
    out += ["", f"## Timing at {slew:g} ns input slew (20-80 %) and {load * 1000:g} fF load (ps)", "",
            f"`{lt.data} -> {lt.q}` while `{lt.enable}` is 1 (transparent); `{lt.enable} -> {lt.q}` is the "
            f"write as `{lt.enable}` rises.", "", head.replace("| |", "| arc, table |", 1), rule_line]
    for o, t in gs:
        for kind in ("cell_rise", "cell_fall"):
            vals = [_ps(liberty.arc_tables(lib, cell, o, t.get("related_pin"), t.get("when"))[kind].at(slew, load))
                    for lib in libs.values()]
            out.append(_row(f"{group_label(t, o)} {kind}", vals))
    out += ["", f"## Setup, hold and pulse width at {slew:g} ns slews (ps)", "",
            f"Against `{lt.enable}` falling: a `{lt.data}` edge must come `setup` before it and may come "
            f"`hold` after it (negative: before). Criteria in docs/liberty.md.", "",
            head.replace("| |", "| check |", 1), rule_line]
    for kind in CONSTRAINTS:
        for edge in ("rise_constraint", "fall_constraint"):
            gsel = {c: next(x for x in cl.one("pin", lt.data).all("timing") if x.get("timing_type") == kind)
                    for c, cl in cells.items()}
            out.append(_row(f"{lt.data} {edge.split('_')[0]} {kind.split('_')[0]}",
                            [_ps(_constraint(g, edge)) for g in gsel.values()]))
    mpw = {c: next(x for x in cl.one("pin", lt.enable).all("timing") if x.get("timing_type") == "min_pulse_width")
           for c, cl in cells.items()}
    out.append(_row(f"{lt.enable} min_pulse_width (high)", [_ps(_constraint(g, "rise_constraint")) for g in mpw.values()]))
    out += ["", f"## Energy per transition at {slew:g} ns and {load * 1000:g} fF (fJ, internal power)", "",
            f"`{lt.q}` and `{lt.qn}` switch in one event, whose energy is on `{lt.q}` "
            f"(docs/liberty.md, Latches).", "", head.replace("| |", "| arc, edge |", 1), rule_line]
    for o in outs:
        for g in liberty.cell(ref, cell).one("pin", o).all("internal_power"):
            for kind in liberty.POWER_TABLES:
                vals = [f"{liberty.power_tables(lib, cell, o, g.get('related_pin'), g.get('when'))[kind].at(slew, load) * 1000:.2f}"
                        for lib in libs.values()]
                out.append(_row(f"{group_label(g, o)} {kind.split('_')[0]}", vals))
    out += [""] + slow_fast_section(cell, libdir)
    out += write_section(cell, libdir)
    out += ["## Leakage (pW)", "", "Per stored state, at gmin low enough not to matter (docs/liberty.md).", "",
            head, rule_line]
    out.append(_row("cell_leakage_power", [f"{float(cl.get('cell_leakage_power')) * 1000:.4g}" for cl in cells.values()]))
    for lp in cells[next(iter(cells))].all("leakage_power"):
        when = lp.get("when")
        vals = [f"{float(next(x for x in cl.all('leakage_power') if x.get('when') == when).get('value')) * 1000:.4g}"
                for cl in cells.values()]
        out.append(_row(f"when {when}", vals))
    out += ["", "Views: LEF, CDL, Verilog (with specify), Liberty per corner, under `views/"
            f"{cell}/`; stick source `cells/{cell}.stk`. Generated by `ugfab views`; do not edit.", ""]
    return "\n".join(out)


def write_section(cell: str, libdir: Path) -> list[str]:
    """Where the write is hardest, quoted from the cell's write record (<cell>.write.md
    beside the views, `ugfab.writemargin`): the margin rows of the process the probe
    picks and the narrowest feedback pfet that breaks the write."""
    from . import writemargin
    path = Path(libdir) / writemargin.file_name(cell)
    text = path.read_text()
    m = re.search(r"strongest against the nfet \(probe record\): (\w+)\.", text)
    if not m:
        raise UgfabError(f"{path}: names no process where the pfet is strongest")
    proc = m[1]
    sec1 = text[text.index("## 1."):text.index("## 2.")]
    head = [ln for ln in sec1.splitlines() if ln.startswith("| corner")]
    rows = [ln for ln in sec1.splitlines() if ln.startswith(f"| {proc}_")]
    firsts = [ln for ln in text.splitlines() if ln.startswith("- ") and "smallest" in ln]
    out = [f"## Written where it is hardest ({proc}, `{writemargin.file_name(cell)}`)", "",
           f"A 0 written over a 1 and a 1 over a 0 with the Liberty's min_pulse_width, at process {proc} "
           "(where the pfet is strongest against the nfet) at both temperature extremes; the pulse "
           "against the narrowest that writes:", "", *head, "|---|---|---|---|---|", *rows, "",
           "The feedback pfet widened until a 0 no longer writes (first failing W, um):", "", *firsts, ""]
    return out


def write(cell: str, libdir: Path, out: Path) -> Path:
    path = Path(out) / f"{cell}.md"
    path.write_text(text(cell, libdir))
    return path
