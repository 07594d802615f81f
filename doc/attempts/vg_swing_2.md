# vg_swing, attempt 2: the gate-side straps shortened

Run: func at tt, `signoff sim signoff/ankle_mirror.toml func --corner tt`, array extracted, on
commit c86f97a.

Change: the straps of the RUN, RUNB, PCH and PCHB lines placed nearest the rows and each only as
tall as its own tracks, so that half as many select tracks cross them (array 97,271 um2;
`signoff run signoff/am_array.toml` SIGNOFF PASS, array_match 0.613%, coupling_vg 0.2251 fF,
coupling_summing 0.5936 fF).

Result: unit 0's gate 0.362 to 0.270 mV peak-to-peak against 0.1 mV. The VG switch's channel
still carries the gate-side lines' movement where the remaining select tracks cross their
straps (doc/failures.md, "vg_swing: the path separated").
