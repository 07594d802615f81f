# vg_swing, attempt 3: the crossings under a VDDA plate, the dump switch beside the unit

Runs: func at tt, slow and fast, `signoff sim signoff/ankle_mirror.toml func`, array extracted,
on commits c30f532 and e70e8a8.

Change: the dump switch placed next to the unit with a VDDA shield between the lower control
channel and the units (c30f532, 0.272 mV), then row B's lower control tracks run on Metal2 under
a VDDA Metal3 plate where they pass the gate-side straps (e70e8a8; array 99,256 um2, `signoff
run signoff/am_array.toml` SIGNOFF PASS, array_match 0.566%, coupling_vg 0.2251 fF,
coupling_summing 0.5862 fF).

Result: unit 0's gate 0.182 mV at tt, 0.277 mV at slow and 0.136 mV at fast, against 0.1 mV.

Analysis of what is left, from scratch runs on the extraction of e70e8a8 at tt: with unit 0's
C_gd cut the gate reads 0.114 mV, so the drain's 19 mV step at each handover (the drain side of
the switch charge, about 15 aC on a 95 fF gate behind a VG switch of about 14 kohm) carries
0.068 mV; VG itself moves 0.097 mV in the measured rotation while it settles from the units'
join. Halving the drain's share needs twice the gate capacitance, which the pre-charge cannot
supply (100 fF per gate read 3.88 mV and a ripple of 1.92% in a scratch run), a VG switch of half
the resistance, which puts about 0.45 fF into VG against the 0.3 fF coupling_vg row, or a
smaller drain step, which is the handover charge itself. A further shield on each park line
read 0.180 mV and was not kept.
