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
   am_filtcas   R_F and C_F (10 pF) from VGM to the unit gate line VG; C_P on VGP
     │
   am_array     16 PMOS units (drawn): gate to VG, VGP or VDDA (park);
     │          drain to one summing node S0..S3, or to the dump node SD
   am_filtcas   C_S on each summing node; output cascodes (gate VC) S_j -> OUT_j
     │
   OUT0 .. OUT3 -> loads

 CLK, RST_N, PD, HOLD, EN[3:0] -> am_seq (VDDL) -> SEL[15:0], PARK[3:0], PRE[3:0]
   -> 20 am_lsel shifters (drain switches, make-before-break) and 4 am_lpark (gate switches,
      break-before-make), VDDL to VDDA
 PD -> am_pdclamp: power-down translator (a missing VDDL reads as power-down), bias clamps
```

In state k, unit i feeds output (i + k) mod 4. The four units of group g = i mod 4 share their
controls. A handover at a clock edge is make-before-break: the incoming drain switch turns on
about 8 ns before the outgoing one turns off, and each drain switch carries two half-width
compensating devices on its complementary line to return its channel charge. A group whose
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
| OUT0..OUT3 | output | VDDA | 5 uA sourced into a grounded load |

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
sources current. The start case with VDDL arriving 20 us after VDDA gives 5.02 uA on every
output 50 us after VDDL (start bench at tt, extracted array, `signoff sim` on the present
design). The last CI run stopped in this case with 'timestep too small' at tt and slow, and
slow has not been rerun since.

**Start.** Release RST_N with PD low. PD, HOLD and EN pass two flip-flops in am_seq, so the
enabled groups pre-charge on the next falling edges and join their outputs on a rising edge a
few clocks later. The reference starts by itself; its start-up leg re-arms whenever the core
current is lost. Figure 2 shows the outputs after a power-down release.

**Clock.** Every rising CLK edge moves each group to the next output; the falling edge plans
the next state and starts the pre-charge of the groups that will unpark. Each handover shows as
a short spike on the output current (Figure 3). If your load cannot take these spikes, filter
it locally or use HOLD during the sensitive interval.

**Enables.** EN[j] low parks the four units assigned to output j in every state, so output j
sources no current while the others keep theirs. EN changes are synchronised, so you can
change them at any time. Changing the enable pattern moves the other outputs' rotation
averages slightly (row standby_shift below).

**HOLD.** HOLD high stops the rotation in its present state. The block then behaves as a
plain cascoded mirror: the outputs are matched only as well as the units within one state
(state_match instead of rotation_match) and no handover spikes occur. The units of a disabled
output stay parked while the others carry current, so they age unevenly for as long as HOLD
stays high (Figure 5).

**Power-down.** PD high reaches the macro directly and does not wait for a clock. Every unit
gate and bias line is clamped to its rail and the VDDA current drops to the pd_current row.
After PD is released, the sequencer restarts the rotation after its synchroniser delay.

**Reset.** RST_N is asynchronous. A reset during operation parks every group at once, so all
outputs stop sourcing current until the rotation restarts.

## Results

Every row of the specification and of the project is listed with the view that made its
figure: model (the real-number model), schematic (every block from its schematic with
estimated wire loads) or extracted (the unit array drawn and extracted, capacitance only, the
other blocks schematic). TBF marks a figure to fill from the CI run; n/a marks a corner or view
where the row does not apply. Mismatch rows are mean plus three sigma over the samples at tt.
The rows from array_match on belong to the drawn array's own configuration (signoff/am_array.toml),
and the four layout-only rows have one value for all corners.

| row | bench | limit | unit | model tt | model slow | model fast | schematic tt | schematic slow | schematic fast | extracted tt | extracted slow | extracted fast |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| out_min | func | >= 2 | uA | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| out_max | func | <= 12 | uA | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| state_match | mc | <= 2 (3 sigma) | % | TBF | n/a | n/a | TBF | n/a | n/a | TBF | n/a | n/a |
| rotation_match | mc | <= 0.2 (3 sigma) | % | TBF | n/a | n/a | TBF | n/a | n/a | TBF | n/a | n/a |
| aging_drift | aging | <= 0.3 | % | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| line | line | <= 2 | % | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| pd_current | pd | <= 100 | nA | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| supply_current | func | <= 85 | uA | TBF | n/a | n/a | TBF | n/a | n/a | TBF | n/a | n/a |
| func_typical | func | <= 10 | % | TBF | n/a | n/a | TBF | n/a | n/a | TBF | n/a | n/a |
| func_corners | func | <= 0 | count | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| ref_startup | start | >= 2 | uA | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| ref_stability | refloop | <= 0.9 | V/V | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| model_agreement | model | <= 3 | % | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| seq_bench | seq | <= 0 | count | TBF | n/a | n/a | TBF | n/a | n/a | TBF | n/a | n/a |
| seq_reset | seq_reset | <= 0 | count | TBF | n/a | n/a | TBF | n/a | n/a | TBF | n/a | n/a |
| flow_clean | flow | <= 0 | count | TBF | n/a | n/a | TBF | n/a | n/a | TBF | n/a | n/a |
| flow_setup | flow | >= 0 | ns | TBF | n/a | n/a | TBF | n/a | n/a | TBF | n/a | n/a |
| flow_hold | flow | >= 0 | ns | TBF | n/a | n/a | TBF | n/a | n/a | TBF | n/a | n/a |
| settle (stretch) | start | <= 20 | us | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| ripple (stretch) | func | <= 0.5 | % | TBF | n/a | n/a | TBF | n/a | n/a | TBF | n/a | n/a |
| standby_shift | standby | <= 0.5 | % | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| aging_drift_analog | aging | <= 0.3 | % | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| overlap_min | func | >= 4 | ns | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| overlap_max | func | <= 20 | ns | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| overlap_min_mc | mc | >= 4 | ns | TBF | n/a | n/a | TBF | n/a | n/a | TBF | n/a | n/a |
| gradient_match | gradient | <= 0.05 | % | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| vc_swing | func | <= 1 | mV | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| vg_swing | func | <= 0.1 | mV | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF | TBF |
| array_match | array | <= 2 (3 sigma) | % | TBF | n/a | n/a | TBF | n/a | n/a | TBF | n/a | n/a |
| lu_b | kit_rules | <= 0 | count | n/a | n/a | n/a | n/a | n/a | n/a | TBF | n/a | n/a |
| wide_metal_space | kit_rules | <= 0 | count | n/a | n/a | n/a | n/a | n/a | n/a | TBF | n/a | n/a |
| coupling_vg | coupling | <= 0.3 | fF | n/a | n/a | n/a | n/a | n/a | n/a | TBF | n/a | n/a |
| coupling_summing | coupling | <= 0.75 | fF | n/a | n/a | n/a | n/a | n/a | n/a | TBF | n/a | n/a |

Reported only, without a limit:

| figure | bench | value | unit |
|---|---|---|---|
| VDDL current in power-down (pd.ivddl_na) | pd | TBF | nA |
| unit array area, drawn (497.0 x 186.1 um) | layout | 92,500 | um2 |

The area covers the drawn unit array only. The reference, master, filter and cascodes, the
shifters, the clamps and the sequencer are not drawn yet, so the block's total area is not
known.

## Curves

The PNGs below are generated by `make plots` (doc/plots.py) from the benches' own outputs.
The committed pictures were made with

    make sweep
    signoff sim signoff/ankle_mirror.toml func --corner tt -j 1 --out build/sim/func_tt
    AM_CASES_WORKERS=2 signoff sim signoff/ankle_mirror.toml start --corner tt -j 1 --out build/sim/start_tt
    make plots RUN=build/signoff/ankle_mirror PLOTS_FROM="--func build/sim/func_tt \
        --start build/sim/start_tt --mc MC_RUN --aging CI_RUN"

where MC_RUN is the run folder of a 100-sample mismatch run at tt (`make mc SAMPLES=100`)
and CI_RUN the run folder of a CI run (`signoff run signoff/ankle_mirror.toml`), from which
only the aging bench's printed figures are read. After `make check` and `make sweep`, a plain
`make plots` draws every curve from the CI run folder build/signoff/ankle_mirror. Every curve
below comes from the extracted view (the unit array extracted, the rest schematic).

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
0.2 us, PD high from 1 to 12 us, HOLD high, so the rotation is still), with the 1% band about
their value 50 us after release. The outputs are within 1% 4.75 us after release. The groups
join at the third rising clock edge after release (14.5 us), once PD has passed the
sequencer's two flip-flops. Two other features are visible. Before the groups join, a pulse of
up to 5.9 uA lasting about 0.5 us follows the release; its cause has not been traced yet.
Near 3 us, with PD already high, the outputs carry up to 1.4 uA for one clock: PD rose only
0.8 us after reset, while the sequencer's synchroniser still passed the low level it had
sampled, so am_seq unparked the groups from 2.5 to 3.5 us while the analog side was already in
power-down.

### Handover into the diode load

![a handover into OUT0](am_handover.png)

Figure 3. OUT0 around one clock edge of the func bench at tt, with the select lines of the
group that joins OUT0 and the group that leaves it (a drain switch conducts while its line is
low). The spikes at the two switch edges set the ripple row.

### Matching over mismatch samples

![within-state and rotation mismatch](am_mc.png)

Figure 4. The within-state deviation (state_dev_pct) and the rotation-average deviation
(rot_dev_pct) of every sample of a 100-sample mismatch run of the mc bench at tt, with the
mean plus three sigma and the specification's limits.

### Aging drift, rotating against frozen

![aging drift rotating and frozen](am_aging.png)

Figure 5. The aging bench's drift at the three corners of a CI run, on both of its scales:
30 mV on the most stressed instance of all (row aging_drift) and on the most stressed
current-carrying device (row aging_drift_analog). The frozen case is the same stress with HOLD
high and shows what the rotation saves. The CI run was made at commit f90ab04, before the
re-arming pull-up of am_ref, the benches' reltol of 5e-4 and the aging bench's present stress
windows, so this figure must be redrawn from the next CI run.

### Layout of the unit array

![unit array layout](am_array_layout.png)

Figure 6. The drawn unit array, 497 by 186 um, rendered from build/gds/am_array.gds by
`make plot` (layout/plot.py). Two rows of eight tiles hold the four groups in a common
centroid, with a dummy unit at each end of each row.
