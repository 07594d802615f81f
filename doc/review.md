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
| R10 | CI time | bench timings in the README | measured: the whole of CI in 27 to 28 minutes on 8 cores, within the 30-minute aim |
| R11 | aging scale set by logic devices | aging bench: drift_pct, drift_analog_pct, frozen figures and the instance behind each scale; rows aging_drift and aging_drift_analog | met: drift 0.026% and 0.056% (tt), worst 0.055% and 0.090% (slow); frozen 1.55% and 3.26% (tt); both scales and their instances printed |

## Port changes against the architecture

| block | change | reason |
|---|---|---|
| am_master | ports VDDA VSS VBN VGM VGP VC: IREF is the net VGM and IREFP the net VGP; VBN added | the reference sinks straight from the cascoded master diode, so the two names were one net; the VC bias branch needs a sink, taken from VBN |
| am_array | SD and DMPB0 to DMPB3 added | a fifth switch per unit ties the drain to a dummy summing node SD while its gate pre-charges (pre-charge with open drains, doc/design_review.rst) |
| am_filtcas | VSS and SD added | the dummy cascode from SD into a dummy diode load inside the cell |
| am_lpark | ports VDDA VDDL VSS PARK PRE RUN RUNB PCH PCHB PRKB | the gate-side controls of one group, as the array takes them |
| am_ref | second subcircuit am_ref_core with the mirror gate split into DIO and GATE | the refloop bench breaks the loop there |
| ankle_mirror | 20 am_lsel: 16 select lines and 4 dump lines driven from PRE | the dump switch opens with the same slow edge as a drain switch |

## After the first cut

| id | finding | shown by | state |
|---|---|---|---|
| H1 | handover charge | func ripple_pp_pct at every corner; mc rot_dev_pct; the mismatch run with a 20 ns overlap | charge per handover -0.02 fC (first cut -11.4 fC, func at tt, schematic); ripple 30.9% (tt), 22.2% (slow), 19.9% (fast) in CI on the extracted array with C_S at 0.47 pF (15.5% at tt with 1.75 pF), against the stretch row's 0.5% at tt: unmet, the attempts in doc/failures.md; rotation_match 0.059% (3 sigma, CI, 30 samples), 0.0498% over 100 samples; with the overlap stretched to 20 ns it rises to 0.066%, so the tie carries about 0.010 of 0.050% (doc/mismatch.md) |
| H2 | VC unbypassed and shared | row vc_swing | met at the corners: 0.91 mV (tt), 0.63 mV (slow), 0.92 mV (fast) in CI, extracted array; unmet at two cold crossings, 1.20 and 1.14 mV (doc/crossings.md, listed) |
| H3 | control-line coupling once drawn | row vg_swing; am_array rows coupling_vg, coupling_summing | unmet: unit gate 0.86 mV (tt), 0.82 mV (slow), 1.05 mV (fast) peak-to-peak in CI against 0.1 mV; coupling into VG 0.78 fF against 0.3 fF and into S0 0.97 fF against 0.75 fF (extracted) |
| H4 | standby shift depends on the enable pattern | row standby_shift over EN0 low, 1010 and 0101; path bench q_vg_pair_fc | charge per park and unpark pair met (path bench: 1.20 fC tt, 0.83 slow, 1.66 fast; 0.70 to 1.05 fC at the crossings, against 4 fC); standby_shift unmet with two outputs asleep: 0.99 to 1.09% over the corners in CI (EN0 low 0.13% at tt), 0.88 to 1.22% over 9 mismatch samples, see doc/failures.md |
| H5 | simulation started only from held levels | func and block benches at the four crossings | met: every whole-circuit bench starts from the reset state the inputs force; func and every block bench run at every crossing (doc/crossings.md; the path bench needed reltol 1e-4 at the two cold crossings) |
| H6 | the array's own configuration cannot see placement | row gradient_match; fault swapped_tiles | met: 0.0026% (tt), 0.0033% (slow), 0.0021% (fast) against 0.05%; two tiles three apart swapped read 0.77% and are caught |
| H7 | start-up not re-armed by a collapse with the rail up | start bench cases brownout and collapse, row ref_startup | met: all six start cases restart in CI, 5.024 / 3.796 / 7.282 uA (tt / slow / fast); the case vddl_late had stopped after the merge (a floating re-arm stack, doc/failures.md) and runs since the pull-up became one device; start-up leg 10 to 35 nA running and at most 0.05 nA in PD (ref bench, corners and crossings) |

## After the drawn array

| id | finding | shown by | state |
|---|---|---|---|
| P1 | the start case pd_release entered PD at 1 us, before the groups had joined at 2.5 us, so the sequencer unparked them while the analog side was down | start bench, case pd_release | mended: PD from 4 to 15 us; ref_startup and settle in CI |
| P2 | after PD release each output first carries the charge its summing node gathered in PD (up to 5.6 uA for 0.3 us, 1.3 pC at tt) | start bench, case pd_release (doc/datasheet.md, Figure 2) | explained and stated in the datasheet; no row covers it |
| P3 | refloop could pass on a false operating point (transient fallback with the mirror gate at 0 V) | refloop bench | mended: Newton starts in the running state and no figure is written from a rail state |
| P4 | the re-arm pull-up of am_ref is one 0.3u/1200u device | am_ref schematic | simulated only: drawn, it is a long serpentine; am_ref is not drawn yet |
| P5 | CI's CPU time | .ci/run's user and system time | met: 189 CPU-minutes and 32.7 minutes on 8 cores in the clean-clone CI run of commit bc06e14 (209 in the run before, see doc/failures.md), under the 200 allowed |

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
