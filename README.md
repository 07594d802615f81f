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
                         am_filtcas: R_F, C_F (10 pF) VGM -> VG;  C_P on VGP
                                             |
  am_array (drawn): 16 units, gate to VG / VGP / VDDA (park), drain to S0..S3 or SD (dump);
                    each drain switch with two compensating devices on its complement line
                                             |
  am_filtcas: C_S on S_j, output cascodes (gate VC) S_j -> OUT_j;  dummy cascode SD -> load
                                             |
                                      OUT0 .. OUT3 -> loads

  am_seq (SystemVerilog, 1 MHz) -> SEL[15:0], PARK[3:0], PRE[3:0] (VDDL logic)
      -> 20 x am_lsel (SELB and SELT for the drain switches from SEL, DMPB and DMPT for the
         dump switches from PARK: on fast, off after a delay, make-before-break)
      -> 4 x am_lpark (gate-side switches: break-before-make)
  am_pdclamp: PD translator (missing VDDL reads as power-down) and the bias-line clamps
```

In state k, unit i feeds output (i + k) mod 4. The four units of group g = i mod 4 share their
controls. A group whose output is disabled is parked: its drains hand over to the dummy node SD
make-before-break, as in any handover, and stay there. Half a clock before it unparks (PRE), its
gates settle on the replica line VGP, and at the clock edge it joins VG and its output. Each
drain switch carries two half-width devices driven by the complementary line, one on each side,
so that the channel charge of a switch edge is given back where it was taken.

## Results

Every figure below is from a CI run of `signoff run signoff/ankle_mirror.toml` on a clean clone
(verdict SIGNOFF OPEN, the open items being those in signoff/pending), with the unit array drawn
and extracted (capacitance only) and every other block from its schematic with the estimated
wire loads of the wiring outside the array. The corners are typical (tt, 3.3 V, 27 C), slow (ss,
2.4 V, -40 C, resistors and capacitors wcs, VDDL 1.08 V) and fast (ff, 3.6 V, 125 C, bcs, VDDL
1.32 V). The mismatch figures are over 30 fixed seeds at typical, as mean plus three sigma.

| row | bench | limit | tt | slow | fast |
|---|---|---|---|---|---|
| out_min: lowest output, rotation average | func | >= 2 uA | 5.023 | 3.794 | 7.281 |
| out_max: highest output, rotation average | func | <= 12 uA | 5.024 | 3.795 | 7.282 |
| func_typical: deviation from 5 uA | func | <= 10% | 0.48 | | |
| func_corners: wrong states in a rotation | func | 0 | 0 | 0 | 0 |
| supply_current: VDDA, outputs included | func | <= 85 uA | 53.3 | (39.1) | (74.8) |
| overlap_min / overlap_max: make-before-break | func | 4 to 20 ns | 7.77 / 8.10 | 9.90 / 10.39 | 8.84 / 9.14 |
| vc_swing: VC peak-to-peak | func | <= 1 mV | 0.91 | 0.64 | 0.91 |
| vg_swing: unit gate peak-to-peak | func | <= 0.1 mV | 0.85 (unmet) | 0.82 (unmet) | 1.05 (unmet) |
| state_match: within-state deviation | mc | <= 2% | 0.56 | | |
| rotation_match: rotation-average deviation | mc | <= 0.2% | 0.050 | | |
| overlap_min_mc: smallest overlap of any sample | mc | >= 4 ns | 7.73 | | |
| line: 2.4 V against 3.6 V | line | <= 2% | 0.57 | 0.81 | 0.35 |
| pd_current: VDDA in power-down | pd | <= 100 nA | 14.4 | 8.1 | 42.4 |
| ref_startup: lowest output 50 us after release, ramps, brown-out, collapse | start | >= 2 uA | no figure (unmet) | no figure (unmet) | 7.28 |
| ref_stability: reference loop gain | refloop | <= 0.9 | 0.586 | 0.592 | 0.587 |
| aging_drift: 30 mV on the most stressed instance | aging | <= 0.3% | 0.098 | 0.189 | 0.062 |
| aging_drift_analog: 30 mV on the most stressed current-carrying device | aging | <= 0.3% | 0.207 | 0.305 (unmet) | 0.113 |
| standby_shift: worst of EN = 1110, 1010, 0101 | standby | <= 0.5% | 1.05 (unmet) | 1.00 (unmet) | 1.10 (unmet) |
| gradient_match: threshold gradient over the drawn positions | gradient | <= 0.05% | 0.0026 | 0.0033 | 0.0021 |
| settle (stretch): within 1% after PD release | start | <= 20 us | no figure | no figure | 3.35 |
| ripple (stretch): peak-to-peak into a diode load | func | <= 0.5% | 30.3 (unmet) | (21.9) | (20.0) |

The drawn array's own configuration (signoff/am_array.toml, same CI run): DRC clean, LVS
matched, array_match 0.68% (limit 2%, 3 sigma over 30 samples), LU.b and wide-metal spacing 0
violations, coupling from switching nets 0.78 fF into VG (limit 0.3 fF, unmet) and 0.97 fF into
S0 (limit 0.75 fF, unmet). Both planted faults (crossed select lines, swapped tiles) are caught.

Figures in parentheses are printed at corners where the row does not apply. The start bench
holds the rotation (HOLD high), so its settle figure is the time from PD release until every
output's current stays within 1% of its value 50 us after release. The start case vddl_late
(VDDL 20 us after VDDA) stops with 'timestep too small' at the PD pin just after the VDDA ramp
at tt and at slow, so ref_startup and settle have no figure there; it runs at fast. The aging
bench also prints the frozen case, the same stress and shift with the rotation held (HOLD), as
the known answer that the stress reaches the units: 1.49% (tt), 2.95% (slow) and 1.03% (fast) on the first scale, and 3.28%, 5.08% and 1.91% on the second. On the first scale the most
stressed instance is a shifter's output device (2.6 V of overdrive at tt); on the second it is
the triode device of the cascode bias in am_master (1.23 V at tt).

The handover charge is cancelled at its source: each drain switch carries two 0.48u devices on
its complementary line, one on each side, and the charge that a handover moves into an output
fell from -11.4 fC to -0.02 fC (func at tt, schematic). The ripple stretch row is still far from
met. What is left are spikes of a few picoseconds at each edge from the 100 to 200 ps by which
the two lines of a pair miss each other, which the summing node's capacitance C_S (0.47 pF)
does not absorb. With C_S at 1.75 pF the ripple read 15.5% at tt, but the aged cascodes' offset,
traded at every overlap, then moved aging_drift_analog to 0.36%. The standby shift with two
outputs asleep is not met either: the dump node SD carries the current of every group that
pre-charges, so its level differs from a summing node's, and every unpark carries the
difference into the output (doc/failures.md).

## Layout of the unit array

![am_array](doc/am_array_layout.png)

The unit array is drawn by layout/am_array.py from the kit's PCells: two rows of eight tiles
with the groups in a common centroid (row A g0 g1 g2 g3 g3 g2 g1 g0, row B g3 g2 g1 g0 g0 g1 g2
g3) and a dummy unit at each end of each row. Every tile holds the unit, its five drain-side
switches with their compensating devices in the unit's n-well, and its gate-side switches, whose
PMOS sit in a small n-well tied to the unit's gate. The analog buses (S0 to S3, SD, VG, VGP) run
on Metal2 between VDDA shield tracks, a Metal3 VDDA plate covers the buses and the units, and the
60 control lines run on Metal4 above it, each beside its complement. The array is 497 by 186 um
(92,500 um2, reported only). Its own configuration, signoff/am_array.toml, runs the kit's KLayout
DRC deck, LVS and a capacitance-only extraction, the array bench (the extracted array alone in
its four static states), the project's own measure of the kit's rules LU.b and wide-metal
spacing (tools/kit_rules.py), and the extracted coupling from switching nets into VG and the
summing nodes. Every whole-circuit bench simulates the extracted array; the top netlist's wire
loads cover only the wiring outside it.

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
| OUT0..OUT3 | output | VDDA | 5 uA sourced into a grounded load up to 1.25 V at 2.4 V |

The sequencer, rtl/am_seq.sv, takes CLK, RST_N, PD, HOLD and EN[3:0], synchronises PD, HOLD
and EN with two flops, steps k on every rising clock edge unless PD or HOLD is high, and plans
each next state on the falling edge so that PRE leads exactly the groups that unpark. Reset
leaves k = 0 with every group parked.

## Running it

You need ngspice (45 or later, with d_cosim), Icarus Verilog, Python 3 with NumPy and the
klayout module, KLayout, the ihp-sg13g2 kit under PDK_ROOT, and `signoff`, the sign-off command
that judges the project against its limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF
OPEN means that every failure is on the pending list in signoff/pending.

Run the whole circuit at the typical corner, with the sequencer in the loop, and print its
figures:

    make sim

Run the project's tests and the whole sign-off on every configuration in signoff/:

    make check

`make layout` draws the unit array (layout/am_array.py, a klayout.db script on the kit's
PCells, which reads the devices of each unit from cells/am_array.spice) into
build/gds/am_array.gds, and `make plot` renders it into doc/am_array_layout.png. `make mc` runs
the mismatch bench (30 fixed seeds at typical, or `make mc SAMPLES=100`), `make aged` the aging
case and `make crossings` the whole circuit and each block's shortest bench at the four
crossings of the ranges (doc/crossings.md). `make model-check` and `make flow` are not built
yet and fail. CI runs `.ci/run`, which installs what is missing, builds everything from source,
runs `make check` and prints the pending list.

## Benches

Every bench is a plain ngspice deck in benches/ or, for start and aging, a Python command in
tools/am_cases.py that writes and runs such decks. The whole-circuit benches include
benches/sequencer.inc, which runs am_seq in Icarus through d_cosim with one input and one
output vector, feeds it through ADC bridges from sources with 0.2 ns edges, and drives the
shifters through DAC bridges with 0.1 ns edges and 2 kohm series resistors, like a stdcell
output. The outputs drive sg13_hv NMOS diode loads (W/L = 2/1). tools/am_measure.py reads the
waveforms that the decks write and prints the figures; it has its own tests in tests/.

| bench | what it runs | simulated per run | runs in CI |
|---|---|---|---|
| func | whole circuit, settle, one rotation | 8.6 us | 3 corners, and 3 more for the planted fault |
| mc | func with mismatch | 8.6 us | 30 samples at tt |
| standby | one rotation all enabled, then one each with EN = 1110, 1010 and 0101 | 23.6 us | 3 |
| line | one rotation at 2.4 V, one at 3.6 V | 14.6 us | 3 |
| pd | run, power-down, currents 26 to 31 us after PD | 35 us | 3 |
| start | PD release, 1 us and 100 us VDDA ramps, VDDL late, a brown-out to 0.5 V and a forced collapse of the reference, rotation held, four runs at once | six runs | 3 |
| aging | stress rotating and frozen with EN0 low, references, four aged runs, four at once | eight runs | 3 |
| refloop | am_ref_core, loop broken at the mirror gate, .ac | | 3 |
| gradient | the extracted array alone in its four static states with a threshold gradient over the drawn positions | operating points | 3, and 3 more for the planted layout fault |
| array (signoff/am_array.toml) | the extracted array alone in its four static states with the master and cascodes | operating points | 30 samples at tt |
| kit_rules, coupling (signoff/am_array.toml) | the project's measure of LU.b and wide-metal spacing on the GDS; extracted coupling into VG and the summing nodes | | once |

func takes about 2.5 min of CPU at each corner with the drawn array and the compensated
switches (1 min 42 s for the first cut at tt); the sparse solver KLU saves about a fifth of that.
The whole of CI took 35 and 36.5 minutes on 8 cores and 222 and 245 CPU-minutes in two clean-clone runs, over the
200 CPU-minutes that a two-core machine allows within CI's 120 minutes; mc (about 75
CPU-minutes), start and aging are the largest parts. ref, pdclamp, lsel, lpark and path are
block benches that no row uses, for work on one block: `signoff sim signoff/ankle_mirror.toml
lsel --corner slow` runs one of them. `make crossings` runs them with func at the four
crossings (doc/crossings.md).

## Status

The unit array is drawn and extracted; every other block is schematic. What is not met or not
built yet is listed, with its reason, in signoff/pending: the standby shift with two outputs
asleep, the unit gate's swing, the start case with VDDL late at tt and slow, the analog aging
scale at slow, the array's extracted coupling into VG and the summing nodes, the ripple stretch
row, the 100-sample and the stretched-overlap mismatch runs, and the model, the sequencer's
bench, reset test and flow, the model and logic faults and the datasheet. The design review and
its cases are in doc/design_review.rst, their state in doc/review.md, the crossings in
doc/crossings.md, and each design failure met on the way in doc/failures.md.
