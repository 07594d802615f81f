* am_master: cascoded master diode, pre-charge replica, cascode bias
* VGM: master diode node, IREF (5 uA) sinks from it: 1.25 uA per unit.
* VGP: the same from IREFP: the pre-charge line, a replica of VGM.
* VC: output cascode gate, referred to VDDA (unit V_SD set by XB1 below),
* driven by a 5 uA NMOS follower so the handover charge barely moves it.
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
XB1 VX VCR VDDA VDDA sg13_hv_pmos w=1u l=16u ng=1
XB2 VCR VCR VX VDDA sg13_hv_pmos w=2u l=3u ng=1
* level up by one NMOS V_GS: a 1.25 uA source into XN3, mirrored from VBN
* A source gated by VGM would close a positive loop (VC up, VGM down, more
* current into VH) that latched VC high at ff, 125 C, 2.4 V.
XNPB VPB VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XPD VPB VPB VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSH VH VPB VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XN3 VH VH VCR VSS sg13_hv_nmos w=4u l=1u ng=1
* 2.5 uA sink from am_ref's VBN: XB2's 1.25 uA and XSH's
XNB1 VCR VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XNB2 VCR VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* VC follower: XNF is four XN3 at four times the current, so VC sits at VCR;
* about 10 kohm out, cut with the sinks when PD pulls VBN to VSS
XNF VDDA VH VC VSS sg13_hv_nmos w=16u l=1u ng=1
XNF1 VC VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XNF2 VC VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XNF3 VC VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XNF4 VC VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* C_VC: PMOS in inversion to VDDA, about 3.5 pF: the fast part of the cascodes' gate charge.
* VC's swing is that charge over C_VC: with C_S at 0.23 pF, 1.8 pF gave 1.17 mV at tt and
* 3.5 pF 0.66 mV; twice the follower's current (10 uA) gave 1.16 mV
XCVC VDDA VC VDDA VDDA sg13_hv_pmos w=28u l=28u ng=1
.ends am_master
