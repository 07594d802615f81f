* whole circuit with its diode loads

* block under test
xtop VDDA VDDL 0 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ PARK0 PARK1 PARK2 PARK3 PRE0 PRE1 PRE2 PRE3 PD OUT0 OUT1 OUT2 OUT3 ankle_mirror

* diode loads, W/L = 2/1, through ammeters
vout0 OUT0 LOAD0 0
xload0 LOAD0 LOAD0 0 0 sg13_hv_nmos w=2u l=1u
vout1 OUT1 LOAD1 0
xload1 LOAD1 LOAD1 0 0 sg13_hv_nmos w=2u l=1u
vout2 OUT2 LOAD2 0
xload2 LOAD2 LOAD2 0 0 sg13_hv_nmos w=2u l=1u
vout3 OUT3 LOAD3 0
xload3 LOAD3 LOAD3 0 0 sg13_hv_nmos w=2u l=1u

* vectors the measurements read
.save v(clk) v(VDDA) i(vdda) i(vddl) i(vout0) i(vout1) i(vout2) i(vout3) v(xtop.vg)
* cascode gate line and one unit's gate, for the handover figures
.save v(xtop.vc) v(xtop.xarray.g0)
.save v(xtop.selb0) v(xtop.selb1) v(xtop.selb2) v(xtop.selb3) v(xtop.selb4) v(xtop.selb5) v(xtop.selb6) v(xtop.selb7) v(xtop.selb8) v(xtop.selb9) v(xtop.selb10) v(xtop.selb11) v(xtop.selb12) v(xtop.selb13) v(xtop.selb14) v(xtop.selb15)

* park state of the gate-side drivers, held while the operating point is found
* ic_high is the level of a high node: a deck that starts with its supplies off sets it to 0.
.param ic_high={vdd}
* Newton's method finds no operating point for these latches at ss and -40 C without it.
.ic v(xtop.xlpark0.ky)={ic_high} v(xtop.xlpark0.rx)={ic_high} v(xtop.xlpark0.frn)={ic_high} v(xtop.xlpark0.fpc)={ic_high} v(xtop.xlpark0.pkn)={ic_high} v(xtop.xlpark0.ebr)={ic_high} v(xtop.xlpark0.ebc)={ic_high} v(xtop.xlpark0.ek)={ic_high} v(xtop.xlpark0.kx)=0 v(xtop.xlpark0.ry)=0
.ic v(xtop.xlpark0.fpk)=0 v(xtop.xlpark0.ebk)=0 v(xtop.xlpark0.er)=0 v(xtop.xlpark0.ec)=0 v(xtop.runb0)={ic_high} v(xtop.pchb0)={ic_high} v(xtop.prkb0)=0 v(xtop.run0)=0 v(xtop.pch0)=0
.ic v(xtop.xlpark1.ky)={ic_high} v(xtop.xlpark1.rx)={ic_high} v(xtop.xlpark1.frn)={ic_high} v(xtop.xlpark1.fpc)={ic_high} v(xtop.xlpark1.pkn)={ic_high} v(xtop.xlpark1.ebr)={ic_high} v(xtop.xlpark1.ebc)={ic_high} v(xtop.xlpark1.ek)={ic_high} v(xtop.xlpark1.kx)=0 v(xtop.xlpark1.ry)=0
.ic v(xtop.xlpark1.fpk)=0 v(xtop.xlpark1.ebk)=0 v(xtop.xlpark1.er)=0 v(xtop.xlpark1.ec)=0 v(xtop.runb1)={ic_high} v(xtop.pchb1)={ic_high} v(xtop.prkb1)=0 v(xtop.run1)=0 v(xtop.pch1)=0
.ic v(xtop.xlpark2.ky)={ic_high} v(xtop.xlpark2.rx)={ic_high} v(xtop.xlpark2.frn)={ic_high} v(xtop.xlpark2.fpc)={ic_high} v(xtop.xlpark2.pkn)={ic_high} v(xtop.xlpark2.ebr)={ic_high} v(xtop.xlpark2.ebc)={ic_high} v(xtop.xlpark2.ek)={ic_high} v(xtop.xlpark2.kx)=0 v(xtop.xlpark2.ry)=0
.ic v(xtop.xlpark2.fpk)=0 v(xtop.xlpark2.ebk)=0 v(xtop.xlpark2.er)=0 v(xtop.xlpark2.ec)=0 v(xtop.runb2)={ic_high} v(xtop.pchb2)={ic_high} v(xtop.prkb2)=0 v(xtop.run2)=0 v(xtop.pch2)=0
.ic v(xtop.xlpark3.ky)={ic_high} v(xtop.xlpark3.rx)={ic_high} v(xtop.xlpark3.frn)={ic_high} v(xtop.xlpark3.fpc)={ic_high} v(xtop.xlpark3.pkn)={ic_high} v(xtop.xlpark3.ebr)={ic_high} v(xtop.xlpark3.ebc)={ic_high} v(xtop.xlpark3.ek)={ic_high} v(xtop.xlpark3.kx)=0 v(xtop.xlpark3.ry)=0
.ic v(xtop.xlpark3.fpk)=0 v(xtop.xlpark3.ebk)=0 v(xtop.xlpark3.er)=0 v(xtop.xlpark3.ec)=0 v(xtop.runb3)={ic_high} v(xtop.pchb3)={ic_high} v(xtop.prkb3)=0 v(xtop.run3)=0 v(xtop.pch3)=0

* select and dump shifters with their inputs low, held the same way
.ic v(xtop.xlsel0.x)={ic_high} v(xtop.xlsel0.y)=0 v(xtop.xlsel0.z)=0 v(xtop.xlsel1.x)={ic_high} v(xtop.xlsel1.y)=0 v(xtop.xlsel1.z)=0 v(xtop.xlsel2.x)={ic_high} v(xtop.xlsel2.y)=0 v(xtop.xlsel2.z)=0 v(xtop.xlsel3.x)={ic_high} v(xtop.xlsel3.y)=0 v(xtop.xlsel3.z)=0
.ic v(xtop.xlsel4.x)={ic_high} v(xtop.xlsel4.y)=0 v(xtop.xlsel4.z)=0 v(xtop.xlsel5.x)={ic_high} v(xtop.xlsel5.y)=0 v(xtop.xlsel5.z)=0 v(xtop.xlsel6.x)={ic_high} v(xtop.xlsel6.y)=0 v(xtop.xlsel6.z)=0 v(xtop.xlsel7.x)={ic_high} v(xtop.xlsel7.y)=0 v(xtop.xlsel7.z)=0
.ic v(xtop.xlsel8.x)={ic_high} v(xtop.xlsel8.y)=0 v(xtop.xlsel8.z)=0 v(xtop.xlsel9.x)={ic_high} v(xtop.xlsel9.y)=0 v(xtop.xlsel9.z)=0 v(xtop.xlsel10.x)={ic_high} v(xtop.xlsel10.y)=0 v(xtop.xlsel10.z)=0 v(xtop.xlsel11.x)={ic_high} v(xtop.xlsel11.y)=0 v(xtop.xlsel11.z)=0
.ic v(xtop.xlsel12.x)={ic_high} v(xtop.xlsel12.y)=0 v(xtop.xlsel12.z)=0 v(xtop.xlsel13.x)={ic_high} v(xtop.xlsel13.y)=0 v(xtop.xlsel13.z)=0 v(xtop.xlsel14.x)={ic_high} v(xtop.xlsel14.y)=0 v(xtop.xlsel14.z)=0 v(xtop.xlsel15.x)={ic_high} v(xtop.xlsel15.y)=0 v(xtop.xlsel15.z)=0
.ic v(xtop.xldump0.x)={ic_high} v(xtop.xldump0.y)=0 v(xtop.xldump0.z)=0 v(xtop.xldump1.x)={ic_high} v(xtop.xldump1.y)=0 v(xtop.xldump1.z)=0 v(xtop.xldump2.x)={ic_high} v(xtop.xldump2.y)=0 v(xtop.xldump2.z)=0 v(xtop.xldump3.x)={ic_high} v(xtop.xldump3.y)=0 v(xtop.xldump3.z)=0
