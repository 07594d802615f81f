# Crossings

The corners of the lock are tt, slow (ss, 2.4 V, -40 C, wcs) and fast (ff, 3.6 V, 125 C, bcs).
The specification's ranges also allow five crossings, which run once outside CI from a scratch
configuration that tools/crossings.py writes (build/crossings/crossings.toml, the project's
benches and cells with the five corners below and no locked rows). `make crossings` runs the
whole circuit (func) and each block's shortest bench there:

    python3 tools/crossings.py            # func ref refloop railloop pdclamp lsel lpark path dumphold, 5 crossings each

| crossing | process | VDDA | temperature | resistors, capacitors | VDDL |
|---|---|---|---|---|---|
| x_ss_cold_hv | ss | 3.6 V | -40 C | wcs | 1.08 V |
| x_ff_hot_lv | ff | 2.4 V | 125 C | bcs | 1.32 V |
| x_ff_cold_wcs | ff | 3.3 V | -40 C | wcs | 1.2 V |
| x_ss_hot_bcs | ss | 3.3 V | 125 C | bcs | 1.2 V |
| x_ss_hot_lv | ss | 2.4 V | 125 C | wcs | 1.08 V |

The fifth crossing, x_ss_hot_lv, holds the longest overlap of the drain switches (slow devices
and capacitors, hot, low supply).

## The output filter and the array's shields (func at five crossings)

From `python3 tools/crossings.py func -j 3` on commit 6647582: C_O (3 pF from each output to VSS),
the compensating devices at 0.44u, the array's shields around the gate-side lines, XSGH on its
own bias. Every drawn block extracted (capacitance only), am_ref, am_master, am_filtcas and
am_dumphold schematic. The handover charge is the measure over five output time constants.

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_wcs | x_ss_hot_bcs | x_ss_hot_lv |
|---|---|---|---|---|---|
| wrong states | 0 | 0 | 0 | 0 | 0 |
| outputs, rotation average (uA) | 3.8079 to 3.8081 | 7.2681 to 7.2683 | 3.6442 to 3.6445 | 7.6117 to 7.6120 | 5.5755 to 5.5757 |
| overlap (ns) | 6.55 to 6.63 | 16.13 to 16.21 | 6.64 to 6.71 | 12.33 to 12.42 | 18.45 to 18.56 |
| VDDA current (uA) | 56.6 | 88.7 | 53.9 | 96.9 | 68.9 |
| ripple into the diode load (%) | 0.244 | 0.357 | 0.284 | 0.231 | 0.407 |
| VC peak-to-peak (mV) | 0.67 | 0.40 | 0.76 | 0.34 | 0.32 |
| unit gate peak-to-peak (mV) | 0.274 | 0.172 | 0.240 | 0.154 | 0.454 |
| handover charge, gross / net (fC) | 0.320 / 0.318 | 0.952 / 0.248 | 0.342 / 0.340 | 0.638 / 0.272 | 0.807 / 0.206 |

The whole circuit works at every crossing, VC stays within its 1 mV row and the ripple within
the 0.5% that the specification states at tt. The handover charge is largest where the overlap
is longest (the hot crossings).

## GH's source on a bias of its own (railloop at five crossings, func at the cold two)

railloop from `python3 tools/crossings.py railloop -j 2` on commit 97531b6 (XSGH on its own gate
PGH, copied from VBP; doc/failures.md, "Select rail: GH's source out of saturation, and VC's dip
at the cold crossings"); func from `signoff sim build/crossings/crossings.toml func --corner
x_ss_cold_hv,x_ff_cold_wcs -j 2` on 97531b6, and on bf2ec0d (before) at x_ss_cold_hv; before at
x_ff_cold_wcs is a copy of the func deck on bf2ec0d with 0 V sources on the select rail's pins,
which changes no figure of func (its VC, outputs and overlaps agree with the func run of
84c0964 above). XSGH's margin is from a scratch copy of the railloop deck with the loop closed,
am_selrail as schematic. Every drawn block extracted (capacitance only), am_ref, am_master,
am_filtcas and am_dumphold schematic.

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_wcs | x_ss_hot_bcs | x_ss_hot_lv |
|---|---|---|---|---|---|
| XSGH: VDDA - GH against V_dsat, before (mV) | 142 / 154 | 568 / 268 | 132 / 149 | 667 / 277 | 506 / 250 |
| XSGH after | 139 / 88 | 570 / 148 | 130 / 87 | 668 / 149 | 507 / 146 |
| railloop: loop gain at 1 Hz (dB) / phase margin (deg) | 59.7 / 70.8 | 49.9 / 72.2 | 59.0 / 72.7 | 56.8 / 70.5 | 45.4 / 72.5 |
| railloop: unity-gain frequency (kHz) | 348 | 352 | 310 | 388 | 284 |
| railloop: VSH (V) | 2.3683 | 1.1580 | 2.2287 | 1.7368 | 1.1226 |
| func before / after: VC peak-to-peak (mV) | 1.21 / 0.64 | | 1.23 / 0.73 | | |
| func before / after: wrong states | 0 / 0 | | 0 / 0 | | |
| func before / after: output, lowest to highest (uA) | 3.8079 to 3.8084 / 3.8078 to 3.8083 | | 3.6444 to 3.6448 / 3.6442 to 3.6446 | | |
| func before / after: overlap, smallest to largest (ns) | 6.55 to 6.63 / 6.55 to 6.62 | | 6.64 to 6.71 / 6.64 to 6.71 | | |
| func before / after: VDDA current (uA) | 56.31 / 56.78 | | 53.59 / 54.04 | | |
| func before / after: unit gate peak-to-peak (mV) | 0.65 / 0.67 | | 0.59 / 0.61 | | |
| func before / after: ripple peak-to-peak (%) | 0.290 / 0.302 | | 0.308 / 0.320 | | |
| func before / after: gross / net handover charge (fC) | 0.700 / 0.665, 0.631 / 0.588 | | 0.678 / 0.646, 0.584 / 0.554 | | |

VC is back within the 1 mV of vc_swing at both cold crossings, with more margin than before the
isolated followers (0.91 and 0.87 mV on commit 0ea06e7): its slow dip after each handover, which
came from GH's dip through XSGH's gate into am_ref, is gone (-0.006 mV 150 ns after the edge at
x_ff_cold_wcs, against -0.618 mV), and what is left is the edges' own spikes. XSGH keeps 43 and
52 mV over its V_dsat at the cold crossings, where it was 12 and 17 mV into triode. The loop's
gain and margin, and VSH, moved by under 1 dB, 1 degree and 0.5 mV. The handover charge figures
are of the measure of commit 083c213 (five output time constants), not comparable with those of
the sections below; the net charge fell at both cold crossings and rose at tt (doc/failures.md).
The supply rises 0.45 to 0.47 uA with XSGH's bias branches. The three hot crossings ran railloop
only.

## The select rail with isolated followers (railloop at five crossings, func at the cold two)

railloop from `python3 tools/crossings.py railloop -j 2` on commit 3aa07cb (before) and 84c0964
(XMNR and XMVN in isolated p-wells, each body at its source; doc/failures.md, "Select rail: the
replica loop at the cold crossings"); func from `signoff sim build/crossings/crossings.toml func
--corner x_ss_cold_hv,x_ff_cold_wcs -j 2` on the same two commits. Every drawn block extracted
(capacitance only), am_ref, am_master, am_filtcas and am_dumphold schematic.

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_wcs | x_ss_hot_bcs | x_ss_hot_lv |
|---|---|---|---|---|---|
| railloop before: loop gain at 1 Hz (dB) / phase margin (deg) | 2.2 / 140 | 48.4 / 74.4 | 0.4 / 164 | 54.6 / 72.7 | 44.2 / 74.8 |
| railloop after | 59.5 / 70.8 | 49.9 / 71.9 | 59.0 / 72.0 | 56.8 / 70.1 | 45.4 / 72.3 |
| railloop after: unity-gain frequency (kHz) | 334 | 351 | 310 | 386 | 283 |
| VSH before / after (V) | 2.3455 / 2.3687 | 1.1555 / 1.1582 | 2.2014 / 2.2282 | 1.7340 / 1.7369 | 1.1200 / 1.1229 |
| VR before / after (V) | 2.3411 / 2.3617 | 1.1454 / 1.1454 | 2.1969 / 2.2213 | 1.7233 / 1.7234 | 1.1109 / 1.1111 |
| func before: wrong states / output, lowest to highest (uA) | 0 / 3.8077 to 3.8081 | | 0 / 3.6439 to 3.6443 | | |
| func after | 0 / 3.8079 to 3.8084 | | 0 / 3.6444 to 3.6448 | | |
| func before / after: overlap, smallest to largest (ns) | 6.56 to 6.63 / 6.55 to 6.63 | | 6.64 to 6.71 / 6.64 to 6.71 | | |
| func before / after: VDDA current (uA) | 56.26 / 56.31 | | 53.57 / 53.59 | | |
| func before / after: VC peak-to-peak (mV) | 0.93 / 1.21 | | 0.90 / 1.23 | | |
| func before / after: unit gate peak-to-peak (mV) | 0.65 / 0.65 | | 0.58 / 0.59 | | |
| func before / after: ripple peak-to-peak (%) | 0.288 / 0.290 | | 0.303 / 0.307 | | |
| func before / after: gross / net handover charge (fC) | 0.256 / 0.215, 0.261 / 0.220 | | 0.249 / 0.222, 0.256 / 0.230 | | |

The loop now regulates at every crossing, with 45 to 60 dB and 70 to 72 degrees. At the hot
crossings nothing moved but VSH's 3 mV against VR. At the two cold ones VR rose 21 and 24 mV to
where XMR carries its 0.16 nA per square (before, XMR carried about 68 nA instead of 38 at ff,
-40 C, and VR sat low), and VSH with it. func there keeps its states, outputs and overlaps; VC's
peak-to-peak rose from 0.93 and 0.90 mV to 1.21 and 1.23 mV, past the 1 mV of vc_swing (a row of
the lock's corners, not of the crossings): VC's dip after each clock edge is deeper (-0.57
against -0.38 mV at x_ff_cold_wcs, 4.6 us) and recovers over about 0.4 us as before. Which part of
the higher select level or of the live loop sets it was not separated by a run.

## The drawn drivers, clamps and rail (func, lsel, lpark, railloop, pdclamp at five crossings)

From `python3 tools/crossings.py func lsel lpark railloop pdclamp -j 2` on commit 0ea06e7: the
unit array, am_lsel, am_lpark, am_pdclamp and am_selrail drawn and extracted (capacitance only),
am_ref, am_master, am_filtcas and am_dumphold schematic, reltol 1e-3 (the block benches their own).

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_wcs | x_ss_hot_bcs | x_ss_hot_lv |
|---|---|---|---|---|---|
| output, lowest (uA) | 3.807 | 7.268 | 3.644 | 7.611 | 5.575 |
| wrong states (errors) | 0 | 0 | 0 | 0 | 0 |
| overlap, smallest / largest (ns) | 6.56 / 6.63 | 16.14 / 16.22 | 6.64 / 6.71 | 12.33 / 12.42 | 18.46 / 18.57 |
| gross handover charge, worst (fC) | 1.46 | 3.41 | 1.41 | 2.61 | 3.21 |
| VDDA current (uA) | 56.3 | 87.8 | 53.6 | 96.0 | 68.2 |
| VC / unit gate peak-to-peak (mV) | 0.91 / 0.73 | 0.43 / 0.50 | 0.87 / 0.65 | 0.41 / 0.51 | 0.37 / 0.87 |
| ripple peak-to-peak (%) | 61.1 | 12.6 | 80.6 | 13.2 | 10.8 |
| lsel: overlap (ns) | 6.54 | 16.19 | 6.63 | 12.36 | 18.54 |
| lsel: pair midpoint skew, switch-on / switch-off (ns) | -0.05 / 0.06 | 0.21 / -0.49 | -0.04 / 0.05 | 0.09 / -0.27 | 0.23 / -0.50 |
| lpark: dead time, least / most (ns), 40 fF loads | 3.52 / 5.14 | 8.76 / 12.32 | 3.30 / 4.72 | 6.58 / 9.41 | 10.98 / 15.42 |
| lpark: the same with the array's line loads, commit 43561f7 | 3.90 / 5.74 | 9.54 / 13.23 | 3.59 / 5.21 | 7.21 / 10.32 | 12.03 / 16.56 |
| railloop: loop gain at 1 Hz (dB) / phase margin (deg) | 2.2 / 140 | 48.4 / 74.4 | 0.4 / 164 | 54.6 / 72.7 | 44.2 / 74.8 |
| pdclamp: PDA below VDDA with VDDL missing (mV) | 0.03 | 19.9 | 0.03 | 5.0 | 61.5 |

Every output stays within 2 to 12 uA, every overlap within 4 to 20 ns and every dead time above
1 ns. The drawn blocks lengthen the overlap at every crossing, most at x_ss_hot_lv (18.57 ns,
against 16.09 ns with the drivers schematic below): 1.4 ns from the 20 ns bound. The lsel bench
gives the same figure for two shifters alone (18.54 ns); with all of its wiring capacitors
removed it read 13.7 ns at that crossing, most of the difference being the wiring on the
latch's X and the starved node W. VC keeps within 1 mV, by 0.09 mV at x_ss_cold_hv. The handover
charge rises with the drawn drivers at every crossing (1.41 to 3.41 fC against 1.31 to 3.18)
and still misses its 0.3 fC; the unit gate moves 0.50 to 0.87 mV against 0.1. The replica loop
of the select rail still has almost no gain at the two cold crossings (listed in
signoff/pending). With VDDL missing at x_ss_hot_lv, PDA sits 61.5 mV under VDDA (hot leakage
against the 200 um pull-up), within the 100 mV that am_pdclamp's own row holds at the lock's
corners.

## The select rail, drivers schematic (func, lsel, dumphold at five crossings)

From `python3 tools/crossings.py func lsel -j 4` on commit 9dfe977 (the select rail at 0.16 nA
per square, am_dumphold; unit array drawn and extracted, every other block schematic; reltol
1e-3), and the dumphold rows from `python3 tools/crossings.py func lsel dumphold -j 2` on commit
ea9fcbc (am_dumphold is the same in both).

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_wcs | x_ss_hot_bcs | x_ss_hot_lv |
|---|---|---|---|---|---|
| output, lowest (uA) | 3.807 | 7.268 | 3.644 | 7.611 | 5.575 |
| wrong states (errors) | 0 | 0 | 0 | 0 | 0 |
| overlap, smallest / largest (ns) | 5.81 / 5.89 | 14.15 / 14.24 | 5.87 / 5.93 | 10.73 / 10.82 | 15.99 / 16.09 |
| gross handover charge, worst (fC) | 1.37 | 3.18 | 1.31 | 2.42 | 2.97 |
| VDDA current (uA) | 54.9 | 87.5 | 52.4 | 95.2 | 67.7 |
| VC / unit gate peak-to-peak (mV) | 0.91 / 0.61 | 0.43 / 0.56 | 0.85 / 0.57 | 0.39 / 0.62 | 0.36 / 0.92 |
| ripple peak-to-peak (%) | 54.3 | 14.8 | 68.6 | 14.9 | 13.2 |
| lsel: select rail VSH (V) | 2.34 | 1.16 | 2.20 | 1.73 | 1.12 |
| lsel: overlap (ns) | 5.80 | 14.21 | 5.84 | 10.77 | 16.07 |
| lsel: pair midpoint skew, switch-on / switch-off (ns) | -0.03 / 0.05 | 0.22 / -0.49 | -0.02 / 0.04 | 0.11 / -0.27 | 0.25 / -0.51 |
| dumphold: SD against a summing node at 0 / 10 uA (mV) | -4.4 / -4.6 | -3.3 / -1.9 | -5.9 / -4.1 | -3.2 / -2.5 | -3.1 / -1.6 |
| railloop: loop gain at 1 Hz (dB) / phase margin (deg) | 2.3 / 140 | 48.4 / 75.8 | 0.4 / 163 | 54.6 / 74.6 | 44.1 / 76.4 |

Every output stays within 2 to 12 uA and every overlap within 4 to 20 ns, the longest 16.1 ns
at x_ss_hot_lv. VC stays within the 1 mV of vc_swing, with little margin at the two cold
crossings (0.91 and 0.85 mV). The handover charge misses its 0.3 fC here as at the corners, most
at the hot crossings, where the rising line of a pair crosses its midpoint 0.11 to 0.25 ns after
the falling one at a switch-on and 0.27 to 0.51 ns after it at a switch-off (lsel bench with the
drawn lines' loads; at the lock's corners 0.01 to 0.08 ns and 0.02 to 0.17 ns). Why the rising
line lags most when hot was not separated by a run. The railloop rows are from `signoff sim
build/crossings/crossings.toml railloop` on the change that split am_selrail's loop (7.4 pF on
GHR and GLR). At the two cold crossings with VDDA at 3.3 and 3.6 V the replica loop has almost
no gain: the string's top node GHR sits 60 mV below VDDA at x_ff_cold_wcs (operating point of
that deck), so XMGH runs out of headroom and VR, and with it VSH, is not regulated there (VSH
2.20 and 2.34 V); the outputs, the overlaps and the handover charge there are in the table
above. It is listed in signoff/pending. The lsel bench's figure in PD (0.20 to
0.40 uA) is a held-high line's follower current while the bench keeps the rail running; the
whole circuit's pd bench powers the rail down.

The sections below are from the full-swing select drivers of commit 06a0e71 and earlier, at the
first four crossings; their blocks, except am_lsel and the path bench's drivers, are unchanged.

The figures below are from one run of `python3 tools/crossings.py -j 2` on commit 06a0e71
(C_S 0.23 pF, C_VC 3.5 pF, the array's switches with one contact per terminal, the benches'
reltol 5e-4, the path bench's 1e-4), with the unit array drawn and extracted (capacitance only)
and every other block schematic. The path bench probes a unit's operating point by device name,
which the extracted array renumbers, so it runs on the schematic array (`--schematic`).
func and path ran again on commit b26bd64 (the dummy cascode XCD widened from 8u to 13u,
`python3 tools/crossings.py func path standby -j 1`, stopped during standby): func's figures
agree with those below to the digits shown, except VC at x_ff_cold_wcs (0.85 mV) and the unit
gate at x_ff_hot_lv (0.61 mV); the path rows below are from that rerun. The standby
bench ran at the crossings on commit 6388d04 (`python3 tools/crossings.py standby -j 2`).

## Whole circuit (func)

| figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_wcs | x_ss_hot_bcs |
|---|---|---|---|---|
| output, lowest / highest (uA) | 3.807 / 3.808 | 7.267 / 7.270 | 3.644 / 3.645 | 7.611 / 7.613 |
| wrong states (errors) | 0 | 0 | 0 | 0 |
| overlap, smallest / largest (ns) | 6.11 / 6.44 | 13.82 / 14.30 | 6.00 / 6.24 | 10.78 / 11.24 |
| VDDA current (uA) | 44.0 | 69.5 | 41.6 | 75.7 |
| within-state / rotation deviation, nominal devices (%) | 0.028 / 0.017 | 0.022 / 0.019 | 0.026 / 0.015 | 0.018 / 0.016 |
| ripple peak-to-peak (%) | 64.7 | 10.1 | 83.3 | 13.6 |
| VC peak-to-peak (mV) | 0.87 | 0.39 | 0.86 | 0.50 |
| unit gate peak-to-peak (mV) | 0.90 | 0.60 | 0.80 | 0.83 |

Every output stays within 2 to 12 uA, every overlap within 4 to 20 ns, and VC's swing within
the 1 mV of the row vc_swing at every crossing. On commit 42d43a2 (C_S 0.47 pF, C_VC 1.8 pF)
VC read 1.20 and 1.14 mV at the two cold crossings; C_VC at 3.5 pF takes the cascodes' gate
charge with half the step. The unit gate's swing misses the 0.1 mV of the row vg_swing here as
at the corners, and the ripple misses the stretch row's 0.5% (which names typical only); with
C_S at 0.23 pF the ripple is higher than on commit 42d43a2 (51.2% and 65.9% at the cold
crossings).

## Standby (enabled outputs' shift against all enabled, nominal devices)

| pattern | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_wcs | x_ss_hot_bcs |
|---|---|---|---|---|
| EN = 1110 (%) | 0.26 | 0.30 | 0.24 | 0.29 |
| EN = 1010 (%) | 0.16 | 0.34 | 0.16 | 0.33 |
| EN = 0101 (%) | 0.22 | 0.35 | 0.23 | 0.36 |

The worst pattern stays within the 0.5% of standby_shift at every crossing (0.36% at
x_ss_hot_bcs), as at the corners (0.30, 0.29 and 0.34% in CI). These patterns and figures are of
the dummy cascode on SD; the bench has not run at the crossings since am_dumphold holds SD and
the bench takes one pattern of each class (1110, 1100, 1000, 1010).

## Blocks

| bench, figure | x_ss_cold_hv | x_ff_hot_lv | x_ff_cold_wcs | x_ss_hot_bcs |
|---|---|---|---|---|
| ref: IREF (uA) | 3.809 | 7.271 | 3.645 | 7.613 |
| ref: start-up leg running / in PD (nA) | 35.2 / 0.000 | 9.7 / 0.045 | 33.5 / 0.000 | 17.2 / 0.009 |
| ref: VDDA in PD (nA) | 0.018 | 0.25 | 0.024 | 0.17 |
| ref: line, 2.4 to 3.6 V (%) | 0.33 | 0.17 | 0.49 | 0.12 |
| refloop: loop gain t_max | 0.5915 | 0.5874 | 0.5872 | 0.5927 |
| pdclamp: PD entry (us) / release (ns) | 2.51 / 52.1 | 5.30 / 16.0 | 2.46 / 19.4 | 4.06 / 41.4 |
| pdclamp: VDDA in PD (nA) | 0.029 | 1.55 | 0.037 | 0.66 |
| pdclamp: PDA with VDDL missing (V) | 3.60 | 2.39 | 3.30 | 3.30 |
| lsel: switch-on / switch-off (ns) | 2.18 / 7.75 | 1.72 / 14.74 | 1.11 / 6.70 | 2.02 / 12.05 |
| lsel: overlap (ns) | 5.56 | 13.02 | 5.59 | 10.03 |
| lsel: in PD (nA) | 0.18 | 0.96 | 0.16 | 0.37 |
| lpark: smallest dead time (ns) | 2.00 | 4.78 | 1.89 | 3.63 |
| path (schematic array): unit V_SD above V_dsat (V) | 0.257 | 0.313 | 0.252 | 0.344 |
| path: switch drop (mV) | 8.6 | 18.2 | 6.3 | 14.3 |
| path: unit gate error 100 ns after joining VG (mV) | 0.001 | 0.001 | 0.000 | 0.000 |
| path: charge into VG per park and unpark pair (fC) | 1.08 | 0.97 | 0.92 | 1.41 |
| path: charge into S0 when a parked group joins (fC) | -48.5 | -77.2 | -45.2 | -68.7 |
| dumphold: SD against a summing node at 0 / 5 / 10 uA (mV) | -4.4 / -3.9 / -4.6 | -3.3 / -2.6 / -1.9 | -5.9 / -5.4 / -4.1 | -3.2 / -1.9 / -2.5 |
| dumphold: 5 uA step, overshoot (%) / back within 1 mV (ns) | 2.2 / 78 | 2.9 / 100 | 1.3 / 82 | 2.9 / 103 |
| dumphold: follower SD / VC, peaking (dB) | 0.96 | 1.22 | 0.76 | 1.24 |

The dumphold rows are from `signoff sim` of the dumphold bench on the scratch configuration that
tools/crossings.py writes (schematic blocks), on the change that added am_dumphold.

The start-up leg stays within 50 nA running and 1 nA in PD at every crossing, and every dead
time of the gate-side drivers is over 1 ns. The pdclamp and ref figures in PD fell from 7 to 22 nA
(earlier revision) to under 2 nA since the re-arm pull-up is tied to VDDA in PD.

## Failures at the crossings

- path at x_ss_cold_hv and x_ff_cold_wcs: with the [spice] options' reltol of 5e-4 (taken to
  cut CI's CPU time) the transient operating point failed ('timestep too small'); with 1e-4 it
  runs, so benches/path.sp sets reltol 1e-4 for itself.
- vc_swing at x_ss_cold_hv and x_ff_cold_wcs: 1.20 and 1.14 mV against 1 mV on commit 42d43a2;
  met since C_VC is 3.5 pF (0.87 and 0.86 mV, above).
- refloop at x_ff_cold_wcs: ngspice found no direct operating point for the reference with its
  loop broken, and the transient fallback gave the zero-current state. Mended in the bench
  (doc/failures.md, "refloop: a false operating point"): t_max at the four crossings is now
  0.5915 / 0.5874 / 0.5872 / 0.5927 (x_ss_cold_hv, x_ff_hot_lv, x_ff_cold_wcs, x_ss_hot_bcs),
  from `signoff sim` of refloop on build/crossings/crossings.toml, schematic, after the re-arm
  pull-up became one long device.
- path, charge when a parked group joins: an earlier revision of the drain side read -278 fC
  at x_ss_cold_hv against -27 fC for the first cut; this revision reads -45 to -77 fC at the
  crossings (-32 to -58 fC with the 8u dummy cascode). The cause of the earlier figure was not separated.
