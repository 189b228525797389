"""ugfab command line. Errors are one line; exit 1 for a failed check or bad request,
2 for a malformed stick file, 3 when the kit is missing."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import kit
from .kit import NoKit, UgfabError


def _stick(args) -> int:
    from . import build, layout, signoff
    done = {}

    def context_drc(b):
        # a step of the build, so that a DRC run that fails leaves no output folder
        st = b.geometry.stick
        rows = signoff.context_rows(st.name)
        geoms = {n: (b.geometry if n == st.name else build.geometry(n)) for r in rows for n in r}
        cells = {n: layout.to_cell(g) for n, g in geoms.items()}
        res = signoff.drc_array(f"{st.name}_ctx", rows, b.dir, with_klayout=not args.no_klayout, cells=cells)
        done.update(rows=rows, geoms=geoms, res=res)

    b = build.build(Path(args.file), Path(args.out) if args.out else None, then=context_drc)
    rows, geoms, res = done["rows"], done["geoms"], done["res"]
    st = b.geometry.stick
    area = st.width * st.height / 1e6
    print(f"{st.name}: {st.sites} sites, {st.width / 1000:g} x {st.height / 1000:g} um = {area:.4f} um2 -> {b.dir}")
    ctx = "|".join(rows[0])
    bad = 0
    print(f"  magic drc(full) {ctx}: {len(res.magic)} boxes")
    seen = set()
    for box in res.magic:
        where = signoff.locate(box, rows, geoms)
        loc = f"{where[0]}:{where[1]}:{where[2]}" if where else str(st.path)
        msg = f"    {loc}: cell {where[3] if where else st.name}: {box.why}"
        if msg not in seen:
            seen.add(msg)
            print(msg)
    bad += len(res.magic)
    if res.klayout is not None:
        print(f"  klayout sky130A_mr.drc {ctx}: {res.klayout.count} errors ({res.klayout.categories} rules ran)")
        for rule, n in sorted(res.klayout.by_rule.items()):
            print(f"    {rule}: {n}")
        bad += res.klayout.count
    print(f"  netgen lvs: {b.lvs.why}")
    bad += 0 if b.lvs.ok else 1
    return 1 if bad else 0


def _char(args) -> int:
    from . import build, char, corners, latchchar, stick
    corner_list = [c.name for c in corners.parse_list(args.corners)]
    st = stick.parse(build.stick_path(args.cell))
    out = Path(args.out) if args.out else build.BUILD / args.cell / "liberty"
    characterise = latchchar.characterise if st.latch else char.characterise
    # the simulation folder goes with the output, so two runs never share one
    for p in characterise(args.cell, corner_list, out, jobs=args.jobs, workdir=out / "sim"):
        print(p)
    return 0


def _views(args) -> int:
    from . import views
    for cell in args.cells or views.default_cells():
        for p in views.write_views(cell, jobs=args.jobs):
            print(p)
    return 0


def _chain(args) -> int:
    from . import chain
    path, _rows, secs = chain.write(args.cell, Path(args.out) if args.out else None, jobs=args.jobs)
    k = chain.read_report(path)[1]
    print(f"{path}: buffer after {k} stage{'' if k == 1 else 's'} ({secs:.0f} s)")
    return 0


def _invert(args) -> int:
    from . import inversion
    vdds = inversion.parse_vdds(args.vdd)
    temps = inversion.parse_temps(args.temps)
    rows = inversion.invert(args.cell, vdds, args.process, temps, args.slew, args.load, jobs=args.jobs)
    print(inversion.table(rows, args.slew, args.load))
    if args.csv:
        print(inversion.write_csv(rows, Path(args.csv)))
    return 0


def _write_margin(args) -> int:
    from . import build, stick, tech, writemargin
    st = stick.parse(build.stick_path(args.cell))
    if st.latch is None or args.cell != writemargin.CELL:
        raise UgfabError(f"cell '{args.cell}': the write study is {writemargin.CELL}'s (a latch written "
                         "through nfets against its pfets)")
    text = writemargin.record(args.jobs, libdir=tech.view_dir(args.cell))
    if args.out:
        Path(args.out).write_text(text)
        print(args.out)
    else:
        print(text, end="")
    return 0


def _kit_latch(args) -> int:
    from . import kitlatch
    print(kitlatch.write(Path(args.out) if args.out else kitlatch.PAGE, jobs=args.jobs))
    return 0


def _kit_inv1(args) -> int:
    from . import kitinv1
    print(kitinv1.write(Path(args.out) if args.out else kitinv1.REPORT, jobs=args.jobs))
    return 0


def _probe(args) -> int:
    from . import probing
    # every pair is checked before anything runs, so bad input costs no simulation
    pairs = [probing.pair(x) for x in args.pair or []] + [probing.cell_pair(c) for c in args.cell or []]
    pairs = pairs or [probing.pair(f"{p}/{n}") for p, n in probing.DEFAULT_PAIRS]
    rows = (probing.read_csv(Path(args.source)) if args.source
            else probing.probe(jobs=args.jobs, settings=args.ngspice))
    print(probing.table(rows))
    print()
    for p, n in pairs:
        print(probing.choice(rows, p, n))
    if args.csv:
        print(probing.write_csv(rows, Path(args.csv)))
    return 0


def _all(args) -> int:
    from . import summary
    return summary.main(jobs=args.jobs)


def _inv_defaults(name: str):
    from . import inversion
    return getattr(inversion, name)


def _joined(argv: list[str]) -> list[str]:
    """`--temps -40,125` as `--temps=-40,125`: argparse takes a value that starts with a
    minus sign and is not a plain number for an option."""
    out, it = [], iter(argv)
    for a in it:
        if a in ("--temps", "--vdd"):
            nxt = next(it, None)
            out.append(a if nxt is None else f"{a}={nxt}")
        else:
            out.append(a)
    return out


def main(argv: list[str] | None = None) -> int:
    argv = _joined(sys.argv[1:] if argv is None else list(argv))
    ap = argparse.ArgumentParser(prog="ugfab", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("stick", help="stick file -> GDS and .mag, Magic DRC, netgen LVS")
    p.add_argument("file")
    p.add_argument("-o", "--out", help="output folder (default build/<cell>)")
    p.add_argument("--no-klayout", action="store_true", help="Magic DRC only (quicker)")
    p.set_defaults(func=_stick)
    p = sub.add_parser("char", help="characterise a cell: Liberty per corner")
    p.add_argument("cell")
    p.add_argument("--corners", required=True, help="comma-separated kit corner names, e.g. ss_n40C_1v60")
    p.add_argument("-o", "--out")
    p.add_argument("-j", "--jobs", type=int, default=2)
    p.set_defaults(func=_char)
    p = sub.add_parser("views", help="regenerate the committed views under views/<cell>/")
    p.add_argument("cells", nargs="*")
    p.add_argument("-j", "--jobs", type=int, default=2)
    p.set_defaults(func=_views)
    p = sub.add_parser("chain", help="chain truth: STA against SPICE along tgmux2 stages in series")
    p.add_argument("cell")
    p.add_argument("-o", "--out", help="report path (default views/<cell>/<cell>.chain.md)")
    p.add_argument("-j", "--jobs", type=int, default=2)
    p.set_defaults(func=_chain)
    p = sub.add_parser("invert", help="which temperature is slower, per arc, edge and supply, measured")
    p.add_argument("cell", help="one of ours (cells/<cell>.stk) or a kit cell, e.g. sky130_fd_sc_hd__inv_1")
    p.add_argument("--vdd", default=",".join(f"{v:.2f}" for v in _inv_defaults("DEFAULT_VDDS")),
                   help="comma-separated supplies, V (1.2-2.0)")
    p.add_argument("--process", default=_inv_defaults("DEFAULT_PROCESS"),
                   help="model corner of the kit's sky130.lib.spice: tt, ss, ff, sf or fs")
    p.add_argument("--temps", default=",".join(f"{t:g}" for t in _inv_defaults("DEFAULT_TEMPS")),
                   help="cold,hot in C")
    p.add_argument("--slew", type=float, default=_inv_defaults("DEFAULT_SLEW_NS"), help="input slew (20-80 %%), ns")
    p.add_argument("--load", type=float, default=_inv_defaults("DEFAULT_LOAD_FF"), help="output load, fF")
    p.add_argument("--csv", help="write the table as CSV")
    p.add_argument("-j", "--jobs", type=int, default=2)
    p.set_defaults(func=_invert)
    p = sub.add_parser("write-margin", help="a latch's write at its hardest corner, the feedback-pfet fault, hold and disturb")
    p.add_argument("cell")
    p.add_argument("-o", "--out", help="write the record here (views/<cell>/<cell>.write.md is `ugfab views`')")
    p.add_argument("-j", "--jobs", type=int, default=2)
    p.set_defaults(func=_write_margin)
    p = sub.add_parser("kit-latch", help="docs/cfg-latch-vs-kit.md: cfg_latch beside the kit's dlxtp_1 on one bench")
    p.add_argument("-o", "--out", help="page path (default docs/cfg-latch-vs-kit.md)")
    p.add_argument("-j", "--jobs", type=int, default=2)
    p.set_defaults(func=_kit_latch)
    p = sub.add_parser("kit-inv1", help="docs/kit-inv1.md: the kit's inv_1 re-simulated beside the published table")
    p.add_argument("-o", "--out", help="report path (default docs/kit-inv1.md)")
    p.add_argument("-j", "--jobs", type=int, default=2)
    p.set_defaults(func=_kit_inv1)
    p = sub.add_parser("probe", help="the devices our cells use at every process corner; where the pfet is strongest")
    p.add_argument("--csv", metavar="FILE", help="write the record, one row per point (views/probe.csv)")
    p.add_argument("--pair", metavar="PFET/NFET", action="append",
                   help="choose the corner for this pair (repeatable; default pfet_01v8_hvt/nfet_01v8 and pfet_01v8/nfet_01v8)")
    p.add_argument("--cell", action="append", help="choose the corner for the pair this cell of ours uses (repeatable)")
    p.add_argument("--from", dest="source", metavar="FILE", help="choose from this CSV record instead of simulating")
    p.add_argument("--ngspice", default="kit", metavar="SETTINGS",
                   help="kit: the kit's spinit, as our cell benches run (default); lab: ngspice as it comes, as the reference lab ran it")
    p.add_argument("-j", "--jobs", type=int, default=2)
    p.set_defaults(func=_probe)
    p = sub.add_parser("all", help="every cell through layout, sign-off and views, with a summary")
    p.add_argument("-j", "--jobs", type=int, default=2)
    p.set_defaults(func=_all)
    args = ap.parse_args(argv)
    try:
        kit.pdk_root()
        return args.func(args)
    except NoKit as e:
        print(str(e), file=sys.stderr)
        return 3
    except UgfabError as e:
        print(f"ugfab: {e}", file=sys.stderr)
        return getattr(e, "exit_code", 1)
    except OSError as e:  # an output folder that cannot be written, a full disk
        print(f"ugfab: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
