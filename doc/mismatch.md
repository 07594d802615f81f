# Mismatch runs outside CI

CI runs the mismatch bench (mc: func with the kit's mismatch cards) over 30 fixed samples at tt.
Two longer runs were made outside CI, both at tt with the unit array drawn and extracted
(capacitance only) and every other block schematic.

## 100 samples

    make mc SAMPLES=100        # signoff sim signoff/ankle_mirror.toml mc --corner tt --samples 100

Run with -j 2 on commit 8787e86, before the re-arm pull-up of am_ref became one long device and
before the benches' reltol went from 1e-4 to 5e-4; neither bears on the steady rotation that mc
measures (the start-up leg is off, and reltol 5e-4 moved func's matching figures by under
0.0002 points at tt). The 30-sample column is the CI run of that commit.

| figure | 30 samples (CI) | 100 samples |
|---|---|---|
| state_match: within-state deviation, mean + 3 sigma (%) | 0.56 | 0.576 (mean 0.261, sigma 0.105, largest 0.508) |
| rotation_match: rotation-average deviation, mean + 3 sigma (%) | 0.050 | 0.0498 (mean 0.0227, sigma 0.0091, largest 0.0515) |
| overlap, smallest over the samples (ns) | 7.73 | 7.72 (sample 84); largest 8.18 |
| ripple peak-to-peak (%) | 27.6 to 32.5 | 27.6 to 33.2 (mean 30.2) |
| VC peak-to-peak (mV) | | 0.87 to 0.94 |
| unit 0 gate peak-to-peak (mV) | | 0.81 to 0.91 |
| VDDA current (uA) | | 49.8 to 57.6 (mean 53.5) |
| output current, rotation average (uA) | | 4.60 to 5.53 (mean 5.04, sigma 0.21) |

The absolute output current varies 4.1% (one sigma) between samples, the same for all four
outputs: it is the reference's own mismatch (its resistor and its 1:4 pair), which the rotation
does not average. The specification's 5 uA row (func_typical, 10%) is a typical-corner figure on
nominal devices; one sample of the hundred lies 10.7% from 5 uA.

Standby's worst enable pattern was not run over 100 samples (about 320 CPU-s per sample);
it is listed in signoff/pending as mc_standby_100. A standby run over the CI's 30 seeds
(`signoff sim signoff/ankle_mirror.toml standby --corner tt --samples 30 -j 2`, commit 212845e)
was stopped after 9 samples to free the machine for CI: EN = 0101 was the worst pattern in each,
with shift_pct 0.88 to 1.22% (nominal devices 1.05%); EN0 low gave 0.06 to 0.21%.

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
