# tgmux2

Transmission-gate 2:1 mux, Z = S ? D1 : D0.

Function: `Z = (S&D1) | (!S&D0)`; `SB` = !`S`

Size: 4 sites of 0.46 x 2.72 um, 1.84 x 2.72 um = 5.005 um2.

## Devices

```
Devices: four, two transmission gates sharing Z, and no select inverter: S and SB
are both inputs, driven by a configuration latch's Q and QB (the eFPGA case), which
keeps the cell at four sites. SB must be the inverse of S; with S = SB the output
is contended or floats, and the Verilog model gives X.
  TG0 (passes D0 when S = 0): nfet_01v8 gate SB, pfet_01v8_hvt gate S
  TG1 (passes D1 when S = 1): nfet_01v8 gate S,  pfet_01v8_hvt gate SB
nfet W = 0.65 um, pfet W = 1.00 um, L = 0.15 um.
```

Its pfet is strongest against its nfet in process corner fs: Ip/In 3.64 x tt's at W 2 um, |VGS| 0.9 V (`views/probe.csv`, `ugfab probe`). The kit's header comment names that corner the other way round (README, "Process corners, measured").

## Pins and limits

Capacitance in fF; max_transition in ns, max_capacitance in fF.

| pin | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ss_125C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|---|---|---|
| D0 capacitance | 4.39 | 4.53 | 4.59 | 4.30 | 4.64 | 4.18 | 4.43 |
| D0 max_transition | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 |
| D1 capacitance | 4.39 | 4.53 | 4.59 | 4.29 | 4.64 | 4.18 | 4.43 |
| D1 max_transition | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 |
| S capacitance | 2.48 | 2.54 | 2.43 | 2.30 | 2.45 | 2.52 | 2.63 |
| S max_transition | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 |
| SB capacitance | 2.46 | 2.52 | 2.41 | 2.28 | 2.43 | 2.50 | 2.61 |
| SB max_transition | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 |
| Z max_capacitance | 66.1 | 73.7 | 42.9 | 26.6 | 45.6 | 83.6 | 89.8 |

Supplies: VPWR, VGND, VPB, VNB.

Data inputs are characterised behind the kit's `sky130_fd_sc_hd__inv_1`, pull-up / pull-down in kOhm: tt_025C_1v80 7.396 / 3.227, tt_100C_1v80 6.774 / 3.58, ss_100C_1v60 10.23 / 4.894, ss_n40C_1v60 14.05 / 4.028, ss_125C_1v60 9.78 / 5.037, ff_n40C_1v95 6.63 / 2.373, ff_100C_1v95 6.471 / 2.833. A stronger driver makes the tables pessimistic.

**Rule: buffer after 4 stages (at most 4 tgmux2 in series behind a driver).** Measured in `tgmux2.chain.md`: STA against SPICE behind a kit driver.

## Timing at 0.1 ns input slew (20-80 %) and 5 fF load (ps)

| group, table | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ss_125C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|---|---|---|
| D0 -> Z cell_rise | 89.1 | 83.7 | 134.7 | 191.8 | 129.2 | 66.5 | 65.3 |
| D0 -> Z cell_fall | 81.4 | 80.3 | 110.5 | 113.7 | 109.7 | 65.8 | 65.8 |
| D0 -> Z rise_transition | 205.8 | 190.6 | 281.0 | 410.8 | 268.3 | 179.0 | 169.8 |
| D0 -> Z fall_transition | 102.7 | 110.3 | 134.4 | 103.2 | 138.7 | 87.6 | 96.5 |
| D1 -> Z cell_rise | 88.9 | 83.5 | 134.5 | 191.4 | 129.0 | 66.3 | 65.2 |
| D1 -> Z cell_fall | 81.3 | 80.2 | 110.3 | 113.5 | 109.5 | 65.7 | 65.7 |
| D1 -> Z rise_transition | 205.5 | 190.3 | 280.5 | 409.9 | 267.9 | 178.8 | 169.6 |
| D1 -> Z fall_transition | 102.7 | 110.3 | 134.4 | 103.1 | 138.6 | 87.6 | 96.4 |
| S -> Z when !D0&D1 cell_rise | 117.5 | 108.2 | 166.7 | 233.0 | 159.1 | 94.8 | 88.7 |
| S -> Z when !D0&D1 cell_fall | 85.8 | 86.2 | 118.8 | 116.0 | 118.5 | 65.4 | 67.7 |
| S -> Z when !D0&D1 rise_transition | 172.6 | 158.1 | 253.1 | 387.2 | 240.1 | 145.2 | 138.5 |
| S -> Z when !D0&D1 fall_transition | 76.1 | 84.7 | 116.5 | 95.6 | 119.8 | 59.0 | 71.0 |
| S -> Z when D0&!D1 cell_rise | 117.8 | 108.5 | 167.1 | 233.3 | 159.5 | 95.1 | 89.0 |
| S -> Z when D0&!D1 cell_fall | 85.8 | 86.3 | 118.9 | 116.2 | 118.6 | 65.5 | 67.8 |
| S -> Z when D0&!D1 rise_transition | 173.1 | 158.5 | 253.8 | 388.1 | 240.8 | 145.6 | 138.8 |
| S -> Z when D0&!D1 fall_transition | 75.9 | 84.5 | 116.3 | 95.4 | 119.5 | 58.9 | 70.9 |
| SB -> Z when D0&!D1 cell_rise | 117.8 | 108.5 | 167.1 | 233.3 | 159.5 | 95.1 | 89.0 |
| SB -> Z when D0&!D1 cell_fall | 85.8 | 86.3 | 118.9 | 116.2 | 118.6 | 65.5 | 67.8 |
| SB -> Z when D0&!D1 rise_transition | 173.1 | 158.5 | 253.8 | 388.1 | 240.8 | 145.6 | 138.8 |
| SB -> Z when D0&!D1 fall_transition | 75.9 | 84.5 | 116.3 | 95.4 | 119.5 | 58.9 | 70.9 |
| SB -> Z when !D0&D1 cell_rise | 117.5 | 108.2 | 166.7 | 233.0 | 159.1 | 94.8 | 88.7 |
| SB -> Z when !D0&D1 cell_fall | 85.8 | 86.2 | 118.8 | 116.0 | 118.5 | 65.4 | 67.7 |
| SB -> Z when !D0&D1 rise_transition | 172.6 | 158.1 | 253.1 | 387.2 | 240.1 | 145.2 | 138.5 |
| SB -> Z when !D0&D1 fall_transition | 76.1 | 84.7 | 116.5 | 95.6 | 119.8 | 59.0 | 71.0 |

States that share a group: its tables hold the largest; the smallest lies within this much of it (%, largest over every entry):

| group | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ss_125C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|---|---|---|
| D0 -> Z | 0.1089 | 0.1009 | 0.0935 | 0.1759 | 0.0944 | 0.1479 | 0.1802 |
| D1 -> Z | 0.0805 | 0.0812 | 0.0716 | 0.1305 | 0.0755 | 0.1106 | 0.1534 |
| S -> Z when !D0&D1 | one state | one state | one state | one state | one state | one state | one state |
| S -> Z when D0&!D1 | one state | one state | one state | one state | one state | one state | one state |
| SB -> Z when D0&!D1 | one state | one state | one state | one state | one state | one state | one state |
| SB -> Z when !D0&D1 | one state | one state | one state | one state | one state | one state | one state |

## Energy per transition at 0.1 ns and 5 fF (fJ, internal power)

Kit convention (docs/liberty.md): what the supplies and drivers deliver minus the ½ C V² a power tool counts per toggle of each net.

| group, edge | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ss_125C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|---|---|---|
| D0 -> Z rise | 1.29 | 1.12 | 0.79 | 1.08 | 0.74 | 1.85 | 1.51 |
| D0 -> Z fall | -0.52 | -0.36 | -0.19 | -0.48 | -0.14 | -0.95 | -0.62 |
| D1 -> Z rise | 1.11 | 0.94 | 0.65 | 0.93 | 0.60 | 1.64 | 1.30 |
| D1 -> Z fall | -0.43 | -0.27 | -0.12 | -0.41 | -0.07 | -0.85 | -0.52 |
| S -> Z when !D0&D1 rise | 9.12 | 9.23 | 7.41 | 7.33 | 7.42 | 10.68 | 11.07 |
| S -> Z when !D0&D1 fall | -5.98 | -5.95 | -4.51 | -4.44 | -4.52 | -7.28 | -6.90 |
| S -> Z when D0&!D1 rise | 9.34 | 9.45 | 7.59 | 7.50 | 7.60 | 10.93 | 11.32 |
| S -> Z when D0&!D1 fall | -6.17 | -6.13 | -4.66 | -4.58 | -4.67 | -7.48 | -7.11 |
| SB -> Z when D0&!D1 rise | 9.34 | 9.45 | 7.59 | 7.50 | 7.60 | 10.93 | 11.32 |
| SB -> Z when D0&!D1 fall | -6.17 | -6.13 | -4.66 | -4.58 | -4.67 | -7.48 | -7.11 |
| SB -> Z when !D0&D1 rise | 9.12 | 9.23 | 7.41 | 7.33 | 7.42 | 10.68 | 11.07 |
| SB -> Z when !D0&D1 fall | -5.98 | -5.95 | -4.51 | -4.44 | -4.52 | -7.28 | -6.90 |
| D0 alone when !D1&S&!SB rise | -11.00 | -11.44 | -9.06 | -8.34 | -9.18 | -12.33 | -13.27 |
| D0 alone when !D1&S&!SB fall | 2.13 | 2.16 | 1.80 | 1.75 | 1.81 | 2.32 | 2.40 |
| D0 alone when D1&S&!SB rise | -11.68 | -12.11 | -9.59 | -8.87 | -9.71 | -13.13 | -14.06 |
| D0 alone when D1&S&!SB fall | 2.80 | 2.83 | 2.34 | 2.29 | 2.34 | 3.12 | 3.18 |
| D1 alone when !D0&!S&SB rise | -10.88 | -11.32 | -8.97 | -8.24 | -9.09 | -12.20 | -13.13 |
| D1 alone when !D0&!S&SB fall | 2.20 | 2.23 | 1.86 | 1.81 | 1.87 | 2.40 | 2.48 |
| D1 alone when D0&!S&SB rise | -11.65 | -12.09 | -9.58 | -8.85 | -9.69 | -13.10 | -14.03 |
| D1 alone when D0&!S&SB fall | 2.97 | 3.00 | 2.47 | 2.42 | 2.47 | 3.31 | 3.37 |
| S alone when !D0&!D1 rise | -2.58 | -2.81 | -1.97 | -1.60 | -2.03 | -3.10 | -3.61 |
| S alone when !D0&!D1 fall | -2.57 | -2.82 | -1.96 | -1.61 | -2.03 | -3.10 | -3.61 |
| S alone when D0&D1 rise | -2.00 | -2.04 | -1.52 | -1.46 | -1.53 | -2.42 | -2.49 |
| S alone when D0&D1 fall | -1.78 | -1.83 | -1.34 | -1.29 | -1.36 | -2.18 | -2.24 |

## Which temperature is slower (measured, same process and supply)

tt at 1.80 V, 25 C against 100 C:

- D0 -> Z rise: 25 C is slower (89.1 against 83.7 ps)
- D0 -> Z fall: 25 C is slower (81.4 against 80.3 ps)
- D1 -> Z rise: 25 C is slower (88.9 against 83.5 ps)
- D1 -> Z fall: 25 C is slower (81.3 against 80.2 ps)
- S -> Z when !D0&D1 rise: 25 C is slower (117.5 against 108.2 ps)
- S -> Z when !D0&D1 fall: a tie (86.2 against 85.8 ps)
- S -> Z when D0&!D1 rise: 25 C is slower (117.8 against 108.5 ps)
- S -> Z when D0&!D1 fall: a tie (86.3 against 85.8 ps)
- SB -> Z when D0&!D1 rise: 25 C is slower (117.8 against 108.5 ps)
- SB -> Z when D0&!D1 fall: a tie (86.3 against 85.8 ps)
- SB -> Z when !D0&D1 rise: 25 C is slower (117.5 against 108.2 ps)
- SB -> Z when !D0&D1 fall: a tie (86.2 against 85.8 ps)

ss at 1.60 V, -40 C against 125 C:

- D0 -> Z rise: -40 C is slower (191.8 against 129.2 ps)
- D0 -> Z fall: -40 C is slower (113.7 against 109.7 ps)
- D1 -> Z rise: -40 C is slower (191.4 against 129.0 ps)
- D1 -> Z fall: -40 C is slower (113.5 against 109.5 ps)
- S -> Z when !D0&D1 rise: -40 C is slower (233.0 against 159.1 ps)
- S -> Z when !D0&D1 fall: 125 C is slower (118.5 against 116.0 ps)
- S -> Z when D0&!D1 rise: -40 C is slower (233.3 against 159.5 ps)
- S -> Z when D0&!D1 fall: 125 C is slower (118.6 against 116.2 ps)
- SB -> Z when D0&!D1 rise: -40 C is slower (233.3 against 159.5 ps)
- SB -> Z when D0&!D1 fall: 125 C is slower (118.6 against 116.2 ps)
- SB -> Z when !D0&D1 rise: -40 C is slower (233.0 against 159.1 ps)
- SB -> Z when !D0&D1 fall: 125 C is slower (118.5 against 116.0 ps)

ff at 1.95 V, -40 C against 100 C:

- D0 -> Z rise: -40 C is slower (66.5 against 65.3 ps)
- D0 -> Z fall: a tie (65.8 against 65.8 ps)
- D1 -> Z rise: -40 C is slower (66.3 against 65.2 ps)
- D1 -> Z fall: a tie (65.7 against 65.7 ps)
- S -> Z when !D0&D1 rise: -40 C is slower (94.8 against 88.7 ps)
- S -> Z when !D0&D1 fall: 100 C is slower (67.7 against 65.4 ps)
- S -> Z when D0&!D1 rise: -40 C is slower (95.1 against 89.0 ps)
- S -> Z when D0&!D1 fall: 100 C is slower (67.8 against 65.5 ps)
- SB -> Z when D0&!D1 rise: -40 C is slower (95.1 against 89.0 ps)
- SB -> Z when D0&!D1 fall: 100 C is slower (67.8 against 65.5 ps)
- SB -> Z when !D0&D1 rise: -40 C is slower (94.8 against 88.7 ps)
- SB -> Z when !D0&D1 fall: 100 C is slower (67.7 against 65.4 ps)

## Cold against hot across the supply (ss, `ugfab invert`)

Delay at 0.1 ns and 5 fF, process ss, -40 C / 125 C, in ps, on the characterisation bench; a difference under 1 % of the slower is a tie. An arc's delay is the largest over its states. Machine-readable: `tgmux2.invert.csv`.

| arc | edge | 1.40 V | 1.60 V | 1.80 V |
|---|---|---|---|---|
| D0 -> Z | rise | 439.7 / 191.2: cold | 191.8 / 129.2: cold | 120.1 / 99.8: cold |
| D0 -> Z | fall | 155.8 / 141.2: cold | 113.7 / 109.7: cold | 93.0 / 92.4: tie |
| D1 -> Z | rise | 438.8 / 190.9: cold | 191.4 / 129.0: cold | 120.0 / 99.6: cold |
| D1 -> Z | fall | 155.5 / 141.0: cold | 113.5 / 109.5: cold | 92.9 / 92.3: tie |
| S -> Z | rise | 477.3 / 226.7: cold | 233.3 / 159.5: cold | 156.2 / 125.6: cold |
| S -> Z | fall | 153.7 / 151.6: cold | 116.2 / 118.6: hot | 96.0 / 99.7: hot |
| SB -> Z | rise | 477.3 / 226.7: cold | 233.3 / 159.5: cold | 156.2 / 125.6: cold |
| SB -> Z | fall | 153.7 / 151.6: cold | 116.2 / 118.6: hot | 96.0 / 99.7: hot |

## Slow and fast corner per arc

Setup is checked at an arc's slowest corner, hold at its fastest, both chosen by measurement: the largest and the smallest delay among the Liberty corners above at 0.1 ns and 5 fF (cell_rise for a rising output, cell_fall for a falling one), whatever a corner's name says. At every point: whether no other corner is slower (faster) at any point of the table grid, slews by loads up to the smallest max_capacitance among the corners; if one is, at how many points, which, and by how much at most. A tie goes to the corner listed first. The same rows, machine-readable: `tgmux2.corners.csv`.

| arc | edge | slowest (setup) | ps | slowest at every point | fastest (hold) | ps | fastest at every point |
|---|---|---|---|---|---|---|---|
| D0 -> Z | rise | ss_n40C_1v60 | 191.8 | yes | ff_100C_1v95 | 65.3 | no: 9 of 135 points, ff_n40C_1v95 faster by up to 0.7 ps |
| D0 -> Z | fall | ss_n40C_1v60 | 113.7 | no: 42 of 135 points, ss_100C_1v60 ss_125C_1v60 slower by up to 21.8 ps | ff_100C_1v95 | 65.8 | no: 51 of 135 points, ff_n40C_1v95 faster by up to 14.1 ps |
| D1 -> Z | rise | ss_n40C_1v60 | 191.4 | yes | ff_100C_1v95 | 65.2 | no: 9 of 135 points, ff_n40C_1v95 faster by up to 0.8 ps |
| D1 -> Z | fall | ss_n40C_1v60 | 113.5 | no: 42 of 135 points, ss_100C_1v60 ss_125C_1v60 slower by up to 21.8 ps | ff_100C_1v95 | 65.7 | no: 51 of 135 points, ff_n40C_1v95 faster by up to 14.1 ps |
| S -> Z when !D0&D1 | rise | ss_n40C_1v60 | 233.0 | yes | ff_100C_1v95 | 88.7 | yes |
| S -> Z when !D0&D1 | fall | ss_100C_1v60 | 118.8 | no: 102 of 135 points, ss_n40C_1v60 ss_125C_1v60 slower by up to 79.8 ps | ff_n40C_1v95 | 65.4 | yes |
| S -> Z when D0&!D1 | rise | ss_n40C_1v60 | 233.3 | yes | ff_100C_1v95 | 89.0 | yes |
| S -> Z when D0&!D1 | fall | ss_100C_1v60 | 118.9 | no: 102 of 135 points, ss_n40C_1v60 ss_125C_1v60 slower by up to 79.7 ps | ff_n40C_1v95 | 65.5 | yes |
| SB -> Z when D0&!D1 | rise | ss_n40C_1v60 | 233.3 | yes | ff_100C_1v95 | 89.0 | yes |
| SB -> Z when D0&!D1 | fall | ss_100C_1v60 | 118.9 | no: 102 of 135 points, ss_n40C_1v60 ss_125C_1v60 slower by up to 79.7 ps | ff_n40C_1v95 | 65.5 | yes |
| SB -> Z when !D0&D1 | rise | ss_n40C_1v60 | 233.0 | yes | ff_100C_1v95 | 88.7 | yes |
| SB -> Z when !D0&D1 | fall | ss_100C_1v60 | 118.8 | no: 102 of 135 points, ss_n40C_1v60 ss_125C_1v60 slower by up to 79.8 ps | ff_n40C_1v95 | 65.4 | yes |

## Leakage (pW)

At gmin low enough not to matter; every source counted (docs/liberty.md).

| | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ss_125C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|---|---|---|
| cell_leakage_power | 2.809 | 22.67 | 9.459 | 0.3976 | 55.61 | 9.449 | 235.1 |
| when !D0&!D1&!S&SB | 5.4 | 13.04 | 7.587 | 0.79 | 50.41 | 18.89 | 27.17 |
| when !D0&!D1&S&!SB | 5.4 | 13.04 | 7.587 | 0.79 | 50.41 | 18.89 | 27.17 |
| when !D0&D1&!S&SB | 2.913 | 35.08 | 11.8 | 0.3951 | 63.33 | 9.45 | 452.5 |
| when !D0&D1&S&!SB | 2.914 | 35.66 | 12.32 | 0.3951 | 66.41 | 9.45 | 453.1 |
| when D0&!D1&!S&SB | 2.914 | 35.66 | 12.32 | 0.3951 | 66.41 | 9.45 | 453.1 |
| when D0&!D1&S&!SB | 2.913 | 35.08 | 11.8 | 0.3951 | 63.33 | 9.45 | 452.5 |
| when D0&D1&!S&SB | 0.01 | 6.897 | 6.131 | 0.01 | 42.27 | 0.01 | 7.472 |
| when D0&D1&S&!SB | 0.01 | 6.897 | 6.131 | 0.01 | 42.27 | 0.01 | 7.472 |

Views: LEF, CDL, Verilog (with specify), Liberty per corner, under `views/tgmux2/`; stick source `cells/tgmux2.stk`. Generated by `ugfab views`; do not edit.
