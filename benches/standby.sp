* standby: one rotation with all outputs enabled, then one under each enable pattern
.include $ROOT/cells/ankle_mirror.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/top.inc

* supplies
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}

* EN[3:0]: 1111, then 1110 at 5.6 us, 1100 at 10.6 us, 1000 at 15.6 us and 1010 at 20.6 us, one
* pattern of each class under the rotation (one asleep, an adjacent pair, three, an alternate
* pair), each one enable away from the one before; each change reaches the groups three rising
* edges later (two synchronising flops, then the state step), and the state after that is the
* first whole state of the pattern (the first has an unpaired park or unpark)
.param t_rst=0.2u pd_a=0 pd_b=0 t_pd=1 hold_a=0 hold_b=0 t_hold=1
.param en0_a=1 en0_b=0 t_en0=5.6u en0_c=0 t_en0c=2
.param en1_a=1 en1_b=0 t_en1=10.6u en1_c=1 t_en1c=20.6u
.param en2_a=1 en2_b=0 t_en2=15.6u en2_c=0 t_en2c=2
.param en3_a=1 en3_b=1 t_en3=1 en3_c=1 t_en3c=2

* the shift is a charge balance over the pattern changes: against reltol 1e-4 at tt, 5e-4
* moves it 0.012 points and 3e-4 0.007, so this bench keeps 3e-4 over [spice] options
.option reltol=3e-4

.control
* a 20 ns print step lets quiet stretches take long steps; the edges are resolved by the truncation-error control
* rotations measured from 4.5 us (all enabled, settled as in func), 9.5 us (1110),
* 14.5 us (1100), 19.5 us (1000) and 24.5 us (1010)
* xtrtol: ngspice's default trtol 7, which the sequencer's XSPICE bridges otherwise lower to 1; it
* raised the shift by 0.0008 points at tt and 0.0042 at slow, under the 0.007 that 3e-4 leaves
* against 1e-4, for about a third less CPU (doc/failures.md, "CI time: cut to 150 CPU-minutes")
set xtrtol=7
tran 20n 28.6u 4.4u
.include $ROOT/benches/wave.inc
.endc
.end
