# Design review status

The architecture was reviewed before any circuit was drawn, and findings R1 to R11 were folded
into it. This table tracks each finding in the first cut of the circuit: the bench, row or run
that shows it, and its state. Figures are from the schematic (no block is drawn yet), from
`signoff sim` runs of the named bench at the named corner.

| id | finding | shown by | state |
|---|---|---|---|
| R1 | park and gate switches conducting together | lpark bench (dead_min_ns); standby bench (vg_step_mv, shift_pct) | STATE_R1 |
| R2 | unparking charge passing through the master | standby bench, row standby_shift | STATE_R2 |
| R3 | PD shifter holding "run" without VDDL | pdclamp bench (pda_novddl_v); start bench, case vddl_late | STATE_R3 |
| R4 | start-up leg fighting the PD clamp | ref bench (istart_pd_na); pd bench at fast, row pd_current | STATE_R4 |
| R5 | gate switch at threshold at slow | path bench (vgate_err_mv) | STATE_R5 |
| R6 | reference line budget | ref bench (dline_pct, IREF loaded by a master replica); line bench, row line | STATE_R6 |
| R7 | ripple budget and unit sizing | unit W*L 19.6 um2 in am_array; mc bench (ripple_pp_pct as context); row ripple | STATE_R7 |
| R8 | shifters leaking past the PD row | lsel bench (ipd_na); pd bench at fast, row pd_current | STATE_R8 |
| R9 | edge skew in the rotation budget | lsel bench with mismatch (midpoint sigma); mc bench, row rotation_match | STATE_R9 |
| R10 | CI time | bench timings in the README | STATE_R10 |
| R11 | aging scale set by logic devices | aging bench: drift_pct, drift_analog_pct, frozen figures and the instance behind each scale; rows aging_drift and aging_drift_analog | STATE_R11 |

## Port changes against the architecture

| block | change | reason |
|---|---|---|
| am_master | ports VDDA VSS VBN VGM VGP VC: IREF is the net VGM and IREFP the net VGP; VBN added | the reference sinks straight from the cascoded master diode, so the two names were one net; the VC bias branch needs a sink, taken from VBN |
| am_array | SD and DMPB0 to DMPB3 added | a fifth switch per unit ties the drain to a dummy summing node SD while its gate pre-charges (pre-charge with open drains, doc/design_review.rst) |
| am_filtcas | VSS and SD added | the dummy cascode from SD into a dummy diode load inside the cell |
| am_lpark | ports VDDA VDDL VSS PARK PRE RUN RUNB PCH PCHB PRKB | the gate-side controls of one group, as the array takes them |
| am_ref | second subcircuit am_ref_core with the mirror gate split into DIO and GATE | the refloop bench breaks the loop there |
| ankle_mirror | 20 am_lsel: 16 select lines and 4 dump lines driven from PRE | the dump switch opens with the same slow edge as a drain switch |
