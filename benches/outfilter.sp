* outfilter: the output filter's time constant, am_filtcas's C_O against the 2/1 diode load
.include $ROOT/cells/am_filtcas.spice

.param vdd=3.3 iout=2u
vdd VDDA 0 {vdd}

* cascodes off (gate and source at VDDA), so each output node holds C_O, the cascode's drain and
* the load; the running cascode is a high-impedance source, which the current sources stand for
vbias VDDA VB 0
xfilt VDDA 0 VB VB VB VB VB VB VB VB OUT0 OUT1 OUT2 OUT3 am_filtcas

* into each diode load the least output current that out_min allows, 2 uA, where the load's
* conductance is lowest and the filter slowest, with the small signal on it
iout0 VDDA OUT0 dc {iout} ac 1
iout1 VDDA OUT1 dc {iout} ac 1
iout2 VDDA OUT2 dc {iout} ac 1
iout3 VDDA OUT3 dc {iout} ac 1
xload0 OUT0 OUT0 0 0 sg13_hv_nmos w=2u l=1u
xload1 OUT1 OUT1 0 0 sg13_hv_nmos w=2u l=1u
xload2 OUT2 OUT2 0 0 sg13_hv_nmos w=2u l=1u
xload3 OUT3 OUT3 0 0 sg13_hv_nmos w=2u l=1u

.control
set num_threads=1
op
echo "vout_v = $&v(OUT0)"
ac dec 100 10k 1g
* the pole of C_O against the load: tau = 1 / (2 pi f3db), the slowest of the four outputs
meas ac f0 when vdb(OUT0)=vdb(OUT0)[0]-3.0103
meas ac f1 when vdb(OUT1)=vdb(OUT1)[0]-3.0103
meas ac f2 when vdb(OUT2)=vdb(OUT2)[0]-3.0103
meas ac f3 when vdb(OUT3)=vdb(OUT3)[0]-3.0103
compose fall values $&f0 $&f1 $&f2 $&f3
let fmin = vecmin(fall)
let tau_ns = 1e9 / (2 * pi * fmin)
let gm_us = 1e6 / mag(v(OUT0)[0])
echo "tau_ns = $&tau_ns"
echo "gm_load_us = $&gm_us"
.endc
.end
