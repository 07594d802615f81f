# ankle_mirror datasheet

ankle_mirror is a four-output, 5 uA bias current source for the analog peripherals of a
microcontroller on IHP SG13G2. Each output sources a current into a grounded load. The block
keeps its outputs matched over life even when some peripherals sit in standby while others
run. Sixteen sg13_hv PMOS units of 1.25 uA rotate among the four outputs, four units to an
output, one step per clock. Over a rotation of four clocks every output takes its current from
all sixteen units, so static mismatch and uneven aging average out. The units of a disabled
output park with their gates at VDDA, and the parking rotates too, so a standby output ages
like the others. No trimming is used.

The block consists of the analog macro (cells/ankle_mirror.spice, hand-written SPICE with the
unit array drawn in layout/am_array.py) and its sequencer (rtl/am_seq.sv, synthesisable
SystemVerilog) that you place in the 1.2 V logic domain beside it.

## Block diagram

```
 VDDA ──────────────────────────────────────────────────────────────────────────────
   am_ref       constant-gm beta multiplier (K = 4, rppd), start-up, 5 uA sinks IREF, IREFP
     │
   am_master    4 units as a cascoded diode -> VGM; 4 more as the pre-charge replica -> VGP;
     │          cascode bias VC referred to VDDA
   am_filtcas   R_F and C_F (10 pF) from VGM to the unit gate line VG; C_P (0.5 pF) on VGP
     │
   am_array     16 PMOS units (drawn): gate to VG, VGP or VDDA (park);
     │          drain to one summing node S0..S3, or to the dump node SD
   am_filtcas   C_S on each summing node; output cascodes (gate VC) S_j -> OUT_j; C_O (3 pF) OUT_j -> VSS
   am_dumphold  holds SD at the summing nodes' level
     │
   OUT0 .. OUT3 -> loads

 CLK, RST_N, PD, HOLD, EN[3:0] -> am_seq (VDDL) -> SEL[15:0], PARK[3:0], PRE[3:0]
   -> 20 am_lsel shifters (drain switches, make-before-break, lines from VSS to VSH) and
      4 am_lpark (gate switches, break-before-make), VDDL to VDDA
 am_selrail: VSH, the drain-switch lines' off level, from a drain-switch replica
 PD -> am_pdclamp: power-down translator (a missing VDDL reads as power-down), bias clamps
```

In state k, unit i feeds output (i + k) mod 4. The four units of group g = i mod 4 share their
controls. A handover at a clock edge is make-before-break: the incoming drain switch turns on
about 9 ns before the outgoing one turns off, and each drain switch carries two compensating
devices of a little under half its width on its complementary line to return its channel charge. The two lines of
a pair move together and swing only up to VSH, just above the gate level where a switch's
channel forms. A group whose
output is disabled hands its drains to the dump node SD and parks its gates. Half a clock
before it unparks, its gates settle on the replica line VGP, and at the next rising edge they
join VG and the output.

## Pins

The pins of the block as you connect it, the sequencer and the analog macro together:

| pin | direction | domain | function |
|---|---|---|---|
| VDDA | supply | 2.4 to 3.6 V | analog rail: reference, units, shifters' outputs |
| VDDL | supply | 1.2 V | logic rail: am_seq, the shifters' inputs and the PD translator |
| VSS | supply | 0 V | ground of both rails |
| CLK | input | VDDL | rotation clock, 1 MHz; the rotation steps on every rising edge |
| RST_N | input | VDDL | asynchronous reset, low active: state 0, every group parked |
| PD | input | VDDL | power-down, high active, to am_seq and straight to the macro; a missing VDDL also powers down |
| HOLD | input | VDDL | high stops the rotation in its present state |
| EN0..EN3 | input | VDDL | output enables, static, high active; a disabled output's units park |
| OUT0..OUT3 | output | VDDA | 5 uA sourced into a grounded load; 3 pF to VSS inside the block (C_O) |

The sequencer drives the macro through these lines, which you route between the two and
nowhere else:

| line | from | to | function |
|---|---|---|---|
| SEL0..SEL15 | am_seq | macro | drain-switch selects, high active; SEL[4g + j] joins group g to output j |
| PARK0..PARK3 | am_seq | macro | park group g (gates at VDDA, drains on SD) |
| PRE0..PRE3 | am_seq | macro | pre-charge group g's gates from VGP (drains still on SD) |

All logic inputs of the macro are VDDL levels. The benches drive them through 2 kohm with 0.1 ns
edges, like a standard-cell output.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| analog rail VDDA | 2.4 | 3.3 | 3.6 | V |
| logic rail VDDL | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 125 | C |
| CLK frequency | | 1 | | MHz |
| output voltage at VDDA = 2.4 V | 0 | | 1.25 | V |

The figures below are taken with each output loaded by an sg13_hv NMOS diode of W/L = 2/1 um
(about 1.1 V at 5 uA, cold and slow). Other clock frequencies have not been simulated. The
corners are typical (tt, 3.3 V, 27 C, VDDL 1.2 V), slow (ss, 2.4 V, -40 C, resistors and
capacitors wcs, VDDL 1.08 V) and fast (ff, 3.6 V, 125 C, bcs, VDDL 1.32 V).

## How to use it

**Power-up.** Ramp VDDA and VDDL in either order. While VDDL is missing, the PD translator
reads power-down and holds every bias line at its rail. Hold RST_N low until both rails are up
and the clock runs. Reset leaves the sequencer in state 0 with every group parked, so no output
sources current. The start case with VDDL arriving 20 us after VDDA gives
every output its full current 50 us after VDDL (start bench, case vddl_late; figures under
ref_startup below).

**Start.** Release RST_N with PD low. PD, HOLD and EN pass two flip-flops in am_seq, so the
enabled groups pre-charge on the next falling edges and join their outputs on a rising edge a
few clocks later. The reference starts by itself; its start-up leg re-arms whenever the core
current is lost. Figure 2 shows the outputs after a power-down release.

**Clock.** Every rising CLK edge moves each group to the next output; the falling edge plans
the next state and starts the pre-charge of the groups that will unpark. Each handover moves a
fraction of a femtocoulomb in and out of every output within about 20 ns. A 3 pF cap_cmim from
each output to VSS (C_O, inside the block) spreads it over the load's time constant, so the
current into the 2/1 diode load moves by about 0.14% peak-to-peak at tt (Figure 3). If your load
is more sensitive, use HOLD during the sensitive interval.

**Enables.** EN[j] low parks the four units assigned to output j in every state, so output j
sources only a small residual current while the others keep theirs. At tt the standby bench
reads 18 nA in the EN = 1010 rotation, whose two disabled outputs were parked 6 and 16 us before
it starts (the larger of the two), and 64 nA averaged over the first whole rotation after a park
(EN = 1110), against 5 uA enabled (idisabled figures; scratch run `signoff sim
signoff/ankle_mirror.toml standby --corner tt` of commit ff85b09, view extracted; slow and fast
not run). EN changes are synchronised, so you can change them at any time. Changing the enable
pattern moves the other outputs' rotation averages. The standby bench reads up to
0.165 / 0.177 / 0.113% (tt / slow / fast, one pattern of each class: one output disabled, two adjacent, two
alternate, three disabled) in the first whole rotation after each change, before the shift has
settled (row standby_shift, limit 0.5%, CI run named under Results, nominal devices). A woken
output recharges its C_O within its first state: 1 us after its unpark edge it is within 0.42%
of its rotation average (row wake).

**HOLD.** HOLD high stops the rotation in its present state. The block then behaves as a
plain cascoded mirror: the outputs are matched only as well as the units within one state
(state_match instead of rotation_match) and no handover spikes occur. The units of a disabled
output stay parked while the others carry current, so they age unevenly for as long as HOLD
stays high (Figure 5).

**Power-down.** PD high reaches the macro directly and does not wait for a clock. Every unit
gate and bias line is clamped to its rail and the VDDA current drops to the pd_current row.
After PD is released, each output first delivers the charge its summing node gathered in
power-down (a pulse of up to 1.1 uA at the load for about half a microsecond at tt), and the groups rejoin
after the sequencer's synchroniser delay (Figure 2).

**Reset.** RST_N is asynchronous. A reset during operation parks every group at once, so all
outputs stop sourcing current until the rotation restarts.

## Results

Every figure below comes from the CI run of `signoff run` on a clean clone of commit b493c3b,
except where a row names another run. The view says what was simulated: extracted (the unit
array, the shifters, the gate-side drivers, the clamps and the select rail drawn and extracted,
capacitance only; am_ref, am_master, am_filtcas and am_dumphold from their schematics, with
estimated wire loads between blocks), schematic (blocks alone from their schematics), model (the real-number
model, model/am_model.sv, with its parameters from block runs at the same corner), RTL (the
sequencer in Icarus) or routed (the sequencer after OpenROAD-flow-scripts). Mismatch rows are
mean plus three sigma over 30 samples at tt. A blank corner is one where the row does not apply.
Rows marked unmet are listed with their reasons in signoff/pending.

| row | bench | limit | view | tt | slow | fast |
|---|---|---|---|---|---|---|
| out_min: lowest output, rotation average (uA) | func | >= 2 | extracted | 5.023 | 3.795 | 7.282 |
| out_max: highest output, rotation average (uA) | func | <= 12 | extracted | 5.024 | 3.795 | 7.282 |
| output current, output 0 (uA) | model | | model | 5.024 | 3.796 | 7.282 |
| func_typical: deviation from 5 uA (%) | func | <= 10 | extracted | 0.47 | | |
| func_corners: wrong states in a rotation | func | 0 | extracted | 0 | 0 | 0 |
| supply_current: VDDA, outputs included (uA) | func | <= 85 | extracted | 68.4 | | |
| state_match: within-state deviation (%) | mc | <= 2 | extracted | 0.54 | | |
| rotation_match: rotation-average deviation (%) | mc | <= 0.2 | extracted | 0.057 | | |
| line: 2.4 V against 3.6 V (%) | line | <= 2 | extracted | 0.62 | 0.91 | 0.38 |
| pd_current: VDDA in power-down (nA) | pd | <= 100 | extracted | 14.9 | 12.0 | 64.1 |
| ref_startup: lowest output 50 us after release or ramp (uA) | start | >= 2 | extracted | 5.024 | 3.796 | 7.282 |
| rail_stability: select rail loop, phase margin (deg) | railloop | >= 45 | extracted | 72.3 | 71.7 | 72.0 |
| ref_stability: reference loop gain (V/V) | refloop | <= 0.9 | schematic | 0.586 | 0.592 | 0.587 |
| aging_drift: 30 mV on the most stressed instance (%) | aging | <= 0.3 | extracted | 0.069 | 0.105 | 0.063 |
| model_agreement: model against transistors (%) | model | <= 3 | model, extracted | 0.009 | 0.027 | 0.007 |
| seq_bench: mismatches against the reference | seq | 0 | RTL | 0 | | |
| seq_reset: unknown outputs after reset | seq_reset | 0 | RTL | 0 | | |
| flow_clean: routing, DRC, antenna violations | flow | 0 | routed | 0 | | |
| flow_setup: worst setup slack, slow and fast, 5% derate (ns) | flow | >= 0 | routed | 4.677 | | |
| flow_hold: worst hold slack, slow and fast, 5% derate (ns) | flow | >= 0 | routed | 0.264 | | |
| settle (stretch): within 1% after PD release (us) | start | <= 20 | extracted | 4.93 | 4.23 | 4.23 |
| ripple (stretch): peak-to-peak into a diode load (%) | func | <= 0.5 | extracted | 0.135 | (0.257) | (0.122) |
| standby_shift: worst of EN = 1110, 1100, 1000, 1010, first whole rotation after each change (%) | standby | <= 0.5 | extracted | 0.165 | 0.177 | 0.113 |
| wake: a woken output 1 us after its unpark edge, against its rotation average (%) | standby | <= 1 | extracted | 0.37 | 0.42 | 0.25 |
| out_tau: an output's time constant at 2 uA (ns), CI run of commit 0ee7d5d | outfilter | <= 180 | schematic | 124 | 119 | 138 |
| aging_drift_analog: 30 mV on the most stressed current-carrying device (%) | aging | <= 0.3 | extracted | 0.144 | 0.168 | 0.114 |
| overlap_min: smallest make-before-break overlap (ns) | func | >= 4 | extracted | 8.71 | 11.24 | 9.99 |
| overlap_max: largest overlap (ns) | func | <= 20 | extracted | 8.80 | 11.32 | 10.08 |
| overlap_min_mc: smallest overlap of any sample (ns) | mc | >= 4 | extracted | 8.56 | | |
| gradient_match: threshold gradient over the drawn positions (%) | gradient | <= 0.05 | extracted | 0.0026 | 0.0033 | 0.0021 |
| handover_charge: gross charge of a handover into an output, over five output time constants (fC) | func | <= 0.3 | extracted | 0.341 (unmet) | 0.221 | 0.431 (unmet) |
| vc_swing: VC peak-to-peak (mV) | func | <= 1 | extracted | 0.44 | 0.23 | 0.41 |
| vg_swing: unit gate peak-to-peak (mV) | func | <= 0.1 | extracted | 0.189 (unmet) | 0.282 (unmet) | 0.143 (unmet) |
| array_match: the array alone (%) | array | <= 2 | extracted | 0.53 | | |
| lu_b: N+ area over 20 um from a substrate tie | kit_rules | 0 | layout | 0 | | |
| wide_metal_space: wide-metal spacing violations | kit_rules | 0 | layout | 0 | | |
| coupling_vg: switching nets into VG (fF) | coupling | <= 0.3 | extracted | 0.225 | | |
| coupling_summing: switching nets into a summing node (fF) | coupling | <= 0.75 | extracted | 0.588 | | |

The last five rows belong to the drawn array's own configuration (signoff/am_array.toml). The
kit_rules and coupling figures have one value for all corners.

Beyond the corners (doc/crossings.md, func at the five crossings on commit 6647582, the five
blocks extracted): every output stays within 2 to 12 uA and every overlap within 4 to 20 ns, the
longest 18.56 ns at ss, 125 C, 2.4 V; VC stays within 1 mV and the ripple within 0.41%; the
gross handover charge reads 0.32 to 0.95 fC, most at the hot crossings, where the overlap is
longest. The select rail's loop regulates at all five (45 to 60 dB of gain, phase margin 70 to
73 deg). The 100-sample mismatch runs of doc/mismatch.md are of the full-swing select drivers
and have not been repeated.

Reported only, without a limit:

| figure | bench | view | tt | slow | fast |
|---|---|---|---|---|---|
| VDDL current in power-down (nA) | pd | extracted | 2.96 | 0.423 | 114 |
| VDDA current, outputs included (uA) | func | extracted | 68.4 | 48.9 | 96.8 |
| select rail VSH (V) | lsel (signoff/am_lsel.toml) | schematic rail, extracted shifters | 2.04 | 1.22 | 2.22 |
| aging drift with the rotation frozen, both scales (%) | aging | extracted | 1.56 / 3.30 | 3.07 / 5.14 | 1.05 / 1.93 |
| net charge of a handover into an output, largest (fC) | func | extracted | 0.332 | 0.153 | 0.369 |
| output time constant, C_O over the diode load's g_m, at the outputs' currents (ns) | outfilter, iout set | schematic | 70 | 80 | 62 |
| unit array area, drawn (501.0 x 198.1 um) | layout | layout | 99,256 um2 | | |
| am_lsel area, drawn (81.8 x 27.1 um), 20 in the block | layout | layout | 2,219 um2 | | |
| am_lpark area, drawn (109.6 x 22.2 um), 4 in the block | layout | layout | 2,438 um2 | | |
| am_pdclamp area, drawn (255.8 x 19.9 um) | layout | layout | 5,100 um2 | | |
| am_selrail area, drawn (202.9 x 129.4 um) | layout | layout | 26,248 um2 | | |
| sequencer, routed: cells besides fill / flops / cell area | flow | routed | 194 / 44 / 3,567 um2 | | |

The drawn blocks come to about 185,000 um2 (the array, 20 shifters, 4 gate-side drivers, the
clamps and the select rail, with about 50 pF of MOS capacitance on VSH). The reference, master,
filter and cascodes are not drawn yet and the macro is not placed, so the block's total area is
not known.

## Curves

The PNGs below are generated by `make plots` (doc/plots.py) from the benches' own outputs; each
title names its bench, view and run. The committed pictures were made with

    python3 doc/plots.py CI_RUN --only handover start aging mc --func-unfiltered NO_CO_RUN \
        --label "handover=CI run of commit b493c3b" --label "unfiltered=scratch run of 6647582 without C_O" \
        --label "start=CI run of commit b493c3b" --label "aging=CI run of commit b493c3b" \
        --label "mc=CI run of commit b493c3b, 30 samples"

where CI_RUN is the run folder of the CI run named above (build/signoff/ankle_mirror of its
clone) and NO_CO_RUN the folder of `signoff sim signoff/ankle_mirror.toml func --corner tt` on a
scratch copy of commit 6647582 with the four C_O capacitors deleted from cells/am_filtcas.spice. Figure 1 is older: `make sweep` and `doc/plots.py --only sweep` on commit b26bd64, with
the full-swing select drivers, whose off switches leaked less than a DC sweep can show; it was
not drawn again.
After `make check` and `make sweep`, a plain `make plots` draws every curve from the CI run
folder build/signoff/ankle_mirror. Every curve below comes from the extracted view (the drawn
blocks extracted, the rest schematic), except Figure 1.

### Output current against supply and temperature

![output current against VDDA and temperature](am_sweep.png)

Figure 1. OUT0 against VDDA at each corner's temperature (left) and against temperature at
each corner's VDDA (right), from the sweep bench (benches/sweep.sp, `make sweep`, a .dc sweep
with the rotation stopped in state 0 and nominal devices, so the four outputs coincide). The
current follows the reference's temperature coefficient. The rotation average in operation
is given by out_min and out_max above.

### Start-up after power-down release

![start-up after PD release](am_start.png)

Figure 2. The four outputs in the start bench's case pd_release at tt (reset released at
0.2 us, HOLD high, so the rotation is still; PD high from 4 to 15 us), with the 1% band about
their value 50 us after release. The groups join at 2.5 us and carry their current until PD;
the sources stop at once, the load current then falls as C_O discharges into the diode load,
and the groups are parked about 2.5 us after PD rises, once PD has passed the sequencer's
flip-flops. After release, each output first carries the charge that its summing node gathered
in power-down (the node floats up to about VDDA - 0.13 V): VC comes up, undershoots for about
0.4 us, and the output cascodes discharge the node into C_O and the load, a pulse of up to
1.1 uA at the load about 0.8 us after release while every group is still parked. The groups
join at the third rising clock edge after release with an overshoot, and every output stays
within 1% from 4.93 us after release.

### Handover into the diode load

![a handover into OUT0](am_handover.png)

Figure 3. OUT0 around one clock edge of the func bench at tt, over the first 40 ns and over the
whole state, with the same handover on a copy of the design without C_O (grey), and the select
pair (SELB and its complement SELT) of the group that joins OUT0 and of the group that leaves it
(a drain switch conducts while its SELB is low). Both lines of a pair swing from 0 V to the
select rail VSH and cross together. Without C_O the charge reaches the load as two spikes at the
switch edges; with it, as a ripple of a few nA that settles within the state.

The filter is C_O against the small-signal conductance of your load. With the 2/1 diode load
(about 43 uS at tt) the output's time constant C_O/g_m is 70 ns at tt, 80 ns at slow and 62 ns
at fast at the outputs' own currents (outfilter bench, `signoff sim signoff/ankle_mirror.toml
outfilter --corner slow --at iout=3.7948e-6` and likewise), and at most 138 ns at 2 uA, the least
output the specification allows (row out_tau), and the
ripple scales with g_m: a load with twice the conductance, or a cascoded input of low impedance,
sees about twice the ripple. A load of much higher conductance than C_O can filter (a time
constant under a few ns) sees the handover's spikes as they are, as the grey trace shows.

### Matching over mismatch samples

![within-state and rotation mismatch](am_mc.png)

Figure 4. The within-state deviation (state_dev_pct) and the rotation-average deviation
(rot_dev_pct) of every sample of the CI's 30-sample mismatch run of the mc bench at tt, with
the mean plus three sigma and the specification's limits.

### Aging drift, rotating against frozen

![aging drift rotating and frozen](am_aging.png)

Figure 5. The aging bench's drift at the three corners of the CI run, on both of its scales:
30 mV on the most stressed instance of all (row aging_drift) and on the most stressed
current-carrying device (row aging_drift_analog). The frozen case is the same stress with HOLD
high and shows what the rotation saves.

### Layout of the unit array

![unit array layout](am_array_layout.png)

Figure 6. The drawn unit array, 497 by 186 um, rendered from build/gds/am_array.gds by
`make plot` (layout/plot.py). Two rows of eight tiles hold the four groups in a common
centroid, with a dummy unit at each end of each row.

### Layout of the drivers, clamps and rail

![drawn drivers, clamps and rail](am_blocks_layout.png)

Figure 7. From the top: am_pdclamp (255.8 by 19.9 um), am_lpark (109.6 by 22.2 um) and am_lsel
(81.8 by 27.1 um) side by side, and am_selrail (197.1 by 123.9 um), at one scale, rendered from
build/gds/ by `make plot`. Each is drawn in two rows, PMOS over NMOS, facing Metal2 tracks;
am_selrail's area is its MOS capacitors, the VSH decoupling at the right.
