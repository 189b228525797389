# Figures not yet met

Every figure the specification sets that the library does not yet reach, with its target, the
value measured now and the test that measures it. `.ci/run` prints this file. No release
is cut while a row stands.

| figure | target | measured | test |
|---|---|---|---|
| dense block: the router's first-pass violations inside our cells | no more than inside kit cells (tgmux2's pins redrawn while ours dominate) | 126 inside our cells (124 in tgmux2) against 65 inside kit cells, after the redraw (207 against 43 before), `fabric` at utilisation 0.693, OR_SEED 7; docs/dense-block.md | `tests/test_dense_block.py::test_first_pass_figures_are_the_documented_ones` |
| cfg_latch area | <= 6.8 um² (0.45 x the kit's dlxtp_1, 15.01 um²) | 7.507 um², 6 sites: the n row holds five contacted nodes (D, Q, VGND, QB, DB) at the 0.46 um contacted gate pitch, and the two storage gates' contacts need five columns between them (poly.2 between their pads), which five sites cannot give | `tests/test_figures.py::test_area_against_its_target[cfg_latch]` |
