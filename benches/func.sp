* func: whole circuit at one corner, one rotation after settling
.include $ROOT/benches/rotation.inc

.control
* a 20 ns print step lets quiet stretches take long steps; the edges are resolved by the truncation-error control
* units join at 2.5 us; the rotation measured starts at 4.5 us; the record starts at 3.3 us, since
* the first handover's charge baseline reaches back to the end of the state two before it
tran 20n 8.6u 3.3u
.include $ROOT/benches/wave.inc
.endc
.end
