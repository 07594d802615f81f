* am_lsel: two select shifters on the select rail, overlap, pair timing, power-down and leakage
.include $ROOT/cells/am_ref.spice
.include $ROOT/cells/am_master.spice
.include $ROOT/cells/am_selrail.spice
.include $ROOT/cells/am_lsel.spice

* supplies: one ammeter source per shifter, one for the bias blocks
vdda1 VDDA1 0 {vdd}
vdda2 VDDA2 0 {vdd}
vddb VDDB 0 {vdd}
* VDDL drops to 0 during power-down (6 to 7 us) and returns (10 to 10.2 us)
vddl VDDL 0 PWL(0 {vddl} 6u {vddl} 7u 0 10u 0 10.2u {vddl})

* bias: reference, master and select rail running throughout (the whole circuit's pd bench
* powers them down); the shifters alone see PDB
vpdr PDR 0 0
vpdbr PDBR 0 {vdd}
xref VDDB 0 PDR PDBR VGM VGP VBN VBP am_ref
xm VDDB 0 VBN VGM VGP VC am_master
xrail VDDB 0 VGM VC VBN VBP PDR PDBR VSH GH VR VR am_selrail

* PDB: VDDA level, low from 2 us to 10.5 us, through 2 kohm
vpdb PDBS 0 PWL(0 {vdd} 2.0u {vdd} 2.0002u 0 10.5u 0 10.5002u {vdd})
rpdb PDBS PDB 2k

* select drivers: 0.2 ns edges through 2 kohm
* instance 1 rises at 200 ns, falls at 1200 ns; instance 2 the reverse;
* instance 2's high input follows VDDL in power-down
va1 AS1 0 PWL(0 0 200n 0 200.2n {vddl} 1200n {vddl} 1200.2n 0)
va2 AS2 0 PWL(0 {vddl} 200n {vddl} 200.2n 0 1200n 0 1200.2n {vddl} 6u {vddl} 7u 0 10u 0 10.2u {vddl})
ra1 AS1 A1 2k
ra2 AS2 A2 2k
x1 VDDA1 VDDL 0 VSH GH PDB A1 YB1 YT1 am_lsel
x2 VDDA2 VDDL 0 VSH GH PDB A2 YB2 YT2 am_lsel

* line loads of the drawn array: SELB0 119.8 fF and SELT0 141.5 fF in all, 38.6 fF of it between
* the two (signoff extract signoff/am_array.toml am_array, commit e70e8a8); the rest to ground
* here, as the lines beside them sit still
cb1 YB1 0 81.2f
ct1 YT1 0 102.9f
cp1 YB1 YT1 38.6f
cb2 YB2 0 81.2f
ct2 YT2 0 102.9f
cp2 YB2 YT2 38.6f
* the devices on each pair: four drain switches on YB, eight compensating devices on YT (0.44u,
* as in the array), their channels on a copy of the rail's summing-node replica
esn SN 0 xrail.RD 0 1
xs10 SN YB1 SN VDDA1 sg13_hv_pmos w=1u l=0.5u ng=1
xs11 SN YB1 SN VDDA1 sg13_hv_pmos w=1u l=0.5u ng=1
xs12 SN YB1 SN VDDA1 sg13_hv_pmos w=1u l=0.5u ng=1
xs13 SN YB1 SN VDDA1 sg13_hv_pmos w=1u l=0.5u ng=1
xc10 SN YT1 SN VDDA1 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc11 SN YT1 SN VDDA1 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc12 SN YT1 SN VDDA1 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc13 SN YT1 SN VDDA1 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc14 SN YT1 SN VDDA1 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc15 SN YT1 SN VDDA1 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc16 SN YT1 SN VDDA1 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc17 SN YT1 SN VDDA1 sg13_hv_pmos w=0.44u l=0.5u ng=1
xs20 SN YB2 SN VDDA2 sg13_hv_pmos w=1u l=0.5u ng=1
xs21 SN YB2 SN VDDA2 sg13_hv_pmos w=1u l=0.5u ng=1
xs22 SN YB2 SN VDDA2 sg13_hv_pmos w=1u l=0.5u ng=1
xs23 SN YB2 SN VDDA2 sg13_hv_pmos w=1u l=0.5u ng=1
xc20 SN YT2 SN VDDA2 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc21 SN YT2 SN VDDA2 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc22 SN YT2 SN VDDA2 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc23 SN YT2 SN VDDA2 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc24 SN YT2 SN VDDA2 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc25 SN YT2 SN VDDA2 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc26 SN YT2 SN VDDA2 sg13_hv_pmos w=0.44u l=0.5u ng=1
xc27 SN YT2 SN VDDA2 sg13_hv_pmos w=0.44u l=0.5u ng=1

.ic v(x1.X)={vdd} v(x1.Y)=0 v(x2.X)=0 v(x2.Y)={vdd}
.control
save v(A1) v(A2) v(YB1) v(YT1) v(YB2) v(YT2) v(VSH) v(GH) v(VDDA1) v(VDDL) i(vdda1) i(vdda2) i(vddl)
* largest step 5 ns: the edges are resolved by the truncation-error control (no XSPICE here, trtol
* 7); against 0.5 ns the overlaps moved under 0.003 ns and the leakage 0.6% at slow, for a fifth
* of the CPU (doc/failures.md, "CI time: cut to 150 CPU-minutes")
tran 10p 11.5u 0 5n
* the lines' midpoint: half the select rail at the start
let vh = v(VSH)[0]/2
let vlh = v(VDDL)[0]/2
* edge 1: A1 rises (switch on), A2 falls (switch off)
meas tran ton1 trig v(A1) val=$&vlh rise=1 targ v(YB1) val=$&vh fall=1
meas tran toff1 trig v(A2) val=$&vlh fall=1 targ v(YB2) val=$&vh rise=1
meas tran ov1 trig v(YB1) val=$&vh fall=1 targ v(YB2) val=$&vh rise=1
* edge 2: the reverse
meas tran ton2 trig v(A2) val=$&vlh rise=1 targ v(YB2) val=$&vh fall=1
meas tran toff2 trig v(A1) val=$&vlh fall=1 targ v(YB1) val=$&vh rise=1
meas tran ov2 trig v(YB2) val=$&vh fall=1 targ v(YB1) val=$&vh rise=1
* static VDDA current in run (both states), in PD with VDDL (A low, A high), in PD without VDDL
meas tran irun1 avg i(vdda1) from=1.9u to=2.0u
meas tran irun2 avg i(vdda2) from=1.9u to=2.0u
meas tran irunl avg i(vddl) from=1.9u to=2.0u
meas tran ipd1 avg i(vdda1) from=5u to=6u
meas tran ipd2 avg i(vdda2) from=5u to=6u
meas tran ipd3 avg i(vdda1) from=9u to=10u
meas tran ipd4 avg i(vdda2) from=9u to=10u
* wake: YB2 (A high) low again, YB1 (A low) high
meas tran ywake1 find v(YB1) at=11.5u
meas tran ywake2 find v(YB2) at=11.5u
meas tran vsh find v(VSH) at=1.9u
let t_on_ns = max(ton1, ton2)*1e9
let t_off_ns = min(toff1, toff2)*1e9
let t_off_max_ns = max(toff1, toff2)*1e9
let overlap_ns = min(ov1, ov2)*1e9
let overlap_max_ns = max(ov1, ov2)*1e9
let ileak_na = max(-irun1, -irun2)*1e9
let ileak_vddl_na = -irunl*1e9/2
let ipdw = max(-ipd1, -ipd2)
let ipdo = max(-ipd3, -ipd4)
let ipd_na = max(ipdw, ipdo)*1e9
let ipd_novddl_na = ipdo*1e9
let vsh_v = vsh
let wake_ok = (ywake1 gt 1.8*vh) * (ywake2 lt 0.2*vh)
print t_on_ns t_off_ns t_off_max_ns overlap_ns overlap_max_ns ileak_na ileak_vddl_na ipd_na ipd_novddl_na vsh_v wake_ok
* the first pair's lines for the pair timing (am_measure.py lsel)
let selb = v(YB1)
let selt = v(YT1)
set wr_singlescale
set wr_vecnames
wrdata wave.txt selb selt
.endc
.end
