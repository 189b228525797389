# cfg_latch beside the kit's dlxtp_1

`cfg_latch` (our configuration latch: two cross-coupled inverters written differentially
through two pass nfets) and the kit's `sky130_fd_sc_hd__dlxtp_1` (a positive-enable
latch: an input inverter, a clocked inverter onto the storage node with a clocked
keeper, and two inverters to Q), both run through `ugfab.latchchar`'s own decks and
criteria at tt_025C_1v80, ss_n40C_1v60, ss_100C_1v60, ss_125C_1v60; docs/liberty.md,
Latches, defines every figure. cfg_latch is its Magic extraction with parasitic C;
dlxtp_1 is the kit's SPICE netlist (devices only: the kit ships no parasitics).
cfg_latch's D and DB reach its write devices' sources and drains and are driven through
the kit inv_1's resistance; dlxtp_1's D reaches gates only and, like every enable, has
an ideal source. Delays run from the input's 50 % to Q's 50 % at 0.1 ns input slew
(20-80 %) with 5 fF on every output (Q and QB of cfg_latch, Q of dlxtp_1). Setup, hold
and min_pulse_width are at the constraint tables' 0.01 ns point, setup and pulse width
by the kit's criterion (no output delayed by more than 10 %). Leakage is the mean over
the states of D, the enable and Q. A write's energy is Q's internal energy of the
enable-rising write of that value plus 1/2 C V^2 of each output's load: what the
supplies and every input's source (D's driver included) deliver over the write, less the
enable's own C V^2. D's capacitance is with the enable low. Area is cfg_latch's drawn
outline and dlxtp_1's Liberty area. Each cell of the table is cfg_latch / dlxtp_1.

Regenerate with `ugfab.kitlatch.write()`; tests/test_kitlatch.py checks the tt_025C_1v80
column against a fresh run.

| figure | unit | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 | ss_125C_1v60 |
|---|---|---|---|---|---|
| D -> Q rise | ps | 216.2 / 269.8 | 315.4 / 492.5 | 333.0 / 419.9 | 339.1 / 410.9 |
| D -> Q fall | ps | 152.3 / 200.0 | 176.2 / 322.0 | 220.0 / 305.7 | 230.9 / 304.2 |
| enable -> Q rise (write 1) | ps | 212.4 / 249.2 | 309.5 / 449.3 | 331.7 / 390.5 | 338.4 / 383.0 |
| enable -> Q fall (write 0) | ps | 147.6 / 196.9 | 168.9 / 324.2 | 217.3 / 318.5 | 228.7 / 318.4 |
| setup, D rising | ps | 155.4 / 144.5 | 209.5 / 270.8 | 248.2 / 231.3 | 256.9 / 226.9 |
| setup, D falling | ps | 134.3 / 38.72 | 174.5 / 61.80 | 219.4 / 85.14 | 230.6 / 87.37 |
| hold, D rising | ps | -19.36 / -138.3 | -24.82 / -250.4 | -27.80 / -216.2 | -28.05 / -213.0 |
| hold, D falling | ps | -21.35 / -31.77 | -27.55 / -48.65 | -31.03 / -65.03 | -31.52 / -68.75 |
| min_pulse_width | ps | 163.7 / 121.1 | 218.8 / 230.1 | 258.5 / 204.4 | 266.6 / 200.4 |
| leakage, mean over states | pW | 3.050 / 9.161 | 0.3952 / 1.831 | 15.32 / 8.655 | 75.76 / 29.19 |
| energy of a write of 1 | fJ | 59.79 / 32.36 | 37.15 / 24.95 | 45.16 / 25.54 | 47.09 / 25.69 |
| energy of a write of 0 | fJ | 58.88 / 17.56 | 36.44 / 13.03 | 44.44 / 13.64 | 46.34 / 13.74 |
| D capacitance | fF | 0.6040 / 1.331 | 0.6500 / 1.206 | 0.6649 / 1.288 | 0.6672 / 1.303 |
| enable capacitance | fF | 2.520 / 1.331 | 2.463 / 1.205 | 2.475 / 1.287 | 2.477 / 1.302 |
| area | um2 | 7.507 / 15.01 | 7.507 / 15.01 | 7.507 / 15.01 | 7.507 / 15.01 |

cfg_latch holds the bit in 0.5x of dlxtp_1's area (and dlxtp_1 would need an inverter
more to drive a tgmux2's SB). Its Q is the storage node, reached through one pass nfet,
so the slower edge of D -> Q takes 0.64-0.83x of dlxtp_1's time and of enable -> Q
0.69-0.88x, where dlxtp_1 goes through four inverting stages. The price is the ratioed
write: the pass nfet pulling a storage node down fights that node's pull-up, and both
storage nodes swing with their loads, so a write costs 1.9-2.4x of dlxtp_1's energy; the
enable pulse must last 0.95-1.4x of dlxtp_1's and setup is 0.77-1.1x of dlxtp_1's, but D
must hold still around the enable's fall for 136-229 ps against dlxtp_1's 7-20 ps (setup
plus hold, the worse edge), and the enable loads its driver with 1.9-2x of dlxtp_1's
GATE (D with 0.45-0.54x). Leakage is 0.33x at tt_025C_1v80, 0.22x at ss_n40C_1v60, 1.8x
at ss_100C_1v60, 2.6x at ss_125C_1v60 of dlxtp_1's. A configuration bit is written once,
with D set up and held around the enable; in use it only holds and drives two gates,
where what counts is the area and the leakage.
