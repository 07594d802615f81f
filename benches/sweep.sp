* sweep: whole circuit frozen in state 0, outputs against VDDA and temperature
.include $ROOT/cells/ankle_mirror.spice
.include $ROOT/benches/top.inc

* supplies; the clock is stopped low, as with HOLD high
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}
vclk clk 0 0

* state 0 as am_seq holds it: group g on output g, no group parked or pre-charging, no
* power-down; each pin through 2 kohm to its logic level, like a stdcell output
rsel0 VDDL SEL0 2k
rsel1 SEL1 0 2k
rsel2 SEL2 0 2k
rsel3 SEL3 0 2k
rsel4 SEL4 0 2k
rsel5 VDDL SEL5 2k
rsel6 SEL6 0 2k
rsel7 SEL7 0 2k
rsel8 SEL8 0 2k
rsel9 SEL9 0 2k
rsel10 VDDL SEL10 2k
rsel11 SEL11 0 2k
rsel12 SEL12 0 2k
rsel13 SEL13 0 2k
rsel14 SEL14 0 2k
rsel15 VDDL SEL15 2k
rpark0 PARK0 0 2k
rpark1 PARK1 0 2k
rpark2 PARK2 0 2k
rpark3 PARK3 0 2k
rpre0 PRE0 0 2k
rpre1 PRE1 0 2k
rpre2 PRE2 0 2k
rpre3 PRE3 0 2k
rpd PD 0 2k

.control
* outputs against VDDA at the corner's temperature
dc vdda 2.4 3.6 0.05
let ivdda = -vdda#branch
let iout0 = vout0#branch
let iout1 = vout1#branch
let iout2 = vout2#branch
let iout3 = vout3#branch
set wr_singlescale
set wr_vecnames
wrdata sweep_vdda.txt ivdda iout0 iout1 iout2 iout3
let lowest = vecmin(iout0)
let highest = vecmax(iout0)
let iout0_vdda_spread_pct = 100*(highest-lowest)/mean(iout0)
echo "iout0_vdda_spread_pct = $&iout0_vdda_spread_pct"

* outputs against temperature at the corner's VDDA
dc temp -40 125 5
let ivdda = -vdda#branch
let iout0 = vout0#branch
let iout1 = vout1#branch
let iout2 = vout2#branch
let iout3 = vout3#branch
wrdata sweep_temp.txt ivdda iout0 iout1 iout2 iout3
let lowest = vecmin(iout0)
let highest = vecmax(iout0)
let iout0_temp_spread_pct = 100*(highest-lowest)/mean(iout0)
echo "iout0_temp_spread_pct = $&iout0_temp_spread_pct"
.endc
.end
