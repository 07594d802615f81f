* dumphold: am_dumphold beside a summing node; SD's level against S0 for 0 to 10 uA, its steps and its loop
.include $ROOT/cells/am_master.spice
.include $ROOT/cells/am_filtcas.spice
.include $ROOT/cells/am_dumphold.spice

vdd VDDA 0 {vdd}

* am_ref stand-ins, as in the array bench: IREF and IREFP through NMOS mirrors, VBN from a diode
vdb VDDB 0 {vdd}
iref VDDB NR 5u
XNR NR NR 0 0 sg13_hv_nmos w=4u l=4u ng=1
XNI VGM NR 0 0 sg13_hv_nmos w=4u l=4u ng=1
irefp VDDB NP 5u
XNPD NP NP 0 0 sg13_hv_nmos w=4u l=4u ng=1
XNPI VGP NP 0 0 sg13_hv_nmos w=4u l=4u ng=1
ibn VDDB VBN 1.25u
XNBD VBN VBN 0 0 sg13_hv_nmos w=2u l=4u ng=1

xm VDDA 0 VBN VGM VGP VC am_master
xf VDDA 0 VGM VG VGP VC S0 S1 S2 S3 OUT0 OUT1 OUT2 OUT3 am_filtcas
* S0 carries four units' current as in a running state; the other outputs idle
is0 VDDA S0 5u
XL0 OUT0 OUT0 0 0 sg13_hv_nmos w=2u l=1u ng=1
XL1 OUT1 OUT1 0 0 sg13_hv_nmos w=2u l=1u ng=1
XL2 OUT2 OUT2 0 0 sg13_hv_nmos w=2u l=1u ng=1
XL3 OUT3 OUT3 0 0 sg13_hv_nmos w=2u l=1u ng=1

* the holder: its VC through a small-signal source (the follower's response); on SD about
* 0.5 pF, the array's extracted SD wiring (0.37 pF) with its switches' junctions
vacv VC VCH dc 0 ac 1
xh VDDA 0 VBN VGP VCH SD am_dumphold
csd SD 0 0.5p
* current into SD: none, a group pre-charging (5 uA), two (10 uA), each step in 1 ns
isd VDDA SD dc 0 pwl(0 0 1u 0 1.001u 5u 2u 5u 2.001u 10u 3u 10u 3.001u 0 4u 0 4.001u 5u 5u 5u)

.control
set num_threads=1
* SD against S0 at 0, 5 and 10 uA
dc isd 0 10u 5u
let off = (v(SD) - v(S0)) * 1e3
let sd_off_0_mv = off[0]
let sd_off_5_mv = off[1]
let sd_off_10_mv = off[2]
let s0_v = v(S0)[1]
let x_v = v(xh.X)[2]
print sd_off_0_mv sd_off_5_mv sd_off_10_mv s0_v x_v
* follower response SD / VC: its peaking shows the loop's damping
op
ac dec 40 1k 1G
let h = mag(v(SD))
let hdb = db(v(SD))
meas ac h_lf find hdb at=1k
meas ac h_pk max hdb
let peak_db = h_pk - h_lf
let hbw = h_lf - 3
meas ac f3db_hz when hdb=hbw fall=last
print peak_db f3db_hz
* steps of the current into SD: the largest excursion and the time back within 1 mV
tran 0.2n 5u
let dev = (v(SD) - v(S0)) * 1e3
meas tran dev_up max dev from=1u to=2u
meas tran dev_up2 max dev from=2u to=3u
meas tran dev_down min dev from=3u to=4u
meas tran dev_up3 max dev from=4u to=5u
meas tran end_up find dev at=1.99u
meas tran end_up2 find dev at=2.99u
meas tran end_down find dev at=3.99u
* overshoot: the excursion of the other sign after the 0 to 5 uA step, against the first
meas tran under_up min dev from=1u to=2u
let overshoot_pct = 100 * abs(min(under_up - end_up, 0)) / (dev_up - end_up)
* settling: back within 1 mV of the level at the end of the step's microsecond
let dev_e1 = dev - end_up
let dev_e3 = dev - end_down
meas tran settle_up when dev_e1=1 fall=last from=1u to=2u
meas tran settle_down when dev_e3=-1 rise=last from=3u to=4u
let settle_up_ns = (settle_up - 1u) * 1e9
let settle_down_ns = (settle_down - 3u) * 1e9
print dev_up dev_up2 dev_down dev_up3 end_up end_up2 end_down overshoot_pct settle_up_ns settle_down_ns
.endc
.end
