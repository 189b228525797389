# cfg_latch: write margin, feedback fault, hold and disturb

Bench: D/DB each driven by the kit's sky130_fd_sc_hd__inv_1 netlist behind an ideal 0.1 ns (20-80 %) ramp; WE an ideal pulse with 0.01 ns (20-80 %) edges, widths at 50 %; Q/QB load a tgmux2 extraction's S/SB plus 2.5 fF wire each. A write passes when Q and QB lie within 10% of their rails from 1 ns after WE falls for 1 ns.

Process where the pfet is strongest against the nfet (probe record): fs.

## 1. Write at the Liberty's min_pulse_width

Corners outside the Liberty set take the largest min_pulse_width of the set at the same supply. Narrowest: bisection (10 steps) between 17 ps (no flat top) and 1000 ps; '<=' when the shortest writes.

| corner | Liberty pulse ps (from) | writes 0 / 1 at it | narrowest 0 / 1 ps | Liberty / narrowest |
|---|---|---|---|---|
| fs_n40C_1v80 | 180 (max at 1.80 V (tt_100C_1v80)) | yes / yes | 99 / 100 | 1.80 |
| fs_125C_1v80 | 180 (max at 1.80 V (tt_100C_1v80)) | yes / yes | 156 / 158 | 1.14 |
| fs_n40C_1v60 | 267 (max at 1.60 V (ss_125C_1v60)) | yes / yes | 121 / 122 | 2.18 |
| fs_125C_1v60 | 267 (max at 1.60 V (ss_125C_1v60)) | yes / yes | 189 / 190 | 1.41 |
| tt_025C_1v80 | 164 (tt_025C_1v80) | yes / yes | 99 / 101 | 1.62 |
| tt_100C_1v80 | 180 (tt_100C_1v80) | yes / yes | 117 / 117 | 1.53 |
| ss_100C_1v60 | 259 (ss_100C_1v60) | yes / yes | 157 / 159 | 1.63 |
| ss_n40C_1v60 | 219 (ss_n40C_1v60) | yes / yes | 122 / 125 | 1.75 |
| ss_125C_1v60 | 267 (ss_125C_1v60) | yes / yes | 166 / 167 | 1.59 |
| ff_n40C_1v95 | 121 (ff_n40C_1v95) | yes / yes | 71 / 72 | 1.67 |
| ff_100C_1v95 | 141 (ff_100C_1v95) | yes / yes | 93 / 95 | 1.48 |

## 2. Feedback pfet pq upsized: first W (um) where 0 no longer writes into Q

Long pulse 3 ns (static ratio) and 327 ps (tt_025C_1v80 Liberty x 2); drawn W 1 um. Widths tried: schematic 1..5 step 0.25, 5.5..8 step 0.5; layout 1..8 step 0.5. '-': none failed; '(writes again: ...)': wider pfets that write once more.

| corner | schematic static | schematic pulse | layout static | layout pulse |
|---|---|---|---|---|
| tt_n40C_1v80 | 4.00 | 3.75 | 4.00 | 3.50 |
| tt_027C_1v80 | 4.00 | 3.50 | 4.00 | 3.50 |
| tt_125C_1v80 | 3.25 | 2.75 | 3.50 | 3.00 |
| ff_n40C_1v80 | 6.00 | 6.00 | 6.00 | 6.00 |
| ff_027C_1v80 | 5.50 | 5.50 | 5.50 | 5.50 |
| ff_125C_1v80 | 5.50 | 3.00 (writes again: 4.75, 5) | 5.50 | 3.00 |
| ss_n40C_1v80 | 4.00 | 3.75 | 4.00 | 3.50 |
| ss_027C_1v80 | 3.75 | 3.25 | 4.00 | 3.00 |
| ss_125C_1v80 | 3.25 | 2.50 | 3.50 | 2.50 |
| sf_n40C_1v80 | 4.50 | 4.00 | 4.50 | 4.00 |
| sf_027C_1v80 | 4.00 | 3.75 | 4.00 | 3.50 |
| sf_125C_1v80 | 3.75 | 3.25 | 4.00 | 3.00 |
| fs_n40C_1v80 | 4.00 | 3.50 | 4.00 | 3.50 |
| fs_027C_1v80 | 3.25 | 2.75 | 3.50 | 3.00 |
| fs_125C_1v80 | 2.50 | 2.25 | 2.50 | 2.00 |

- schematic, static: smallest 2.50 at fs_125C_1v80 (per temperature: -40 C 4.00 at tt_n40C_1v80, ss_n40C_1v80, fs_n40C_1v80; 27 C 3.25 at fs_027C_1v80; 125 C 2.50 at fs_125C_1v80)
- schematic, pulse: smallest 2.25 at fs_125C_1v80 (per temperature: -40 C 3.50 at fs_n40C_1v80; 27 C 2.75 at fs_027C_1v80; 125 C 2.25 at fs_125C_1v80)
- layout, static: smallest 2.50 at fs_125C_1v80 (per temperature: -40 C 4.00 at tt_n40C_1v80, ss_n40C_1v80, fs_n40C_1v80; 27 C 3.50 at fs_027C_1v80; 125 C 2.50 at fs_125C_1v80)
- layout, pulse: smallest 2.00 at fs_125C_1v80 (per temperature: -40 C 3.50 at tt_n40C_1v80, ss_n40C_1v80, fs_n40C_1v80; 27 C 3.00 at ss_027C_1v80, fs_027C_1v80; 125 C 2.00 at fs_125C_1v80)

## 3. Hold with WE low while D/DB and the tgmux2's D0/D1 toggle

Edges 0.1 ns every 0.5 ns for 10 periods; D0/D1 in phase with D or with DB. Worst |V - rail| of Q or QB as a fraction of VDD; pass under 10% and no flip.

| corner | Q=1 (D / DB phase) | Q=0 (D / DB phase) | flipped | pass |
|---|---|---|---|---|
| ff_n40C_1v95 | 3.7% / 3.5% | 3.5% / 3.8% | no | yes |
| ff_100C_1v95 | 3.5% / 3.2% | 3.3% / 3.5% | no | yes |
| ss_n40C_1v60 | 4.2% / 3.8% | 3.8% / 4.2% | no | yes |
| fs_n40C_1v80 | 3.6% / 3.3% | 3.4% / 3.6% | no | yes |
| fs_125C_1v80 | 3.3% / 3.3% | 3.3% / 3.4% | no | yes |
