* path: am_master, am_filtcas and am_array in state k = 0, all groups run; group 0 rejoins
.include $ROOT/cells/am_master.spice
.include $ROOT/cells/am_lpark.spice
.include $ROOT/cells/am_lsel.spice
.include $ROOT/cells/am_selrail.spice
.include $ROOT/cells/am_filtcas.spice
.include $ROOT/cells/am_dumphold.spice
.include $ROOT/cells/am_array.spice

* the transient operating point fails at ss, -40 C and at ff, -40 C, wcs (crossings) with the
* [spice] options' reltol 5e-4 and runs with 1e-4
.option reltol=1e-4

* supplies: the master on its own ammeter
vdd VDDA 0 {vdd}
vmm VDDA VDDAM 0

* am_ref stand-ins: IREF and IREFP sinks, VBN from a 1.25 uA NMOS diode
iref VGM 0 5u
irefp VGP 0 5u
vdb VDDB 0 {vdd}
ibn VDDB VBN 1.25u
XNBD VBN VBN 0 0 sg13_hv_nmos w=2u l=4u ng=1
* VBP from a 1.25 uA PMOS diode, as am_ref's core mirror
ibp VBP 0 1.25u
XPBD VBP VBP VDDB VDDB sg13_hv_pmos w=6u l=4u ng=1

xm VDDAM 0 VBN VGM VGP VC am_master
* select rail: the other groups' select lines sit at VSH (off) or VSS
xr VDDA 0 VGM VC VBN VBP 0 VDDA VSH GH VR VR am_selrail
xf VDDA 0 VGM VG VGP VC S0 S1 S2 S3 OUT0 OUT1 OUT2 OUT3 am_filtcas
xh VDDA 0 VBN VGP VC SD am_dumphold
* ammeters into the array's VG and VGP ports: charge per park and unpark pair
vqg VG VGA 0
vqp VGP VGPA 0
xa VDDA 0 VGA VGPA S0 S1 S2 S3 SD
+ g0s0 VSH VSH VSH  VSH 0 VSH VSH  VSH VSH 0 VSH  VSH VSH VSH 0
+ g0dmpb VSH VSH VSH
+ g0run VDDA VDDA VDDA
+ g0runb 0 0 0
+ g0pch 0 0 0
+ g0pchb VDDA VDDA VDDA
+ g0prkb VDDA VDDA VDDA
+ g0s0t 0 0 0  0 VSH 0 0  0 0 VSH 0  0 0 0 VSH
+ g0dmpt 0 0 0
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

* group 0 from its own drivers, VDDL inputs with 0.2 ns edges through 2 kohm, as in the top:
* 1 us: SEL0 low, PARK high (park); 3 us: PRE high (pre-charge, dump on);
* 3.5 us: PARK and PRE low, SEL0 high (join S0; the dump opens on the shifter's slow edge)
vddl VDDL 0 {vddl}
xls VDDA VDDL 0 VSH GH VDDA SEL g0s0 g0s0t am_lsel
xld VDDA VDDL 0 VSH GH VDDA PARK g0dmpb g0dmpt am_lsel
xlp VDDA VDDL 0 PARK PRE g0run g0runb g0pch g0pchb g0prkb am_lpark
* wire on each gate-side line
cr0 g0run 0 40f
crb0 g0runb 0 40f
cp0 g0pch 0 40f
cpb0 g0pchb 0 40f
ck0 g0prkb 0 40f
vsl sls 0 pwl(0 {vddl} 1u {vddl} 1.0002u 0 3.5u 0 3.5002u {vddl})
vpk pks 0 pwl(0 0 1u 0 1.0002u {vddl} 3.5u {vddl} 3.5002u 0)
vpr prs 0 pwl(0 0 3u 0 3.0002u {vddl} 3.5u {vddl} 3.5002u 0)
rsl sls SEL 2k
rpk pks PARK 2k
rpr prs PRE 2k
* stand-in for the group that leaves S0 at a step: 5 uA while group 0 is off
* S0, off 5 ns after the join; its charge is taken out of q_join exactly
ifd VDDA fdm pwl(0 0 0.99u 0 0.991u 5u 3.505u 5u 3.506u 0)
vfd fdm S0 0

.control
set num_threads=1
save v(VDDA) v(VGM) v(VG) v(VGP) v(VC) v(S0) v(OUT0) v(xa.D0) v(xa.G0)
+ i(vqg) i(vqp) i(vmm) i(vam0) i(vam1) i(vam2) i(vam3) i(vfd)
+ @n.xa.xmu0.nsg13_hv_pmos[vdss] @n.xf.xc0.nsg13_hv_pmos[vdss] @n.xa.xmu0.nsg13_hv_pmos[vth]
+ @n.xf.xc0.nsg13_hv_pmos[gm] @n.xf.xc0.nsg13_hv_pmos[ids]
op
let iout0_ua = i(vam0)*1e6
let iout1_ua = i(vam1)*1e6
let iout2_ua = i(vam2)*1e6
let iout3_ua = i(vam3)*1e6
let ivdda_ua = i(vmm)*1e6 - 10
let vsd_unit_v = v(VDDA) - v(xa.D0)
let vsd_unit_margin_v = vsd_unit_v - @n.xa.xmu0.nsg13_hv_pmos[vdss]
let vsd_casc_margin_v = v(S0) - v(OUT0) - @n.xf.xc0.nsg13_hv_pmos[vdss]
let vsd_casc_margin_125_v = v(S0) - 1.25 - @n.xf.xc0.nsg13_hv_pmos[vdss]
let vout0_v = v(OUT0)
let vg_v = v(VG)
let vgp_v = v(VGP)
let vc_v = v(VC)
let vsw_drop_mv = (v(xa.D0) - v(S0))*1e3
let casc_gmid = @n.xf.xc0.nsg13_hv_pmos[gm]/@n.xf.xc0.nsg13_hv_pmos[ids]
let unit_vov_v = (v(VDDA) - v(VG)) - @n.xa.xmu0.nsg13_hv_pmos[vth]
print iout0_ua iout1_ua iout2_ua iout3_ua ivdda_ua
print vsd_unit_v vsd_unit_margin_v vsd_casc_margin_v vsd_casc_margin_125_v
print vout0_v vg_v vgp_v vc_v vsw_drop_mv casc_gmid unit_vov_v
tran 0.5n 4u 0 0.5n
meas tran qout integ i(vam0) from=3.5u to=3.7u
meas tran qfd integ i(vfd) from=3.5u to=3.7u
meas tran iss avg i(vam0) from=3.8u to=4u
* unit gate against VG 100 ns after joining
meas tran g0j find v(xa.G0) at=3.6u
meas tran vgj find v(VG) at=3.6u
let vgate_err_mv = (g0j - vgj)*1e3
let q_join_fc = (qout - qfd - iss*200e-9)*1e15
let iss_ua = iss*1e6
print q_join_fc iss_ua vgate_err_mv
* net charge into VG over the park and unpark pair, and at each half, beyond the running
* leakage (the park switches' off current, 0.9 us before the park); it includes the
* parked units' leakage from their gates at VDDA into VG
meas tran ia_run avg i(vqg) from=0.1u to=0.9u
meas tran qa_park integ i(vqg) from=0.9u to=2.9u
meas tran qa_unpark integ i(vqg) from=2.9u to=3.9u
let q_vg_park_fc = -(qa_park - ia_run*2u)*1e15
let q_vg_unpark_fc = -(qa_unpark - ia_run*1u)*1e15
let q_vg_pair_fc = q_vg_park_fc + q_vg_unpark_fc
let i_vg_run_pa = -ia_run*1e12
print q_vg_park_fc q_vg_unpark_fc q_vg_pair_fc i_vg_run_pa
.endc
.end
