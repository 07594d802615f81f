* am_master: cascoded master diode, pre-charge replica, cascode bias
* VGM: master diode node, IREF (5 uA) sinks from it: 1.25 uA per unit.
* VGP: the same from IREFP: the pre-charge line, a replica of VGM.
* VC: output cascode gate, referred to VDDA (unit V_SD set by XB1 below).
.subckt am_master VDDA VSS VBN VGM VGP VC

* master: four unit-size PMOS, same size as the array unit
XMM0 DM0 VGM VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XMM1 DM1 VGM VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XMM2 DM2 VGM VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XMM3 DM3 VGM VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
* replica drain switches, always on: same drop as the array's
XSM0 SM VSS DM0 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSM1 SM VSS DM1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSM2 SM VSS DM2 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSM3 SM VSS DM3 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
* cascode, same as an output cascode: drain sees the units' drain level
XCM VGM VC SM VDDA sg13_hv_pmos w=8u l=3u ng=1

* pre-charge replica: the same again into VGP
XMP0 DP0 VGP VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XMP1 DP1 VGP VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XMP2 DP2 VGP VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XMP3 DP3 VGP VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSP0 SP VSS DP0 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSP1 SP VSS DP1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSP2 SP VSS DP2 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSP3 SP VSS DP3 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XCP VGP VC SP VDDA sg13_hv_pmos w=8u l=3u ng=1

* cascode bias: XB2 copies the cascode at a quarter of its current,
* XB1 sits in triode under it; its V_SD is the unit's V_SD
XB1 VX VC VDDA VDDA sg13_hv_pmos w=1u l=16u ng=1
XB2 VC VC VX VDDA sg13_hv_pmos w=2u l=3u ng=1
* 1.25 uA sink from am_ref's VBN
XNB VC VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
.ends am_master
