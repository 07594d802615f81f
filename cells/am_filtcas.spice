* am_filtcas: gate filter, pre-charge reservoir, output cascodes
.subckt am_filtcas VDDA VSS VGM VG VGP VC S0 S1 S2 S3 OUT0 OUT1 OUT2 OUT3

* R_F: about 10 kohm; the master's 1/gm (about 50 kohm) sets most of tau
XRF VGM VG VSS rppd w=2u l=76u
* C_F: about 10 pF, to VDDA so VG follows the rail
XCF VG VDDA cap_cmim w=82u l=82u
* C_P: about 0.5 pF on the pre-charge line. Two parked groups joining it step VGP up by 0.33 V,
* and at the unpark edge it is 3.0 mV above VG; 2 pF stepped it by 0.19 V but left it 12.7 mV
* above VG there, which the joining gates carried into VG for the rest of the state (standby at
* tt, EN 1010, VGP saved)
XCPP VGP VDDA cap_cmim w=18u l=18u

* C_S: summing-node capacitance, NMOS in inversion, about 0.23 pF. With the full-swing select
* drivers more C_S traded the aged cascodes' offset at every overlap (drift_analog at slow
* 0.305% with 0.47 pF, 0.263% with 0.23 pF, against 0.3%); with the select rail it reads
* 0.258% with 0.23 pF and 0.242% with none, while less C_S lets more handover charge reach VC
* and the outputs. The dump node SD is held at the summing nodes' level by am_dumphold.
XCS0 VSS S0 VSS VSS sg13_hv_nmos w=7u l=7u ng=1
XCS1 VSS S1 VSS VSS sg13_hv_nmos w=7u l=7u ng=1
XCS2 VSS S2 VSS VSS sg13_hv_nmos w=7u l=7u ng=1
XCS3 VSS S3 VSS VSS sg13_hv_nmos w=7u l=7u ng=1

* C_O: about 3 pF on each output to VSS, where nothing ties two outputs. With the 2/1 diode load
* tau_O = C_O / gm is 119 to 138 ns at 2 uA (outfilter bench), under the 0.18 us that lets five
* tau_O and a baseline fit in a state. OUT first: the Metal5 plate, which faces the control
* lines, is the VSS side
XCO0 OUT0 VSS cap_cmim w=45u l=45u
XCO1 OUT1 VSS cap_cmim w=45u l=45u
XCO2 OUT2 VSS cap_cmim w=45u l=45u
XCO3 OUT3 VSS cap_cmim w=45u l=45u

* output cascodes: W*L 24 um2
XC0 OUT0 VC S0 VDDA sg13_hv_pmos w=8u l=3u ng=1
XC1 OUT1 VC S1 VDDA sg13_hv_pmos w=8u l=3u ng=1
XC2 OUT2 VC S2 VDDA sg13_hv_pmos w=8u l=3u ng=1
XC3 OUT3 VC S3 VDDA sg13_hv_pmos w=8u l=3u ng=1
.ends am_filtcas
