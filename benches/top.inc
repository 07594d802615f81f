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
.save v(xtop.selb0) v(xtop.selb1) v(xtop.selb2) v(xtop.selb3) v(xtop.selb4) v(xtop.selb5) v(xtop.selb6) v(xtop.selb7) v(xtop.selb8) v(xtop.selb9) v(xtop.selb10) v(xtop.selb11) v(xtop.selb12) v(xtop.selb13) v(xtop.selb14) v(xtop.selb15)
