# cfg_latch

Configuration latch, Q = D and QB = DB while WE = 1, held while WE = 0.

Function: a latch. `Q` takes `D` while `WE` is 1 and holds while it is 0; `QB` = !`Q`; `DB` = !`D`.

Size: 6 sites of 0.46 x 2.72 um, 2.76 x 2.72 um = 7.507 um2.

## Devices

```
Devices: six, a differential, ratioed write. Two storage inverters cross-coupled
(nq/pq drive Q from QB, nqb/pqb drive QB from Q) and two write pass nfets gated by
WE, one on each storage node:
  npd  (write pass for Q):  nfet_01v8 D to Q,   gate WE
  npdb (write pass for QB): nfet_01v8 DB to QB, gate WE
  nq, pq:   nfet_01v8 Q to VGND, pfet_01v8_hvt Q to VPWR, gates QB
  nqb, pqb: nfet_01v8 QB to VGND, pfet_01v8_hvt QB to VPWR, gates Q
nfet W = 0.65 um, pfet W = 1.00 um, L = 0.15 um, the template's diffusion bands.

WE = 1 is transparent (write), WE = 0 holds. DB must be the inverse of D, supplied by
the column's data driver (one per column, as an SRAM's bit-line pair). With D and DB
complementary a write always pulls one storage node low, through its pass nfet,
against that node's hvt pfet, which gives only a small fraction of the nfet's current
per um: the write is ratioed nfet against pfet for either value, and the other node
follows through its inverter. A single-ended write would have to pull a node high
through an nfet against an equal nfet holding it low; at tt that node stalls near
0.3 V and the latch does not flip.
The pfets are hvt for low leakage, since the cell holds its bit for as long as the
fabric stays configured, and because the pfet band lies under the kit row's hvtp.
Q and QB drive a tgmux2's S and SB directly.
```

Its pfet is strongest against its nfet in process corner fs: Ip/In 3.64 x tt's at W 2 um, |VGS| 0.9 V (`views/probe.csv`, `ugfab probe`). The kit's header comment names that corner the other way round (README, "Process corners, measured").

## Pins and limits

Capacitance in fF; max_capacitance in fF.

| pin | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ss_125C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|---|---|---|
| D capacitance | 0.60 | 0.61 | 0.66 | 0.65 | 0.67 | 0.55 | 0.56 |
| DB capacitance | 0.60 | 0.61 | 0.66 | 0.65 | 0.67 | 0.54 | 0.55 |
| WE capacitance | 2.52 | 2.52 | 2.48 | 2.46 | 2.48 | 2.56 | 2.57 |
| Q max_capacitance | 82.6 | 75.1 | 47.8 | 48.6 | 46.7 | 123.8 | 106.0 |
| QB max_capacitance | 82.6 | 75.1 | 47.8 | 48.6 | 46.7 | 123.8 | 106.0 |

Every input's max_transition is 1.5 ns. Supplies: VPWR, VGND, VPB, VNB.

Data inputs are characterised behind the kit's `sky130_fd_sc_hd__inv_1`, pull-up / pull-down in kOhm: tt_025C_1v80 7.396 / 3.227, tt_100C_1v80 6.774 / 3.58, ss_100C_1v60 10.23 / 4.894, ss_n40C_1v60 14.05 / 4.028, ss_125C_1v60 9.78 / 5.037, ff_n40C_1v95 6.63 / 2.373, ff_100C_1v95 6.471 / 2.833.

## Timing at 0.1 ns input slew (20-80 %) and 5 fF load (ps)

`D -> Q` while `WE` is 1 (transparent); `WE -> Q` is the write as `WE` rises.

| arc, table | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ss_125C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|---|---|---|
| D -> Q cell_rise | 216.2 | 231.0 | 333.0 | 315.4 | 339.1 | 162.7 | 181.4 |
| D -> Q cell_fall | 152.3 | 173.5 | 220.0 | 176.2 | 230.9 | 119.3 | 142.9 |
| DB -> Q cell_rise | 216.2 | 231.0 | 333.0 | 315.4 | 339.1 | 162.7 | 181.4 |
| DB -> Q cell_fall | 152.3 | 173.5 | 220.0 | 176.2 | 230.9 | 119.3 | 142.9 |
| WE -> Q cell_rise | 212.4 | 229.1 | 331.7 | 309.5 | 338.4 | 154.5 | 175.8 |
| WE -> Q cell_fall | 147.6 | 170.5 | 217.3 | 168.9 | 228.7 | 110.4 | 136.4 |
| D -> QB cell_rise | 216.0 | 230.8 | 332.6 | 315.1 | 338.7 | 162.6 | 181.2 |
| D -> QB cell_fall | 152.7 | 173.9 | 220.6 | 176.6 | 231.5 | 119.5 | 143.2 |
| DB -> QB cell_rise | 216.0 | 230.8 | 332.6 | 315.1 | 338.7 | 162.6 | 181.2 |
| DB -> QB cell_fall | 152.7 | 173.9 | 220.6 | 176.6 | 231.5 | 119.5 | 143.2 |
| WE -> QB cell_rise | 211.3 | 227.8 | 329.8 | 307.8 | 336.4 | 153.7 | 174.9 |
| WE -> QB cell_fall | 148.8 | 171.9 | 219.3 | 170.7 | 230.8 | 111.4 | 137.5 |

## Setup, hold and pulse width at 0.1 ns slews (ps)

Against `WE` falling: a `D` edge must come `setup` before it and may come `hold` after it (negative: before). Criteria in docs/liberty.md.

| check | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ss_125C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|---|---|---|
| D rise setup | 258.3 | 274.2 | 348.4 | 314.9 | 355.3 | 217.3 | 235.2 |
| D fall setup | 234.0 | 254.8 | 315.2 | 276.8 | 325.3 | 193.9 | 217.5 |
| D rise hold | -117.6 | -102.6 | -123.1 | -138.4 | -116.7 | -103.4 | -104.3 |
| D fall hold | -118.4 | -103.1 | -123.9 | -139.5 | -118.7 | -104.3 | -105.2 |
| WE min_pulse_width (high) | 195.2 | 212.9 | 295.6 | 257.2 | 302.8 | 148.4 | 168.3 |

## Energy per transition at 0.1 ns and 5 fF (fJ, internal power)

`Q` and `QB` switch in one event, whose energy is on `Q` (docs/liberty.md, Latches).

| arc, edge | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ss_125C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|---|---|---|
| D -> Q rise | 60.40 | 64.77 | 42.02 | 35.39 | 43.65 | 79.18 | 83.53 |
| D -> Q fall | 59.63 | 63.99 | 41.41 | 34.80 | 43.04 | 78.29 | 82.61 |
| DB -> Q rise | 60.40 | 64.77 | 42.02 | 35.39 | 43.65 | 79.18 | 83.53 |
| DB -> Q fall | 59.63 | 63.99 | 41.41 | 34.80 | 43.04 | 78.29 | 82.61 |
| WE -> Q rise | 43.59 | 49.90 | 32.36 | 24.35 | 34.29 | 55.22 | 64.85 |
| WE -> Q fall | 42.68 | 48.97 | 31.64 | 23.64 | 33.54 | 54.10 | 63.71 |

## Slow and fast corner per arc

Setup is checked at an arc's slowest corner, hold at its fastest, both chosen by measurement: the largest and the smallest delay among the Liberty corners above at 0.1 ns and 5 fF (cell_rise for a rising output, cell_fall for a falling one), whatever a corner's name says. At every point: whether no other corner is slower (faster) at any point of the table grid, slews by loads up to the smallest max_capacitance among the corners; if one is, at how many points, which, and by how much at most. A tie goes to the corner listed first. The same rows, machine-readable: `cfg_latch.corners.csv`.

| arc | edge | slowest (setup) | ps | slowest at every point | fastest (hold) | ps | fastest at every point |
|---|---|---|---|---|---|---|---|
| D -> Q | rise | ss_125C_1v60 | 339.1 | yes | ff_n40C_1v95 | 162.7 | yes |
| D -> Q | fall | ss_125C_1v60 | 230.9 | yes | ff_n40C_1v95 | 119.3 | yes |
| DB -> Q | rise | ss_125C_1v60 | 339.1 | yes | ff_n40C_1v95 | 162.7 | yes |
| DB -> Q | fall | ss_125C_1v60 | 230.9 | yes | ff_n40C_1v95 | 119.3 | yes |
| WE -> Q | rise | ss_125C_1v60 | 338.4 | yes | ff_n40C_1v95 | 154.5 | yes |
| WE -> Q | fall | ss_125C_1v60 | 228.7 | yes | ff_n40C_1v95 | 110.4 | yes |
| D -> QB | rise | ss_125C_1v60 | 338.7 | yes | ff_n40C_1v95 | 162.6 | yes |
| D -> QB | fall | ss_125C_1v60 | 231.5 | yes | ff_n40C_1v95 | 119.5 | yes |
| DB -> QB | rise | ss_125C_1v60 | 338.7 | yes | ff_n40C_1v95 | 162.6 | yes |
| DB -> QB | fall | ss_125C_1v60 | 231.5 | yes | ff_n40C_1v95 | 119.5 | yes |
| WE -> QB | rise | ss_125C_1v60 | 336.4 | yes | ff_n40C_1v95 | 153.7 | yes |
| WE -> QB | fall | ss_125C_1v60 | 230.8 | yes | ff_n40C_1v95 | 111.4 | yes |

## Written where it is hardest (fs, `cfg_latch.write.md`)

A 0 written over a 1 and a 1 over a 0 with the Liberty's min_pulse_width, at process fs (where the pfet is strongest against the nfet) at both temperature extremes; the pulse against the narrowest that writes:

| corner | Liberty pulse ps (from) | writes 0 / 1 at it | narrowest 0 / 1 ps | Liberty / narrowest |
|---|---|---|---|---|
| fs_n40C_1v80 | 180 (max at 1.80 V (tt_100C_1v80)) | yes / yes | 99 / 100 | 1.80 |
| fs_125C_1v80 | 180 (max at 1.80 V (tt_100C_1v80)) | yes / yes | 156 / 158 | 1.14 |
| fs_n40C_1v60 | 267 (max at 1.60 V (ss_125C_1v60)) | yes / yes | 121 / 122 | 2.18 |
| fs_125C_1v60 | 267 (max at 1.60 V (ss_125C_1v60)) | yes / yes | 189 / 190 | 1.41 |

The feedback pfet widened until a 0 no longer writes (first failing W, um):

- schematic, static: smallest 2.50 at fs_125C_1v80 (per temperature: -40 C 4.00 at tt_n40C_1v80, ss_n40C_1v80, fs_n40C_1v80; 27 C 3.25 at fs_027C_1v80; 125 C 2.50 at fs_125C_1v80)
- schematic, pulse: smallest 2.25 at fs_125C_1v80 (per temperature: -40 C 3.50 at fs_n40C_1v80; 27 C 2.75 at fs_027C_1v80; 125 C 2.25 at fs_125C_1v80)
- layout, static: smallest 2.50 at fs_125C_1v80 (per temperature: -40 C 4.00 at tt_n40C_1v80, ss_n40C_1v80, fs_n40C_1v80; 27 C 3.50 at fs_027C_1v80; 125 C 2.50 at fs_125C_1v80)
- layout, pulse: smallest 2.00 at fs_125C_1v80 (per temperature: -40 C 3.50 at tt_n40C_1v80, ss_n40C_1v80, fs_n40C_1v80; 27 C 3.00 at ss_027C_1v80, fs_027C_1v80; 125 C 2.00 at fs_125C_1v80)

## Leakage (pW)

Per stored state, at gmin low enough not to matter (docs/liberty.md).

| | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ss_125C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|---|---|---|
| cell_leakage_power | 3.05 | 45.8 | 15.32 | 0.3952 | 75.76 | 9.454 | 503.2 |
| when !D&!WE&!Q | 2.914 | 35.66 | 12.32 | 0.3951 | 66.41 | 9.45 | 453.2 |
| when !D&!WE&Q | 3.321 | 66.09 | 21.33 | 0.3954 | 94.46 | 9.462 | 603.4 |
| when !D&WE&!Q | 2.914 | 35.66 | 12.32 | 0.3951 | 66.41 | 9.45 | 453.2 |
| when D&!WE&!Q | 3.321 | 66.09 | 21.33 | 0.3952 | 94.46 | 9.462 | 603.4 |
| when D&!WE&Q | 2.914 | 35.66 | 12.32 | 0.3951 | 66.41 | 9.45 | 453.2 |
| when D&WE&Q | 2.914 | 35.66 | 12.32 | 0.3951 | 66.41 | 9.45 | 453.2 |

Views: LEF, CDL, Verilog (with specify), Liberty per corner, under `views/cfg_latch/`; stick source `cells/cfg_latch.stk`. Generated by `ugfab views`; do not edit.
