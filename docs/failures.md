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
