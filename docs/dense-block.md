# The dense block

`tests/test_dense_block.py` runs `tests/cases/block/fabric.v` through ORFS on sky130hd: an
eFPGA fabric in miniature, four logic tiles in a ring, each with three 4:1 routing muxes
of tgmux2 in front of a synthesised 3-input LUT and full adder, a register and a tgmux2
that picks the registered or the combinational output (40 tgmux2). Every select is a kit
`dfxbp_1` of the configuration chain driving S and SB from Q and Q_N. The core is sized
for 60 % of the synthesised cell area (`CORE_UTILIZATION` 60, `PLACE_DENSITY` 0.70, the
test's settings; `OR_SEED` 7 in `flow/config.mk`); after timing repair and the clock tree
the flow reports the utilisation below.

The router's first pass is `ugfab.flow.first_pass`: TritonRoute again on the block's global
route with the flow's seed, stopped after iteration 0 (the flow keeps only the count of that
iteration, which the rerun must equal, and its per-iteration reports start at iteration 1,
after the first repair). Each violation counts for the placed cell that holds the centre of
its box.

<!-- figures -->
| figure | value |
|---|---|
| tgmux2 placed | 40 |
| utilisation (6_report.json, taps in, fill out) | 0.693 |
| first pass: violations | 197 |
| first pass: inside our cells (tgmux2, tap) | 126 |
| first pass: inside tgmux2 | 124 |
| first pass: inside kit cells | 65 |
| first pass: in no cell | 6 |
| final route: violations | 0 |
<!-- /figures -->

The test holds this table to a fresh run; the block's merged GDS passes Magic drc(full),
the kit's KLayout deck and netgen LVS.

## Before and after tgmux2's pins were redrawn

The same block, settings and seed with tgmux2 as it stood at commit 8749db3 (a record,
not run by the test): 253 violations in the first pass, 207 of them inside our cells (204
in tgmux2, 3 in taps), 43 inside kit cells, 3 in no cell; utilisation 0.703; the route
still ended with 0 violations after 13 iterations, and DRC and LVS were clean.

The first pass moves with placement, so both cells were also run at three more core sizes
(`CORE_UTILIZATION` 64, 68 and 72 with `PLACE_DENSITY` 0.10 above; utilisation 0.74, 0.80
and 0.85), first pass only:

| core | violations before | in tgmux2 before | in kit cells before | violations after | in tgmux2 after | in kit cells after |
|---|---|---|---|---|---|---|
| 64 % | 388 | 300 | 75 | 189 | 87 | 96 |
| 68 % | 330 | 259 | 66 | 178 | 120 | 56 |
| 72 % | 381 | 247 | 117 | 189 | 135 | 49 |

What changed: S and SB no longer share their only track (SB reaches 1.53, S only 1.19);
every pin reaches a met2 column; D1 can be reached at column 14 as well as columns 2-4;
D0's met1 now turns back along p1, not p2, which frees track 2.21 over D1's column. What
did not: in four sites D0 still crosses by met1 along n1 and up column 14, and most of the
first-pass violations left in tgmux2 lie along that met1 or on track 1.19, where S, SB and
Z all land. A five-site draft with D0 climbing in li1 beside its contact and one met1 bar
on p1 brought tgmux2's share to 31-45 per placement, but 6.26 um² is over the 5.6 um² the
cell is held to (README, Cells).
