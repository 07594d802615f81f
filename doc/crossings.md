# Crossings

The corners of the lock are tt, slow (ss, 2.4 V, -40 C, wcs) and fast (ff, 3.6 V, 125 C, bcs).
The specification's ranges also allow four crossings, which run once outside CI from a scratch
configuration that tools/crossings.py writes (build/crossings/crossings.toml, the project's
benches and cells with the four corners below and no locked rows). `make crossings` runs the
whole circuit (func) and each block's shortest bench there:

    python3 tools/crossings.py            # func ref refloop pdclamp lsel lpark path, 4 corners each

| crossing | process | VDDA | temperature | resistors, capacitors | VDDL |
|---|---|---|---|---|---|
| x_ss_cold_hv | ss | 3.6 V | -40 C | wcs | 1.08 V |
| x_ff_hot_lv | ff | 2.4 V | 125 C | bcs | 1.32 V |
| x_ff_cold_wcs | ff | 3.3 V | -40 C | wcs | 1.2 V |
| x_ss_hot_bcs | ss | 3.3 V | 125 C | bcs | 1.2 V |

The figures below are from one run of `python3 tools/crossings.py -j 4` on the design just
before C_S was cut from 1.75 pF to 0.47 pF (20u x 20u to 10u x 10u MOS capacitors on the summing
nodes), with the unit array drawn and extracted (capacitance only) and every other block
schematic. The crossings were not run again after that change; at tt it raised the ripple from
15.5% to 30.3% and VC's swing from 0.79 to 0.91 mV, and left the outputs within 0.01%.
The path bench probes a unit's operating point by device name, which the extracted array
renumbers, so it runs on the schematic array (`--schematic`).

## Whole circuit (func)

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_wcs | x_ss_hot_bcs |
|---|---|---|---|---|
| output, lowest / highest (uA) | 3.807 / 3.808 | 7.267 / 7.270 | 3.644 / 3.644 | 7.611 / 7.613 |
| wrong states (errors) | 0 | 0 | 0 | 0 |
| overlap, smallest / largest (ns) | 6.11 / 6.44 | 13.83 / 14.30 | 6.00 / 6.24 | 10.78 / 11.24 |
| VDDA current (uA) | 44.0 | 69.5 | 41.6 | 75.7 |
| ripple peak-to-peak (%) | 26.4 | 3.5 | 35.5 | 5.2 |
| VC peak-to-peak (mV) | 0.56 | 0.24 | 0.53 | 0.31 |
| unit gate peak-to-peak (mV) | 0.99 | 0.63 | 0.86 | 0.84 |

Every output stays within 2 to 12 uA, every overlap within 4 to 20 ns and VC within 1 mV. The
unit gate's swing misses the 0.1 mV of the row vg_swing here as at the corners, and the ripple
misses the stretch row's 0.5% (which names typical only). Before the benches stopped holding
latch levels, func stopped at 0.2 ns at x_ff_hot_lv and at x_ff_cold_wcs.

## Blocks

| bench, figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_wcs | x_ss_hot_bcs |
|---|---|---|---|---|
| ref: IREF (uA) | 3.809 | 7.271 | 3.645 | 7.613 |
| ref: start-up leg running / in PD (nA) | 38.2 / 0.000 | 14.8 / 0.029 | 36.6 / 0.000 | 23.2 / 0.006 |
| ref: VDDA in PD (nA) | 21.5 | 6.2 | 21.1 | 11.5 |
| ref: line, 2.4 to 3.6 V (%) | 0.33 | 0.17 | 0.49 | 0.12 |
| refloop: loop gain t_max (after the refloop mend) | 0.5915 | 0.5874 | 0.5872 | 0.5927 |
| pdclamp: PD entry (us) / release (ns) | 2.49 / 51.5 | 5.24 / 15.8 | 2.44 / 19.2 | 4.02 / 40.8 |
| pdclamp: VDDA in PD (nA) | 17.7 | 7.3 | 17.6 | 11.2 |
| pdclamp: PDA with VDDL missing (V) | 3.60 | 2.39 | 3.30 | 3.30 |
| lsel: switch-on / switch-off (ns) | 2.20 / 7.78 | 1.72 / 14.76 | 1.11 / 6.71 | 2.03 / 12.08 |
| lsel: overlap (ns) | 5.58 | 13.04 | 5.60 | 10.05 |
| lsel: in PD (nA) | 0.18 | 0.96 | 0.16 | 0.37 |
| lpark: smallest dead time (ns) | 2.01 | 4.80 | 1.90 | 3.65 |
| path (schematic array): unit V_SD above V_dsat (V) | 0.257 | 0.313 | 0.252 | 0.344 |
| path: switch drop (mV) | 8.6 | 18.2 | 6.3 | 14.3 |
| path: unit gate error 100 ns after joining VG (mV) | 0.001 | 0.000 | 0.001 | 0.000 |
| path: charge into VG per park and unpark pair (fC) | 0.70 | 0.84 | 0.67 | 1.13 |
| path: charge into S0 when a parked group joins (fC) | -37.6 | -62.4 | -32.8 | -54.1 |

The start-up leg stays within 50 nA running and 1 nA in PD at every crossing, and every dead
time of the gate-side drivers is over 1 ns.

## Failures at the crossings

- refloop at x_ff_cold_wcs: ngspice found no direct operating point for the reference with its
  loop broken, and the transient fallback gave the zero-current state. Mended in the bench
  (doc/failures.md, "refloop: a false operating point"): t_max at the four crossings is now
  0.5915 / 0.5874 / 0.5872 / 0.5927 (x_ss_cold_hv, x_ff_hot_lv, x_ff_cold_wcs, x_ss_hot_bcs),
  from `signoff sim` of refloop on build/crossings/crossings.toml, schematic, after the re-arm
  pull-up became one long device.
- path, charge when a parked group joins: an earlier revision of the drain side read -278 fC
  at x_ss_cold_hv against -27 fC for the first cut; this revision reads -33 to -62 fC at the
  crossings. The cause of the earlier figure was not separated.
