# ugfab

```sh
make          # installs what is missing, then every cell through layout, sign-off and views
make test     # installs what is missing, then every test
```

Ugfab is an open SKY130 eFPGA cell library: pitch-matched leaf cells drawn from stick
diagrams kept as text (`cells/*.stk`), signed off with Magic and netgen and the kit's
KLayout deck, and characterised with our own ngspice runs at named corners.

`make` creates `.venv` (Python 3.11; hdl21 and sky130-hdl21 pin old pydantic/protobuf, so
they get the project's own venv), installs any missing Debian tool (magic, netgen-lvs,
klayout, ngspice, iverilog, yosys), then runs `ugfab all`, which ends with one table:
cell, sites, area, Magic DRC, KLayout DRC, array DRC, LVS, LEF check, and whether the
regenerated views equal the committed ones. It needs the kit at `$PDK_ROOT/sky130A`
(without it every kit step says `nokit`). `.ci/run` runs `make test` and prints
[UNMET.md](UNMET.md), the figures not yet met.

## Cells

| cell | what | sites | area |
|---|---|---|---|
| `tgmux2` | transmission-gate 2:1 mux, Z = S ? D1 : D0; S and SB from a config latch's Q/QB, no select inverter | 4 | 5.005 um² |
| `cfg_latch` | configuration latch: Q takes D while WE is high, holds while WE is low; DB is !D (a differential, ratioed write through two nfets), Q and QB drive a tgmux2's S and SB | 6 | 7.507 um² |
| `tap` | well and substrate tie, row end | 2 | 2.502 um² |

The cells share rows with `sky130_fd_sc_hd`: same site (`unithd`, 0.46 x 2.72 um), met1
rails 0.48 um wide, the kit's nwell, implant, hvtp and npc edges (`cells/template.toml`).

## Commands

```sh
ugfab stick cells/tgmux2.stk          # GDS and .mag into build/tgmux2/, Magic DRC, KLayout DRC, netgen LVS
ugfab char tgmux2 --corners ss_n40C_1v60,ss_125C_1v60,ff_n40C_1v95   # Liberty per corner
ugfab char cfg_latch --corners tt_025C_1v80   # a latch: latch group, setup/hold, min_pulse_width
ugfab write-margin cfg_latch          # the latch's write at its hardest corner, the feedback-pfet fault, hold and disturb
ugfab kit-latch                       # docs/cfg-latch-vs-kit.md: cfg_latch beside the kit's dlxtp_1, re-simulated on one bench
ugfab chain tgmux2                    # STA against SPICE along chains of pass gates: the buffering rule
ugfab probe --csv views/probe.csv     # the devices in the five model corners and at -40/27/125 C
ugfab invert tgmux2 --vdd 1.40,1.60,1.80    # cold against hot per arc, edge and supply (--process, --temps, --slew, --load, --csv)
ugfab invert sky130_fd_sc_hd__inv_1   # the same on a kit cell, by name
ugfab kit-inv1                        # docs/kit-inv1.md: the kit's inv_1 beside the article's table
ugfab views [CELL...]                 # regenerate the committed views under views/<cell>/
ugfab all                             # what `make` runs
make bench                            # speed of `ugfab char` against a per-point bench, as a ratio
```

Corner names are the kit's: `<process>_<temp>C_<v>v<mv>`, `n40C` = -40 C. Bad input (a
malformed stick file, an unknown cell or corner) is one line on stderr: exit 2 for a
stick file (`file:line:col: cell: message`), 1 otherwise, 3 when the kit is missing.

From Python: `ugfab.Stick` (with `ugfab.stick.parse` / `compile_stick`), `ugfab.tile`
(abutment arrays, odd rows mirrored), `ugfab.characterise` (Liberty per corner),
`ugfab.probe` and `ugfab.invert` (the commands of the same names), and
`ugfab.build.build` for the whole sign-off of one stick file.

## Liberty

Each cell's Liberty, one file per corner under `views/<cell>/`, is measured by our own
ngspice runs on Magic's extraction with parasitic C; [docs/liberty.md](docs/liberty.md)
defines every entry. In short: NLDM tables on a slew x load grid (`char.SLEWS`, `char.LOADS`) that bilinear
interpolation reads within 5 % or 2 ps at the centre of every grid cell; one timing group
per related pin and sense, with `when` and `sdf_cond` where the sense depends on the other
inputs (S -> Z of tgmux2, as the kit's mux2_1 writes S -> X); internal power in the kit's
convention on the same grid, and for input toggles that move no output; leakage per
state with every source counted and gmin too small to matter; pin capacitances; limits.
A pass gate's data inputs are characterised behind the output resistance of the kit's
`inv_1`, measured at each corner, so STA is pessimistic behind any stronger driver; how
many pass gates may follow one another before a buffer is the cell's chain rule
(`views/tgmux2/tgmux2.chain.md`, quoted in the datasheet). A latch (cfg_latch) is
written as the kit writes its dlxtp_1: a `latch` group, transparent and enable arcs,
`setup_falling` and `hold_falling` of D against WE over both slews and `min_pulse_width`
on WE, each by bisection with a fixed number of steps to the kit's 10 % push-out
(docs/liberty.md, "Latches"). An independent bench
(`tests/independent/`) re-measures every entry type with decks of its own.

## Sign-off spec

The values the flows and views are held to; `tests/test_spec.py` compares the Liberty
files with this table.
A block's timing (clock, io delays, derates, limits, corners with their RC) is in [docs/signoff.md](docs/signoff.md).

| item | value | rule |
|---|---|---|
| Liberty corners | tt_025C_1v80, tt_100C_1v80, ss_100C_1v60, ss_n40C_1v60, ss_125C_1v60, ff_n40C_1v95, ff_100C_1v95 | the kit's sky130_fd_sc_hd corners at 1.80, 1.60 and 1.95 V (the reference article's temperature pairs), and ss at 125 C, where the kit stops at 100 C |
| max_transition, every input pin | 1.5 ns | the kit's default_max_transition |
| max_capacitance, every output | per corner, below | the load at which the slowest output transition of any timing group, at the grid's fastest input slew, reaches max_transition (the kit's rule for its own cells) |
| Liberty, committed against regenerated | 1 % | every figure |
| interpolation | 5 % or 2 ps | whichever is larger, at grid-cell centres |
| states sharing a timing group | 2 % | else the group is split by state |
| leakage | moves < 1 % at a thousandth of the gmin used | at every state and corner |
| chains of pass gates | STA/SPICE >= 0.90 | the largest chain that meets it is the rule |

| corner | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ss_125C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|---|---|---|
| max_capacitance, tgmux2 Z (fF) | 66.1 | 73.6 | 42.9 | 26.6 | 45.6 | 83.6 | 89.8 |
| max_capacitance, cfg_latch Q (fF) | 82.6 | 75.1 | 47.8 | 48.6 | 46.7 | 123.8 | 106.0 |
| max_capacitance, cfg_latch QB (fF) | 82.6 | 75.1 | 47.8 | 48.6 | 46.7 | 123.8 | 106.0 |

## Process corners, measured

`ugfab probe [--csv FILE] [--pair PFET/NFET] [--from FILE]` simulates the devices our
cells use (`nfet_01v8`, `pfet_01v8`, `pfet_01v8_hvt`, `nfet_01v8_lvt` at W/L 2/0.15 and
5/1, `pfet_01v8_lvt` at 2/0.35 and 5/1) in tt, ff, ss, sf and fs at 27 C, |VDS| 1.8 V,
|VGS| 0.9, 1.2 and 1.8 V, and at tt at -40 and 125 C. The record is `views/probe.csv`;
`make test` checks it against a fresh run (0.1 %) and against an independent bench
(0.5 %). The corner where a pfet is strongest against an nfet is chosen by code from
the record (`probe.strongest_pfet_corner`: the largest Ip/In relative to tt's, W 2 um at
the shortest L, |VGS| 0.9 V, |VDS| 1.8 V, 27 C):

| pair | corner | Ip/In vs tt | pfet vs tt | nfet vs tt |
|---|---|---|---|---|
| `pfet_01v8_hvt/nfet_01v8` | fs | 3.64 x | +147.9 % | -31.9 % |
| `pfet_01v8/nfet_01v8` | fs | 2.10 x | +42.8 % | -31.9 % |

The corner names mislead. The header comment of the kit's
`libs.tech/combined/sky130.lib.spice` says "sf --- Slow N/Fast P device" and "fs --- Fast
N/Slow P device"; the models do the opposite. Our record, 2/0.15 at |VGS| 0.9 V against tt:

| corner | nfet_01v8 | pfet_01v8 | pfet_01v8_hvt |
|---|---|---|---|
| sf | +36.1 % | -37.7 % | -63.9 % |
| fs | -31.9 % | +42.8 % | +147.9 % |

So sf is fast NMOS / slow PMOS and fs is slow NMOS / fast PMOS, at both sizes and every
bias we ran: a check that needs the pfet strongest against the nfet (a latch written
through an nfet against its pfet) runs at fs, whatever the comment says.

The record is made with the kit's spinit (`ngbehavior=hsa`, `ng_nomodcheck`), as every
bench of our cells runs. The lab ran ngspice as it comes, and `ugfab probe --ngspice lab`
reproduces its table within 0.5 % (tests/test_probe.py). Against that, the kit's spinit
moves 21 of the 210 rows by more than 0.1 % (at most 1.10 %, pfet_01v8 5/1 in ff): `ng_nomodcheck` skips the BSIM4 check that clamps the ff
pfet_01v8's A2 of 1.1475 to 1, and `hsa` picks another model bin at an exact bin corner
such as 5/1. No short nfet_01v8 or pfet_01v8_hvt, the devices of tgmux2 and the kit's
inv_1, is among them.

## Which temperature is slower

Measured, never assumed. `ugfab invert CELL` simulates every arc of a cell (ours on its
Magic extraction, a kit cell on the kit's netlist) at -40 and 125 C at each supply, on the
characterisation bench at 0.1 ns and 5 fF, one ngspice session per corner, and says which
is slower per arc and output edge; a difference under 1 % (the bench's agreement with our
Liberty) is a tie. For tgmux2 at ss every rise is slower cold at every supply from 1.40 to
1.80 V, and S -> Z fall turns from cold-slower at 1.40 V to hot-slower at 1.60 V:
`views/tgmux2/tgmux2.invert.csv`, quoted in the datasheet. The
datasheet also names each arc's slowest (setup) and fastest (hold) Liberty corner, from
the tables (`views/<cell>/<cell>.corners.csv`). [docs/kit-inv1.md](docs/kit-inv1.md) puts
the kit's inv_1, re-simulated, beside the published table of the reference article: hot
speeds its rise and slows its fall at every pair, as the article says.

## Where things are

| what | where |
|---|---|
| stick sources, one file per cell | `cells/<cell>.stk`, format in [docs/stick-format.md](docs/stick-format.md) |
| the template (pitches, rows, rails, wells, implants) | `cells/template.toml` |
| the design-rule table, with the kit's rule IDs | `cells/rules.toml` |
| schematics (hdl21 + kit device names) | `src/ugfab/netlist.py` |
| committed views: LEF, CDL, Verilog with specify, Liberty per corner, one-page datasheet, chain report, slow/fast corners, cold against hot, a latch's write record | `views/<cell>/` (datasheet: `views/<cell>/<cell>.md`) |
| the device probe record | `views/probe.csv` |
| what each Liberty entry means | [docs/liberty.md](docs/liberty.md) |
| the independent Liberty bench | `tests/independent/` |
| test inputs we write | `tests/cases/`; taken from elsewhere: `tests/fixtures/` |
| cfg_latch beside the kit's dlxtp_1 on one bench (delay, setup, hold, pulse width, leakage, energy per write) | [docs/cfg-latch-vs-kit.md](docs/cfg-latch-vs-kit.md) |
| a dense block's router figures: the first pass inside our cells and kit cells, before and after tgmux2's pins were redrawn | [docs/dense-block.md](docs/dense-block.md) |

Outputs (GDS, .mag, extraction, logs, routed results) go to `build/` and are never
committed.

## What CI checks

Per cell: Magic `drc(full)` and the kit's `sky130A_mr.drc` (feol, beol, offgrid; the test
asserts its rule categories ran) on tap|cell|tap, on two abutted mirrored rows, on
mirrored rows shifted against each other by every whole number of sites, on rows shared
with kit cells, and cfg_latch beside the tgmux2 it drives; netgen LVS against the hdl21 schematic; the extracted netlist
simulated at three corners against the Verilog model; LEF pins on their own shapes and
reachable from a met1 track; committed views equal to regenerated ones (Liberty within
1 %, a gate shown to fail at 1.2 % for every kind of figure); a KLayout XOR against every
`sky130_fd_sc_hd` cell in 8 orientations (a copy is similarity >= 0.90 on diff, tap,
poly, li1 and met1 at once); OpenSTA and an ORFS sky130hd block (8:1 tgmux2 tree whose
selects are cfg_latches, with our tap as the well tap, buffered as the chain rule says)
through Magic DRC, KLayout DRC and netgen LVS. Damaged copies (a spacing cut, a contact removed, D0/D1 swapped, a LEF pin
moved, a Liberty delay halved) must each be caught.

Liberty: the grid read between its points against simulation at the coarsest cell of
every table at every corner and at every cell centre at ss_n40C_1v60; leakage against a
thousandfold lower gmin; the limits and corners against the sign-off table; states that
share a group within 2 %; the chain rule against a fresh STA/SPICE run; and the
independent bench (`tests/independent/`) at two points per group and corner for delays,
transitions, senses and conditions, by small-signal AC for pin capacitance, per state for
leakage, and per group for internal power, with damaged Liberty copies that it must
catch.

The latch: its walk (write each value, hold each while D toggles both ways, follow D
while transparent) on the extraction at the functional corners; its specify block
against its Liberty; setup, hold and min_pulse_width by fixed-step bisection, each
checked at the written value and one step past it; an independent bench that moves D
10 % inside and outside each constraint and WE's pulse 10 % either side of its minimum,
with damaged copies (a constraint halved, setup and hold swapped, rise and fall
swapped); the write at the Liberty's min_pulse_width where the probe says the pfet is
strongest, at -40 and 125 C, and at every Liberty corner; a layout copy with the
feedback pfet widened must fail that write; the held bit while D and a driven tgmux2's
data switch at full rate.

## Gates

Every limit a check applies is tested just past it (must fail) and just inside it (must
pass), on each side and of each kind; one grid step is the kit's 5 nm (`mfg_grid` in
`cells/rules.toml`).

| gate | limit | fails | passes | test |
|---|---|---|---|---|
| Magic `drc(full)` and the kit deck, per rule kind, on copies of tap\|tgmux2\|tap | width met1.1 0.14, spacing li.3 0.17, enclosure li.5 0.08, extension poly.7 0.25, area li.6 0.0561 um², off-grid x.1b 5 nm | one step inside each rule (off-grid: 1 nm off) | exactly at the rule | `tests/test_drc_gates.py` |
| netgen LVS, device W | the setup's tolerance (1 %), read from `sky130A_setup.tcl` | 1.01 × tolerance, wider and narrower, nfets and pfets | 0.99 × tolerance | `tests/test_lvs.py` |
| netgen LVS, connectivity | short, open, extra device on layout copies | each | the cell | `tests/test_lvs.py` |
| tap ties, from Magic's extraction | n-well on VPWR, substrate on VGND, no device, ports VPWR VGND | either tie cut, a signal pin, a device | the tap | `tests/test_tap.py` |
| stick pins | every declared pin a LEF PIN and an extracted port | a second output pin on Z's wire | the cells | `tests/test_lvs.py` |
| functional swing | 10 % of VDD from the rail | an expected 1 at 0.89 VDD, a 0 at 0.11 VDD | 0.91 and 0.09 VDD | `tests/test_functional.py` |
| LEF pin | covers exactly its net's drawn li1/met1 | each signal pin (and each of its rectangles) moved one step ±x, ±y | the LEF | `tests/test_lef.py` |
| LEF landing pad | other-net met1 at met1.2 (0.14) | 0.135 | 0.140 | `tests/test_lef.py` |
| kit-copy XOR | similarity 0.90 on every layer | 0.905 is a copy, on each layer | 0.895 is not | `tests/test_xor.py` |
| OpenSTA | no `Warning` line | Warning 366 (an SDC port the design lacks) | the chain at 7 corners | `tests/test_sta.py` |
| block KLayout run | as many rule categories as a cell's (236) | 235, 237; a run without offgrid (161) | 236 | `tests/test_block.py` |
| block DRC | an injected met1 box at met1.2 from a routed wire | 0.135: Magic met1.2 and the deck m1.2 | 0.140: both clean | `tests/test_block.py` |
| block LVS | a short and an open in the merged GDS | each | the routed block; a stub stopped at met1.2 | `tests/test_block.py` |
| block slack | worst setup slack >= 0 at the worst setup corner | clock tightened to -0.01 ns | +0.01 ns | `tests/test_block.py` |
| block limits | max_transition, max_capacitance | a design limit just below the largest slew or load | just above | `tests/test_block.py` |
| dense block first pass | the count of the flow's own iteration 0 | one more, one fewer | equal | `tests/test_dense_block.py` |
| dense block core | a place density above the utilisation, at most 1 | density equal to it, 1.01, utilisation 0 | 0.69 under 0.70 and under 1 | `tests/test_dense_block.py` |
| dense block size | at least 32 tgmux2 at utilisation 0.65 as the flow reports it | 31; 0.649 | 32 at 0.65 | `tests/test_dense_block.py` |
| sign-off read-back | a value `write_sdc` prints equal within half its 4th decimal; a net's annotated wire C equal to the SPEF's within 1e-4 (1e-8 pF for a vanishing net) | 1.02 × each, either way | 0.98 × each | `tests/test_signoff_spec.py` |
| sign-off spec | `docs/signoff.md` | any number of `flow/block.sdc` or `flow/corners.toml` moved; two corners' RC or checks swapped | the flow files | `tests/test_signoff_spec.py` |
| kit and flow | `$PDK_ROOT/sky130A`, `$FLOW_HOME/Makefile` | unset, empty, a folder without them: `nokit`, one line naming FLOW_HOME | | `tests/test_kit_missing.py` |
| stick input | `file:line:col: cell NAME: message`, exit 2, no output | 38 bad cases; 300 fixed-seed mutants (seed 7) and 8 through `ugfab stick` | the cells | `tests/test_stick.py`, `tests/test_fuzz.py` |

What the tools do not check, found while writing these gates:
- The kit's KLayout deck has no extension rule at all (no poly.4-poly.10, nothing named
  extension, overhang or endcap): extension is Magic's alone.
- Magic's poly.7 (diffusion past a gate) names nfet, pfet, scpfet and ppu but not
  `pfethvt`, the pfet of our rows: the p-side length past the gate is held only by the
  stick compiler, which draws it from `diff_gate_overhang`.
- Magic has no off-grid rule: its GDS reader rounds a coordinate to the 5 nm grid and only
  logs it. `ugfab.magic.drc` reports that log line as an x.1b finding.
- netgen compares widths as 2|a-b|/(a+b) against its tolerance and prints that delta, which
  the width gate reads back.

## Packages

Python packages come from PyPI: hdl21 and sky130-hdl21 7.0.0, gdstk, klayout, pytest,
pytest-xdist. Tools come from the machine (Magic 8.3, netgen 1.5, KLayout 0.30, ngspice
45, OpenSTA, OpenROAD with ORFS at `$FLOW_HOME`).
