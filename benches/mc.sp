* mc: func with mismatch, at typical only, one rotation after settling
.include $ROOT/cells/ankle_mirror.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/top.inc

* supplies
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}

* all outputs enabled, no power-down, rotation running
.param t_rst=0.2u pd_a=0 pd_b=0 t_pd=1 hold_a=0 hold_b=0 t_hold=1 en0_a=1 en0_b=1 t_en0=1

.control
* a 20 ns print step lets quiet stretches take long steps; the edges are resolved by the truncation-error control
* units join at 2.5 us; the rotation measured starts at 3.5 us: at tt the state means lie
* within 0.006% of their values a rotation later; at slow the outputs still rise 0.09% and VG
* falls 1.2 mV from 3.5 to 7.5 us, so func (every corner) measures from 4.5 us
tran 20n 7.6u 3.4u
.include $ROOT/benches/wave.inc
.endc
.end
