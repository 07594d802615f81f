* am_lpark: park -> pre-charge -> run -> park -> run, dead times and leakage
.include $ROOT/cells/am_lpark.spice
* the analog rail ramps up from 0 V in 0.1 us: the latches find the park state from their inputs
vdda VDDA 0 PWL(0 0 0.1u {vdd})
vddl VDDL 0 {vddl}
* 1 MHz clock: PRE rises on the falling edge at 0.5 us; PARK and PRE fall at 1 us;
* PARK rises at 2 us (run -> park) and falls at 3 us (park -> run)
vpk PKS 0 PWL(0 {vddl} 1u {vddl} 1.0002u 0 2u 0 2.0002u {vddl} 3u {vddl} 3.0002u 0)
vpr PRS 0 PWL(0 0 0.5u 0 0.5002u {vddl} 1u {vddl} 1.0002u 0)
rpk PKS PARK 2k
rpr PRS PRE 2k
x1 VDDA VDDL 0 PARK PRE RUN RUNB PCH PCHB PRKB am_lpark
* four switch gates and wire on each control
* the drawn array's lines: group 0's wiring from its extraction (signoff extract
* signoff/am_array.toml am_array, capacitors summed per net, commit e70e8a8) plus the top
* netlist's 5 fF between blocks; the switches' gates are not in it
c1 RUN 0 100f
c2 RUNB 0 101f
c3 PCH 0 83f
c4 PCHB 0 100f
c5 PRKB 0 118f
.control
set num_threads=1
save v(RUN) v(RUNB) v(PCH) v(PCHB) v(PRKB) v(VDDA) i(vdda) i(vddl)
tran 10p 3.6u 0 0.5n
* edges counted from 0.2 us, after the ramp
let vh = v(VDDA)[length(v(VDDA))-1]/2
* park -> pre-charge: park off (PRKB rises), then PCHB falls / PCH rises
meas tran a_off when v(PRKB)=$&vh rise=1 td=0.2u
meas tran a_on1 when v(PCHB)=$&vh fall=1 td=0.2u
meas tran a_on2 when v(PCH)=$&vh rise=1 td=0.2u
* pre-charge -> run: PCH falls / PCHB rises, then RUNB falls / RUN rises
meas tran b_off1 when v(PCH)=$&vh fall=1 td=0.2u
meas tran b_off2 when v(PCHB)=$&vh rise=1 td=0.2u
meas tran b_on1 when v(RUNB)=$&vh fall=1 td=0.2u
meas tran b_on2 when v(RUN)=$&vh rise=1 td=0.2u
* run -> park: RUN falls / RUNB rises, then PRKB falls
meas tran c_off1 when v(RUN)=$&vh fall=1 td=0.2u
meas tran c_off2 when v(RUNB)=$&vh rise=1 td=0.2u
meas tran c_on when v(PRKB)=$&vh fall=1 td=0.2u
* park -> run: PRKB rises, then RUNB falls / RUN rises
meas tran d_off when v(PRKB)=$&vh rise=2 td=0.2u
meas tran d_on1 when v(RUNB)=$&vh fall=2 td=0.2u
meas tran d_on2 when v(RUN)=$&vh rise=2 td=0.2u
let dead_a = min(a_on1, a_on2) - a_off
let dead_b = min(b_on1, b_on2) - max(b_off1, b_off2)
let dead_c = c_on - max(c_off1, c_off2)
let dead_d = min(d_on1, d_on2) - d_off
let dmin1 = min(dead_a, dead_b)
let dmin2 = min(dead_c, dead_d)
let dead_min_ns = min(dmin1, dmin2)*1e9
let dmax1 = max(dead_a, dead_b)
let dmax2 = max(dead_c, dead_d)
let dead_max_ns = max(dmax1, dmax2)*1e9
* two switches conducting at any sample (1 = fault)
let onr = (v(RUN) gt vh) + (v(RUNB) lt vh) gt 0
let onp = (v(PCH) gt vh) + (v(PCHB) lt vh) gt 0
let onk = v(PRKB) lt vh
let both = onr*onp + onr*onk + onp*onk
* count from 0.2 us, after the VDDA ramp, where every output reads on against mid-rail
let both_run = both * (time gt 0.2u)
let conflict = vecmax(both_run)
* park must not flash on between pre-charge and run (1 = fault)
meas tran prkb_min_b min v(PRKB) from=1u to=1.3u
let park_glitch = prkb_min_b lt vh
* static VDDA current, late in each state
meas tran i_park avg i(vdda) from=0.35u to=0.5u
meas tran i_pre avg i(vdda) from=0.85u to=1u
meas tran i_run avg i(vdda) from=1.85u to=2u
meas tran i_park2 avg i(vdda) from=2.85u to=3u
meas tran i_run2 avg i(vdda) from=3.45u to=3.6u
let il1 = max(-i_park, -i_pre)
let il2 = max(-i_run, -i_park2)
let il3 = max(il1, il2)
let ileak_na = max(il3, -i_run2)*1e9
meas tran il_vddl avg i(vddl) from=1.85u to=2u
let ileak_vddl_na = -il_vddl*1e9
* states against the table at the end of each phase
meas tran s1 find v(PRKB) at=0.45u
meas tran s2 find v(PCH) at=0.95u
meas tran s3 find v(RUN) at=1.95u
meas tran s4 find v(PRKB) at=2.95u
meas tran s5 find v(RUN) at=3.55u
let states_ok = (s1 lt vh) * (s2 gt vh) * (s3 gt vh) * (s4 lt vh) * (s5 gt vh)
let dead_a_ns = dead_a*1e9
let dead_b_ns = dead_b*1e9
let dead_c_ns = dead_c*1e9
let dead_d_ns = dead_d*1e9
print dead_min_ns dead_max_ns dead_a_ns dead_b_ns dead_c_ns dead_d_ns conflict park_glitch states_ok ileak_na ileak_vddl_na
.endc
.end
