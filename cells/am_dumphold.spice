* am_dumphold: holds the dump node SD at the summing nodes' level
* A flipped voltage follower. XR is an output cascode's replica at its current density, gate on
* VC and well at VDDA, so its source, SD, sits where a summing node sits; XN takes whatever the
* parked and pre-charging groups bring into SD (0, 5 or 10 uA) while XR keeps XIB's current.
.subckt am_dumphold VDDA VSS VBN VGP VC SD
* source: two unit-size PMOS on the pre-charge line at the units' V_SD, 2.5 uA, twice XIB, so
* XN keeps 1.25 uA with no group on SD; off in power-down with VGP clamped to VDDA
XS0 SD VGP VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XS1 SD VGP VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
* sensing device: an output cascode (8u/3u at 5 uA) at a quarter of its width and current
XR X VC SD VDDA sg13_hv_pmos w=2u l=3u ng=1
* its current: 1.25 uA, a sink unit of am_ref on VBN; cut in power-down with VBN
XIB X VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* shunt: 1.25 to 11.25 uA with X at 0.64 to 0.84 V (tt), XIB stays saturated; L 1u for gm at
* its lowest current, where the loop is slowest
XN SD X VSS VSS sg13_hv_nmos w=4u l=1u ng=1
* compensation X to SD, NMOS with its channel on X, about 0.3 pF at tt: a 5 uA step into SD
* overshoots 1.3 to 4.6% over the corners and crossings (dumphold bench; 10u x 10u settles
* slower, 5u x 5u overshoots 17 to 23%)
XCC X SD X VSS sg13_hv_nmos w=8u l=8u ng=1
.ends am_dumphold
