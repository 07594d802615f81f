* standby: output 0 disabled after one rotation with all outputs enabled
.include $ROOT/cells/ankle_mirror.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/top.inc

* supplies
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}

* EN0 falls at 7.6 us; after two synchronising flops its groups park from 10.5 us
.param t_rst=0.2u pd_a=0 pd_b=0 t_pd=1 hold_a=0 hold_b=0 t_hold=1 en0_a=1 en0_b=0 t_en0=7.6u

.control
* a 20 ns print step lets quiet stretches take long steps; the edges are resolved by the truncation-error control
* rotations measured from 4.5 us (all enabled) and 10.5 us (output 0 disabled)
tran 20n 14.6u 4.4u
.include $ROOT/benches/wave.inc
.endc
.end
