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

## Latches

A cell whose stick declares `latch Q QB enable WE data D` (cfg_latch) holds a bit: Q
follows D while WE is high and keeps it while WE is low; QB is always !Q, and D's
complement DB (`complement DB D`) is always !D. Its Liberty is written by
`ugfab.latchchar` (`latchchar.characterise`, which `ugfab views` and `ugfab char` call
for such a cell) as the kit writes `sky130_fd_sc_hd__dlxtp_1`; everything above holds
unless said here. The numbers named below live in `src/ugfab/latchchar.py`.

**Bench.** As above: the Magic extraction with parasitic C, D and DB (they reach the
write devices' sources and drains) behind `char.DRIVER`'s resistance, WE (gates only) from
an ideal source, D and DB one event. Q and QB are the storage nodes themselves, not
buffered: the load on one slows the other's edge. Both carry the table's load in every
run, which is how the latch is used (Q and QB drive the two gates of a pair); behind
unequal loads the table of the lighter output is pessimistic. Each run starts from an
operating point with WE high, where the cell has one state; a stored value is written
before WE falls.

**Groups.** `latch ("IQ", "IQN") { enable : "WE"; data_in : "D"; }`, Q's `function` is
`"IQ"`, QB's `"IQN"`, WE has `clock : "true"`. Each output has three timing groups:

- D (`combinational`, positive_unate to Q, negative_unate to QB): WE high, D rises, holds,
  falls, holds; delays from D's source's 50 % crossing, as for any data input;
- DB, with the same tables and the opposite sense (the same event);
- WE (`rising_edge`, `non_unate`): WE falls (a `char.REF_SLEW` ramp), D takes the value
  Q does not hold, WE rises with the table's slew and Q flips; `cell_rise` is the delay
  from WE's 50 % rise to Q rising, `cell_fall` to Q falling.

Index: input slew `LATCH_SLEWS` x load on each output `LATCH_LOADS` (6 x 5); bilinear
interpolation meets the 5 % / 2 ps rule at the centre of every grid cell at every
corner (the comment above the constants gives the coarser grids that miss it).

**Setup and hold** (`setup_falling`, `hold_falling` on D against WE, with
`violation_delay_degrade_pct : 10`). Index `vio_11_11_1`: WE's slew
(related_pin_transition) x D's slew (constrained_pin_transition), `CONSTRAINT_SLEWS`
(0.01, 0.02, 0.04, 0.07, 0.11, 0.17, 0.27, 0.42, 0.65, 1.0, 1.5 ns; see *Interpolation of
the constraint tables* below); `rise_constraint` is D rising. Q and QB carry
`CONSTRAINT_LOAD` (5 fF) each. WE falls with its 50 % crossing at t_WE; D (with DB)
switches with its 50 % crossing at t_WE + x, Q holding D's old value:

- setup passes at x when Q takes the new value, crossing 50 % no later than
  d0 + `DEGRADE` x |d0| after D's 50 % crossing, where d0 is D -> Q with ample setup
  (D 50 % at x = -B, below), and Q and QB end within `RAIL_TOL` (10 %) of their new rails
  once the cell has settled. Setup is -x at the latest passing x;
- hold passes at x when neither Q nor QB leaves its captured rail by more than
  `HOLD_GLITCH` (10 %) of VDD, from the start of the run to its end. Hold is x at the
  earliest passing x (negative: D may change before WE's 50 % fall).

Both are bisections of exactly `BISECT_STEPS` (13) steps over x in [-B, B] with
B = `BRACKET_MARGIN` (1 ns) + half of each ramp (0-100 %); both ends are simulated first
and must pass setup (x = -B) and hold (x = B), else the run fails. Setup and hold share
steps until one passes neither, which then lies between the two bounds. The written
figure is the passing end of the final bracket (pessimistic); the bracket, 2B / 2^13
(0.25 to 0.85 ps), is `latchchar.resolution`, and each corner's searches are recorded with
their widths in `latch.json` beside its deck. DB's groups are D's with rise and fall
swapped (DB rising is D falling).

**Minimum pulse width** (`min_pulse_width` on WE, `related_output_pin : "Q"`,
`rise_constraint` over WE's slew, `MPW_SLEWS` (0.01, 0.05, 0.3, 1.5 ns) in
`constraint_4_0_1`, `violation_delay_degrade_pct : 10` as the kit writes it): the narrowest
high pulse of WE, 50 %-50 %, that writes the value Q does not hold by the kit's
criterion, on the same terms as setup:

- Q and QB each cross 50 % no later than dw + `DEGRADE` x |dw| after WE's 50 % rise,
  where dw is that output's delay from WE with an ample pulse (the bracket's upper end,
  simulated first in the same session; each output must cross 50 % there before WE starts
  to fall, else the run fails), and
- Q and QB end within `RAIL_TOL` of the new rails.

The worse of writing 1 over 0 and 0 over 1. A pulse that merely flips the cell is not
enough: near that bound the pair is left at its balance point when WE falls and
regenerates late, without limit, so the verdict would hang on when the write is judged
(at ss_n40C_1v60 such a write of 0 reached its rails 1.45 ns after WE fell), and a pulse
just past the flip bound is no margin at a hotter or skewed corner. Both outputs are
bound because the slow side of a write is the node pulled up by its hvt pfet: Q in a
write of 1, QB in a write of 0. With both bound, the delay is what decides at every
corner and slew: the failing end of every final bracket does flip the cell, late.

Each run ends `T_HOLD` plus the load's settling time after the later of WE's fall and
the latest crossing allowed, and Q and QB are judged one time step before: 1.07 to
1.37 ns after WE's 50 % fall at the 0.01 ns slew. That is late enough, since every
passing write has both outputs on their new rails within 0.3 ns of WE's 50 % fall, and
early enough, since nothing else happens in the run: judging 5 ns later instead gives
the same pulse width at every Liberty corner (and moves no setup or hold by more than
9.4 ps, 3.1 %). A pulse
narrower than its ramp is a triangle with the same slopes, peaking below VDD, with its
50 % rise where a full pulse has it. Bisection as above over [0, ramp + `BRACKET_MARGIN`].

**Interpolation of the constraint tables.** The rule (`latchchar.constraint_within`): at
the centre of every grid cell, the bilinear interpolation of setup, hold (each D edge)
and the pulse width lies within `CONSTRAINT_REL` (7 %) of a search run at that centre on
the same bench, or within that search's final bracket if it is wider. A search puts the
boundary at most one bracket on the safe side, so a table that keeps the rule is within
10 % (at least 4 ps) of the true boundary at every centre: D moved 10 % inside the
table's value passes the criterion, D moved 10 % outside it fails. The tightest centre,
a 44 ps hold at ss_125C_1v60, leaves 0.12 of that 10 % after the rule and the bracket;
with 12 steps the bracket would take it all, hence 13. The templates are named by their
sizes, as the kit's are (`vio_3_3_1`).

Hold sets the index. It follows D's slew up to a ridge where D's slew is about WE's
(about 0.6 of it at tt_100C_1v80 and ss_125C_1v60) and barely moves beyond it; where the
ridge runs along a cell's diagonal, bilinear interpolation cuts across it, pessimistic
by about a quarter of the slope lost over the cell. At ff_n40C_1v95 a slow D's hold also
moves by a quarter between WE slews of 0.01 and 0.02 ns, hence the point at 0.02 ns.
Searched at every centre, the kit's index (0.01, 0.5, 1.5 ns) misses the rule by 3.9x
(its hold at (0.255, 0.255) ns is 27 % short of the boundary at tt_025C_1v80, enough for
D 10 % outside the table to pass), 9 points with steps of 1.8x to 1.9x past 0.04 ns by
1.15x (ff_100C_1v95) and 10 points with steps of 1.6x to 1.8x by 1.13x (tt_100C_1v80,
where the ridge crosses the centres below the diagonal). The 11 above, with steps of 1.5x
to 1.6x past 0.07 ns, keep every centre of all seven corners within 0.91 of the rule
(ff_n40C_1v95's first row); setup stays within 0.28 of it, the pulse width, smooth in
WE's slew, within 0.53 with `MPW_SLEWS`' 4 points. `tests/test_latch_liberty.py` searches
the diagonal's centres and two more at ss_n40C_1v60 and checks the tables against the
rule. The searches cost: a corner's session takes 130 to 140 s, against 30 s with the
kit's index.

**Pin capacitance.** The charge definition above, with these states (`latchchar.cap_runs`):

- D (and DB, switching with it) with WE **low**, either value stored: the largest of the
  two. A data input's capacitance is that of the hold state, because that is where D
  moves in use: a configuration write sets D up before WE rises and changes it after WE
  falls. An edge of D while WE is high is the transparent D -> Q arc, and its delay
  already carries what the write loads D with (Q's node and the fight against its
  pull-up, through the driver's resistance in the bench). Measured with WE high, the
  charge would count the write itself, Q's node charged through the pass nfet and the
  fight current against its pull-up, none of it stored on D: 11.4 fF at tt_025C_1v80
  against 0.6 fF with WE low. That energy is in Q's `internal_power` of the D arc
  (which takes out only D's own `rise_capacitance` x VDD^2).
- WE: the largest of WE with D equal to Q (no output moves) and WE writing the opposite
  value.

The independent bench (`tests/independent/latch_bench.py`) measures the data pins'
capacitance by small-signal AC with WE low, averaged over the pin's bias from 0 to VDD.

**Internal power.** Q and QB switch in one event; its energy is on Q alone (QB has no
output `internal_power`), with both loads' 1/2 C V^2 taken out. Q has one group per
related pin: D and DB (the transparent edge; the same tables) and WE (the write).
Input pins carry the toggles that move no output: D with WE low (`when` "!WE&!Q",
"!WE&Q"), WE with D equal to Q ("!D&!Q", "D&Q"); D's energy includes DB's (one event).

**Leakage.** One `leakage_power` per consistent state of D, WE and the stored Q (with WE
high Q = D), `when` over D, WE and Q as the kit writes it ("D&!WE&Q"); the mean is
`cell_leakage_power`. With WE low the cell has two operating points, and an operating
point of its own finds either. So each state is written (WE high with D at the stored
value, WE falls, D takes the state's value) and held `LEAK_HOLD` (1 s) with growing
time steps: the last step, a tenth of a second long, is the DC solution continued from
the stored state. `latchchar.nodeset_leakage` computes the same states by operating
points with `.nodeset` on Q and QB; the two agree to 0.05 %. Gmin and the floor are as
above.

**Limits** as above: `max_capacitance` per output from its groups at the fastest slew
(Q and QB alike), `max_transition` 1.5 ns on D, DB and WE.

**Other latches.** The same decks take a latch whose data pin has no complement and whose
output has none (`latchchar._latch`): a data pin that reaches gates only gets an ideal
source, as any such input, and every criterion above then reads Q alone. The kit's
`sky130_fd_sc_hd__dlxtp_1` runs through them beside cfg_latch in
docs/cfg-latch-vs-kit.md (`ugfab.kitlatch`).
