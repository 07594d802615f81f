* pd: power-down after running, rail currents from a transient
.include $ROOT/cells/ankle_mirror.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/top.inc

* supplies
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}

* PD rises at 4.2 us; the rotation stops two clocks later
.param t_rst=0.2u pd_a=0 pd_b=1 t_pd=4.2u hold_a=0 hold_b=0 t_hold=1 en0_a=1 en0_b=1 t_en0=1

.control
* a 100 ns print step lets the stretch in PD take long steps (against 20 ns: the VDDA current in
* PD moved 0.2% at tt and under 0.01% at fast); the edges are resolved by the truncation-error control
* currents averaged from 30 to 35 us: the PD translator and the bias lines settle for microseconds
tran 100n 35u 29.9u
.include $ROOT/benches/wave.inc
.endc
.end
