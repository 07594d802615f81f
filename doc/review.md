# Design review status

The architecture was reviewed before any circuit was drawn (findings R1 to R11), again during
the first cut (S1, S2) and after it (H1 to H7). This table tracks each finding: the bench, row
or run that shows it, and its state. The R and S rows give the first cut's figures, from the
schematic; the H rows give the figures of the present design, with the unit array drawn and
extracted and the rest schematic, from `signoff sim` runs of the named bench at the named corner
unless a CI run is named.

| id | finding | shown by | state |
|---|---|---|---|
| R1 | park and gate switches conducting together | lpark bench (dead_min_ns); standby bench (vg_step_mv, shift_pct) | met at block level: dead time 2.5 ns (tt), 2.0 to 4.9 ns over corners and crossings; VG moves at most 0.74 mV (tt) in the standby bench; the charge drawn from VDDA per park edge (limit 10 fC) is not measured directly yet |
| R2 | unparking charge passing through the master | standby bench, row standby_shift | met against the project's row (0.5%): 0.29% (tt), 0.33% (slow), 0.29% (fast); the architecture's 0.2% target is not reached yet |
| R3 | PD shifter holding "run" without VDDL | pdclamp bench (pda_novddl_v); start bench, case vddl_late | met: PDA reads 3.30 V (tt) with VDDL at 0; outputs start after VDDL arrives 20 us after VDDA |
| R4 | start-up leg fighting the PD clamp | ref bench (istart_pd_na); pd bench at fast, row pd_current | met: start-up leg 2e-5 nA in PD at tt, 0.03 nA at fast; pd_current 16.4 nA at fast |
| R5 | gate switch at threshold at slow | path bench (vgate_err_mv) | met: unit gate within 0.001 mV of VG 100 ns after joining, at slow and at the ss, -40 C, 3.6 V crossing (block bench only) |
| R6 | reference line budget | ref bench (dline_pct, IREF loaded by a master replica); line bench, row line | met: am_ref alone 0.27% (tt) to 0.33% (slow); whole circuit 0.44% (tt), 0.64% (slow), 0.28% (fast) |
| R7 | ripple budget and unit sizing | unit W*L 19.6 um2 in am_array; mc bench (ripple_pp_pct as context); row ripple | units at 0.44 V overdrive (tt); state_match 0.72% (limit 2%); ripple measured but unmet (497% peak-to-peak at tt, a stretch row) |
| R8 | shifters leaking past the PD row | lsel bench (ipd_na); pd bench at fast, row pd_current | met: one am_lsel draws 0.70 nA in PD at fast; whole circuit 16.4 nA at fast |
| R9 | edge skew in the rotation budget | lsel bench with mismatch (midpoint sigma); mc bench, row rotation_match | met: switch-off midpoint sigma 0.023 ns in the lsel bench (30 seeds); rotation_match 0.011% |
| R10 | CI time | bench timings in the README; CI runs in doc/failures.md (CI time) | measured: the whole of CI in 27 to 28 minutes on 8 cores, within the 30-minute aim |
| R11 | aging scale set by logic devices | aging bench: drift_pct, drift_analog_pct, frozen figures and the instance behind each scale; rows aging_drift and aging_drift_analog | met: drift 0.026% and 0.056% (tt), worst 0.055% and 0.090% (slow); frozen 1.55% and 3.26% (tt); both scales and their instances printed |

## Port changes against the architecture

| block | change | reason |
|---|---|---|
| am_master | ports VDDA VSS VBN VGM VGP VC: IREF is the net VGM and IREFP the net VGP; VBN added | the reference sinks straight from the cascoded master diode, so the two names were one net; the VC bias branch needs a sink, taken from VBN |
| am_array | SD and DMPB0 to DMPB3 added | a fifth switch per unit ties the drain to a dummy summing node SD while its gate pre-charges (pre-charge with open drains, doc/design_review.rst) |
| am_filtcas | VSS added | the summing-node capacitors are NMOS in inversion to VSS |
| am_dumphold | new block: VDDA VSS VBN VGP VC SD | holds the dump node SD at the summing nodes' level whatever its current (finding K2); it took the place of a dummy cascode and diode load on SD inside am_filtcas |
| am_lpark | ports VDDA VDDL VSS PARK PRE RUN RUNB PCH PCHB PRKB | the gate-side controls of one group, as the array takes them |
| am_ref | second subcircuit am_ref_core with the mirror gate split into DIO and GATE | the refloop bench breaks the loop there |
| ankle_mirror | 20 am_lsel: 16 select lines and 4 dump lines driven from PRE | the dump switch opens with the same slow edge as a drain switch |

## After the first cut

| id | finding | shown by | state |
|---|---|---|---|
| H1 | handover charge | func ripple_pp_pct at every corner; mc rot_dev_pct; the mismatch run with a 20 ns overlap | charge per handover -0.02 fC (first cut -11.4 fC, func at tt, schematic); ripple 39.3% (tt), 28.5% (slow), 25.6% (fast) in the CI run of commit 6388d04 on the extracted array with C_S at 0.23 pF (30.9% with 0.47 pF, 15.5% at tt with 1.75 pF; more C_S trades the aged cascodes' offset, see aging_drift_analog), against the stretch row's 0.5% at tt: unmet, the attempts in doc/failures.md; rotation_match 0.051% (3 sigma, CI, 30 samples), 0.0487% over 100 samples (commit 06a0e71); with the overlap stretched to 20 ns (commit 8787e86) it rose from 0.050% to 0.066%, so the tie carries about 0.010 of 0.050% (doc/mismatch.md) |
| H2 | VC unbypassed and shared | row vc_swing | met: 0.66 mV (tt), 0.45 mV (slow), 0.66 mV (fast) in the CI run of commit 6388d04, extracted array, with C_VC at 3.5 pF; 0.39 to 0.87 mV at the four crossings (doc/crossings.md, commit 06a0e71); with C_VC at 1.8 pF the two cold crossings read 1.20 and 1.14 mV |
| H3 | control-line coupling once drawn | row vg_swing; am_array rows coupling_vg, coupling_summing | coupling met since every switch is drawn with one contact per terminal, the gate-side ones 0.41 um from the gate: 0.225 fF into VG (limit 0.3) and 0.595 fF into S0 (limit 0.75), extracted, CI run of commit 6388d04 (0.78 and 0.97 fF with the PCell's full contact strips); vg_swing unmet: unit gate 0.82 mV (tt), 0.79 mV (slow), 1.04 mV (fast) peak-to-peak in the same run against 0.1 mV, from the drain step through C_gd (doc/failures.md) |
| H4 | standby shift depends on the enable pattern | row standby_shift over EN0 low, 1010 and 0101; path bench q_vg_pair_fc | met: standby_shift 0.30% (tt), 0.29% (slow), 0.34% (fast), worst of the three patterns, in the CI run of commit 6388d04, since the dummy cascode that carries SD is 13u (1.6 times an output cascode; 0.97 to 1.09% with 8u); charge per park and unpark pair 1.08 fC (tt), 0.74 (slow), 1.30 (fast) in the path bench (`signoff sim ... path --corner tt,slow,fast --schematic`, commit 6388d04), 0.92 to 1.41 fC at the crossings (commit b26bd64), against 4 fC |
| H5 | simulation started only from held levels | func and block benches at the four crossings | met: every whole-circuit bench starts from the reset state the inputs force; func and every block bench run at every crossing (doc/crossings.md; the path bench needed reltol 1e-4 at the two cold crossings) |
| H6 | the array's own configuration cannot see placement | row gradient_match; fault swapped_tiles | met: 0.0026% (tt), 0.0033% (slow), 0.0021% (fast) against 0.05%; two tiles three apart swapped read 0.77% and are caught |
| H7 | start-up not re-armed by a collapse with the rail up | start bench cases brownout and collapse, row ref_startup | met: all six start cases restart in CI, 5.024 / 3.796 / 7.282 uA (tt / slow / fast); the case vddl_late had stopped after the merge (a floating re-arm stack, doc/failures.md) and runs since the pull-up became one device; start-up leg 10 to 35 nA running and at most 0.05 nA in PD (ref bench, corners and crossings) |

## After the drawn array

| id | finding | shown by | state |
|---|---|---|---|
| P1 | the start case pd_release entered PD at 1 us, before the groups had joined at 2.5 us, so the sequencer unparked them while the analog side was down | start bench, case pd_release | mended: PD from 4 to 15 us; ref_startup and settle in CI |
| P2 | after PD release each output first carries the charge its summing node gathered in PD (up to 2.4 uA for about 0.4 us, 0.9 pC at tt, CI run of commit 6388d04; 5.6 uA and 1.3 pC with C_S at 0.47 pF) | start bench, case pd_release (doc/datasheet.md, Figure 2) | explained and stated in the datasheet; no row covers it |
| P3 | refloop could pass on a false operating point (transient fallback with the mirror gate at 0 V) | refloop bench | mended: Newton starts in the running state and no figure is written from a rail state |
| P4 | the re-arm pull-up of am_ref is one 0.3u/1200u device | am_ref schematic | simulated only: drawn, it is a long serpentine; am_ref is not drawn yet |
| P5 | CI's CPU time | .ci/run's user and system time | met: 145 CPU-minutes and 26.3 minutes on 8 cores in the clean-clone CI run of commit b493c3b, under the 150 allowed since the output filter (180 for 39193b9, 190 for 04c638b, 181 for 0ea06e7, 177 for bb9db5f, 171 for 9dfe977, 190 for 5f4d6c7, 166 for 6388d04 under the 200 allowed then; the runs are in doc/failures.md) |

The repeats that `duplicates` found in the review after the drawn array (GDS loading in
tools/am_gradient.py, SPICE line joining in layout/am_units.py, two Swings tests) are merged:
am_gradient reads the GDS through kit_rules.load(), am_units and am_cases share one line reader,
and the two Swings tests are one test over both cases. `duplicates` on tools/ and layout/ finds
nothing; on tests/ it finds one run of value checks alike in shape only (func and standby known
answers), left as it is.

## Code read after the CI run of commit bc06e14

Read: the diff since the re-arm pull-up change in cells/am_ref.spice (cells/am_ref.spice,
benches/sweep.sp, benches/pd.sp, benches/path.sp, tools/am_cases.py, tools/am_model.py around its
ngspice runner and block values, tools/am_measure.py's reader, doc/plots.py's readers), with the
repeats that `duplicates` lists. Mended:
- doc/plots.py read sweep tables with its own copy of am_measure's wrdata reader; both now use
  am_measure.read_table, and each keeps only its own check (a time column, or a rising sweep
  column).
- tools/am_model.py ran its block decks with a copy of am_cases.run; am_cases.run now takes the
  end mark's tool name and the failing log lines, and the model bench calls it (its block decks
  keep 'no convergence' as a failure). The model bench at tt gives the CI figure again
  (err_pct 0.0217342, `signoff sim ... model --corner tt`).
Left as they are: the 'name = number' readers of doc/plots.py and tools/am_model.py (alike in
shape, reading different files with different names), the command-line main() of each tool,
and the port list at the head of model/am_model.sv, which follows rtl/am_seq.sv's by design.
benches/sweep.sp holds state 0 as am_seq does (SEL0, SEL5, SEL10 and SEL15 high) through 2 kohm
from each logic level, so its .dc figures are a frozen state, as its plot says; it was not
changed.

## Changes after the CI run of commit bc06e14

Each change below was simulated at one corner or more while it was made (doc/failures.md names
the runs) and then in the clean-clone CI run of commit 6388d04.
- am_array: every switch drawn with one contact per terminal at the end facing the buses, the
  gate-side switches' contacts 0.41 um from the gate: coupling_vg and coupling_summing met
  (0.225 and 0.595 fF); array_match unchanged (0.581%).
- am_filtcas and am_master: C_S 0.23 pF instead of 0.47 pF, C_VC 3.5 pF instead of 1.8 pF:
  aging_drift_analog met at slow (0.263%), VC within 1 mV at every corner and crossing; the
  ripple stretch row reads 39.3% at tt (30.9% before).
- am_filtcas: the dummy cascode XCD 13u/3u instead of 8u/3u: standby_shift met (0.30, 0.29,
  0.34%).
- Start bench: the case vddl_late at reltol 1e-4, after it stopped at fast at 5e-4 in the CI
  run of commit b26bd64 (doc/failures.md).
Read in these changes: layout/am_array.py's one_contact() and its callers, the two cells' new
comments, and tools/am_cases.py's case table; `duplicates --change --base b6dd15b` finds no
repeat that they add.

Read again after the CI run of commit 6a64249 (`git diff c8a509e`): cells/am_filtcas.spice,
cells/am_master.spice, tools/am_cases.py, signoff/pending and the documents. Mended: the dummy
cascode's comment and three documents said SD carries the parked groups; a parked unit's gate
sits at VDDA, and SD carries the groups that pre-charge before they unpark. The device lines are
unchanged. Left as they are: the start case vddl_late at reltol 1e-4 (a tighter tolerance on
one case, as the path bench has; which change set off the stop at 5e-4 was not separated), and
C_S as a 7u x 7u MOS capacitor: its channel resistance, estimated by hand at about 1 kohm and
not simulated, with 0.23 pF is far slower than the picosecond spikes that set the ripple, as
with 10u x 10u before.

## After the drawn array

| id | finding | shown by | state |
|---|---|---|---|
| K1 | the lines of a select pair crossed about 1 ns apart | row handover_charge (func.handover_q_fc); lsel bench (pair skew and 20 to 80% edge times with the drawn lines' loads); rows vg_swing and ripple | drive changed: the select rail and the mirrored drivers take the gross handover charge from 2.64 / 2.25 / 2.53 fC to 1.32 / 1.03 / 1.74 fC (tt / slow / fast, `signoff sim ... func`, extracted array); the pair crosses within 8 ps (switch-on) and 20 ps (switch-off) at tt in the lsel bench, 0.08 and 0.17 ns at slow; the 0.3 fC row is unmet after three recorded attempts, with ideal drivers giving 1.04 fC at tt (signoff/pending, doc/failures.md) |
| K2 | the standby row held for three named patterns, not for the four classes | row standby_shift over 1110, 1100, 1000 and 1010; dumphold bench | met: am_dumphold holds SD at the summing nodes' level; standby_shift 0.094 / 0.134 / 0.098% (tt / slow / fast, worst of the four classes, CI run of commit 9dfe977), against 0.28 to 0.65% by class before; with am_lpark drawn 0.262 / 0.406 / 0.169% (CI run of 0ea06e7), and with C_P at 0.5 pF, so the pre-charge line recovers within the half clock, 0.171 / 0.178 / 0.140% (CI run of 04c638b), and 0.165 / 0.177 / 0.113% with C_O and the array's shields (CI run of b493c3b); the part that depends on the park's place against the drain handover stays (doc/failures.md, "Standby: the drawn gate-side driver parks later") |
| K3 | the array's area and line length set the select lines' load | the macro's configuration, when it exists | open: the array 99,256 um2 with its shields (501 x 198 um), 20 shifters 44,380, 4 gate-side drivers 9,751, the clamps 5,100 and the select rail 26,248 um2: about 185,000 um2 against the macro's 140,000 um2 budget (M8), before am_ref, am_master, am_filtcas and am_dumphold are drawn; the array's control lines are still about 400 um, and the runs from each driver to the array are wire loads of the top netlist until the macro is placed (CI run of commit b493c3b) |
| L1 | matched mid-rail crossings of full-swing lines leave the channel charge uncancelled | row handover_charge | taken into the design: the swing ends at VSH, just above the channel; a full-swing scratch run with crossings within 30 ps gave 2.35 fC at tt |

| block | change | reason |
|---|---|---|
| am_selrail | new: ports VDDA VSS VGM VC VBN VBP PDAB VSH GH | the select lines' off level from a drain-switch replica, and the followers' gate rail |
| am_lsel | ports VDDA VDDL VSS VSH GH PDB A YB YT | both lines of a pair swing to VSH, with a follower from VDDA and a keeper to VSH each |
| am_dumphold | new: ports VDDA VSS VBN VGP VC SD | SD held at the summing nodes' level whatever its current (K2) |
| am_filtcas | SD, the dummy cascode and its load removed | am_dumphold carries SD |

## After the drawn drivers

Figures from the CI run of commit b493c3b (tt / slow / fast, every drawn block extracted)
unless another run is named.

| id | finding | shown by | state |
|---|---|---|---|
| M1 | the ripple is the handover's charge reaching the load unfiltered | ripple row at tt, printed at slow and fast | met: C_O, 3 pF from each output to VSS in am_filtcas, and the compensating devices at 0.44u: 0.135% at tt (0.257 / 0.122% at slow / fast) against 31.8% in the CI run of 04c638b |
| M2 | the unit gate's swing has no traced path | the separating scratch runs and attempts in doc/failures.md, "vg_swing: the path separated"; row vg_swing | traced and cut from 0.547 to 0.189 mV at tt (0.282 / 0.143 mV at slow / fast) by shields in the array's layout: the select edges kicked the still park and gate-side lines; the rest (the unit's C_gd from the drain's step, VG still settling in the window) is recorded as out of reach after three attempts (doc/attempts) and stays pending |
| M3 | the select rail does not regulate at two cold crossings | railloop and func at the five crossings (doc/crossings.md); row rail_stability | met: XMNR and XMVN in isolated p-wells and XSGH on a bias of its own; 45 to 60 dB of loop gain and 70 to 73 deg at the crossings, rail_stability 72.3 / 71.7 / 72.0 deg; VC 0.32 to 0.76 mV at the crossings (func on commit 6647582) |
| M4 | the filter cannot meet the handover charge row | row handover_charge over five output time constants, handover_net_fc beside it; scratch runs with ammeters in the cascodes (doc/failures.md, "Handover charge: the overlap step is the unit drains' charge") | open: the step for the overlap is the unit drains' charge, cut at the source by the compensating devices (step times overlap 0.06 / 0.19 / 0.22 fC per output, scratch runs); the row reads 0.341 / 0.221 / 0.431 fC (net 0.332 / 0.153 / 0.369 fC) after three attempts, the rest being the switch-off edge's charge shared unevenly between neighbouring outputs in the drawn array; its fault is not planted |
| M5 | am_dumphold stays at the 5 uA setting when the range changes | standby at RANGE 0 and 3, EN = 0001 | open: belongs to the programmable output range, not built yet |
| M6 | a wake budget of 2 us does not protect the standby row | row wake; row standby_shift with the woken output in the 1010 rotation | met: tau_O 70 / 80 / 62 ns at the outputs' currents and at most 138 ns at 2 uA (outfilter bench, row out_tau); wake 0.37 / 0.42 / 0.25%, standby_shift 0.165 / 0.177 / 0.113% |
| M7 | the range's CI budget did not close | CPU time of `.ci/run` on a clean clone | CI first cut: 145 CPU-minutes and 26.3 minutes on 8 cores (xtrtol 7 where the figures allow it, doc/failures.md); the range's own runs come with it |
| M8 | the MIM plates and the area budget could not be drawn as written | the schematics; the macro's extraction and area when drawn | in the schematics: C_O written OUT first and VSS second, C_F and C_P with VDDA second; the drawing and the 140,000 um2 budget are open (K3) |

