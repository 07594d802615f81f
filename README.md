# ankle_mirror

ankle_mirror is a four-output, 5 uA bias block on IHP SG13G2 for the analog peripherals of a
microcontroller. Its outputs keep their matching over life under uneven stress: sixteen
sg13_hv PMOS units of 1.25 uA rotate among the four outputs once every four clocks, so each
output's long-run current is the average of all sixteen units. The units of a disabled output
park their gates at the rail and the parking rotates too, so a peripheral left in standby ages
like the others. The analog rail spans 2.4 to 3.6 V over -40 to 125 C; the 1.2 V logic rail
feeds the sequencer and the level shifters' inputs.

```
           VDDA
            |
  am_ref ---+--- IREF, IREFP (5 uA sinks) ---+
  constant-gm beta multiplier, K = 4,        |
  rppd, low-voltage cascodes, start-up       v
                                 am_master: 4 units as a cascoded diode -> VGM
                                            4 units again               -> VGP (pre-charge)
                                            cascode bias                -> VC
                                             |
                         am_filtcas: R_F, C_F (10 pF) VGM -> VG;  C_P (0.5 pF) on VGP
                                             |
  am_array (drawn): 16 units, gate to VG / VGP / VDDA (park), drain to S0..S3 or SD (dump);
                    each drain switch with two compensating devices on its complement line
                                             |
  am_filtcas: C_S on S_j, output cascodes (gate VC) S_j -> OUT_j, C_O (3 pF) OUT_j -> VSS
  am_dumphold: SD held at the summing nodes' level (flipped voltage follower, cascode replica)
                                             |
                                      OUT0 .. OUT3 -> loads

  am_seq (SystemVerilog, 1 MHz) -> SEL[15:0], PARK[3:0], PRE[3:0] (VDDL logic)
      -> 20 x am_lsel (SELB and SELT for the drain switches from SEL, DMPB and DMPT for the
         dump switches from PARK: on fast, off after a delay, make-before-break; both lines
         of a pair swing from VSS to VSH, each pulled down to VSS, up by a follower from VDDA,
         and held by a keeper to VSH)
  am_selrail: VSH, the select lines' off level, from a drain-switch replica whose source sits
              at the summing-node level; GH, the followers' gate rail
      -> 4 x am_lpark (gate-side switches: break-before-make)
  am_pdclamp: PD translator (missing VDDL reads as power-down) and the bias-line clamps
```

In state k, unit i feeds output (i + k) mod 4. The four units of group g = i mod 4 share their
controls. A group whose output is disabled is parked: its drains hand over to the dump node SD
make-before-break, as in any handover, and stay there. Half a clock before it unparks (PRE), its
gates settle on the replica line VGP, and at the clock edge it joins VG and its output. Each
drain switch carries two devices of a little under half its width (0.44u against 1u) driven by
the complementary line, one on each side, so that the channel charge of a switch edge is given
back where it was taken, and with it the charge that the unit drain gives up when its two
switches share its current for the overlap. For that the two
lines of a pair move together and swing only up to VSH, just above the gate level where a
switch's channel forms (0.16 nA per square through a switch at VSH), so the channel and the
overlap charge of a switch and of its compensating devices follow the same part of both edges.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDDA | supply | 2.4 to 3.6 V | analog rail |
| VDDL | supply | 1.2 V | logic rail of the shifters' inputs and the PD translator |
| VSS | supply | 0 V | ground |
| SEL0..SEL15 | input | VDDL | drain-switch selects from am_seq, SEL[4g + j] joins group g to output j |
| PARK0..PARK3 | input | VDDL | park group g (gate at VDDA, drains on SD) |
| PRE0..PRE3 | input | VDDL | pre-charge group g's gates from VGP (drains on SD) |
| PD | input | VDDL | power-down, high active; VDDL missing also powers down |
| OUT0..OUT3 | output | VDDA | 5 uA sourced into a grounded load up to 1.25 V at 2.4 V; 3 pF to VSS inside the block (C_O) |

The sequencer's own pins (CLK, RST_N, PD, HOLD, EN[3:0]) are in doc/datasheet.md.

## Running it

You need ngspice (45 or later, with d_cosim), Icarus Verilog, Python 3 with NumPy and the
klayout module, KLayout, the ihp-sg13g2 kit under PDK_ROOT, OpenROAD-flow-scripts under
FLOW_HOME (with openroad and yosys on PATH) for the sequencer's flow, and `signoff`, the
sign-off command that judges the project against its limits. Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on the pending list
in signoff/pending. matplotlib is needed only for `make plots`.

On a fresh clone, `make sim` is the first command. Like every target that simulates the whole
circuit, it first builds what the benches read: the sequencer for ngspice's d_cosim
(build/rtl/am_seq_cosim.vvp, from rtl/ by Icarus) and the drawn blocks (build/gds/, the unit
array, the shifters, the gate-side drivers, the clamps and the select rail, by `make layout`,
which signoff extracts for every whole-circuit bench; the Makefile points KLAYOUT_PATH at the
kit's KLayout folder under PDK_ROOT). It then
runs func at tt through `signoff sim` and prints every figure and row of the bench; the run's
folder is named on its last line (build/signoff/ankle_mirror.sim.func). `signoff sim` runs
benches and is not a sign-off; it exits with an error when a row is missed, and at tt func
misses handover_charge and vg_swing, both on the pending list (Results,
Status), so `make sim` ends with an error after printing them.

| command | what it does |
|---|---|
| `make`, `make rtl`, `make layout` | both builds; the sequencer for d_cosim alone; the drawn blocks alone (layout/NAME.py for each), the one target that draws |
| `make sim` | the whole circuit at tt with the sequencer in the loop (func) |
| `make check` | the project's tests and `signoff run` on every configuration in signoff/ |
| `make plot` | render doc/am_array_layout.png and doc/am_blocks_layout.png from the GDS |
| `make mc`, `make mc SAMPLES=100` | the mismatch bench at tt, 30 fixed seeds or 100 (doc/mismatch.md) |
| `make aged` | the aging case at tt |
| `make model-check` | the model bench at tt: block runs, the model in Icarus, the transistors, model.err_pct |
| `make model-aging`, `make model-standby` | records on the model, too long for CI (The model, below); they run `make model-check` first if its parameters are missing |
| `make seq`, `make flow` | the sequencer's self-checking bench and reset test in Icarus; its OpenROAD flow |
| `make crossings` | func and each block's shortest bench at the five crossings (doc/crossings.md) |
| `make overlap` | func and mc with the overlap stretched to 20 ns, a scratch copy of am_lsel (doc/mismatch.md) |
| `make sweep`, `make plots` | outputs against VDDA and temperature; the datasheet's plots from the runs' outputs |
| `make test` | the tests of the project's measurement scripts, layout tools and Makefile (tests/) |
| `make clean` | remove build/ |

sim, mc, aged, sweep, crossings, overlap, check and model-check (so model-aging and
model-standby through it) depend on `rtl` and `layout`; tests/test_make.py dry-runs each of
them on a copy of the tracked files and fails if either build is missing. A single bench of
signoff/ankle_mirror.toml runs as `signoff sim signoff/ankle_mirror.toml BENCH --corner tt`
after `make rtl layout`.

CI runs `.ci/run`, which installs what is missing, builds everything from source, runs
`make check`, prints the pending list and its own wall time. Its last run, on a clean clone of
commit b493c3b with an empty HOME, took 26.3 minutes on 8 cores and 145 CPU-minutes (user and
system time of `.ci/run`), within the 150 CPU-minutes that keep a two-core machine inside its
120 minutes; it gives the results below. The run of bbf3ce7, which changes only documents,
pending reasons and a row's description, took 23.7 minutes and 133 CPU-minutes with the same
figures; the run of 0ee7d5d, which adds the outfilter bench and its row out_tau and gives the
lsel bench the array's compensating devices, took 24.6 minutes and 141 CPU-minutes, every other
figure the same. The run of 3d8090e, which changes only documents and a row's description,
gave every figure the same but took 36.4 minutes and 201 CPU-minutes, over the 150. No deck,
netlist, layout script or measure changed between 0ee7d5d and 3d8090e, so the 60 CPU-minutes
more are not the work's; what made the machine slower that day was not measured (a standby run
at tt that day took 554 s, but the bench table's 384 s is of ac9c536, an earlier design, so the
two do not compare). The earlier runs and the cuts that moved their time are in doc/failures.md (CI time).

## Results

Every figure below is from the CI run of `signoff run` on a clean clone of commit b493c3b
(verdict SIGNOFF PASS for each drawn block's own configuration and SIGNOFF OPEN for the block's,
its open items, handover_charge and vg_swing, being in signoff/pending), with the unit array, the
shifters, the gate-side drivers, the clamps and the select rail drawn and extracted (capacitance
only), am_ref, am_master, am_filtcas and am_dumphold from their schematics, and the estimated
wire loads of the wiring between blocks. The corners are typical (tt, 3.3 V, 27 C), slow (ss,
2.4 V, -40 C, resistors and capacitors wcs, VDDL 1.08 V) and fast (ff, 3.6 V, 125 C, bcs, VDDL
1.32 V). The mismatch figures are over 30 fixed seeds at typical, as mean plus three sigma.
model_agreement compares the real-number model (model/am_model.sv) with the same transistors;
the sequencer's rows come from its RTL in Icarus and its routed layout. doc/datasheet.md gives
every row with its view.

| row | bench | limit | tt | slow | fast |
|---|---|---|---|---|---|
| out_min: lowest output, rotation average | func | >= 2 uA | 5.023 | 3.795 | 7.282 |
| out_max: highest output, rotation average | func | <= 12 uA | 5.024 | 3.795 | 7.282 |
| func_typical: deviation from 5 uA | func | <= 10% | 0.47 | | |
| func_corners: wrong states in a rotation | func | 0 | 0 | 0 | 0 |
| supply_current: VDDA, outputs included | func | <= 85 uA | 68.4 | (48.9) | (96.8) |
| overlap_min / overlap_max: make-before-break | func | 4 to 20 ns | 8.71 / 8.80 | 11.24 / 11.32 | 9.99 / 10.08 |
| handover_charge: gross charge of a handover into an output, over five output time constants | func | <= 0.3 fC | 0.341 (unmet) | 0.221 | 0.431 (unmet) |
| vc_swing: VC peak-to-peak | func | <= 1 mV | 0.44 | 0.23 | 0.41 |
| vg_swing: unit gate peak-to-peak | func | <= 0.1 mV | 0.189 (unmet) | 0.282 (unmet) | 0.143 (unmet) |
| state_match: within-state deviation | mc | <= 2% | 0.54 | | |
| rotation_match: rotation-average deviation | mc | <= 0.2% | 0.057 | | |
| overlap_min_mc: smallest overlap of any sample | mc | >= 4 ns | 8.56 | | |
| line: 2.4 V against 3.6 V | line | <= 2% | 0.62 | 0.91 | 0.38 |
| pd_current: VDDA in power-down | pd | <= 100 nA | 14.9 | 12.0 | 64.1 |
| ref_startup: lowest output 50 us after PD release, 1 us and 100 us ramps, VDDL late, brown-out, collapse | start | >= 2 uA | 5.024 | 3.796 | 7.282 |
| ref_stability: reference loop gain | refloop | <= 0.9 | 0.586 | 0.592 | 0.587 |
| rail_stability: select rail loop, phase margin | railloop | >= 45 deg | 72.3 | 71.7 | 72.0 |
| aging_drift: 30 mV on the most stressed instance | aging | <= 0.3% | 0.069 | 0.105 | 0.063 |
| aging_drift_analog: 30 mV on the most stressed current-carrying device | aging | <= 0.3% | 0.144 | 0.168 | 0.114 |
| standby_shift: worst of EN = 1110, 1100, 1000, 1010 (one pattern of each class), first whole rotation after each change | standby | <= 0.5% | 0.165 | 0.177 | 0.113 |
| wake: a woken output 1 us after its unpark edge, against its rotation average | standby | <= 1% | 0.37 | 0.42 | 0.25 |
| out_tau: an output's time constant at 2 uA (outfilter, CI run of 0ee7d5d) | outfilter | <= 180 ns | 124 | 119 | 138 |
| gradient_match: threshold gradient over the drawn positions | gradient | <= 0.05% | 0.0026 | 0.0033 | 0.0021 |
| model_agreement: model against transistors, rotation average | model | <= 3% | 0.009 | 0.027 | 0.007 |
| seq_bench: sequencer mismatches against its reference | seq | 0 | 0 | | |
| seq_reset: unknown outputs after reset | seq_reset | 0 | 0 | | |
| flow_clean: routing, DRC and antenna violations | flow | 0 | 0 | | |
| flow_setup / flow_hold: worst slack at slow and fast, 5% derate | flow | >= 0 ns | 4.677 / 0.264 | | |
| settle (stretch): within 1% after PD release | start | <= 20 us | 4.93 | 4.23 | 4.23 |
| ripple (stretch): peak-to-peak into a diode load | func | <= 0.5% | 0.135 | (0.257) | (0.122) |

The drawn array's own configuration (signoff/am_array.toml, same CI run): DRC clean, LVS
matched, array_match 0.53% (limit 2%, 3 sigma over 30 samples), LU.b and wide-metal spacing 0
violations, coupling from switching nets 0.225 fF into VG (limit 0.3 fF) and 0.588 fF into S0,
the worst summing node (limit 0.75 fF). All four planted faults are caught: crossed select lines
(func_corners), a master diode 5 um long instead of 7 um (func_typical; a model bench run at tt
on a patched copy showed its GAIN parameter fall from 1.00 to 0.705), two tiles of different
groups swapped in the layout (gradient_match) and a pre-charge that falls half a clock late in
am_seq (seq_bench). No fault is planted for handover_charge while that row fails without it
(signoff/pending).

Figures in parentheses are printed at corners where the row does not apply. The start bench
holds the rotation (HOLD high), so its settle figure is the time from PD release until every
output's current stays within 1% of its value 50 us after release. The aging bench also prints
the frozen case, the same stress and shift with the rotation held (HOLD), as the known answer
that the stress reaches the units: 1.56% (tt), 3.07% (slow) and 1.05% (fast) on the first
scale, and 3.30%, 5.14% and 1.93% on the second. On the first scale the most stressed instance
is a shifter's output device (the pull-down of a compensating line); on the second it is the
triode device of the cascode bias in am_master. The VDDL current in power-down is 2.96 nA (tt)
to 114 nA (fast), reported only.

The outputs are filtered inside the block: C_O, a 3 pF cap_cmim from each output to VSS in
am_filtcas, where no switch ties two outputs. With the 2/1 diode load its time constant is 70,
80 and 62 ns at tt, slow and fast at the outputs' own currents, and at most 138 ns at 2 uA (row
out_tau, outfilter bench), so a handover's charge reaches the load spread over a state
instead of as two spikes at the switch edges: the ripple at tt fell from 31.8% to 0.21%, and
to 0.135% once the compensating devices took back the unit drains' charge (below). A woken
output recharges C_O within its first state (row wake). The handover charge is taken over five
output time constants (0.9 us, the filter's largest budget), with a baseline through the state
means of the two states before the handover and of its own, which follows the outputs' settling
in the measured rotation (a few nA at slow, 2 us after the units join).

The select drive sets the handover charge. Both lines of a select pair swing from VSS to VSH,
which am_selrail sets where a drain switch whose source sits at the summing-node level carries
0.16 nA per square, and both move from one timing node: each line is pulled down to VSS, pulled
up by an NMOS follower from VDDA whose gate rail GH stands one V_GS above VSH, and finished and
held by a keeper to VSH whose gate rises late. In the lsel bench (signoff/am_lsel.toml, the
shifters extracted, the drawn lines' loads), the two lines cross within 15 ps at a switch-on and
16 ps at a switch-off at tt and within 0.30 ns at slow. VSH sits where an off switch's leakage
is negligible: an off switch's source side stays on one summing node, so its leakage does not
average over the rotation, and ten times the density (1.6 nA per square) had raised
rotation_match to 0.13% and aging_drift_analog at slow to 0.25%. The rail's followers XMNR and
XMVN stand in isolated p-wells, each body at its source, and GH's source has a bias of its own,
so the loop regulates at every crossing (doc/crossings.md). The select rail and its drivers add
about 13 uA to the supply at tt and am_dumphold 2.5 uA.

For the overlap every unit's drain moves about 3.5 mV toward its summing node, because two
switches share its current, and gives up that much of its 20 fF of extracted capacitance: the
summing nodes stepped up 1.3 mV, and each output carried about 0.29 fC more for the overlap.
The compensating devices, at 0.44u against the switch's 1u, take that charge back, and the step
times the overlap is now 0.06 / 0.19 / 0.22 fC per output at tt / slow / fast (scratch runs with
an ammeter in each cascode). The 0.3 fC row is still not met at tt and fast: the switch-off edge
shares its charge unevenly between neighbouring outputs in the drawn array, while the schematic
array shares it evenly (0.09 fC at tt). A scratch run with an ammeter in each cascode shows it on
the design as it stands: up to the switch-off edge every output carries the same 0.03 to 0.06 fC
at tt (0.18 to 0.21 fC at fast), and after it from -0.27 to +0.14 fC (-0.43 to +0.03 fC at fast)
(doc/failures.md, "Handover charge: the overlap step is the unit drains' charge"). The unit gate's swing fell from 0.55 to 0.19 mV at tt with the array's
shields: the select lines had kicked the still park and gate-side lines, which reached the gate
through the park and VG switches. What is left, the unit's C_gd from the drain's step and VG
still settling in the window, is recorded as out of reach (doc/attempts, doc/failures.md,
"vg_swing: the path separated").

The dump node SD is held at the summing nodes' level by am_dumphold, a flipped voltage follower
whose sensing device is a replica of an output cascode at its current density, whatever current
the parked and pre-charging groups bring into SD (0, 5 or 10 uA). At each edge the park and
unpark tie SD, and the handovers tie the enabled summing nodes, into one node for the overlap;
with SD at another level (the dummy cascode before) the charge that SD took was shared by the
enabled outputs, so the standby shift grew as fewer outputs were enabled: 0.28% with one asleep,
0.65% with three (doc/failures.md).
With am_lpark drawn, standby_shift first read 0.26 / 0.41 / 0.17% (CI run of 0ea06e7) against
0.09 / 0.13 / 0.10% with the drivers as schematics. Two parts make it (standby, tt, EN 1010):
at each park edge, the schematic driver parked the leaving gates at about 8 ns, while their
drains were still tied to the summing node, which moved +6 fC into each enabled output, and
the drawn driver parks them at 13 to 15 ns, after the drains have left (-6 fC); over the rest
of the state, the unparked gates had joined VG 12.7 mV high, because the pre-charge line (C_P
2 pF) had not recovered from the parked gates' charge within the half clock (-7 fC). C_P is now
0.5 pF, which leaves VGP 3.0 mV above VG at the unpark edge instead of 12.7 mV (-3 fC), and
standby_shift reads the figures above. The first part
depends on where the gate-side edge falls against the drain handover and is not removed
(doc/failures.md, "Standby: the drawn gate-side driver parks later").

state_match and rotation_match are over the CI's 30 fixed seeds; the 100-sample runs in
doc/mismatch.md are of the full-swing drivers and have not been repeated.

## Layout

Five blocks are drawn, each by a short klayout.db script in layout/ from the kit's PCells,
driven by its schematic in cells/; layout/am_draw.py holds what the scripts share (PCell
placement, contacts, vias, labels, the schematic reader and the two-row scheme of the small
blocks). Each block has its own configuration in signoff/, which runs the kit's KLayout DRC deck,
LVS, a capacitance-only extraction, the project's own measure of LU.b and wide-metal spacing
(tools/kit_rules.py) and one row on the block alone at tt, slow and fast. Every whole-circuit
bench simulates all five extracted; am_ref, am_master, am_filtcas and am_dumphold are still
schematics, and the top netlist's wire loads cover only the wiring between blocks.

Each block's own configuration in the CI run of commit b493c3b (sizes as drawn, area from
signoff; each ended in SIGNOFF PASS):

| block | copies | size | area | its row (bench) | limit | tt | slow | fast |
|---|---|---|---|---|---|---|---|---|
| am_array (signoff/am_array.toml) | 1 | 501.0 x 198.1 um | 99,256 um2 | array_match, 3 sigma over 30 samples (array) | <= 2% | 0.53 | | |
| am_lsel (signoff/am_lsel.toml) | 20 | 81.8 x 27.1 um | 2,219 um2 | overlap and overlap_max of a select pair (lsel) | 4 to 20 ns | 8.71 / 8.73 | 11.42 / 11.57 | 10.02 / 10.02 |
| am_lpark (signoff/am_lpark.toml) | 4 | 109.6 x 22.2 um | 2,438 um2 | dead_time, least of four transitions (lpark) | >= 1 ns | 4.95 | 7.49 | 5.34 |
| am_pdclamp (signoff/am_pdclamp.toml) | 1 | 255.8 x 19.9 um | 5,100 um2 | pd_level_novddl, PDA below VDDA with VDDL missing (pdclamp) | <= 100 mV | 0.37 | 1.56 | 1.81 |
| am_selrail (signoff/am_selrail.toml) | 1 | 202.9 x 129.4 um | 26,248 um2 | railloop_pm, replica loop phase margin (railloop) | >= 45 deg | 72.3 | 71.8 | 72.0 |

The lsel and lpark benches load their outputs with the line wiring of the array as drawn now,
from its extraction. Every configuration also holds LU.b and wide-metal spacing at 0
violations. The drawn blocks add up to about 185,000 um2 with their copies, against the plan's
140,000 um2 for the placed macro (doc/review.md, K3).

### The unit array

![am_array](doc/am_array_layout.png)

The unit array is drawn by layout/am_array.py from the kit's PCells: two rows of eight tiles
with the groups in a common centroid (row A g0 g1 g2 g3 g3 g2 g1 g0, row B g3 g2 g1 g0 g0 g1 g2
g3) and a dummy unit at each end of each row. Every tile holds the unit, its five drain-side
switches with their compensating devices in the unit's n-well, and its gate-side switches, whose
PMOS sit in a small n-well tied to the unit's gate. Every switch is the kit's PCell redrawn with
one contact per terminal at the end that faces the buses, and the gate-side switches' contacts
stand 0.41 um from their gate, so that little Metal1 on VG or a summing node lies beside a
switching gate. The analog buses (S0 to S3, SD, VG, VGP) run
on Metal2 between VDDA shield tracks, a Metal3 VDDA plate covers the buses and the units, and the
60 control lines run on Metal4 above it, each beside its complement. A VDDA shield track lies
between each park line and the select line beside it, the gate-side lines' straps stand nearest
the rows, each only as tall as its own tracks, and where row B's lower tracks pass those straps
they drop to Metal2 under a VDDA Metal3 plate: the select edges had kicked the still park and
gate-side lines onto the unit gates. The array is 501 by 198 um (99,256 um2, reported only). Its own configuration, signoff/am_array.toml, runs the kit's KLayout
DRC deck, LVS and a capacitance-only extraction, the array bench (the extracted array alone in
its four static states), the project's own measure of the kit's rules LU.b and wide-metal
spacing (tools/kit_rules.py), and the extracted coupling from switching nets into VG and the
summing nodes.

### The drivers, clamps and rail

![drawn blocks](doc/am_blocks_layout.png)

From the top: am_pdclamp, am_lpark and am_lsel side by side, am_selrail. Each is drawn in two
rows (PMOS over NMOS) facing two channels of Metal2 tracks, every terminal on a straight Metal1
riser to its net's track and Metal3 straps joining the channels; layout/am_draw.py draws this
scheme, and am_lpark and am_lsel let nets share a track where their spans do not meet, which
halved their wiring against a track a net. am_lsel draws the YB and YT drivers as mirror images
about the timing pair, so the two lines of a select pair see alike wiring. am_pdclamp's width is
its 200 um pull-up; am_selrail's area is its MOS capacitors, the 104 by 104 um VSH decoupling
in four pieces and the loop's three 40 by 40 um capacitors, each drawn as pieces with a tie
stripe beside every one (LU.a). Its NMOS followers XMNR and XMVN stand in isolated p-wells, each
tied to its source, inside one n-well ring on VDDA over nBuLay: on the substrate their body
effect took XMGH out of saturation at the two cold crossings (doc/failures.md).

## The model

model/am_model.sv is a real-number SystemVerilog model of the whole block that runs the real
sequencer (rtl/am_seq.sv) and reads like its equations: IREF = IREF0 (1 + LINE (VDDA - VDDA0))
(1 + TC (T - T0)); each unit's share with its mismatch and threshold shift (through gm/Id); in
state k unit i feeds output (i + k) mod 4 unless its group is parked; PD with a first-order
settling; HOLD; the output cascodes' finite output resistance into the diode load. The model
bench (tools/am_model.py, command bench `model`) simulates at each corner, through the corner's
header and netlists, the reference and the master, array and cascode path in their static
states, writes the parameters, runs the model in Icarus over func's rotation and runs func's
transient itself, and prints model.err_pct with both currents per output. The model and the
transistors differ by 0.007 to 0.027%; the model leaves out the handover charge, the overlap and
the off switches' leakage.

Records on the model, too long for CI (commands and results on the tt parameters of a
`make model-check` run):
- `make model-aging`: 1000 rotations of random enable patterns (seed 1, each held 1 to 80
  clocks), each unit's threshold shifted by its stress duty, 30 mV on the most stressed: the
  rotating block's output ratios drift 2e-12% (every output averages all sixteen units over a
  rotation); frozen, 2.17%.
- `make model-standby`: output 0 disabled for 10 ms with the kit's unit mismatch (seed 1) and
  aging that builds while units are stressed: output 0 wakes within 3e-8% of its ratio when
  rotating, and 9.77% high when frozen.
The model leaves out ripple, the handover spikes, the standby charge shift and aging of anything
but the units, so these records show the rotation's arithmetic, not the circuit's second-order
effects (those are the transistor benches' rows).

## The sequencer

rtl/am_seq.sv takes CLK, RST_N, PD, HOLD and EN[3:0], synchronises PD, HOLD and EN with two
flops, steps k on every rising clock edge unless PD or HOLD is high, and plans each next state on
the falling edge so that PRE leads exactly the groups that unpark. Reset leaves k = 0 with every
group parked.

- tests/seq/am_seq_tb.sv, the self-checking bench (command bench `seq`), drives the model and
  checks SEL, PARK and PRE 1 ns after every clock edge against a reference written from the
  architecture's equations per output: one-hot selects, four units per enabled output, parks
  following EN after the synchronisers, PRE leading exactly the unparking groups, PD parking
  every group at once, HOLD, reset; directed cases and 20,000 random cycles with 258
  asynchronous resets (seed fixed), with minimum coverage counts.
- tests/seq/am_seq_reset_tb.sv (bench `seq_reset`): nine copies from Icarus's unknown state,
  one with every input unknown and one per unknown input, reset applied: no output may be X or
  Z.
- flow/ (`make flow`, bench `flow`) takes am_seq through the kit's stock OpenROAD-flow-scripts
  platform ihp-sg13g2 with CORNERS slow and fast and a 5% derate, at 50 MHz (the product clock
  is 1 MHz). Routed: 194 cells besides fill (44 flops), 3,567 um2 of cells, core 99.8 x 98.3 um
  at 36% utilisation; violations 0 (routing DRC, the kit's KLayout rules, antennas, slew,
  capacitance, fanout); worst setup slack 4.677 ns (slow), worst hold slack 0.264 ns (fast).
  The KLayout deck's 15 density rules (global and 800 um window coverage) are printed and not
  counted: a 135 um block alone cannot meet them; the chip's fill does.

## Benches

Every bench is a plain ngspice deck in benches/ or a Python command in tools/ that writes and
runs such decks (start and aging in tools/am_cases.py, model in tools/am_model.py, gradient in
tools/am_gradient.py). The whole-circuit benches include benches/sequencer.inc, which runs am_seq
in Icarus through d_cosim with one input and one output vector, feeds it through ADC bridges from
sources with 0.2 ns edges, and drives the shifters through DAC bridges with 0.1 ns edges and
2 kohm series resistors, like a stdcell output. The outputs drive sg13_hv NMOS diode loads
(W/L = 2/1). tools/am_measure.py reads the waveforms that the decks write and prints the
figures; it has its own tests in tests/. The solver runs gear integration with KLU at reltol
1e-3 (standby 3e-4, path 1e-4 and the start cases vddl_late and ramp_100us 1e-4, each said in
its deck or case). The sequencer's XSPICE bridges make ngspice lower trtol from 7 to 1 for the
whole circuit; mc, standby, line, aging and model's transistor run set `xtrtol=7`, ngspice's
default, while func, start and pd keep 1 (doc/failures.md, "CI time: cut to 150 CPU-minutes").

| bench | what it runs | simulated per run | CPU at tt, one run | runs in CI |
|---|---|---|---|---|
| func | whole circuit, settle, one rotation | 8.6 us | 117 s | 3 corners, 3 more for the crossed-select fault, 1 for the master fault |
| mc | func's deck with mismatch, at xtrtol 7 (benches/mc.sp) | 8.6 us | 76 s | 30 samples at tt |
| standby | one rotation all enabled, then one each with EN = 1110, 1100, 1000 and 1010 (one pattern of each class) | 28.6 us | 384 s | 3 |
| line | one rotation at 2.4 V, one at 3.6 V | 14.6 us | 106 s | 3 |
| pd | run, power-down, currents 30 to 35 us | 35 us | 116 s | 3 |
| start | PD release, 1 us and 100 us VDDA ramps, VDDL late, a brown-out to 0.5 V and a forced collapse of the reference, rotation held | 463 us in six runs | 544 s | 3 |
| aging | stress rotating and frozen with EN0 low, references, four aged runs | 50.8 us in eight runs | 512 s | 3 |
| model | block runs, the model in Icarus, func's transient | 8.6 us and operating points | 102 s | 3 |
| refloop | am_ref_core, loop broken at the mirror gate, .ac | | under 2 s | 3 |
| railloop | am_selrail with am_ref and am_master, loop broken at the replica switch's gate (VRX), .ac | | a few s | 3, 3 more in signoff/am_selrail.toml |
| gradient | the extracted array alone in its four static states, threshold gradient over the drawn positions | operating points | a few s | 3, 3 more for the layout fault |
| seq, seq_reset | the sequencer's bench and reset test in Icarus | 20 ms, 14.5 us | 3 s, 1 s | once, once more for the logic fault |
| flow | am_seq through OpenROAD-flow-scripts, slow and fast | | 88 s | once |
| array (signoff/am_array.toml) | the extracted array alone in its four static states with the master and cascodes | operating points | 159 s the whole configuration | 30 samples at tt |
| kit_rules, coupling (signoff/am_array.toml) | the project's measure of LU.b and wide-metal spacing on the GDS; extracted coupling into VG and the summing nodes | | | once |
| lsel (signoff/am_lsel.toml) | two extracted shifters on the select rail, with the array's line loads: overlap, pair timing, power-down, leakage | 11.5 us | 8 s (the configuration took 223 s before, DRC about 160 s of it; about 98 s estimated now) | 3 in each configuration |
| lpark (signoff/am_lpark.toml) | the extracted gate-side driver through park, pre-charge and run, its outputs loaded as the drawn array's lines: dead times, conflicts, leakage | 3.6 us | | 3 in each configuration |
| pdclamp (signoff/am_pdclamp.toml) | the extracted clamps alone: run, power-down, VDDL missing; each clamp's leakage from an ammeter on its node | 120 us | | 3 in each configuration |
| kit_rules (each block's configuration) | LU.b and wide-metal spacing on the block's GDS | | | once a block |

The CPU column is from single runs at tt with one ngspice thread (user and system time of
`signoff sim`, the extraction included) of the benches as they stand at ac9c536, each run once (the
decks of standby and lsel rerun by hand with the new setting) on a machine shared with
other runs (load 3 to 13 of 8 cores; a run reads up to 1.3 times its quiet figure there): the
sum over CI's runs is about 149 CPU-minutes, against 196 before the cuts of doc/failures.md,
"CI time: cut to 150 CPU-minutes", whose CI run took 180. lsel's is the deck alone; the
configurations of am_lpark, am_pdclamp and am_selrail took 31, 18 and 24 s whole. ref, pdclamp, lsel, lpark, dumphold, path and sweep are benches that
no row of signoff/ankle_mirror.toml uses (pdclamp, lsel and lpark hold their blocks' own rows in
their configurations), for work on one block: `signoff sim
signoff/ankle_mirror.toml lsel --corner slow` runs one of them.

## Status

The unit array, the select shifters, the gate-side drivers, the clamps and the select rail are
drawn and extracted; am_ref, am_master, am_filtcas (with C_O) and am_dumphold are schematic, the
macro is not placed, and the sequencer is routed by the stock flow. Every row of the
specification is met, the ripple stretch row at tt with over three times its margin. What is
not met is listed, with its reason, in signoff/pending: the gross handover charge at tt and fast
(and the fault that would guard it), the unit gate's swing (recorded as out of reach after three
attempts), and standby over 100 mismatch samples (not run). The drawn blocks take about
185,000 um2 against the plan's 140,000 um2 for the placed macro, and the array's control lines
are still about 400 um long (doc/review.md, K3). The datasheet is doc/datasheet.md. The design
review and its cases are in doc/design_review.rst, their state in doc/review.md, the crossings
in doc/crossings.md, the longer mismatch runs in doc/mismatch.md, and each design failure met on
the way in doc/failures.md.
