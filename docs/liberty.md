# What ugfab's Liberty files mean

Every entry of `views/<cell>/<cell>__<corner>.lib` is defined here, precisely enough to
re-measure it with a bench of your own. The characteriser (`src/ugfab/char.py`) and the
independent bench (`tests/independent/`) both implement this page and share no code; the
numbers they use (grid, gmin, settle times) live in `char.py` alone and in the Liberty
file itself (its index vectors).

## Units and thresholds

As the kit's `sky130_fd_sc_hd` Liberty: time in ns, capacitance in pF, leakage in nW,
internal energy in pJ (1 V x 1 pF), voltage in V. Delays run from the input's 50 %
crossing to the output's 50 % crossing. A transition (slew) is the 20 %-80 % time; inputs
are ideal linear ramps, so a 20-80 % slew `s` is a 0-100 % ramp of `s / 0.6`.

The device under test is Magic's extraction of the cell with parasitic C (`ext2spice`
after `extract all`, no resistance), simulated with the kit's
`libs.tech/combined/sky130.lib.spice` at the corner's process section, temperature and
supply. VPWR and VPB are at VDD, VGND and VNB at 0, each from its own source. Each input
has an ideal source.

**Data inputs have a driver.** An input that reaches a transistor's source or drain (a
pass gate's D0 and D1) passes its driver's current on to the output: the driver's
resistance is part of every path through it, and the driver also sees the load behind
the gate, which no table of the driver can know. So each such input is driven like a
CMOS stage by the kit's `sky130_fd_sc_hd__inv_1` (`char.DRIVER`), the weakest common
driver: its ideal source feeds the pin through a current `(Vsrc - Vpin) / R`, with
`R = Rdn + (Rup - Rdn) * Vsrc / VDD`, so the pull-up resistance `Rup` acts while the source
is high and the pull-down `Rdn` while it is low. `Rup` and `Rdn` are measured at the
start of each corner's session on the kit's own SPICE netlist of inv_1: the slope of its
rise (fall) delay against load between 10 and 50 fF (`char.DRIVER_LOADS`) at 0.1 ns input
slew. Each Liberty file's header states them. The input's slew is that of the ideal
source, its delays run from the source's 50 % crossing, and its energy is the source's.
Behind any stronger kit driver the tables are pessimistic; behind a chain of pass gates
the resistance grows, which `views/<cell>/<cell>.chain.md` measures and turns into a
rule. Inputs that reach only gates (S, SB) have ideal sources.

## Inputs that come in pairs

A stick file may declare `complement SB S`: SB is always !S (a latch's QB and Q). The
pair is one event: S and SB switch at the same instant with the same ramp, in opposite
directions. S is the free input; states and conditions are written over the free inputs.

## Timing groups

For output `Z` and free input `P`, a *state* is an assignment of the other free inputs in
which toggling P toggles Z. States are grouped by sense (Z follows P: `positive_unate`,
Z opposes P: `negative_unate`); one `timing()` group per (related pin, sense):

- if P's sense is the same in every state, the group has no `when` (as the kit's mux2_1
  A0 -> X);
- otherwise each group carries `when` (Liberty syntax, the literals of its state in the
  order of the cell's pins, e.g. `"!D0&D1"`) and the same condition as `sdf_cond` in
  Verilog syntax (`"D0 == 1'b0 && D1 == 1'b1"`), which is also the `if` of its path in
  the Verilog specify block.

A pair's second pin (SB) gets the groups of S with the senses inverted and the same
tables: its edge is the same event.

Each table entry is the largest over the group's states. The characteriser records every
state's own table; a shared group is kept only while its smallest state lies within 2 %
of it at every entry (else the group is split by state). The datasheet gives the spread.

`cell_rise` is the delay to Z rising, `cell_fall` to Z falling, `rise_transition` and
`fall_transition` Z's 20-80 % times; index_1 is the input slew, index_2 the load on Z
(a capacitor to ground). Delays may be negative for slow inputs of a pass gate (the
output crosses 50 % before a slowly ramping select does); transitions may not.

## Pin capacitance

`rise_capacitance` of input P is the charge P's source (through its driver, which changes
nothing once settled) delivers while P ramps from 0 to
VDD (a 0.1 ns slew, `char.CAP_SLEW`) and then holds until the cell has settled, divided by
VDD; `fall_capacitance` is the charge returned while it ramps down, over VDD. Outputs are
open (a 1 aF load). It is the largest over every state of the other free inputs, with a
pair's partner switching opposite. `capacitance` is the larger of the two.

## Leakage

`leakage_power` of a state (`when` over every input, pairs included) is the DC power
delivered by every source: VPWR and VPB at VDD and each input source at its level
(a data input's driver carries the cell's leakage current and changes nothing)
(VGND and VNB deliver no power at 0 V). It is a DC operating point with the simulator's
`gmin` lowered to `char.LEAK_GMIN`: ngspice's default gmin (1e-12 S) sits across every
reverse-biased junction and adds more than the cell leaks at the cold corners. A figure
is only written if lowering gmin a thousandfold moves it by less than 1 % (a test shows
it). `cell_leakage_power` is the mean over the states of the free inputs (all equally
likely).

The simulator resolves a state's leakage to about 1e-16 W: the quietest states (D0 = D1 = 1
of tgmux2, whose current is a few attoamps at the cold corners) move by that much when an
unrelated part of the deck changes, though not with gmin. A state below a hundred times
that (`char.LEAK_FLOOR`, in nW) is written as `char.LEAK_FLOOR`, an upper bound; a bench
that compares states does the same.

## Internal power

Energy per output transition (pJ), kit convention: the energy the supplies deliver
during the transition minus the energy a power tool already counts elsewhere, so that a
tool's total (internal + ½ C V² per toggle of every net) is the energy really drawn.

For one edge of a timing group, from the start of the input ramp until the cell has
settled (the next edge):

    E = VDD * (Q_VPWR + Q_VPB) + sum over inputs i of V_i * Q_i
        - 1/2 * C_load * VDD^2
        - sum over inputs r that rose in this edge of rise_capacitance(r) * VDD^2

Q is the charge a source delivers (positive out of its + terminal into the cell). V_i is
the level input i holds after the edge: an input is a CMOS driver tied to VDD or to 0,
and only charge it takes from VDD costs energy. So a pass gate's data input, which
charges the load through the gate, is counted; a driver's own pin load (its `rise_
capacitance`, charged from VDD on a rise) and the load's ½ C V² per toggle are a tool's
switching power and are taken out. As in the kit, entries may be negative (a falling
output gives back the ½ C V² that the tool counts per toggle).

`rise_power` is the edge where the output rises, `fall_power` where it falls, for the
group's largest state, on the same slew x load grid as the delays (`power_outputs_1`),
one `internal_power()` group per timing group with the same `related_pin` and `when`.

Input pins carry `internal_power()` groups for toggles that move no output, one per such
state (its `when`), indexed by input slew (`power_inputs_1`), output loaded with
`char.REF_LOAD`: `rise_power` is the edge where the pin rises, `fall_power` where it
falls, by the same formula with no output term. A pair's energy is written on its free
pin (S) alone, since it is one event.

## Limits

`max_transition` on every input pin is the kit's 1.5 ns, the grid's last slew.
`max_capacitance` on every output is, per corner, the load at which the slowest output
transition of any of its groups, with the grid's fastest input slew, reaches
max_transition (linear in load between table points), or the grid's last load if it does
not reach it there. The README's sign-off table holds the values.
