* mc: func's deck for the mismatch samples, at ngspice's own truncation tolerance
.include $ROOT/cells/ankle_mirror.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/top.inc

* supplies
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}

* all outputs enabled, no power-down, rotation running
.param t_rst=0.2u pd_a=0 pd_b=0 t_pd=1 hold_a=0 hold_b=0 t_hold=1 en0_a=1 en0_b=1 t_en0=1

.control
* The sequencer's XSPICE bridges make ngspice lower trtol from 7 to 1 for the whole circuit;
* xtrtol gives the transistors back the default 7. The rows of this bench are state means, rotation
* averages and overlaps: against trtol 1, func at tt moved state_dev by 0.0002 points, rot_dev by
* 0.00004 points and the overlaps by 0.04 ns, for a third less CPU (doc/failures.md)
set xtrtol=7
* as func: units join at 2.5 us, the rotation measured starts at 4.5 us, the record at 4.1 us
tran 20n 8.6u 4.1u
.include $ROOT/benches/wave.inc
.endc
.end
