# The kit's inv_1 beside the published table

`sky130_fd_sc_hd__inv_1` at 0.1 ns input slew (20-80 %) and 5 fF, in ps. Three sources:

- **published**: the reference article's tables (`tests/fixtures/pvt-corners-signoff-sky130-article.ko.txt`, parsed by `ugfab.kitinv1.published`), which it read from the kit's Liberty;
- **kit lib**: the kit's Liberty (`libs.ref/sky130_fd_sc_hd/lib`) read by us at the same point, bilinear;
- **ours**: the kit's SPICE netlist re-simulated on `ugfab invert`'s bench (ideal ramp, 50 % to 50 %, the kit's combined models, one ngspice session per corner):

```
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
```

The published numbers are context, not pass marks. Regenerate with `ugfab kit-inv1`; `make test` checks this file against a fresh run.

## Six corners

| corner | rise published | rise kit lib | rise ours | fall published | fall kit lib | fall ours |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 84.0 | 84.2 | 92.9 | 59.0 | 58.9 | 54.1 |
| ss_100C_1v60 | 110.0 | 110.2 | 114.7 | 95.0 | 95.5 | 74.5 |
| ss_n40C_1v60 | 138.0 | 138.2 | 147.5 | 87.0 | 86.6 | 72.0 |
| ff_n40C_1v95 | 69.0 | 68.6 | 82.3 | 35.0 | 35.0 | 37.0 |
| ff_100C_1v95 | 57.0 | 57.5 | 73.2 | 40.0 | 40.5 | 40.9 |
| ss_n40C_1v28 | 285.0 | 284.8 | 373.5 | 136.0 | 135.9 | 99.4 |

## Temperature pairs

Each cell is cold / hot. `hot rise faster` and `hot fall slower` are the article's claim, read from our re-simulation.

| process, supply | cold / hot (C) | rise published | rise kit lib | rise ours | hot rise faster | fall published | fall kit lib | fall ours | hot fall slower |
|---|---|---|---|---|---|---|---|---|---|
| SS 1.40 V | -40 / 100 | 197.0 / 137.0 | 196.9 / 137.5 | 228.4 / 146.3 | yes | 110.0 / 119.0 | 109.6 / 118.8 | 86.7 / 88.5 | yes |
| SS 1.60 V | -40 / 100 | 138.0 / 110.0 | 138.2 / 110.2 | 147.5 / 114.7 | yes | 87.0 / 95.0 | 86.6 / 95.5 | 72.0 / 74.5 | yes |
| TT 1.80 V | 25 / 100 | 84.0 / 77.0 | 84.2 / 76.7 | 92.9 / 84.7 | yes | 59.0 / 62.0 | 58.9 / 61.5 | 54.1 / 55.7 | yes |
| FF 1.65 V | -40 / 100 | 86.0 / 68.0 | 86.4 / 68.5 | 102.5 / 86.3 | yes | 48.0 / 51.0 | 47.8 / 50.9 | 51.4 / 53.6 | yes |
| FF 1.95 V | -40 / 100 | 69.0 / 57.0 | 68.6 / 57.5 | 82.3 / 73.2 | yes | 35.0 / 40.0 | 35.0 / 40.5 | 37.0 / 40.9 | yes |

Ours against the kit's Liberty at these 11 corners: rise +4.0 % to +31.2 %, fall -26.9 % to +7.6 %. The kit's netlist carries no parasitics and the kit does not publish the bench its Liberty came from, so the two are not expected to agree; the direction of every temperature shift does.

As the article explains, the rise is the high-Vt pfet pulling up: its gate overdrive is small at these supplies, so the falling threshold wins and heat speeds it up; the nfet's is larger and the falling mobility wins (`ugfab probe` measures both devices).
