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
  am_array: 16 units, gate to VG / VGP / VDDA (park), drain to S0..S3 or SD (dump)
                                             |
  am_filtcas: output cascodes (gate VC) S_j -> OUT_j;  dummy cascode SD -> dummy load
                                             |
                                      OUT0 .. OUT3 -> loads

  am_seq (SystemVerilog, 1 MHz) -> SEL[15:0], PARK[3:0], PRE[3:0] (VDDL logic)
      -> 20 x am_lsel (drain and dump switches: fast on, slow off, make-before-break)
      -> 4 x am_lpark (gate-side switches: break-before-make)
  am_pdclamp: PD translator (missing VDDL reads as power-down) and the bias-line clamps
```

In state k, unit i feeds output (i + k) mod 4. The four units of group g = i mod 4 share their
controls. A group whose output is disabled is parked; half a clock before it unparks (PRE), its
gates settle on the replica line VGP while its drains run into the dummy node SD, and at the
clock edge it joins VG and its output.

## Results

RESULTS_TABLE

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDDA | supply | 2.4 to 3.6 V | analog rail |
| VDDL | supply | 1.2 V | logic rail of the shifters' inputs and the PD translator |
| VSS | supply | 0 V | ground |
| SEL0..SEL15 | input | VDDL | drain-switch selects from am_seq, SEL[4g + j] joins group g to output j |
| PARK0..PARK3 | input | VDDL | park group g (gate at VDDA, drains open) |
| PRE0..PRE3 | input | VDDL | pre-charge group g from VGP, drains to SD |
| PD | input | VDDL | power-down, high active; VDDL missing also powers down |
| OUT0..OUT3 | output | VDDA | 5 uA sourced into a grounded load up to 1.25 V at 2.4 V |

The sequencer, rtl/am_seq.sv, takes CLK, RST_N, PD, HOLD and EN[3:0], synchronises PD, HOLD
and EN with two flops, steps k on every rising clock edge unless PD or HOLD is high, and plans
each next state on the falling edge so that PRE leads exactly the groups that unpark. Reset
leaves k = 0 with every group parked.

## Running it

You need ngspice (45 or later, with d_cosim), Icarus Verilog, Python 3 with NumPy, the
ihp-sg13g2 kit under PDK_ROOT, and `signoff`, the sign-off command that judges the project
against its limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF
OPEN means that every failure is on the pending list in signoff/pending.

Run the whole circuit at the typical corner, with the sequencer in the loop, and print its
figures:

    make sim

Run the project's tests and the whole sign-off on every configuration in signoff/:

    make check

`make mc` runs the mismatch bench (30 fixed seeds at typical) and `make aged` the aging case.
`make layout`, `make model-check` and `make flow` are not built yet and fail. CI runs
`.ci/run`, which installs what is missing, builds everything from source, runs `make check` and
prints the pending list.

## Benches

Every bench is a plain ngspice deck in benches/ or, for start and aging, a Python command in
tools/am_cases.py that writes and runs such decks. The whole-circuit benches include
benches/sequencer.inc, which runs am_seq in Icarus through d_cosim with one input and one
output vector, feeds it through ADC bridges from sources with 0.2 ns edges, and drives the
shifters through DAC bridges with 0.1 ns edges and 2 kohm series resistors, like a stdcell
output. The outputs drive sg13_hv NMOS diode loads (W/L = 2/1). tools/am_measure.py reads the
waveforms that the decks write and prints the figures; it has its own tests in tests/.

BENCH_TABLE

## Status

The figures above are from the schematic with estimated wire loads; no block is drawn yet. What
is not met or not built yet is listed, with its reason, in signoff/pending. The design review
and its cases are in doc/design_review.rst, their state in docs/review.md, and each design
failure met on the way in docs/failures.md.
