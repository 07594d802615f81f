* func: whole circuit at one corner, one rotation after settling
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
* units join at 2.5 us; the rotation measured starts at 4.5 us; the record starts at 3.3 us, since
* the first handover's charge baseline reaches back to the end of the state two before it
tran 20n 8.6u 3.3u
.include $ROOT/benches/wave.inc
.endc
.end
