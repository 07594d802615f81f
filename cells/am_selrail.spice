* am_selrail: select rail
* VSH: the off level of the select lines, the gate voltage at which a drain switch whose source
* sits at the summing-node level carries 0.16 nA per square in saturation. An off switch's
* leakage into its summing node does not average over the rotation: 1.6 nA per square gave
* rotation_match 0.13%, 16 nA 0.52%, 0.16 nA 0.058% (mc, 30 samples at tt).
* GH: the gate rail of the select followers, one NMOS V_GS above VSH. In power-down the buffer
* gates go to VDDA, VSH rises toward VDDA and GH sits on it.
* VR and VRX: the replica loop, split at XMR's gate and closed by the level above (VRX on VR);
* the railloop bench opens it there. Both are ports of the drawn block.
.subckt am_selrail VDDA VSS VGM VC VBN VBP PDA PDAB VSH GH VR VRX

* summing-node replica: a unit, an on drain switch and a quarter output cascode at 1.25 uA
XRU RD VGM VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XRS RS VSS RD VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XRC VSS VC RS VDDA sg13_hv_pmos w=2u l=3u ng=1       ; 8u/3u at 5 uA, a quarter of it

* drain-switch replica: its current, 1/25 of the string's, sets where VR sits
XMR ND VRX RD VDDA sg13_hv_pmos w=160u l=0.5u ng=8    ; W/L 320 at 50 nA: 0.16 nA per square
XMN1 ND ND VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2 PG ND VSS VSS sg13_hv_nmos w=5u l=4u ng=1
XMP1 PG PG VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1
XMGH GHR PG VDDA VDDA sg13_hv_pmos w=5u l=4u ng=1    ; x25 of XMR's current into the string

* replica string: NMOS and PMOS followers of the buffer, their middle at VR
* XMNR and XMVN sit in isolated p-wells (nBuLay and an n-well ring on VDDA), each body at its
* source: on the substrate their threshold rose about 0.45 V with VR (1.02 V at ff, -40 C),
* GHR came within 61 mV of VDDA at ff, -40 C, 3.3 V and XMGH (V_dsat 0.2 V) left saturation
XMNR GHR GHR VR VR sg13_hv_nmos w=10u l=1u ng=1
XMPR GLR GLR VR VR sg13_hv_pmos w=4u l=1u ng=1       ; well at its source, as the buffer's
XMGL GLR VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1     ; 1.25 uA: the string's current
* about 7.4 pF each, the loop's dominant pole: 1.9 pF left 39 degrees of phase margin at tt
* against the pole of ND, where XMR's 160u drain sits (railloop bench)
XCHR VSS GHR VSS VSS sg13_hv_nmos w=40u l=40u ng=1
XCLR VDDA GLR VDDA VDDA sg13_hv_pmos w=40u l=40u ng=1

* VSH buffer: four times the string, 5 uA class AB
XMVN VDDA GHR VSH VSH sg13_hv_nmos w=40u l=1u ng=4    ; four 10u fingers, as drawn; body at VSH
XMVP VSS GLR VSH VSH sg13_hv_pmos w=16u l=1u ng=1
* about 50 pF: VSH moves 9 to 18 mV peak-to-peak over a rotation (func at the corners)
XCH VDDA VSH VDDA VDDA sg13_hv_pmos w=104u l=104u ng=1

* GH: a follower's V_GS above VSH at 50 nA per square
* XSGH's gate is a bias of its own, copied from VBP at a sixth of the core current: on VBP its
* gate-drain capacitance carried GH's 70 mV dip at each handover into am_ref, and VC, made from
* the same reference, dipped 0.57 mV (func at ff, -40 C, 3.3 V). W/L 20 at 1 uA: V_dsat about
* 88 mV against the 130 mV that VDDA leaves above GH at ff, -40 C, 3.3 V (149 mV on VBP)
XSGP NG VBP VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1    ; a sixth of XPR in am_ref: 0.23 uA
XSGM NG NG VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XSGN PGH NG VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XSGB PGH PGH VDDA VDDA sg13_hv_pmos w=4.6u l=1u ng=1 ; XSGH's current density
XSGH GH PGH VDDA VDDA sg13_hv_pmos w=20u l=1u ng=1   ; 4.3 times XSGB: 1 uA
XMGD GH GH VSH VSS sg13_hv_nmos w=40u l=0.6u ng=4    ; a held-high line's follower carries 0.25 uA; four fingers, as drawn
XCGH VSS GH VSS VSS sg13_hv_nmos w=40u l=40u ng=1    ; about 7.4 pF for the followers' gate charge

* power-down: GH onto VSH (the followers and XMGD off; GH at VDDA drew 22 nA through XMGD at
* fast), the buffer gates to VDDA, and ND and NG (XSGH's bias) to VSS (XMR's drain leaks about
* 3 nA at 125 C, which XMN2 and XMP1 would mirror five times)
XPD1 GH PDAB VSH VDDA sg13_hv_pmos w=1u l=1u ng=1
XPD4 ND PDA VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XPD2 GHR PDAB VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1
XPD3 GLR PDAB VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1
XPD5 NG PDA VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends am_selrail
