# Design failures

Each entry is a failure met while the first cut of the circuit was built, with its cause and
the fix that stands now.

## am_ref: start-up deadlock on the cascode bias
Injecting current only into the NMOS diode's gate never started the core: the sink cascode
bias VCN was still at zero with the core off, so the cascode on the wide device stayed off.
A second injector now lifts VCN, and VCP is biased from the NMOS diode's gate instead of VBN.

## am_ref: no start on a VDDA ramp with PD low
The start-up node had almost no capacitance to VSS and rode up with VDDA through the
injectors' gate capacitance, which turned them off. A 0.34 pF cap_cmim from that node to VSS
holds it low through the ramp.

## am_pdclamp: output glitch while VDDL is missing
During a VDDA ramp with VDDL at zero the outputs jumped to 13 to 18 uA. RUN floated and was
lifted through the translator NMOS's gate-drain capacitance, and about 40 fF of gate load held
PDA near 0.4 V against the 150 nA pull-up. A long NMOS now holds RUN low once PDA is high, and
0.22 pF from VDDA to PDA makes PDA follow the ramp. The glitch is below 40 nA. The cost is a
slow power-down entry (2.5 to 5.2 us), which the pd bench allows for.

## am_lsel: 21 ns of overlap at tt
The first latch PMOS (0.5/4) took 7 ns to lift the latch node and the starved pull-up (1/10)
was too weak. The latch PMOS is now 0.7/3, the NMOS pair 6/0.6 and the starved device 1.6/2.6,
which gives 7.4 ns at tt and 5.9 to 13 ns over the corners and crossings.

## am_lsel, am_lpark: LV NMOS leakage grows with L
At ff and 125 C the kit's sg13_lv_nmos leaks 7 nA/um at L = 0.13 um and 37 to 47 nA/um at
0.3 to 0.5 um, while the LV PMOS falls with L. The LV NMOS input devices use L = 0.13 um and
the LV PMOS 0.3 to 1 um.

## am_lpark: operating point fails at slow
At ss and -40 C the block bench's operating point stopped with 'timestep too small' on a latch
node, and a larger gmin did not help. The block bench sets .ic to the park state that its
inputs call for. The whole-circuit benches hold the same nodes (see the entry on the operating
point at ss and -40 C below).

## am_master: first cascode bias left the units short of headroom
The triode device under the VC bias (2.8/14) was too strong: unit V_SD was 0.28 V, 0.05 V
below V_dsat. At 1/16 the unit keeps 0.24 to 0.36 V above V_dsat over the corners.

## Benches: power-down current read too high
The first pd bench averaged the analog-rail current 6 to 8 us after PD. It read 63 nA at tt,
still falling: PD entry takes microseconds (see am_pdclamp) and the bias lines discharge after
it. The bench now averages from 26 to 31 us after PD.

## Benches: ngspice control-language traps
signoff's start-up file defines max and min as two-argument functions, so nested max() and
max() of a vector fail; vecmax() and intermediate let lines are used. meas results do not
survive reset and are carried in set variables. A failed meas keeps no value, so measures that
count edges name the edge (fall=1) from the state that .ic gives.

## Whole circuit: no operating point at ss and -40 C
The func bench at slow stopped before its transient: gmin stepping, source stepping and the
transient operating point all failed, with Newton's iterations swinging a gate-side driver node
by 5 V and the VDDA current by megamperes. Parked unit drains, the nodes inside off NAND stacks
and the shifter latches have almost no conductance to anything at -40 C. The plain DC operating
point converged, the transient one did not. The benches now hold the shifters and the
gate-side drivers at their reset state with .ic while the operating point is found, the DAC
bridges give the reset levels before the sequencer's first event, and every simulation carries
rshunt = 100 Tohm from each node to ground (about 40 pA in all), with which the operating point
converges by dynamic gmin stepping.

## Start bench: ramp cases failed at fast once latch states were held
With the latch states held by .ic at the corner's VDDA while the supplies start at 0 V, the
1 us ramp case stopped at 0.2 ns with 'timestep too small': every held node was released at
once into an unpowered circuit. The held level is now a parameter, 0 V in the cases that start
with the supplies off.

## line bench: held latch level at the low rail stopped the fast corner
The line bench starts at 2.4 V whatever the corner, so the latch levels held for the operating
point were set to 2.4 V instead of the corner's VDDA. At fast the transient then stopped at
0.2 ns with 'timestep too small' on a gate-side driver node, while the corner's own level (3.6 V,
above the starting rail) had run cleanly in two CI runs. The change was reverted. The operating
point of the whole circuit still depends on these held levels, so a robust start (for example
latches that settle to the reset state by construction) is worth a later change.

## Handover charge: smaller switches alone cannot reach the budget
Every handover took about 11 fC out of each output between the switch-on and switch-off edges,
and the ripple read 497% at tt. The charge of a switch with a given on-resistance goes as
L^2 / (mu R_on), so even at L = 0.5 um and 20 kohm at slow it is about 2 fC a switch, 8 fC a
node, against about 1 fC. The charge is cancelled instead: each drain switch has two 0.48u/0.5u
devices with drain and source shorted, one on each side, driven by the complementary line.

## Handover charge: compensating device on the unit drain only
One full-width compensating device on the unit drain gave all of the switch's charge back to
the drain, while the switch had taken half of it from the summing node. At the off edge that half
left through the other switch, so charge moved between outputs and the drain jumped 140 mV.
The device is now split, one near-half-width device on each side of the switch.

## am_lsel: complementary output from an inverter on the starved node
With YT taken from an inverter on the slow node and YB from two, the two thresholds were
crossed about 1 ns apart at the off edge, YT fell before YB rose and the summing node fell
80 mV (ripple 246%). The slow node is now sharpened first and split into an inverter path and a
pass-gate path of matched delay (0.7u/1.4u), so both outputs are fast on both edges. The falling
line of the pair must lead the rising one, because a PMOS channel forms in the low part of the
gate swing; the pass-gate size was chosen from a sweep of 0.3u to 1u.

## cap_cmim on many small nodes: no operating point
With cap_cmim on the four summing nodes, SD, VC and the shifter's delay node, gmin and source
stepping failed and ngspice fell back on a transient operating point (func at tt 9 min instead
of 1.5 min). Each cap_cmim carries a 55 mohm series resistor to an inner node that only a
capacitor loads, and with gmin at 1e-15 those nodes spoil the matrix. These capacitors are HV
MOS capacitors now (20u x 20u NMOS on each summing node, 20u x 20u PMOS from VC to VDDA, 3u x 3u
NMOS in the shifter), each in inversion at every corner.

## am_master: VC latched high at ff, 125 C, 2.4 V
The first VC follower took its level-shift current from a unit-size PMOS on VGM. VC high starves
the master's cascode, VGM falls, the source gives more current and VC rises further: a positive
loop, which latched at that crossing (VG at -0.46 V, unit V_SD 47 mV). The source is now a PMOS
mirror of a 1.25 uA VBN sink, and the path bench there reads VC 0.47 V and V_SD 0.70 V.

## Standby: a parking group had no make-before-break partner
With EN0 low the output that a parking group leaves kept the whole group current for the 6 ns
overlap, because the dump switch turned on only with PRE: about 15 fC a state, +0.3%. The dump
shifters now take PARK, so a parking group hands its current to SD with the same
make-before-break as any handover and its drains stay on SD through park and pre-charge (PRE
only comes while PARK is high). In a scratch run on the first cut's drain side this took EN0 low
from +0.32% to +0.08%.

## Standby: the dump node's level follows the number of groups it carries
With two outputs asleep (EN = 1010 or 0101) two groups pre-charge into SD at once, and the
enabled outputs read 2.0% high at tt (scratch bench: func with EN = 1010 from reset, extracted
array). SD carries 0 to 15 uA while a summing node carries 5 uA, so SD sits at another level,
and with 1.84 pF on SD and on each summing node every unpark carried the difference into the
summing node (about 100 fC a state). Attempts, same bench at tt:

| attempt | enabled outputs against all enabled |
|---|---|
| dump node per group (SD0 to SD3, each with its own dummy cascode, load and 1.75 pF) | -3.9%: an idle dump node sits at the zero-current level and a parking group ties it to its summing node |
| one SD with no capacitor on it (kept) | +1.26%; the standby bench reads 0.25% (EN0 low), 1.28% (1010), 1.32% (0101) |
| one SD held by a flipped voltage follower (a cascode at 5 uA, a 6.25 uA source, an NMOS shunt) | -0.65% and 59 uA of supply, but the run took about three times as long; not kept |

The row standby_shift was not met and stayed listed in signoff/pending.

Fix (scratch clones of commit b0a02f5, standby bench, extracted array): the dummy cascode XCD
that carries SD into its load was the size of an output cascode (8u/3u), so SD sat at a summing
node's level with one group pre-charging into it (one output disabled, 0.12% at tt) and above it
with two (0101, 0.97%).
A wider XCD lowers SD's level for a given current; sized between the two cases the unpark
carries a small difference of either sign:

| XCD | EN0 low | 1010 | 0101 | corner |
|---|---|---|---|---|
| 8u/3u | 0.12% | 0.92% | 0.97% | tt |
| 12u/3u | 0.21% | 0.36% | 0.41% | tt |
| 12u/3u | 0.23% / 0.21% | 0.28% / 0.41% | 0.32% / 0.45% | slow / fast |
| 13u/3u (kept) | 0.26% | 0.26% | 0.30% | tt |
| 13u/3u (kept) | 0.29% / 0.26% | 0.17% / 0.31% | 0.21% / 0.34% | slow / fast |

With every output enabled the sequencer parks and pre-charges no group, so XCD carries no
current; aging at slow with 13u
reads drift_analog 0.263% (0.263% before). XCD has since given way to am_dumphold (the entry
on the dump node's charge below).

## Benches: no held latch levels
Without the .ic lines the operating point at slow failed and ngspice fell back on its transient
operating point (16 min for func). A start from a VDDA ramp worked but cost 7.8 min for func at
slow and left the bias unsettled at 4.5 us. The benches now start from the reset state that the
inputs force, with the former .ic nodes as .nodeset at mid-rail, which implies no state and is
released after the first iterations. At slow the operating point from mid-rail guesses, from the
old park levels and from their inverse agree to 1 mV on every saved node.

## Standby bench: a pattern measured from the state that brings it
That state has an unpaired park or unpark; for 0101, where all four enables flip, it sits 0.93%
off the pattern's own steady states and hid the shift. Each pattern is measured from the state
after it. The all-enabled reference rotation was first moved to 3.5 us to pay for that, but with
C_S its first state still read 0.17% low there, so it is measured from 4.5 us, as func is.

## am_ref: re-arming start-up
The first re-arm stack had its six gates on PD, 0.8 pF that PDA charges through a 150 nA
pull-up: PD entry would take tens of microseconds and the ref bench stopped at PD release. A cut
at the stack's VDDA end left the stack floating in PD and also stopped the bench. The stack's
gates are at VSS now and one small device cuts it at its low end. A narrower stack (0.15u/120u)
halved the charge that settles after PD entry but stopped the vddl_late start case at tt, and was
not kept. The cost is a slow tail after PD entry: pd_current 14.4 nA at tt and 31.7 nA at fast
(first cut 0.2 and 16.4 nA), under the 100 nA row.

## Path and lpark benches: charge per park and unpark pair
With the drain line from an ideal 1 ns PWL the drain switch opened before the VG gate and the
unit drain's rise pushed 11 to 12 fC into VG at park. The path bench now drives group 0 from its
own am_lpark and am_lsel, as the top does, and subtracts the running leakage into VG (about
1.4 nA over the array at fast). The pair then reads 1.20 fC (tt), 0.83 fC (slow) and 1.66 fC
(fast) against 4 fC.

## am_array layout
- pSD.b: neighbouring PMOS 0.6 um apart left 0.24 um between their pSD; the gap is 0.7 um.
- Slt.c.M3: every unit's local nets had their own bus track and the plate grew 55 um tall.
  Local nets are keyed by their place in the unit, the same track in every tile.
- V1.b: two pads of one net 0.15 um apart each had a Via1; close pads are joined on Metal1.
- Control tracks at minimum pitch gave each select line about 260 fF, 100 fF of it to the
  neighbouring track; at 0.9 um pitch and cut at their first via they are 75 to 103 fF.
- The extracted netlist renamed the units' internal nets, and func's probe of unit 0's gate
  failed; the internal nets are labelled in the top cell.
- coupling_vg is 0.78 fF against 0.3 fF: 0.775 fF of it is the kit PCell's contact strip
  0.11 um from its own gate, about 24 aF per um of switch width on each of the 32 gate-side
  terminals on VG. Moving the gate contacts 0.5 um out changed nothing, and doubling XNG and
  XPG doubled it. coupling_summing, 0.97 fF against 0.75 fF after the compensating devices
  were merged, had the same cause: the Metal1 strips on S0 beside SELB and SELT gates.
  Fix (two attempts, each `signoff run signoff/am_array.toml`): every switch is drawn from a
  copy of the PCell that keeps one contact per terminal, at the end of the diffusion facing
  the bus channel, with Metal1 only over it (0.3 um of strip beside the gate instead of the
  whole width). That alone gave 0.337 fF into VG and 0.595 fF into S0 (RUNg 0.044 fF per group
  of four, was 0.103). The gate-side switches' contacts then moved a further 0.3 um from the
  gate (diffusion stretched, W and L unchanged): 0.225 fF into VG, 0.595 fF into S0; DRC clean,
  LVS matched, array_match 0.581% (was 0.581%). func at tt on the new extraction (`signoff sim
  ... func --corner tt`): out 5.0231 to 5.0241 uA, ripple 30.5%, VC 0.90 mV, unit gate
  0.81 mV (CI before: 30.9%, 0.91 mV, 0.86 mV).

## Aging: C_S trades the aged cascodes' offset between outputs
With C_S at 1.75 pF (20u x 20u) on each summing node the ripple read 15.5% at tt, but
aging_drift_analog rose to 0.36% at tt (0.056% for the first cut). Output 0's cascode carries
almost no current while output 0 is disabled, so it ages less than the others, and at every overlap
two summing nodes at levels that differ by that offset are tied and trade C_S times it as
charge. At 0.47 pF (10u x 10u) the row reads 0.21% at tt and 0.11% at fast, but 0.305% at slow,
just over its 0.3%, and the ripple reads 30.3% at tt. The slow figure was listed as unmet; C_S
is now 0.23 pF with C_VC doubled (below).

## Start bench: the case vddl_late stops after the drain side was merged
With VDDL arriving 20 us after VDDA the transient stops at tt and at slow with 'timestep too
small' at the PD pin, 10 ns after the 1 us VDDA ramp ends (2.01 us), with and without the KLU
solver and with 20 fF of wire on the pin. The same case ran at tt on the re-arming start-up
before the compensated drain side and the VC follower were merged, and it runs at fast now.
A narrower re-arm stack had stopped the same case at the same node earlier. The cause has not
been found; ref_startup is listed as unmet.

Cause, found later: with VDDL at 0 V the block sits in PD, so the cut device XQC at the bottom of
the six-device re-arm stack (XQW1 to XQW6, 0.3u/200u each) is off, and the five nodes inside the
stack have about 1 fF each and no path but the long channels. On the VDDA ramp the channel-charge
model drew each device's drain share from those nodes, which fell to -16 to -19 V (QW1 -18.2 V at
1.23 us); the swing reached the PD pin through XQC's gate, PDA, RUN and the input inverters' gates,
where ngspice named it. Fix in am_ref: one 0.3u/1200u device (XQW, no inner nodes), 0.15 pF of
cap_cmim from QW to VDDA so that QW follows a ramp, XQH ties QW to VDDA in PD and XQL holds Q low
in PD (Q had no DC path there). QW's lowest point is now about 0 V at tt and slow, and all six
start cases run at tt (5.0242 uA) and slow (3.7961 uA), start bench, extracted array, settle
4.75 us at tt. Tried and not kept: the stack with its bottom tied to VDDA in PD (stopped at the
same time); one long device without the capacitor (ran, but QW still fell to -17 V).

## refloop: a false operating point from the transient fallback
With the re-arming start-up, the loop-broken reference found no direct operating point at ff,
-40 C, wcs, and ngspice's transient fallback returned the zero-current state (the 1 F and 1 GH
of the break hold the mirror gate at 0 V); at tt it then printed t_max 0.057, a false pass. The
bench now starts Newton in the running state (.nodeset) and writes no t_max unless the mirror
gate is in its running range; without the nodeset it writes none. t_max 0.586 / 0.592 / 0.587
(tt / slow / fast) and 0.587 to 0.593 at the four crossings, schematic.

## Start bench: PD entered before the groups had joined
The case pd_release raised PD at 1 us, before the units joined at 2.5 us; the sequencer, whose PD
input passes two flops, still unparked the groups from 2.5 to 3.5 us while the analog side was
already down. The case now enters PD at 4 us from the running state and releases it at 15 us.
After release each output first carries the charge of its summing node, which floats up to about
VDDA - 0.13 V in PD: when VC comes up (it undershoots to 0.3 V for about 0.3 us) the cascodes
discharge S_j from 3.17 to 1.64 V into the loads, a pulse of up to 3.8 to 4.0 uA for about
0.4 us (about 2 pC) while every group is still parked (tt, hand run of the earlier case's deck,
PD from 1 to 12 us, extracted array); with PD from 4 to 15 us it is about 3.2 uA for 0.3 us.

## CI time: over 200 CPU-minutes with the drawn array
The clean-clone CI took 222 and 245 CPU-minutes after the array was drawn and extracted, over
the 200 that a two-core machine allows. Cut without dropping a case, a corner or a sample: the
solver's reltol from 1e-4 to 5e-4 (func at tt: output currents move at most 0.0002%, ripple
+2.1% of its figure, VG swing +0.6%; a CPU cut of about 35%), standby at 3e-4 (5e-4 moved its
shift 0.012 points), the aging bench's frozen runs averaged over 3.0 to 3.5 us and its rotating
runs stored from 4.4 us only. Tried and undone: measuring the rotations from 3.5 us instead of
4.5 us (the extracted circuit is still settling: currents -0.04% at tt and -0.09% at slow, VG
swing +37% and +86%); starting the aging stress rotation at the units' join (2.5 us), which moved
aging_drift_analog at slow from 0.305 to 0.298% and would have read an unmet row as met;
reltol 1e-3 (supply current -0.012%, ripple +4.3%); a shorter pd window (the rail current is
still decaying, +4%). The next CI runs (commit 42d43a2, with the model, the sequencer's benches
and flow added) took 199 CPU-minutes with the machine loaded beside it and 209 on a quiet one:
the sequencer's bench, run around the model, refreshed the model's currents every 10 ns over
20 ms (6.4 CPU-minutes, run twice with the logic fault). It now refreshes them once a
microsecond there (the bench judges the selects), and the start and pd benches take a 100 ns
print step (start's iout_min moved under 0.01%, its settle figure is resolved to 0.1 us; pd's
VDDA current 0.2% at tt): 189 CPU-minutes in the CI run of commit bc06e14. reltol 5e-4 stopped
the path bench's transient operating point at the two cold crossings; that bench keeps 1e-4.

## CI time: the clean-clone runs
Wall and CPU time (user and system time of `.ci/run`) of the CI runs on a clean clone, and what
moved them; the allowance was 200 CPU-minutes, and is 150 since the output filter.

| run of commit | wall time | CPU-minutes | what moved it |
|---|---|---|---|
| (before the cuts above) | | 222, 245 | the array drawn and extracted |
| 42d43a2 | | 209 on a quiet machine, 199 with the machine loaded beside it | the model, the sequencer's benches and flow added; the sequencer's bench refreshed the model's currents every 10 ns (6.4 CPU-minutes a run, run twice with the logic fault), and start and pd stepped at 20 ns |
| bc06e14 | 32.7 minutes | 189 | the sequencer's bench refreshes the model's currents once a microsecond; start and pd at a 100 ns print step |
| 6388d04 | 27.2 minutes on 8 cores, otherwise quiet machine | 166 | not recorded; the README's results come from this run |
| 6a64249 | 23.1 minutes | 143 | documents only changed; every figure the same |
| 0c64165 | 29.8 minutes | 165 | the select rail (41% more CPU a whole-circuit run at 5e-4), am_dumphold, the standby bench's fourth pattern, reltol 1e-3 (18% less); the crossed-select fault's patch no longer applied, so its three func runs are missing and the run failed |
| 5f4d6c7 | 33.6 minutes | 190 | every fault again; nothing else ran beside it |
| 9dfe977 | 30.2 minutes | 171 | the rail's power-down change only |
| bb9db5f | 35.8 minutes, with three layout runs beside it | 177 | the select rail's loop capacitors, the railloop bench, ramp_100us at reltol 1e-4 |
| 0ea06e7 | 34.0 minutes, the crossings beside it for ten minutes | 181 | am_lsel, am_lpark, am_pdclamp and am_selrail drawn: their four configurations, and every whole-circuit bench with them extracted (func at tt 100 s against 85) |
| 04c638b | 34.2 minutes | 190 | C_P 0.5 pF (the standby runs take longer); the README's results come from this run |
| 39193b9 | 33.2 minutes | 180 | the layout helpers merged (the same GDS), the lpark bench's line loads; the same whole-circuit figures |
| b493c3b | 26.3 minutes, nothing beside it | 145 | C_O, the array's shields, the select rail's isolated followers and GH's bias; xtrtol 7 for mc, standby, line, aging and the model's transistor run, lsel at a 5 ns largest step (below); func records from 3.3 us |
| bbf3ce7 | 23.7 minutes, nothing beside it | 133 | documents, pending reasons and a row's description only; every figure the same as b493c3b's |
| 0ee7d5d | 24.6 minutes, nothing beside it | 141 | the outfilter bench and its row out_tau (124 / 119 / 138 ns); the lsel bench's compensating devices at 0.44u (its overlaps within 0.002 ns); every other figure the same |
| 3d8090e | 36.4 minutes, nothing beside it | 201 | documents and a row's description only, every figure the same as 0ee7d5d's; no deck, netlist, layout script or measure changed since 0ee7d5d, so the 60 CPU-minutes more are the machine's that day, for a reason not measured (the standby bench alone at tt took 554 s, but the README's 384 s is of an earlier design, ac9c536, and does not compare) |

Runs side by side on all eight cores each take about 1.3 to 1.4 times the CPU time of a run
alone, which the sum of the single-run figures of the README's bench table (about 140
CPU-minutes) does not show. That table's CPU column is from single runs at tt with one ngspice
thread on a quiet machine. standby and line at reltol 1e-4, before it was relaxed, took 503 s
and 196 s; start and pd were timed at a 20 ns print step and now run at 100 ns, not timed alone
since; the start case vddl_late runs at reltol 1e-4.

## CI time: cut to 150 CPU-minutes
With the output filter the CI run must stay within 150 CPU-minutes (180 in the run of 39193b9).
Single runs of each bench at tt, one ngspice thread, on this machine beside other runs (load 3 to
13 of 8 cores; the same bench moves by up to 1.3 times with the load), summed over CI's runs:

| bench | runs in CI | CPU a run, before | total before | after | total after |
|---|---|---|---|---|---|
| func | 3 corners, 3 crossed-select fault, 1 master fault | 117 s | 819 s | 117 s | 819 s |
| mc | 30 samples | 113 s | 3390 s | 76 s | 2280 s |
| standby | 3 | 681 s | 2043 s | 384 s | 1152 s |
| start | 3 | 544 s | 1632 s | 544 s | 1632 s |
| aging | 3 | 665 s | 1995 s | 512 s | 1536 s |
| line | 3 | 165 s | 495 s | 106 s | 318 s |
| pd | 3 | 116 s | 348 s | 116 s | 348 s |
| model | 3 | 129 s | 387 s | 102 s | 306 s |
| signoff/am_array.toml | whole run | 159 s | 159 s | 159 s | 159 s |
| signoff/am_lsel.toml | whole run (DRC about 160 s of it) | 223 s | 223 s | about 98 s | 98 s |
| am_lpark, am_pdclamp, am_selrail configurations | whole runs | 31, 18, 24 s | 73 s | the same | 73 s |
| make test, layout, flow, seq, gradient, loops, layout fault | | | about 190 s | | about 190 s |
| sum | | | 196 CPU-minutes | | 149 CPU-minutes |

The same sum before the cuts is 196 CPU-minutes against the 180 of the CI run, so these single
runs read about 1.09 times CI's own; the cuts project CI at about 137 CPU-minutes (149 / 1.09). The
clean-clone CI run of commit b493c3b, with these cuts and the output filter, the array's shields
and the select rail's changes, took 145 CPU-minutes and 26.3 minutes on 8 cores.

The cut: the sequencer's XSPICE bridges make ngspice lower trtol from 7 to 1 for the whole
circuit ("Reducing trtol to 1 for xspice 'A' devices" in every whole-circuit log), so the
transistors' time steps are set by a truncation error seven times tighter than ngspice's default.
The control variable xtrtol gives the default back (`set xtrtol=7` before the tran). func at tt:
9,463 -> 6,107 iterations, 117 -> 79 CPU-s side by side; the rest of a run is the operating
point (1,114 iterations, about 10 s, dynamic gmin stepping) and the netlist (about 4 s).

| bench | what moved, tt | what moved, other corner | CPU a run |
|---|---|---|---|
| mc (benches/mc.sp, func's deck with xtrtol 7) | two samples: state_dev 0.1175 / 0.2002 -> 0.1177 / 0.2008%, rot_dev 0.00468 / 0.02694 -> 0.00493 / 0.02744%, overlap_min 8.685 -> 8.658 ns | runs at tt only | -33% |
| aging | drift 0.07002 -> 0.07094%, drift_analog 0.14425 -> 0.14565% | slow: 0.10623 -> 0.10615%, 0.17018 -> 0.17004%; fast ran (0.0640, 0.1157%) | -23% (tt), -34% (slow) |
| line | dline 0.6053 -> 0.6058% | slow: 0.8888 -> 0.8894%; fast ran (0.3637%) | -25% (slow, the same load) |
| model (the transistors' rotation) | err 0.008545 -> 0.008620% | slow: 0.02851 -> 0.02826%; fast ran (0.0085%) | -25% (slow, the same load) |
| standby | shift 0.16977 -> 0.17055% | slow: 0.17365 -> 0.17788%; fast ran (0.14277%) | -44% (slow) |
| lsel (largest step 5 ns instead of 0.5 ns; no XSPICE there) | overlap 8.7125 -> 8.7126 ns, overlap_max 8.7314 -> 8.7293 ns | slow: 11.408 -> 11.405 ns, 11.550 -> 11.547 ns, leakage 7.379 -> 7.421 nA (no row) | 45 -> 8 s (tt), 66 -> 17 s (slow) |

standby's shift moves most: +0.0042 points at slow, up, and under the 0.007 points that reltol
3e-4 leaves against 1e-4 at tt. xtrtol 3 moved it +0.0002 (tt) and +0.0016 points (slow) for
about half the saving (52,679 iterations at tt against 41,499 at 7); with it the projection is
about 145 CPU-minutes.

Not taken, with the reason:
- func keeps trtol 1: xtrtol 7 moved vg_pp by -7%, the ripple by -3%, the handover charge by +1%
  and the overlaps by -0.04 ns at tt. Its seven runs (3 corners, the crossed-select fault's 3,
  the master fault's 1) stay at 117 s.
- start and pd keep trtol 1: with xtrtol 7 the start cases pd_release and ramp_1us (tt) and the
  pd bench (tt) stopped with 'timestep too small', trouble with node pd, at 5.60, 1.11 and
  5.81 us.
- trtol as a .option does nothing here (XSPICE resets it; the same 9,463 iterations).
- The operating point (about 10 s of each whole-circuit run, 82 of them in CI): direct Newton
  fails and dynamic gmin stepping takes about 1,000 iterations. itl1 400, gminfactor 3 or 100 and
  itl2 200 took more iterations; gminsteps 0, 5 and 10 (source stepping, spice3 gmin stepping)
  failed; noopiter saved 100 of 1,114 iterations, not taken for about 1% of a run.
- The crossed-select fault: a fault reruns its row at every corner of the row, and the slip (two
  select lines crossed at their shifters in the top netlist) shows only in func's drain-switch
  codes and state means. The rows of tt alone on func (func_typical, supply_current) read
  rotation averages, which a crossing within a group leaves as they are; ripple is a stretch row,
  which a fault does not run; no shorter bench simulates the top netlist's select lines.
- Spans: start's 50 us after each event and pd's window are what their rows name or need (a
  shorter pd window was undone before); standby, line and func measure whole rotations from
  4.5 us, which an earlier attempt showed still settling at 3.5 us.

## vg_swing: capacitance on each unit gate (scratch runs)
The unit gate moves 0.86 mV peak-to-peak at tt (func, extracted array) against 0.1 mV: at each
edge the unit drain steps through the 100 to 200 ps skew of a select pair and reaches the gate
through C_gd, whose share of the gate's capacitance sets the step. Three scratch runs of func at
tt added a cap_cmim from each of the sixteen unit gates (g0 to g15 of the extracted array) to
VDDA in the bench (benches/top.inc of a scratch clone of commit f7f0468), to divide that step:

| cap on each unit gate | unit 0 gate peak-to-peak | lowest output | ripple |
|---|---|---|---|
| none (CI) | 0.86 mV | 5.023 uA | 30.9% |
| 13u x 13u, about 0.25 pF | 19.7 mV | 4.924 uA | 38.8% |
| 26u x 26u, about 1 pF | 207 mV | 3.287 uA | 133% |
| 52u x 52u, about 4 pF | 261 mV | 0.000 uA | 4450% |

None is taken. The gates start parked at VDDA and join VG at 2.5 us; 16 x 0.25 pF and more of
charge at VDDA overwhelms the gate filter (C_F 10 pF behind R_F), so VG had not settled when the
rotation is measured (4.5 us on) and the swing is that settling. A gate capacitance would need
its own pre-charge to VGP, which the pre-charge line (C_P 2 pF) could not supply either. The
best figure stays 0.86 mV; the skew between the complementary select lines is where the step
comes from.

## aging_drift_analog at slow: three scratch attempts
With 30 mV on the most stressed current-carrying device and the rest at the same mV per volt,
the drift at slow reads 0.305% against 0.3% (CI). Output 0's cascode idles while output 0 is
disabled, so it ages less than the others, and the summing nodes, tied at every overlap, trade
C_S times that offset. Three scratch runs of the aging bench at slow (clones of commit f7f0468,
`signoff sim signoff/ankle_mirror.toml aging --corner slow`, extracted array):

| change | drift_analog_pct at slow | drift_pct at slow |
|---|---|---|
| none (CI) | 0.305 | 0.188 |
| output and dummy cascodes 16u/3u instead of 8u/3u (less overdrive, so less shift per volt of stress) | 0.287 | 0.177 |
| am_lsel's delay capacitor XCW 1.5u instead of 3u (a shorter overlap) | 0.293 | 0.181 |
| C_S 7u x 7u (about 0.23 pF) instead of 10u x 10u | 0.265 | 0.164 |

Each meets the row at slow, but none is taken: func at tt and slow on the same clones shows the
wider cascodes raising VC's swing to 1.31 mV at tt (ripple 43.0%) and the smaller C_S to
1.17 mV (ripple 38.9%), both over vc_swing's 1 mV (0.92 and 0.81 mV at slow; outputs and
overlaps unchanged). The shorter overlap was not run through func; it brings the overlap
nearer its 4 ns floor. A fix must hold VC stiffer before C_S or the cascodes can change.

Fix (scratch clones of commit c8a509e, C_S at 7u x 7u in both): twice the VC follower's current
(10 uA, XNF 32u/1u) left VC's swing at 1.16 mV at tt (func), so the swing is not the follower's
output resistance; C_VC at 28u x 28u (about 3.5 pF) instead of 20u x 20u took it to 0.66 mV at
tt. With C_S 0.23 pF and C_VC 3.5 pF: aging at slow drift_analog 0.263%, drift 0.162%; func VC
0.66 mV (tt), 0.45 mV (slow), 0.67 mV (fast), outputs and overlaps unchanged, supply 53.3 uA
at tt; standby at tt 0.97% (0101, worst); the ripple rises from 30.5% to 39.3% at tt (stretch
row). Both are taken.

## Start bench: vddl_late stopped at fast after C_VC, C_S and XCD changed
The CI run of commit b26bd64 stopped the start case vddl_late at fast at 24.1 us ('timestep too
small' on SEL0, as the groups join after the late VDDL) with the benches' reltol of 5e-4; the
same case had run in every CI run before C_VC, C_S and the dummy cascode changed. The deck alone
ran to its end with reltol 1e-4 (outputs 7.2824 uA 50 us after VDDL), so the case sets 1e-4 for
itself, as the path bench does; `signoff sim ... start --corner fast` then gives ref_startup
7.2822 uA and settle 4.13 us. Which of the three changes set it off was not separated.

## Standby: the dump node's charge shared by the enabled outputs
One enable pattern of each class read 0.28% (EN = 1110), 0.44% (1100), 0.65% (1000) and 0.30%
(1010) at tt on commit 9a86cc8 (standby bench, extracted array). Cause, from a scratch copy of
that deck with SD, S0 to S3, VG and SD's current saved: SD ended a pre-charge 62.7 mV below the
summing nodes (2.6065 against 2.6692 V, 4.94 uA through the dummy cascode XCD) and 22.8 mV above
them with two groups (1010). At each rising edge the unpark and the park tie SD to the enabled
summing nodes within the same 8 ns overlap, and the handovers tie those nodes to each other, so
SD and every enabled summing node are one node for the overlap. Against the all-enabled
rotation the enabled outputs gave up 37 fC a state in all with 1110 (14, 11 and 12 fC; output 2
has no tie), 43 fC with 1100 and 33 fC with 1000, and gained 30 fC with 1010: about 0.55 pF of SD
times the level difference, shared by three, two or one outputs. The enabled summing node dipped
12 to 15, 20 and 33 mV at the edge (5 to 12 mV with all enabled); VG averaged 0.07 to 0.15 mV
above its all-enabled level, under 0.05% of the current. No size of XCD puts SD at the summing
level with both 5 and 10 uA.

Fix: am_dumphold in place of XCD and its load, a flipped voltage follower whose sensing device is
an output cascode at a quarter of its width and current (gate VC). Block bench (dumphold): SD
1.9 to 5.9 mV below a summing node over the corners and crossings, within 0.4 mV of itself from
0 to 10 uA at tt; a 5 uA step overshoots 1.3 to 4.6% and settles within 1 mV in 66 to 113 ns;
offset sigma 4.5 mV over 30 seeds. Whole circuit at tt: SD within 0.1 mV (one group) and 1.4 mV
(two) of the summing nodes at the edge; standby 0.110, 0.082, 0.138, 0.093% (tt), 0.147, 0.106,
0.178, 0.034% (slow), 0.088, 0.073, 0.123, 0.113% (fast); supply +2.5 uA. What is left (2 to
8 fC a state into each enabled output) comes as the dump and drain switches turn off at the end
of the overlap and leave the summing node about 8 mV high for some 50 ns. Not kept: XIB 8u/16u
(systematic offset 11 mV, settling doubled); compensation 10u x 10u (settling to 530 ns) and
5u x 5u (17 to 23% overshoot).

## Select lines: the two lines of a pair crossed a nanosecond apart
Each handover moved 1.3 to 2.6 fC in and out of an output (handover_q_fc 2.64 fC at tt, 2.25
at slow, 2.53 at fast; func with SELT0 saved, extracted array, commit 9a86cc8). am_lsel pulled
every falling line down hard and every rising line up through a weaker PMOS: with the drawn
lines' 128 fF (SELB0) and 150 fF (SELT0), 43 fF of it between the two, SELB0 fell in 0.40 ns
(20 to 80%) and SELT0 rose in 1.08 ns, crossing 0.92 ns later at the switch-on and 0.77 ns
earlier at the switch-off (1.42 and 1.18 ns at slow). S0 dipped 6 mV and the output fell to
4.45 uA at the switch-on. Both lines swung to VDDA, so the channel of a switch formed over the
last part of SELB's fall while its compensating devices gave theirs back over the first part of
SELT's rise: a scratch run with strong, equal CMOS outputs crossing within 30 ps at mid-rail
still gave 2.35 fC (S0 up 11 mV as SELT passed through its low half).

Fix: the select lines swing from VSS to VSH, a rail set by a drain-switch replica just above
where the channel forms (am_selrail), and both lines of a pair move from one timing node, each
with a pull-down, a follower from VDDA and a keeper to VSH (am_lsel). Pair timing in the lsel
bench at tt: SELB falls in 0.24 ns and SELT rises in 0.48 ns (20 to 80%) at the switch-on, 8 ps
apart at their midpoints; 0.55 and 0.31 ns, 20 ps apart, at the switch-off (at slow 80 and
174 ps, at fast 43 and 103 ps). handover_q_fc 1.32 fC (tt),
1.03 (slow), 1.74 (fast) (`signoff sim signoff/ankle_mirror.toml func`, with am_dumphold and
the replica at 0.16 nA per square); the handover charge row is still unmet (below).

## Select rail: one rail that carries the rising lines' charge droops
The first rail drove both edges from VSH (an NMOS pull-down and an NMOS pull-up from VSH per
line). Four select lines rise at every clock edge and four more at the end of the overlap, each
taking about 0.39 pC (its ground and neighbour capacitance plus twice the 43 fF to its falling
partner, at 1.95 V): 1.56 pC a burst. With 11.6 pF on VSH the rail fell 120 mV a burst and its
replica loop overshot 250 mV on recovery; every line held high sat on the same rail, so every
summing node followed (scratch func at tt: 17 fC net per handover). With 50 pF and a class-AB
buffer the rail fell 30 mV a burst and took 0.5 us to recover: 3.49 fC gross per handover, most
of it in the 100 ns after the edge. With an ideal VSH the same drivers gave 1.36 fC.

Fix: the charge of a rising line comes from VDDA through an NMOS follower whose gate rail GH sits
one V_GS above VSH, so it stops just short of VSH; a keeper to VSH, whose gate rises late,
finishes the top and holds the line. VSH then carries only the tops (about 10 mV a burst on
50 pF). Scratch runs at tt: keepers switched with the pull-downs (no late gate) 2.04 to 2.10 fC;
keeper gates rising through a 0.5u/1u PMOS with 50 pF on VSH 1.25 fC, through 0.5u/2u with
16.7 pF 1.42 fC (the first taken); a class-AB hold (a PMOS follower on a rail GL) in place of
the keeper 3.30 fC.

## Select drive: 41% more CPU a run
The rail's drivers took func at tt from 83 to 117 CPU-seconds (the same deck, one thread, two
runs side by side; ngspice's rusage: 12,229 to 13,470 iterations, matrix load 63 to 96 s): 302
more MOS devices (1149 to 1451), most of them the followers, keepers and their gate drivers of
the twenty shifters, and 10% more time points. Two cuts were tried in scratch runs at tt and not
kept: keepers on the partner's pull-down gate (34 devices a shifter instead of 38) raised the
gross handover charge to 2.10 fC; the off-side gate drivers taken straight from WB, without the
pass gate (36 devices), kept 1.28 fC but raised the ripple from 24.6% to 35.6%.

## Handover charge row: three attempts
The row holds the gross charge of one handover into an output at 0.3 fC. Figures are the worst
output and handover of func at tt unless named (extracted array; scratch runs are copies of the
func deck of this design with only the named block changed).

| attempt | tt | slow | fast |
|---|---|---|---|
| full-swing drivers, commit 9a86cc8 (for reference) | 2.64 | 2.25 | 2.53 |
| 1: select rail, pull-down 3u, follower 6u, keeper 4u with a late gate, 50 pF on VSH (the design, `signoff sim ... func`) | 1.32 | 1.03 | 1.74 |
| 2: the same with the pull-down 2u or 1.5u (slower falling lines), replica at 1.6 nA per square | 1.47, 1.80 | | |
| 2b: the pull-downs' gate drivers on GH instead of VDDA, replica at 1.6 nA per square | 1.58 | 1.19 | |
| 3: ideal drivers: each line driven through 300 ohm from an ideal step between 0 V and an ideal 1.95 V rail, both lines of a pair on the same node (behavioural sources, for the floor only) | 1.04 | | |
| 3a: as 3, through 1 kohm or 100 ohm | 1.21, 0.96 | | |
| 3b: as 3, C_S four times (0.92 pF) | 0.74 | | |
| 3c: as 3, the rail 0.15 V lower (nearer the channel) | 0.53 | | |

With ideal drivers every handover still leaves a net 0.1 to 0.3 fC in an output (always
positive on OUT3), and the switch-off half of the window carries about two thirds of the gross
(0.22 to 0.52 fC against 0.12 to 0.17 fC for the switch-on, attempt 3). Two parts of the array
as drawn are left for it, and the runs did not separate them: the compensating devices return
exactly half of a switch's channel charge to each side, while the charge of an opening switch
need not split evenly between its drain and its summing node; and the drawn lines couple 43 fF
to their partner and 39 fF to a line of the next pair, so a switching pair kicks the still lines
beside it by 0.1 to 0.25 V (scratch run at tt of the rail design). A rail nearer the channel
(3c) leaks through the off switches: the outputs fell 7.6%, to 4.627 uA. More C_S trades
aging_drift_analog (below). The row stays unmet.

## vg_swing after the select rail
The unit gate moves 0.55 mV peak-to-peak at tt (0.82 mV with the full-swing drivers), 0.57 mV at
slow and 0.58 mV at fast (`signoff sim ... func`). It follows the unit drain, which the drain-side share of each
handover's switch charge moves by a few millivolts (D8 and D12 moved 4 to 6 mV at the switch-off
in a scratch run at tt), through C_gd. Attempts (func at tt, the replica at 1.6 nA per square but for the design's figure): the design,
0.55 mV; slower falling lines (pull-down 2u, 1.5u), 0.60 and 0.66 mV; ideal drivers through 1 kohm, 300 ohm and
100 ohm, 0.57, 1.02 and 1.39 mV. Faster edges move the drain more; none reaches 0.1 mV.

## Ripple after the select rail
The ripple stretch row (0.5% at tt) reads 28.3% with the select rail (39.3% before). Attempts at
tt, the replica at 1.6 nA per square (24.6% there): pull-down 2u, 33.6%; ideal drivers through 1 kohm, 35.6%; C_S four times with ideal drivers,
88.4% (ideal drivers' edges are faster). The output's peak-to-peak follows the handover charge's
fastest part; no attempt comes near 0.5%.

## aging_drift_analog at slow against C_S, with the select rail
With the select rail the analog aging drift at slow reads 0.258% (aging bench, `signoff sim ...
aging --corner slow`). The aim is 0.2%, 1.5 times inside the row. C_S off the summing nodes, or
at 4.6u x 4.6u (about 0.1 pF) instead of 7u x 7u, gave 0.242% and 0.249% (scratch
configurations with only am_filtcas changed), while VC's swing at slow rose from 0.31 to 0.45 and
0.37 mV and the handover charge from 1.03 to 1.29 and 1.16 fC. C_S no longer sets most of the
drift; it stays at 7u x 7u, and the aim is not reached.

## Select rail: the off switches' leakage spoiled the rotation average
With VSH set where a drain switch carries 1.6 nA per square, rotation_match read 0.132% (3 sigma
over the 30 seeds, CI run of commit 0c64165, against 0.051% with the full-swing drivers) and
state_match 0.62%; every output still met at nominal devices. A switch's source side sits on
one summing node for good, so what it leaks while off reaches that output in three states of
four and does not average over the rotation. Two mc runs of scratch configurations with only
am_selrail's replica XMR changed (`signoff sim ... mc --corner tt --samples 30`): 10 times the
density (XMR 1.6u, VSH about 0.1 V lower) gave rotation_match 0.52% and state_match 0.74%, a
tenth of it (XMR 160u) 0.058% and 0.61%; the samples kept their order from one to the next.
Fix: XMR 160u/0.5u, 0.16 nA per square. The gross handover charge at tt rose from 1.22 to
1.32 fC with it (func, scratch configuration) and the output from 5.0208 to 5.0231 uA.

## Select rail: power-down current at fast
With the select rail the pd bench read 80.0 nA at fast (CI run of commit 5f4d6c7, limit 100 nA,
27.2 nA with the full-swing drivers). Device currents in power-down at fast, from a copy of
that pd deck with the rail's devices saved: XMGD carried 22 nA, since GH was clamped to VDDA
and VSH sat 0.8 V below it; XMR's drain leaked about 3 nA into ND, which XMN2 and XMP1 mirrored
five times (18 nA); and the buffer's NMOS XMVN sourced 57 nA into VSH, of which 5.4 nA left the
rail for the shifters. Fixes: GH sits on VSH in power-down (76.8 nA) and ND is clamped to VSS
(63.3 nA, `signoff sim ... pd --corner fast`). Where the rest of XMVN's current goes (the
junctions on VSH of the rail's wide devices, most likely) was not separated.

## Select rail: the replica loop's phase margin
The replica loop (XMR's current, mirrored 25 times into the string whose middle VR is XMR's
gate) had its dominant pole on GHR and GLR, 1.9 pF each. Broken at XMR's gate with a 1 GH
inductor and driven through 1 F (a scratch copy of the lsel bench's deck at tt), its gain was
33 dB at 10 Hz and crossed unity at 946 kHz with 39 degrees of phase margin: ND, where XMR's
160u drain and the mirror's 4u-long gates sit at 50 nA, has its pole near 1 MHz. With 7.4 pF on
each the loop crosses at 0.30 to 0.34 MHz with 75 to 78 degrees (railloop bench, tt, slow and
fast, `signoff sim ... railloop`); the cell now splits the loop at VRX for that bench, as am_ref
splits its core for refloop, and the row rail_stability holds the margin at 45 degrees.

## Start bench: ramp_100us stopped at slow after the rail's loop capacitors grew
With 7.4 pF on GHR and GLR the start case ramp_100us stopped at slow 32 us into the run ('timestep
too small' on PD, VDDA near 0.8 V; `signoff sim ... start --corner slow`); at reltol 5e-4 it
stopped at 35 us on SEL0, and at 1e-4 it runs to its end (the case's deck alone, each tolerance).
The case sets reltol 1e-4 for itself, as vddl_late does.

## Drivers, clamps and rail drawn: a track a net was too slow

The first drawing of am_lsel and am_lpark with the two-row scheme as it stood (layout/am_draw.py,
a Metal2 track a net across the whole block and every strap on the block's left) gave am_lsel
92.7 by 43.3 um and am_lpark 124 by 43 um. The extraction put 38 to 68 fF on each of am_lsel's
driver gates and its starved node W, and 50 to 77 fF on am_lpark's internal nodes, against the
40 fF loads the schematics were sized for: the lsel bench's overlap at slow read 22.3 ns against
9.9 ns on the schematic, and YT rose in 3.98 ns instead of 0.77; am_lpark's dead time read 13.4,
20.9 and 14.1 ns (tt, slow, fast) against 2.6 to 3.6 ns. Fix: nets whose spans do not meet share
a track, and each net in both channels is joined by its own strap inside its span
(am_draw.PackedRows for am_lpark; am_lsel's own variant keeps its mirror). am_lpark came to
2,438 um2 with 15 to 33 fF a node and dead times of 4.6, 7.0 and 5.0 ns; am_lsel to 2,219 um2 and
an overlap at slow of 11.4 ns (lsel bench, extracted).

## am_lsel drawn: the pair's two drivers wired unequally

With the VDDL well at the left, the two rows' mirror axes were offset and the ties every 15 um
fell differently in the two halves: KB/KT carried 9.8 and 4.9 fF, NB/NT 9.1 and 7.2, GB/GT 6.7
and 8.7. Fix: the NMOS row shifted onto the PMOS row's axis, the groups placed so the ties fall
symmetrically (the script stops if a YB device and its YT image are more than 10 nm off the
axis), mirrored straps: GB/GT 7.3/6.9 fF, KB/KT 6.4/6.2, NB/NT 6.3/7.2, YB/YT 3.3/2.3. With the
front end between the drivers, W2, WT and WB crossed it and the overlap at the crossing ss, 125 C,
2.4 V read 19.79 ns on the lsel bench; the front end moved to the left end, 18.50 ns (16.06 ns on
the schematic; most of the rest is the wiring on X and W).

## am_selrail drawn: latch-up reach across the MOS capacitors

The first drawing placed the 40 by 40 um capacitors as single fingers at the row ends: the kit
deck flagged LU.a twice (P+ of XCLR and XCH more than 20 um from an n-well tie, the channel
counting as P+) and the project's LU.b measure flagged 47 um2 at each of XCHR's and XCGH's
centres, which the kit's LU.b let through since it flags only a device that no tie reaches at all.
Fix: every capacitor drawn as parallel pieces 20 or 26 um wide, with a tie stripe above and below
each. railloop at slow then gave no value: the operating point failed without KLU (gmin and
source stepping), the schematic's too, and the transient fallback left the loop at -99 dB; the
block's configuration runs with KLU, as the whole circuit's does. Phase margin extracted: 76.5,
73.9 and 74.1 deg against 78.0, 75.5 and 75.6 on the schematic; with XMR and the ND mirror
mid-row it was 74.9 deg at tt, so they stand first in their rows (ND's wiring sets the second pole).

## am_pdclamp drawn: thick oxide by a tie, and the 200 um pull-up

The first drawing failed TGO.b (a VDDA-well tie outside the thick oxide, 0.18 um from its edge),
LU.a (the 200 um pull-up's channel more than 20 um from a tie), V1.c1 (the MIM's via stacks began
with a Via1 on no Metal1) and TM1.a (a TopMetal1 strap under 1.64 um). Fix: ties take the oxide of
the devices beside them, a line of ties on Metal1 along the far side of any device longer than
12 um, stacks that start on the Metal2 track, a 1.8 um TopMetal1 strap. The pdclamp bench probed
the clamps' device currents, which an extracted netlist renumbers: each clamp node now reads its
leakage from an ammeter, and the bench runs the block alone.

## Standby: the drawn gate-side driver parks later and triples the shift

With am_lpark drawn, standby_shift rose from 0.094 / 0.134 / 0.098% (CI run of bb9db5f) to
0.262 / 0.406 / 0.169% (CI run of 0ea06e7), still under 0.5%; the worst class moved to 1010.
Runs of the standby bench at tt with the other blocks drawn:

| am_lpark | dead time, least (lpark bench, tt) | shift 1110 / 1100 / 1000 / 1010 (%) |
|---|---|---|
| schematic | 2.56 ns | 0.044 / 0.014 / 0.028 / 0.016 |
| schematic, XF2, XF4, XF8 at L 8u | longer (not measured) | 0.109 / 0.059 / 0.113 / 0.091 |
| drawn, XF2, XF4, XF8 at L 2u | 2.98 ns | 0.148 / 0.095 / 0.150 / 0.126 |
| drawn, as committed | 4.63 ns | 0.089 / 0.154 / 0.141 / 0.262 |
| drawn, a starved park delay added (run off at 31 ns) | 5.90 ns | 0.140 / 0.163 / 0.147 / 0.328 |

The waveforms of the 1010 rotation (standby, tt, drawn against schematic am_lpark) differ only
at the clock edges, where a group parks: each enabled output receives about 12 fC less in the
first 100 ns after every edge, and within a state the two runs agree to 0.2 nA. The drawn block's
wiring (15 to 33 fF a node) doubles its delays (lpark bench at tt: the off edges at 3.0 to 4.0 ns
against 1.5 to 2.0, the on edges at 7.9 to 10.4 ns against 4.2 to 5.1), so the parking unit's
gate rises at about 10 to 20 ns instead of within 10 ns. Shortening the dead time alone (L 2u)
recovers less than half; twice the drive in the NAND gates and the first driver stage moved the
edges by 0.3 to 1 ns only. A park delayed on purpose until the drain had moved to SD (a starved
stage after the PARK shifter, run off at 31 ns and park on at 39 ns after the edge at tt, 24 to
68 ns at the crossings) made it worse: 0.140 / 0.163 / 0.147 / 0.328% at tt and up to 0.457% at
slow. So the shift grows with the time from the edge to the gate's park (4 ns: 0.044%, about
8 ns: 0.26%, about 38 ns: 0.33% at tt), not with the park's place in the drain handover; which
charge path carries it was not separated by a run. None of these changes was committed; the
drawn am_lpark is as first drawn.

A scratch copy of the standby bench with the gate-side lines, SD, S0 to S3, VGP and the sixteen
unit gates saved split the charge into an enabled output over a 1010 state (output 3, against
the all-enabled mean): in the first 100 ns after the edge -6 fC with am_lpark drawn and +6 fC with
its schematic, and -7 fC over the rest of the state in both. The first part follows the parking
gates: with the schematic driver they pass 2.75 V at 7.7 ns, while their drains are still tied to
the summing node (the leaving drain switch's SELB3 rises at 11.0 ns), and S1 and S3 step up by
18 mV; with the drawn driver they pass it at 13.2 ns, after the drains have left, and only SD
steps. The rest comes from the pre-charge:
the parked gates joining VGP at the falling edge step it up by 185 mV (two groups, C_P 2 pF), and
it is still 12.7 mV above VG when the gates join VG at the next rising edge, so VG rises 1.5 mV
and every enabled unit gives less current for the rest of the state. The schematic driver's early
park had offset that second part. Fix: C_P 0.5 pF (18 by 18 um): VGP steps by 0.33 V and is
3.0 mV above VG at the unpark edge (the scratch copy of the standby bench, tt, commit 04c638b);
scratch runs with the drivers drawn gave 0.171 / 0.178 /
0.140% (tt / slow / fast, worst class 1010) against 0.262 / 0.406 / 0.169%, the rest of the state
-3 fC instead of -7; start at slow unchanged (3.796 uA, settled in 4.23 us). The first part, the
park's place against the drain handover, stays.

## Select rail: the replica loop at the cold crossings
railloop at the five crossings (`python3 tools/crossings.py railloop -j 2`, commit 3aa07cb, the
block extracted): 2.2 dB of loop gain at 1 Hz at ss, -40 C, 3.6 V and 0.4 dB at ff, -40 C, 3.3 V,
against 44 to 55 dB at the other three; VR and with it VSH were not regulated there. Cause, from
a scratch copy of the railloop deck with am_selrail as schematic (operating point, commit
3aa07cb): XMNR's source sits at VR (2.2 to 2.4 V there) and its body on the substrate, and the
body effect raised its threshold from about 0.57 V to 1.02 V (ff, -40 C) and 1.17 V (ss, -40 C,
3.6 V). GHR = VR + V_GS(XMNR) then came within 61 mV (ff) and 71 mV (ss) of VDDA, where XMGH
needs 0.20 V of V_DS (its V_dsat): XMGH was in triode, carried the string's current with its gate
wide open, and the loop had no gain. The margin was small everywhere: 215 mV against a V_dsat of
212 mV at tt, 237 against 164 mV at slow.

Attempts, the same scratch deck at ff, -40 C, 3.3 V / ss, -40 C, 3.6 V (VDDA - GHR against
XMGH's V_dsat):

| attempt | VDDA - GHR (mV) | XMGH V_dsat (mV) |
|---|---|---|
| the design (XMNR 10u/1u, XMVN 40u/1u, XMGH 5u/4u) | 61 / 71 | 203 / 202 |
| XMNR and XMVN 4 times wider, XMGH and XMP1 4 times wider | 73 / 86 | 112 / 114 |
| 10 times wider, XMGH 16 times (ss, -40 C, 3.6 V found an operating point with XMGH fully on) | 91 / 4 | 89 / 198 |
| 20 times wider, XMGH 16 times | 107 / 123 | 89 / 90 |
| XMNR and XMVN at l = 0.6u, XMGH 4 times | 94 / 104 | 111 / 113 |
| XMNR and XMVN at l = 0.6u and twice as wide, XMGH 4 times | 112 / 122 | 110 / 113 |
| XMNR and XMVN with each body at its source | 469 / 534 | 160 / 166 |

Width buys about 16 mV for each doubling at -40 C and a shorter gate about 30 mV: the 0.45 V of
body effect cannot be bought back that way at any sensible size. Fix: XMNR and XMVN in isolated
p-wells (nBuLay under each, one n-well ring on VDDA round both), each body tied to its source
(XMNR's to VR, XMVN's to VSH), so that an NMOS follower's V_GS no longer grows with its level;
nothing else changed. railloop at the crossings (commit 84c0964, extracted): 59.5, 49.9, 59.0,
56.8 and 45.4 dB at 1 Hz with 70.1 to 72.3 degrees (doc/crossings.md); railloop_pm in
`signoff run signoff/am_selrail.toml` on commit 84c0964: 71.9, 71.5 and 71.7 degrees at tt,
slow and fast (58.3, 49.0 and 59.2 dB), against 76.5, 73.9 and 74.1 before, since the loop now
has its full gain at tt as well and crosses unity at 0.32 to 0.35 MHz. VR moved by under 1 mV
at the lock's corners and VSH by 2 to 3 mV (schematic deck: 2.0401 to 2.0434 V at tt, 1.1891 to
1.1911 V at slow, 2.2098 to 2.2130 V at fast), since XMVN's threshold now follows its own V_DS
and not XMNR's; at the two cold crossings VR rose 24 mV (ff) and 21 mV (ss) to where XMR
carries its 0.16 nA per square. The supply current rose 0.16 uA in the railloop circuit at tt (32.66 to 32.81 uA, the buffer's
quiescent current with VSH 3 mV higher); func at the cold crossings drew 56.31 and 53.59 uA against 56.26 and 53.57
on 3aa07cb (doc/crossings.md). There func keeps no wrong state, its outputs (3.8079 to 3.8084
and 3.6444 to 3.6448 uA) and its overlaps (6.55 to 6.63 and 6.64 to 6.71 ns), but VC's
peak-to-peak rose from 0.93 and 0.90 mV to 1.21 and 1.23 mV, past vc_swing's 1 mV (a row of the
lock's corners): with the loop alive the select level is 22 to 27 mV higher there, where it was
meant to be, and VC dips deeper after each clock edge. Not separated by a run, and not fixed.
At the lock's corners (`signoff sim signoff/ankle_mirror.toml func`, tt on 3aa07cb against tt
and slow on 84c0964; slow was not run before): VDDA current 67.82 to 68.05 uA at tt (48.57 at
slow), gross handover charge 0.289 to 0.294 fC against 0.3 (0.193 at slow), net 0.253 to 0.250
fC, VC 0.627 to 0.623 mV (0.263 at slow), unit gate 0.547 to 0.548 mV, ripple 0.213 to 0.214%
(0.313% at slow), outputs 5.0234 to 5.0238 uA both times, overlap 8.71 to 8.79 ns both times. Fast
was not run with func. pd at fast:
63.99 nA (`signoff sim signoff/ankle_mirror.toml pd --corner fast`, commit 84c0964; 63.3 nA in
the last record).

The isolation's junctions are not in the extracted netlist (Magic extracts the devices, not the
isolbox diodes). The kit's isolbox model over the whole nBuLay (23 by 15 um, more than the two
pockets) gives at most 0.52 nA from VDDA at 125 C and 3.6 V and about 0.21 pF from the pockets
to VDDA, of which VR sees the smaller share: 0.3 pF on VR moved pm_deg by 0.26 degrees (railloop
deck note), so neither counts (scratch deck of the isolbox alone). The block grew from 197.1 x
123.9 um (24,434 um2) to 197.1 x 127.0 um (25,035 um2): the rings push the capacitors under the
NMOS row down by 3.1 um.

## Select rail: GH's source out of saturation, and VC's dip at the cold crossings
After the isolated followers (commit 84c0964) XSGH, GH's 1 uA source (4.8u/4u on am_ref's VBP),
was out of saturation at the two cold crossings, and vc_swing read 1.21 and 1.23 mV there.
Operating point of a scratch copy of the railloop deck with the loop closed, am_selrail as
schematic (commit bf2ec0d), VDDA - GH against XSGH's V_dsat (PSP vdss): 142 against 154 mV at
ss, -40 C, 3.6 V and 132 against 149 mV at ff, -40 C, 3.3 V; 117 to 390 mV over it at tt, slow,
fast and the three hot crossings. GH = VSH + V_GS(XMGD), whose body is on VSS, so it takes the
followers' body effect (0.94 to 1.09 V at the cold crossings) and leaves XSGH 130 to 140 mV;
XSGH's V_dsat on VBP is set by am_ref's overdrive, whatever its size.

VC's dip: a scratch copy of the func deck at ff, -40 C, 3.3 V (am_selrail extracted, commit
bf2ec0d) with 0 V sources on each block's VC pin and on am_selrail's VSH, GH, VBP and VBN, and
VR, GHR, GLR, RD, RS, ND, the summing nodes, SD, VGM, VBN and VBP saved. GH falls 70 mV at each
handover (the followers' gate drivers draw on it) and climbs back at XSGH's 1 uA over the
state; VBP fell 0.33 mV at 10 ns, VBN rose 0.145 mV at 80 ns and VC fell 0.62 mV at 150 ns,
back over 0.4 us (at tt 0.16, 0.06 and 0.28 mV). The blocks on VC take no net charge over the
0.5 us after the edge (under 0.01 fC each); am_selrail gives VBP 0.11 fC through XSGH's
gate-drain capacitance. So GH's dip reached am_ref's core through XSGH's gate, and am_master
made VC from the disturbed VBN. Two runs of the same deck confirm it: am_selrail's VBP fed from
an ideal copy of VBP (a unity voltage source), VC 0.726 mV against 1.235 mV; VBP and VBN both
so fed, 0.725 mV (VBN's share is nil). The path is there at every corner (at tt, VBP so fed,
VC 0.433 mV against 0.623); at the cold crossings the higher select level left XSGH in triode,
where its gate-drain capacitance takes part of the channel's, which most likely deepened the dip
from the 0.38 mV of commit 3aa07cb (not separated by a run).

Fix: XSGH gets a gate of its own, PGH, made from VBP at a sixth of the core current (XSGP
1u/4u into the NMOS diode XSGM, mirrored by XSGN into the PMOS diode XSGB), at W/L 20 and a
sixteenth of the old current density, so that its V_dsat falls to 87 to 88 mV at the cold
crossings; XPD5 holds NG at VSS in power-down. VBP now sees only XSGP's gate, whose drain is a
quiet diode. Attempts (the scratch railloop copy, schematic), worst margin at ff, -40 C, 3.3 V
and XSGH's current at tt:

| attempt | VDDA - GH - V_dsat (mV) | XSGH at tt (uA) |
|---|---|---|
| the design, XSGH 4.8u/4u on VBP | -17 | 1.008 |
| XSGP 1.2u/8u, XSGB 2.5u/2u, XSGH 20u/2u in two fingers, a power-down pull-up on PGH | 35 | 1.07 |
| XSGB 2.8u/1u, XSGH 20u/1u in two fingers | 47 | 0.95 |
| XSGP 0.5u/2u, XSGB 4.4u/1u, XSGH 20u/1u in one finger, XPD5 on NG | 31 | 1.28 |
| the same, XSGB 5.4u/1u | 38 | 1.05 |
| XSGP 1u/4u (a sixth of am_ref's XPR, whose L it shares), XSGB 4.2u/1u | 40 | 1.12 |
| XSGB 4.6u/1u (the design) | 43 | 1.03 |

Drawn, the third failed: the PMOS row reached past the capacitors' rails and XCH lay over its
end (DRC, and VDDA shorted to VSS and VSH through the substrate); the fourth left one Metal1
space of 0.18 um between the row's last tie and XCH's VDDA pad. The short XSGP carried 0.27 uA
at tt against the 0.23 uA of a 1u/4u one of the same W/L, and its copy at the cold crossings
was 21% above what XSGH had carried there in triode; at 1u/4u XSGP falls with the core current
as the old XSGH did (0.78 and 0.76 of its tt current at slow). XSGH's
current is kept at the old 1 uA at tt, so XMGD's V_GS and with it VSH stay where they were (1.28
uA had moved VSH 1.7 mV at tt). With the design, XSGH sits 43 mV over V_dsat at ff, -40 C,
3.3 V (130 against 87 mV), 52 mV at ss, -40 C, 3.6 V, and 201 to 519 mV at the rest; VSH moved
by 0.4 mV at most at any corner or crossing (2.0435 V at tt against 2.0434).

Layout: the PMOS row grew 7 um (XSGP 1u/4u and XSGB beside it, XSGH in one 20u finger in place
of 4.8u/4u) and now reaches past XCLR's gate rail; with XCH moved right of the row, that rail
came down through the row's last well (LVS: GLR on VSH). It now jogs on Metal2 across XCLR's bottom tie to a riser past the
row's end, and XCH stands right of that riser. The block grew from 197.1 x 127.0 um to 202.9 x
129.4 um (25,035 to 26,248 um2).

Runs on commit 97531b6 (doc/crossings.md for the crossings): `signoff run
signoff/am_selrail.toml` SIGNOFF PASS, railloop_pm 72.3, 71.8 and 72.0 degrees at tt, slow and
fast (58.3, 49.0 and 59.2 dB; 71.9, 71.5 and 71.7 before); railloop at the five crossings 45.4
to 59.7 dB and 70.5 to 72.7 degrees. func at ss, -40 C, 3.6 V and ff, -40 C, 3.3 V: VC 0.64 and
0.73 mV (1.21 and 1.23 before), no wrong state, outputs and overlaps as before. func (`signoff sim
signoff/ankle_mirror.toml func --corner tt`, extracted blocks) at tt: VC 0.435 mV (0.623 on
bf2ec0d), VDDA 68.56 uA (68.05; XSGP's and XSGN's branches), outputs 5.0234 to 5.0238 uA and
overlaps 8.71 to 8.79 ns as before, no wrong state, unit gate 0.546 mV (0.547), ripple 0.217%
(0.215%). The gross handover charge rose from 0.556 to 0.631 fC and the net from 0.435 to 0.537
fC (worst output and handover, the measure of commit 083c213): VC's dip had carried charge
against the handover's. The run of bf2ec0d with VBP fed from an ideal copy at tt gives the same,
0.648 and 0.555 fC with VC at 0.433 mV, so it is the dip's removal, not the new bias. The
handover row stays unmet (0.3 fC). In the probe copy at ff, -40 C, 3.3 V (commit 97531b6) VBP
moves 0.055 mV peak-to-peak (0.565 mV before), VC 0.006 mV 150 ns after the edge (-0.618 mV
before), and what is left of VC's swing is the edges' own 0.3 to 0.4 mV spikes. pd at fast
64.28 nA (`signoff sim signoff/ankle_mirror.toml pd --corner fast`; 63.99 on 84c0964). func at
slow and fast was not run.

## Handover charge: the overlap step is the unit drains' charge
With C_O on the outputs (3 pF each) the ripple at tt fell to 0.213%, and the handover charge,
now taken over five output time constants (0.9 us), read 0.550 / 0.503 / 0.765 fC at tt / slow /
fast (`signoff sim ... func` on commit 083c213). The review read the step for the overlap (the
four outputs' total up about 167 nA for 9 ns) as a current: two switches sharing a unit's
current, its drain nearer the summing node. Scratch runs of func at tt on commit 68a052c with
C_O, the extracted array as a netlist with an ammeter in the sources of the sixteen units and one
in each output cascode's drain, show otherwise. The units' current does not move with the
overlap (15 units 18.839 uA before, during and after it). At the switch-on edge every summing
node steps up 1.26 mV, and its cascode carries about 50 nA more while the node discharges with
about 16 ns (C_S and the bus's 0.35 pF against the cascode's gm), which is the step. Its charge,
0.29 fC per output, is the unit drains': when the second switch closes each drain moves about
3.5 mV toward its summing node and gives up that much of its 20 fF (extracted), about 1.1 fC in
all for sixteen units. The schematic array, whose drains carry a few fF, gives 0.23 fC in all.
A deck with one switch and its two compensating devices (0.48u), driven by the SELB and SELT
edges saved from the run, balances to -0.02 fC, so the pair itself is not the source.

| run (func at tt, extracted array but where named) | summing node 5 ns after the edge | step times overlap, per output | handover charge |
|---|---|---|---|
| as drawn, compensating devices 0.48u | +1.26 mV | 0.29 fC | 0.550 fC |
| the array's schematic (line loads of the top netlist only) | +0.34 mV | 0.06 fC | 0.089 fC |
| extracted, every coupling from a control line into S0 to S3, SD or a unit drain moved to ground | +0.95 mV | 0.22 fC | 0.377 fC |
| extracted, pre_layout=1 on every device | +1.29 mV | 0.29 fC | 0.678 fC |
| 1: compensating devices 0.44u | +0.33 mV | 0.06 fC | 0.475 fC |
| 2: switches 2u, compensating devices 0.96u (half the drain's step, twice the channel charge) | +0.30 mV | 0.08 fC | 0.736 fC |

Attempt 1 is taken: narrower compensating devices return a little more than the switch's own
channel charge at each edge (-0.25 fC in the device deck at 0.44u), which the drain's step
supplies. On the design (commit 32e7e80, both lines of the change and nothing else) step times
overlap reads 0.06 / 0.19 / 0.22 fC per output at tt / slow / fast, the ripple 0.139 / 0.261 /
0.134%, and the handover charge 0.472 / 0.507 / 0.630 fC; array_match 0.64% in
`signoff run signoff/am_array.toml` (PASS).

What is left of the handover charge is not the step. Per output and handover, the charge up to
the switch-off edge is alike (0.28 to 0.32 fC as drawn), while the charge after it ranges from
-0.66 to +0.03 fC and sums over the four outputs to about -0.9 fC every time: the switch-off
edge shares its charge unevenly between neighbouring outputs, always positive on OUT3, with the
four groups' lines crossing within 60 ps of each other. The schematic array shares it evenly
(each output -0.06 to +0.03 fC). A switch's channel charge need not split evenly between its
summing node and its drain, which hangs on the next output through the incoming switch, while
the compensating devices return exactly half to each side; the split follows each line's edge,
and the drawn lines differ in load (SELB 119 to 128 fF, SELT 125 to 150 fF) and in the
neighbours they couple to. Removing the lines' coupling into the analog nets took 0.550 to 0.377
fC. The row stays unmet after these three attempts on the step; the floor plan's redrawn array,
with lines under 200 um, sets the lines' loads anew, and the split is read again there.

The same split on the design as it stands (the array's shields, the select rail's changes): a
scratch run of commit dac89bf with an ammeter in each output cascode's drain, func at tt and
fast. Up to the switch-off edge every output carries the same charge, 0.03 to 0.06 fC at tt and
0.18 to 0.21 fC at fast (the step for the overlap); from the switch-off edge to 80 ns after the
clock edge it carries -0.27 to +0.14 fC at tt and -0.43 to +0.03 fC at fast, and the four sum to
-0.15 to -0.22 fC and -0.72 to -0.77 fC, about minus the charge before the edge. OUT0 takes the
most negative share at three handovers of four. The CI run of b493c3b reads the row at 0.341 /
0.221 / 0.431 fC.

## vg_swing: the path separated
Separating runs: func at tt on scratch clones of commit 3aa07cb, with am_array's extracted
netlist (`signoff extract`) standing for its schematic and its [[cell]] entry removed (the
netlist simulated checked identical to the one `signoff sim` uses; the other blocks as in CI).
Each coupling taken out was moved to ground (one capacitor of the same value from each of its
two nets to VSS), so every net keeps its load and only the coupling goes.

| scratch run (tt, array extracted) | vg_pp_mv | gate minus VG, p-p |
|---|---|---|
| the extraction as it is (same as CI) | 0.547 | 0.573 mV |
| every control line to g0..g15 to VSS (130 capacitors, 5.9 fF; 0.366 fF on g0) | 0.523 | 0.538 |
| unit 0's C_gd cut: its drain terminal on a 1 us low-pass copy of d0, its current copied into d0; d0 to g0 (0.22 fF) to VSS | 0.485 | 0.506 |
| PRKB0..3 to the select and dump lines to VSS (160, 279 fF) | 0.349 | 0.292 |
| the three together | 0.254 | 0.168 |
| and the select and dump lines to RUN, RUNB, PCH, PCHB (640, 74 fF) | 0.108 | 0.012 |

Extracted capacitance on g0, largest first (fF): VDDA 20.19, VSS 3.84, VGP 0.560, VG 0.428, d0
0.221, PCHB0 0.171, RUNB0 0.159, SD 0.115, S0 0.057, S1 0.055, S2 0.054, S3 0.054, g1 0.039, RUN0
0.015, PRKB0 0.010, PCH0 0.008, SELT0 0.004. Of these only SELT0 switches in a rotation. The path
is through the lines that should stay still: PRKB_n lay between DMPT_n and SELB_n at 1.2 um
(33.6 fF to SELB_n of 120 fF, held high by a 1.5u/0.6u PMOS), so SELB0's edges pulled PRKB0 to
2.99 V and lifted it to 3.51 V, and the park switch's gate-to-drain capacitance (0.17 fF, from an
.ac at the operating point) put that on g0; every select track crossed the RUN, RUNB, PCH and
PCHB straps (0.08 fF from each select line), and the PRKB3 strap lay beside RUN0's, so RUN0 and
RUNB0 moved together by up to 24 mV, which the VG switch's channel (1.2 and 1.3 fF to the gate
side) carried. The unit's C_gd (0.57 fF, and 0.22 fF of wiring) carries the drain's 19 mV p-p
step at each handover. VG itself moves 0.10 to 0.13 mV in the window: VGM and VG are still
settling from the units' join at 2.5 us (0.08 mV above their final level at 4.5 us; the design
of attempt 3 run to 12.6 us reads VG 0.024 mV and the gate 0.210 mV p-p over 8.5 to 12.5 us,
against 0.100 and 0.270 in the measured rotation).

Design attempts (func at tt, `signoff sim`, array extracted; `signoff run signoff/am_array.toml`
SIGNOFF PASS for each; ripple 0.20 to 0.22%, overlaps 8.71 to 8.80 ns, vc_pp 0.62 to 0.63 mV,
outputs 5.0234 to 5.0237 uA in every run):

| attempt | commit | vg_pp_mv | handover_q_fc | array um2, array_match, coupling_vg / summing |
|---|---|---|---|---|
| none | 3aa07cb | 0.547 | 0.289 | 92,499, 0.640%, 0.2248 / 0.5945 fF |
| 1: channel order DMPB, PRKB, DMPT, SELB, SELT (the park line between its own group's dump lines) | not kept | 0.333 | 0.309, over the 0.3 row | 92,499, 0.640%, 0.2248 / 0.5945 |
| 2: a VDDA shield track between PRKB_n and SELB_n, tied to the n-well ties | d70c528 | 0.362 | 0.288 | 97,271, 0.613%, 0.2248 / 0.5945 |
| 3: the gate-side lines' straps nearest the rows, each only as tall as its tracks (half the crossings) | c86f97a | 0.270 | 0.269 | 97,271, 0.613%, 0.2251 / 0.5936 |
| 4: the dump switch next to the unit (the select group next to it put 3.5 aF from SELT_4g on each gate), a VDDA shield between the lower channel and line 1 | c30f532 | 0.272 (gate minus VG 0.189 from 0.204) | 0.192 | 98,464, 0.566%, 0.2251 / 0.5862 |
| 5: row B's lower tracks on Metal2 under a VDDA Metal3 plate where they pass the gate-side straps | e70e8a8 | 0.182 | 0.191 | 99,256, 0.566%, 0.2251 / 0.5862 |
| 6: as 5, a second shield on the dump side of each park line, park straps first | not kept | 0.180 | 0.190 | 9.6 um taller for 0.002 mV |

array_match at 3aa07cb itself reads 0.640% (the README's 0.58% is from an older extraction);
its changes follow the extraction's device order, which reorders the mismatch draws. Attempt 1
put DMPT_n beside SELB_n, and the handover charge grew.

The other corners and standby, 3aa07cb against e70e8a8 (`signoff sim`, array extracted):
vg_pp_mv 0.442 against 0.277 mV at slow and 0.571 against 0.136 at fast; handover_q_fc 0.190
against 0.131 (slow) and 0.425 against 0.285 fC (fast); standby_shift at tt 0.170 against
0.163%. At e70e8a8 every func row judged at slow and fast but vg_swing is met; at 3aa07cb
handover_charge missed at fast.

What is left at e70e8a8 (scratch runs on its extraction, tt): with unit 0's C_gd cut 0.114 mV,
so the drain step is 0.068 mV of the 0.182; VG alone moves 0.097 mV in the window, and the gate
against VG 0.029 mV after that. From 5.5 us, when VG has settled to 0.04 mV, the gate reads
0.123 mV, and 0.051 with C_gd cut. At slow and fast VG moves 0.236 and 0.067 mV in the window
(from 5.5 us the gate reads 0.114 and 0.104 mV). The drain path does not close in the array: d0
steps 19 mV p-p at each handover (the drain side of the switch charge), about 15 aC on a 95 fF
gate behind a VG switch of about 14 kohm (hand estimate). Halving it needs twice the gate
capacitance, which the pre-charge cannot supply (a scratch run with an ideal 100 fF from each
gate to VDDA read 3.88 mV, ripple 1.92%, as in "vg_swing: capacitance on each unit gate"), a
switch of half the resistance (twice its contacts on VG: coupling_vg about 0.45 fF against 0.3,
as in "am_array layout"), or a smaller drain step, which is the handover charge itself. The row
stays unmet.
