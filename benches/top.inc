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
* output 0's compensating lines and the select rail, for the datasheet's handover figure
.save v(xtop.selt0) v(xtop.selt4) v(xtop.selt8) v(xtop.selt12) v(xtop.vsh)
.save v(xtop.selb0) v(xtop.selb1) v(xtop.selb2) v(xtop.selb3) v(xtop.selb4) v(xtop.selb5) v(xtop.selb6) v(xtop.selb7) v(xtop.selb8) v(xtop.selb9) v(xtop.selb10) v(xtop.selb11) v(xtop.selb12) v(xtop.selb13) v(xtop.selb14) v(xtop.selb15)

* No node is held. The operating point is the state that the inputs force (sequencer in reset,
* no power-down); Newton starts the latch nodes below from mid-rail, which implies no state and is
* released after the first iterations. The same operating point results from starting them in
* the park state or in its inverse (slow corner). A deck whose rails start at 0 V sets
* nodeset_level to 0.
.param nodeset_level={vdd/2}
.nodeset v(xtop.xlpark0.ky)={nodeset_level} v(xtop.xlpark0.rx)={nodeset_level} v(xtop.xlpark0.frn)={nodeset_level} v(xtop.xlpark0.fpc)={nodeset_level} v(xtop.xlpark0.pkn)={nodeset_level} v(xtop.xlpark0.ebr)={nodeset_level} v(xtop.xlpark0.ebc)={nodeset_level} v(xtop.xlpark0.ek)={nodeset_level} v(xtop.xlpark0.kx)={nodeset_level} v(xtop.xlpark0.ry)={nodeset_level}
.nodeset v(xtop.xlpark0.fpk)={nodeset_level} v(xtop.xlpark0.ebk)={nodeset_level} v(xtop.xlpark0.er)={nodeset_level} v(xtop.xlpark0.ec)={nodeset_level} v(xtop.runb0)={nodeset_level} v(xtop.pchb0)={nodeset_level} v(xtop.prkb0)={nodeset_level} v(xtop.run0)={nodeset_level} v(xtop.pch0)={nodeset_level}
.nodeset v(xtop.xlpark1.ky)={nodeset_level} v(xtop.xlpark1.rx)={nodeset_level} v(xtop.xlpark1.frn)={nodeset_level} v(xtop.xlpark1.fpc)={nodeset_level} v(xtop.xlpark1.pkn)={nodeset_level} v(xtop.xlpark1.ebr)={nodeset_level} v(xtop.xlpark1.ebc)={nodeset_level} v(xtop.xlpark1.ek)={nodeset_level} v(xtop.xlpark1.kx)={nodeset_level} v(xtop.xlpark1.ry)={nodeset_level}
.nodeset v(xtop.xlpark1.fpk)={nodeset_level} v(xtop.xlpark1.ebk)={nodeset_level} v(xtop.xlpark1.er)={nodeset_level} v(xtop.xlpark1.ec)={nodeset_level} v(xtop.runb1)={nodeset_level} v(xtop.pchb1)={nodeset_level} v(xtop.prkb1)={nodeset_level} v(xtop.run1)={nodeset_level} v(xtop.pch1)={nodeset_level}
.nodeset v(xtop.xlpark2.ky)={nodeset_level} v(xtop.xlpark2.rx)={nodeset_level} v(xtop.xlpark2.frn)={nodeset_level} v(xtop.xlpark2.fpc)={nodeset_level} v(xtop.xlpark2.pkn)={nodeset_level} v(xtop.xlpark2.ebr)={nodeset_level} v(xtop.xlpark2.ebc)={nodeset_level} v(xtop.xlpark2.ek)={nodeset_level} v(xtop.xlpark2.kx)={nodeset_level} v(xtop.xlpark2.ry)={nodeset_level}
.nodeset v(xtop.xlpark2.fpk)={nodeset_level} v(xtop.xlpark2.ebk)={nodeset_level} v(xtop.xlpark2.er)={nodeset_level} v(xtop.xlpark2.ec)={nodeset_level} v(xtop.runb2)={nodeset_level} v(xtop.pchb2)={nodeset_level} v(xtop.prkb2)={nodeset_level} v(xtop.run2)={nodeset_level} v(xtop.pch2)={nodeset_level}
.nodeset v(xtop.xlpark3.ky)={nodeset_level} v(xtop.xlpark3.rx)={nodeset_level} v(xtop.xlpark3.frn)={nodeset_level} v(xtop.xlpark3.fpc)={nodeset_level} v(xtop.xlpark3.pkn)={nodeset_level} v(xtop.xlpark3.ebr)={nodeset_level} v(xtop.xlpark3.ebc)={nodeset_level} v(xtop.xlpark3.ek)={nodeset_level} v(xtop.xlpark3.kx)={nodeset_level} v(xtop.xlpark3.ry)={nodeset_level}
.nodeset v(xtop.xlpark3.fpk)={nodeset_level} v(xtop.xlpark3.ebk)={nodeset_level} v(xtop.xlpark3.er)={nodeset_level} v(xtop.xlpark3.ec)={nodeset_level} v(xtop.runb3)={nodeset_level} v(xtop.pchb3)={nodeset_level} v(xtop.prkb3)={nodeset_level} v(xtop.run3)={nodeset_level} v(xtop.pch3)={nodeset_level}
.nodeset v(xtop.xlsel0.x)={nodeset_level} v(xtop.xlsel0.y)={nodeset_level} v(xtop.xlsel0.z)={nodeset_level} v(xtop.xlsel1.x)={nodeset_level} v(xtop.xlsel1.y)={nodeset_level} v(xtop.xlsel1.z)={nodeset_level} v(xtop.xlsel2.x)={nodeset_level} v(xtop.xlsel2.y)={nodeset_level} v(xtop.xlsel2.z)={nodeset_level} v(xtop.xlsel3.x)={nodeset_level} v(xtop.xlsel3.y)={nodeset_level} v(xtop.xlsel3.z)={nodeset_level}
.nodeset v(xtop.xlsel4.x)={nodeset_level} v(xtop.xlsel4.y)={nodeset_level} v(xtop.xlsel4.z)={nodeset_level} v(xtop.xlsel5.x)={nodeset_level} v(xtop.xlsel5.y)={nodeset_level} v(xtop.xlsel5.z)={nodeset_level} v(xtop.xlsel6.x)={nodeset_level} v(xtop.xlsel6.y)={nodeset_level} v(xtop.xlsel6.z)={nodeset_level} v(xtop.xlsel7.x)={nodeset_level} v(xtop.xlsel7.y)={nodeset_level} v(xtop.xlsel7.z)={nodeset_level}
.nodeset v(xtop.xlsel8.x)={nodeset_level} v(xtop.xlsel8.y)={nodeset_level} v(xtop.xlsel8.z)={nodeset_level} v(xtop.xlsel9.x)={nodeset_level} v(xtop.xlsel9.y)={nodeset_level} v(xtop.xlsel9.z)={nodeset_level} v(xtop.xlsel10.x)={nodeset_level} v(xtop.xlsel10.y)={nodeset_level} v(xtop.xlsel10.z)={nodeset_level} v(xtop.xlsel11.x)={nodeset_level} v(xtop.xlsel11.y)={nodeset_level} v(xtop.xlsel11.z)={nodeset_level}
.nodeset v(xtop.xlsel12.x)={nodeset_level} v(xtop.xlsel12.y)={nodeset_level} v(xtop.xlsel12.z)={nodeset_level} v(xtop.xlsel13.x)={nodeset_level} v(xtop.xlsel13.y)={nodeset_level} v(xtop.xlsel13.z)={nodeset_level} v(xtop.xlsel14.x)={nodeset_level} v(xtop.xlsel14.y)={nodeset_level} v(xtop.xlsel14.z)={nodeset_level} v(xtop.xlsel15.x)={nodeset_level} v(xtop.xlsel15.y)={nodeset_level} v(xtop.xlsel15.z)={nodeset_level}
.nodeset v(xtop.xldump0.x)={nodeset_level} v(xtop.xldump0.y)={nodeset_level} v(xtop.xldump0.z)={nodeset_level} v(xtop.xldump1.x)={nodeset_level} v(xtop.xldump1.y)={nodeset_level} v(xtop.xldump1.z)={nodeset_level} v(xtop.xldump2.x)={nodeset_level} v(xtop.xldump2.y)={nodeset_level} v(xtop.xldump2.z)={nodeset_level} v(xtop.xldump3.x)={nodeset_level} v(xtop.xldump3.y)={nodeset_level} v(xtop.xldump3.z)={nodeset_level}
