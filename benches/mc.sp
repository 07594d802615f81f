* mc: func's circuit for the mismatch samples, at ngspice's own truncation tolerance
.include $ROOT/benches/rotation.inc

.control
* The sequencer's XSPICE bridges make ngspice lower trtol from 7 to 1 for the whole circuit;
* xtrtol gives the transistors back the default 7. The rows of this bench are state means, rotation
* averages and overlaps: against trtol 1, func at tt moved state_dev by 0.0002 points, rot_dev by
* 0.00004 points and the overlaps by 0.04 ns, for a third less CPU (doc/failures.md)
set xtrtol=7
* as func: units join at 2.5 us, the rotation measured starts at 4.5 us, the record at 3.3 us
tran 20n 8.6u 3.3u
.include $ROOT/benches/wave.inc
.endc
.end
