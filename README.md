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

Every figure below is from the schematic of every block (no block is drawn yet) with the
estimated wire loads of cells/ankle_mirror.spice, simulated by `signoff run
signoff/ankle_mirror.toml` in a CI run on a clean clone (verdict SIGNOFF OPEN, the open items
being those in signoff/pending), at three corners: typical (tt, 3.3 V, 27 C), slow (ss, 2.4 V, -40 C, resistors
and capacitors wcs, VDDL 1.08 V) and fast (ff, 3.6 V, 125 C, bcs, VDDL 1.32 V). The mismatch
figures are over 30 fixed seeds at typical, as mean plus three sigma.

| row | bench | limit | tt | slow | fast |
|---|---|---|---|---|---|
| out_min: lowest output, rotation average | func | >= 2 uA | 5.024 | 3.796 | 7.282 |
| out_max: highest output, rotation average | func | <= 12 uA | 5.024 | 3.796 | 7.282 |
| func_typical: deviation from 5 uA | func | <= 10% | 0.48 | | |
| func_corners: wrong states in a rotation | func | 0 | 0 | 0 | 0 |
| supply_current: VDDA, outputs included | func | <= 85 uA | 39.2 | (29.1) | (56.1) |
| overlap_min / overlap_max: make-before-break | func | 4 to 20 ns | 6.30 | 8.31 | 6.90 |
| state_match: within-state deviation | mc | <= 2% | 0.72 | | |
| rotation_match: rotation-average deviation | mc | <= 0.2% | 0.011 | | |
| overlap_min_mc: smallest overlap of any sample | mc | >= 4 ns | 6.24 | | |
| line: 2.4 V against 3.6 V | line | <= 2% | 0.44 | 0.64 | 0.28 |
| pd_current: VDDA in power-down | pd | <= 100 nA | 0.20 | 0.14 | 16.4 |
| ref_startup: lowest output 50 us after release or ramp | start | >= 2 uA | 5.02 | 3.80 | 7.28 |
| ref_stability: reference loop gain | refloop | <= 0.9 | 0.586 | 0.592 | 0.587 |
| aging_drift: 30 mV on the most stressed instance | aging | <= 0.3% | 0.026 | 0.055 | 0.019 |
| aging_drift_analog: 30 mV on the most stressed current-carrying device | aging | <= 0.3% | 0.056 | 0.090 | 0.035 |
| standby_shift: enabled outputs with output 0 disabled | standby | <= 0.5% | 0.29 | 0.33 | 0.29 |
| settle (stretch): within 1% after PD release | start | <= 20 us | 3.97 | 5.09 | 3.41 |
| ripple (stretch): peak-to-peak into a diode load | func | <= 0.5% | 497 (unmet) | | |

Figures in parentheses are printed at corners where the row does not apply. The start bench
holds the rotation (HOLD high), so its settle figure is the time from PD release until every
output's current stays within 1% of its value 50 us after release, not a state mean against a
rotation average. The aging bench
also prints the frozen case, the same stress and shift with the rotation held (HOLD), as the
known answer that the stress reaches the units: 1.55% (tt), 3.13% (slow) and 1.04% (fast) on
the first scale, and 3.26%, 5.04% and 1.90% on the second. On the first scale the most
stressed instance is a shifter's power-down footer (2.6 V of overdrive at tt), so the units
move about 5 mV; on the second it is the triode device of the cascode bias in am_master (1.24 V
at tt), and the units move about 11 mV. Runs of the aging bench with a 2 ns and a 20 ns print step differ by up to
0.013%, which is taken as its numerical floor.

The ripple row is far from met. At every handover the current into the receiving load spikes
to about 30 uA for a fraction of a nanosecond, dips to about 2 uA during the overlap and
recovers over about 40 ns. The cause has not been separated yet: the drain switches' gate charge
and the tie of two summing nodes during the overlap are the candidates. The rotation averages
are unaffected.
The architecture's own target for standby_shift is 0.2%; the first cut reaches 0.29 to 0.33%.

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
crossings of the ranges (docs/crossings.md). `make model-check` and `make flow` are not built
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

| bench | what it runs | simulated per run | runs in CI | wall time per run in CI |
|---|---|---|---|---|
| func | whole circuit, settle, one rotation | 8.6 us | 3 corners, and 3 more for the planted fault | 1.5 min (tt), 3 min (slow) |
| mc | func with mismatch | 8.6 us | 30 samples at tt | 1.9 min |
| standby | one rotation all enabled, one with EN0 low | 14.6 us | 3 | 4 to 7 min |
| line | one rotation at 2.4 V, one at 3.6 V | 14.6 us | 3 | 4 to 9 min |
| pd | run, power-down, currents 26 to 31 us after PD | 35 us | 3 | 3 to 7 min |
| start | PD release, 1 us and 100 us VDDA ramps, VDDL late, rotation held | 53 to 152 us, four runs at once | 3 | 3.5 to 8 min |
| aging | stress rotating and frozen with EN0 low, references, four aged runs | 53 us in eight runs, four at once | 3 | 8 to 15 min |
| refloop | am_ref_core, loop broken at the mirror gate, .ac | | 3 | under 1 s |

The rate measured on func at tt is about 10 s of CPU per simulated microsecond with the whole
circuit switching, and about half that while the rotation is held. The whole of CI took 27 to 28
minutes on 8 cores (175 to 182 CPU minutes) in two clean-clone runs, with the wall times above taken under that load.
ref, pdclamp, lsel, lpark and path are block benches that no row uses, for work on one block:
`signoff sim signoff/ankle_mirror.toml lsel --corner slow` runs one of them.

## Status

The figures above are from the schematic with estimated wire loads; no block is drawn yet. What
is not met or not built yet is listed, with its reason, in signoff/pending. The design review
and its cases are in doc/design_review.rst, their state in docs/review.md, and each design
failure met on the way in docs/failures.md.
