# Mismatch runs outside CI

CI runs the mismatch bench (mc: func with the kit's mismatch cards) over 30 fixed samples at tt.
The runs below were made outside CI, all at tt with the unit array drawn and extracted
(capacitance only) and every other block schematic. Every run below is of the full-swing select
drivers and the dummy cascode on SD; none has been repeated since the select rail and
am_dumphold, whose 30-sample figures are the CI's (README). Three 30-sample runs of scratch
configurations with only the select rail's replica density changed are in doc/failures.md
("Select rail: the off switches' leakage spoiled the rotation average").

## 100 samples

    make mc SAMPLES=100        # signoff sim signoff/ankle_mirror.toml mc --corner tt --samples 100

Run with -j 2 on commit 06a0e71 (C_S 0.23 pF, C_VC 3.5 pF, the array's switches with one
contact per terminal). The release differs from it in the dummy cascode XCD (13u instead of
8u), which carries current only while a group pre-charges before it unparks or hands its
current over into park; with every output enabled, as in mc, the sequencer does neither. The 30-sample column is the CI run of commit 6388d04.

| figure | 30 samples (CI) | 100 samples |
|---|---|---|
| state_match: within-state deviation, mean + 3 sigma (%) | 0.52 | 0.535 (mean 0.256, sigma 0.093, largest 0.583) |
| rotation_match: rotation-average deviation, mean + 3 sigma (%) | 0.051 | 0.0487 (mean 0.0218, sigma 0.0090, largest 0.0468) |
| overlap, smallest over the samples (ns) | 7.71 (sample 19) | 7.71 (sample 19); largest 8.17 |
| ripple peak-to-peak (%) | | 35.5 to 44.1 (mean 39.1) |
| VC peak-to-peak (mV) | | 0.64 to 0.69 |
| unit 0 gate peak-to-peak (mV) | | 0.79 to 0.88 |
| VDDA current (uA) | | 49.3 to 57.1 (mean 53.4) |
| output current, rotation average (uA) | | 4.51 to 5.48 (mean 5.04, sigma 0.21) |

The absolute output current varies 4.2% (one sigma) between samples, the same for all four
outputs: it is the reference's own mismatch (its resistor and its 1:4 pair), which the rotation
does not average. The specification's 5 uA row (func_typical, 10%) is a typical-corner figure on
nominal devices; the farthest of the hundred samples lies 9.9% from 5 uA.

An earlier run of 100 samples on commit 8787e86 (C_S 0.47 pF, C_VC 1.8 pF, the PCell's
full contact strips) gave state_match 0.576%, rotation_match 0.0498%, smallest overlap 7.72 ns
and ripple 27.6 to 33.2%; its samples draw other values, since am_ref's devices changed after it.

## Standby over mismatch samples

    signoff sim signoff/ankle_mirror.toml standby --corner tt --samples 30 -j 6

Run on commit 6388d04 over the CI's 30 seeds (the standby bench costs about 320 CPU-s a
sample; 100 samples, about 9 CPU-hours, were started twice and stopped each time the design
changed under them, and are not run: signoff/pending, mc_standby_100). Enabled outputs' shift
against all enabled, largest of the enabled outputs:

| pattern | nominal devices | 30 samples: range | mean / sigma | mean + 3 sigma |
|---|---|---|---|---|
| EN = 1110 (%) | 0.26 | 0.18 to 0.36 | 0.267 / 0.045 | 0.40 |
| EN = 1010 (%) | 0.26 | 0.04 to 0.43 | 0.241 / 0.098 | 0.54 |
| EN = 0101 (%) | 0.30 | 0.10 to 0.48 | 0.291 / 0.099 | 0.59 |
| worst of the three (%) | 0.30 | 0.28 to 0.48 (sample 24) | 0.337 / 0.056 | 0.51 |

Every sample's worst pattern is within standby_shift's 0.5% (a nominal-device row); the worst
was 0101 in 16 samples and 1110 in 14. Mean plus three sigma of the worst pattern is 0.51%.
On commit 212845e (dummy cascode 8u) 9 samples had given 0.88 to 1.22%.

## The overlap tie: overlap stretched to 20 ns

    make overlap               # python3 tools/overlap.py func mc --samples 30 -j 4

tools/overlap.py writes a scratch copy of am_lsel in build/overlap/ whose delay capacitor XCW is
24u wide instead of 3u (nothing else differs; a test checks it), and a scratch configuration that
uses it with the project's benches and no locked file. Func with the copy hands over with 0
errors and overlaps of 20.18 to 20.44 ns at tt. Both runs below use the same 30 seeds, on
commit 8787e86.

| figure (30 samples, tt) | product (7.7 to 8.1 ns) | overlap 19.9 to 20.6 ns |
|---|---|---|
| rotation_match, mean + 3 sigma (%) | 0.0504 | 0.0659 |
| rot_dev mean / sigma (%) | 0.0236 / 0.0089 | 0.0302 / 0.0119 |
| state_match, mean + 3 sigma (%) | 0.563 | 0.567 |
| ripple, range (%) | 27.6 to 32.5 | 26.8 to 33.6 |
| VDDA current, mean (uA) | 53.7 | 60.5 |

rot_dev rose in 29 of the 30 samples, by 0.0156 points in mean + 3 sigma for 12.4 ns more
overlap: 0.00126 points per ns. Taken as linear in the overlap (two points only), the tie carries
about 0.010 of the product's 0.050%, and each output's share is about 0.0039% (one sigma) at
7.9 ns, against the architecture's 0.03% budget for it. The added deviation follows each
output's existing deviation (correlation 0.76), so it does not add in quadrature. On nominal
devices the tie adds nothing (rot_dev 0.0094% against 0.0088%). The higher VDDA current is the
scratch copy's own: the wider capacitor slows node W and lengthens an inverter's crossing
current.
