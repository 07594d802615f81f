* array: the drawn array alone in its four static states, master and output cascodes around it
.include $ROOT/cells/am_master.spice
.include $ROOT/cells/am_filtcas.spice
.include $ROOT/cells/am_dumphold.spice

vdd VDDA 0 {vdd}

* IREF and IREFP: 5 uA each through NMOS mirrors (a sink's output resistance)
vdb VDDB 0 {vdd}
iref VDDB NR 5u
XNR NR NR 0 0 sg13_hv_nmos w=4u l=4u ng=1
XNI VGM NR 0 0 sg13_hv_nmos w=4u l=4u ng=1
irefp VDDB NP 5u
XNPD NP NP 0 0 sg13_hv_nmos w=4u l=4u ng=1
XNPI VGP NP 0 0 sg13_hv_nmos w=4u l=4u ng=1
* VBN from a 1.25 uA NMOS diode
ibn VDDB VBN 1.25u
XNBD VBN VBN 0 0 sg13_hv_nmos w=2u l=4u ng=1

xm VDDA 0 VBN VGM VGP VC am_master
xf VDDA 0 VGM VG VGP VC S0 S1 S2 S3 OUT0 OUT1 OUT2 OUT3 am_filtcas
xh VDDA 0 VBN VGP VC SD am_dumphold
xa VDDA 0 VG VGP S0 S1 S2 S3 SD
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+ dmpb dmpb dmpb dmpb run run run run runb runb runb runb
+ pch pch pch pch pchb pchb pchb pchb prkb prkb prkb prkb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ dmpt dmpt dmpt dmpt
+ am_array

* outputs into diode loads through ammeters
vam0 OUT0 L0 0
vam1 OUT1 L1 0
vam2 OUT2 L2 0
vam3 OUT3 L3 0
XL0 L0 L0 0 0 sg13_hv_nmos w=2u l=1u ng=1
XL1 L1 L1 0 0 sg13_hv_nmos w=2u l=1u ng=1
XL2 L2 L2 0 0 sg13_hv_nmos w=2u l=1u ng=1
XL3 L3 L3 0 0 sg13_hv_nmos w=2u l=1u ng=1

* static controls through 2 kohm: gates on VG, no pre-charge, no park, no dump (DMPT low)
vrun rund 0 {vdd}
vrunb runbd 0 0
vpch pchd 0 0
vpchb pchbd 0 {vdd}
vprkb prkbd 0 {vdd}
vdmpb dmpbd 0 {vdd}
vdmpt dmptd 0 0
rrun rund run 2k
rrunb runbd runb 2k
rpch pchd pch 2k
rpchb pchbd pchb 2k
rprkb prkbd prkb 2k
rdmpb dmpbd dmpb 2k
rdmpt dmptd dmpt 2k
* drain switch SELB[4g+j] low when group g feeds S_j; state 0: j = g
vs0 s0d 0 0
vs1 s1d 0 {vdd}
vs2 s2d 0 {vdd}
vs3 s3d 0 {vdd}
vs4 s4d 0 {vdd}
vs5 s5d 0 0
vs6 s6d 0 {vdd}
vs7 s7d 0 {vdd}
vs8 s8d 0 {vdd}
vs9 s9d 0 {vdd}
vs10 s10d 0 0
vs11 s11d 0 {vdd}
vs12 s12d 0 {vdd}
vs13 s13d 0 {vdd}
vs14 s14d 0 {vdd}
vs15 s15d 0 0
rs0 s0d b0 2k
rs1 s1d b1 2k
rs2 s2d b2 2k
rs3 s3d b3 2k
rs4 s4d b4 2k
rs5 s5d b5 2k
rs6 s6d b6 2k
rs7 s7d b7 2k
rs8 s8d b8 2k
rs9 s9d b9 2k
rs10 s10d b10 2k
rs11 s11d b11 2k
rs12 s12d b12 2k
rs13 s13d b13 2k
rs14 s14d b14 2k
rs15 s15d b15 2k
* compensating lines SELT[n]: the complement of SELB[n]
vt0 t0d 0 {vdd}
vt1 t1d 0 0
vt2 t2d 0 0
vt3 t3d 0 0
vt4 t4d 0 0
vt5 t5d 0 {vdd}
vt6 t6d 0 0
vt7 t7d 0 0
vt8 t8d 0 0
vt9 t9d 0 0
vt10 t10d 0 {vdd}
vt11 t11d 0 0
vt12 t12d 0 0
vt13 t13d 0 0
vt14 t14d 0 0
vt15 t15d 0 {vdd}
rt0 t0d t0 2k
rt1 t1d t1 2k
rt2 t2d t2 2k
rt3 t3d t3 2k
rt4 t4d t4 2k
rt5 t5d t5 2k
rt6 t6d t6 2k
rt7 t7d t7 2k
rt8 t8d t8 2k
rt9 t9d t9 2k
rt10 t10d t10 2k
rt11 t11d t11 2k
rt12 t12d t12 2k
rt13 t13d t13 2k
rt14 t14d t14 2k
rt15 t15d t15 2k

.control
set num_threads=1
save i(vam0) i(vam1) i(vam2) i(vam3) v(VDDA)
* each op is a plot of its own: results pass between them in variables
op
let vh = v(VDDA)
set vhigh = "$&vh"
* state 0 measured
let cur = vector(4)
let cur[0] = i(vam0)
let cur[1] = i(vam1)
let cur[2] = i(vam2)
let cur[3] = i(vam3)
let dev = vecmax(abs(cur - mean(cur)) / mean(cur)) * 100
let avg = mean(cur) * 1e6
set dev0 = "$&dev"
set avg0 = "$&avg"
echo state 0: $&cur
* state 1: group g feeds S((g+1) mod 4)
alter vs0 dc = $vhigh
alter vt0 dc = 0
alter vs5 dc = $vhigh
alter vt5 dc = 0
alter vs10 dc = $vhigh
alter vt10 dc = 0
alter vs15 dc = $vhigh
alter vt15 dc = 0
alter vs1 dc = 0
alter vt1 dc = $vhigh
alter vs6 dc = 0
alter vt6 dc = $vhigh
alter vs11 dc = 0
alter vt11 dc = $vhigh
alter vs12 dc = 0
alter vt12 dc = $vhigh
op
* state 1 measured
let cur = vector(4)
let cur[0] = i(vam0)
let cur[1] = i(vam1)
let cur[2] = i(vam2)
let cur[3] = i(vam3)
let dev = vecmax(abs(cur - mean(cur)) / mean(cur)) * 100
let avg = mean(cur) * 1e6
set dev1 = "$&dev"
set avg1 = "$&avg"
echo state 1: $&cur
* state 2: group g feeds S((g+2) mod 4)
alter vs1 dc = $vhigh
alter vt1 dc = 0
alter vs6 dc = $vhigh
alter vt6 dc = 0
alter vs11 dc = $vhigh
alter vt11 dc = 0
alter vs12 dc = $vhigh
alter vt12 dc = 0
alter vs2 dc = 0
alter vt2 dc = $vhigh
alter vs7 dc = 0
alter vt7 dc = $vhigh
alter vs8 dc = 0
alter vt8 dc = $vhigh
alter vs13 dc = 0
alter vt13 dc = $vhigh
op
* state 2 measured
let cur = vector(4)
let cur[0] = i(vam0)
let cur[1] = i(vam1)
let cur[2] = i(vam2)
let cur[3] = i(vam3)
let dev = vecmax(abs(cur - mean(cur)) / mean(cur)) * 100
let avg = mean(cur) * 1e6
set dev2 = "$&dev"
set avg2 = "$&avg"
echo state 2: $&cur
* state 3: group g feeds S((g+3) mod 4)
alter vs2 dc = $vhigh
alter vt2 dc = 0
alter vs7 dc = $vhigh
alter vt7 dc = 0
alter vs8 dc = $vhigh
alter vt8 dc = 0
alter vs13 dc = $vhigh
alter vt13 dc = 0
alter vs3 dc = 0
alter vt3 dc = $vhigh
alter vs4 dc = 0
alter vt4 dc = $vhigh
alter vs9 dc = 0
alter vt9 dc = $vhigh
alter vs14 dc = 0
alter vt14 dc = $vhigh
op
* state 3 measured
let cur = vector(4)
let cur[0] = i(vam0)
let cur[1] = i(vam1)
let cur[2] = i(vam2)
let cur[3] = i(vam3)
let dev = vecmax(abs(cur - mean(cur)) / mean(cur)) * 100
let avg = mean(cur) * 1e6
set dev3 = "$&dev"
set avg3 = "$&avg"
echo state 3: $&cur
let devs = vector(4)
let devs[0] = $dev0
let devs[1] = $dev1
let devs[2] = $dev2
let devs[3] = $dev3
let avgs = vector(4)
let avgs[0] = $avg0
let avgs[1] = $avg1
let avgs[2] = $avg2
let avgs[3] = $avg3
let state_dev_pct = vecmax(devs)
let iout_mean_ua = mean(avgs)
print state_dev_pct iout_mean_ua
.endc
.end
