* line: one rotation at a 2.4 V analog rail and one at 3.6 V
.include $ROOT/cells/ankle_mirror.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/top.inc

* supplies: the analog rail steps from the range's low end to its high end
.param vline_low=2.4 vline_high=3.6
vdda VDDA 0 PWL(0 {vline_low} 8.6u {vline_low} 9.6u {vline_high})
vddl VDDL 0 {vddl}

.param t_rst=0.2u pd_a=0 pd_b=0 t_pd=1 hold_a=0 hold_b=0 t_hold=1 en0_a=1 en0_b=1 t_en0=1

.control
* a 20 ns print step lets quiet stretches take long steps; the edges are resolved by the truncation-error control
* rotations measured from 4.5 us (2.4 V) and 10.5 us (3.6 V)
* rotation averages: the sequencer's XSPICE bridges make ngspice
* lower trtol from 7 to 1 for the whole circuit, xtrtol gives the transistors back the default 7
set xtrtol=7
tran 20n 14.6u 4.4u
.include $ROOT/benches/wave.inc
.endc
.end
