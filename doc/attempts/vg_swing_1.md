# vg_swing, attempt 1: the park line shielded from the select line

Run: func at tt, `signoff sim signoff/ankle_mirror.toml func --corner tt`, array extracted, on
commit d70c528 against 3aa07cb.

Change: a VDDA shield track between each park line PRKB_n and the select line SELB_n beside it
in layout/am_array.py (array 92,499 to 97,271 um2; `signoff run signoff/am_array.toml` SIGNOFF
PASS, array_match 0.613%, coupling_vg 0.2248 fF, coupling_summing 0.5945 fF).

Result: unit 0's gate 0.547 to 0.362 mV peak-to-peak against the project's 0.1 mV. The select
edges no longer kick the still park line onto the gate through the park switch's gate-to-drain
capacitance; the gate-side straps' crossings and the unit's own C_gd remain (doc/failures.md,
"vg_swing: the path separated").
