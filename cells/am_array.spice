* am_array: sixteen units, drain switches, gate-side switches
.subckt am_array VDDA VSS VG VGP S0 S1 S2 S3 SD SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6
+ SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 DMPB0 DMPB1 DMPB2 DMPB3 RUN0
+ RUN1 RUN2 RUN3 RUNB0 RUNB1 RUNB2 RUNB3 PCH0 PCH1 PCH2 PCH3 PCHB0 PCHB1 PCHB2 PCHB3 PRKB0
+ PRKB1 PRKB2 PRKB3 SELT0 SELT1 SELT2 SELT3 SELT4 SELT5 SELT6 SELT7 SELT8 SELT9 SELT10 SELT11
+ SELT12 SELT13 SELT14 SELT15 DMPT0 DMPT1 DMPT2 DMPT3
* unit i, group g = i mod 4; in state k unit i feeds S((i+k) mod 4):
* drain switch D_i -> S_j on when SELB[4g+j] is low; SELT is its complement

* edge dummies: gate, drain and source at VDDA
XDUM0 VDDA VDDA VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XDUM1 VDDA VDDA VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1

* unit 0, group 0
* W*L 19.6 um2, overdrive 0.44 V at tt
XMU0 D0 G0 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
* 1u/0.5u: small gate, drop about 10 mV
XSW0_0 S0 SELB0 D0 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
* near-half-width devices on the complementary line, one on each side of the switch, give back
* the channel and overlap charge that its switch edge takes. 0.48u balanced the switch alone;
* 0.44u also takes back the charge that the unit drain gives up when two switches share its
* current (the drain steps about 3.5 mV toward the summing node for the overlap), which had
* stepped each summing node up 1.3 mV for the overlap (func at tt, extracted array)
XSW0_0CD D0 SELT0 D0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW0_0CS S0 SELT0 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW0_1 S1 SELB1 D0 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW0_1CD D0 SELT1 D0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW0_1CS S1 SELT1 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW0_2 S2 SELB2 D0 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW0_2CD D0 SELT2 D0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW0_2CS S2 SELT2 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW0_3 S3 SELB3 D0 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW0_3CD D0 SELT3 D0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW0_3CS S3 SELT3 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
* dump switch
XSD0 SD DMPB0 D0 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD0CD D0 DMPT0 D0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD0CS SD DMPT0 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
* VG transmission gate
XNG0 G0 RUN0 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
* well at the unit gate: no body effect
XPG0 G0 RUNB0 VG G0 sg13_hv_pmos w=1u l=0.5u ng=1
* VGP transmission gate
XNP0 G0 PCH0 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP0 G0 PCHB0 VGP G0 sg13_hv_pmos w=1u l=0.5u ng=1
* park
XPK0 G0 PRKB0 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 1, group 1
XMU1 D1 G1 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW1_0 S0 SELB4 D1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW1_0CD D1 SELT4 D1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW1_0CS S0 SELT4 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW1_1 S1 SELB5 D1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW1_1CD D1 SELT5 D1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW1_1CS S1 SELT5 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW1_2 S2 SELB6 D1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW1_2CD D1 SELT6 D1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW1_2CS S2 SELT6 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW1_3 S3 SELB7 D1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW1_3CD D1 SELT7 D1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW1_3CS S3 SELT7 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD1 SD DMPB1 D1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD1CD D1 DMPT1 D1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD1CS SD DMPT1 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG1 G1 RUN1 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG1 G1 RUNB1 VG G1 sg13_hv_pmos w=1u l=0.5u ng=1
XNP1 G1 PCH1 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP1 G1 PCHB1 VGP G1 sg13_hv_pmos w=1u l=0.5u ng=1
XPK1 G1 PRKB1 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 2, group 2
XMU2 D2 G2 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW2_0 S0 SELB8 D2 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW2_0CD D2 SELT8 D2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW2_0CS S0 SELT8 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW2_1 S1 SELB9 D2 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW2_1CD D2 SELT9 D2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW2_1CS S1 SELT9 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW2_2 S2 SELB10 D2 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW2_2CD D2 SELT10 D2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW2_2CS S2 SELT10 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW2_3 S3 SELB11 D2 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW2_3CD D2 SELT11 D2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW2_3CS S3 SELT11 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD2 SD DMPB2 D2 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD2CD D2 DMPT2 D2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD2CS SD DMPT2 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG2 G2 RUN2 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG2 G2 RUNB2 VG G2 sg13_hv_pmos w=1u l=0.5u ng=1
XNP2 G2 PCH2 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP2 G2 PCHB2 VGP G2 sg13_hv_pmos w=1u l=0.5u ng=1
XPK2 G2 PRKB2 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 3, group 3
XMU3 D3 G3 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW3_0 S0 SELB12 D3 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW3_0CD D3 SELT12 D3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW3_0CS S0 SELT12 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW3_1 S1 SELB13 D3 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW3_1CD D3 SELT13 D3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW3_1CS S1 SELT13 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW3_2 S2 SELB14 D3 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW3_2CD D3 SELT14 D3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW3_2CS S2 SELT14 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW3_3 S3 SELB15 D3 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW3_3CD D3 SELT15 D3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW3_3CS S3 SELT15 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD3 SD DMPB3 D3 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD3CD D3 DMPT3 D3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD3CS SD DMPT3 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG3 G3 RUN3 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG3 G3 RUNB3 VG G3 sg13_hv_pmos w=1u l=0.5u ng=1
XNP3 G3 PCH3 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP3 G3 PCHB3 VGP G3 sg13_hv_pmos w=1u l=0.5u ng=1
XPK3 G3 PRKB3 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 4, group 0
XMU4 D4 G4 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW4_0 S0 SELB0 D4 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW4_0CD D4 SELT0 D4 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW4_0CS S0 SELT0 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW4_1 S1 SELB1 D4 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW4_1CD D4 SELT1 D4 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW4_1CS S1 SELT1 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW4_2 S2 SELB2 D4 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW4_2CD D4 SELT2 D4 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW4_2CS S2 SELT2 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW4_3 S3 SELB3 D4 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW4_3CD D4 SELT3 D4 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW4_3CS S3 SELT3 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD4 SD DMPB0 D4 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD4CD D4 DMPT0 D4 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD4CS SD DMPT0 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG4 G4 RUN0 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG4 G4 RUNB0 VG G4 sg13_hv_pmos w=1u l=0.5u ng=1
XNP4 G4 PCH0 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP4 G4 PCHB0 VGP G4 sg13_hv_pmos w=1u l=0.5u ng=1
XPK4 G4 PRKB0 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 5, group 1
XMU5 D5 G5 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW5_0 S0 SELB4 D5 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW5_0CD D5 SELT4 D5 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW5_0CS S0 SELT4 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW5_1 S1 SELB5 D5 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW5_1CD D5 SELT5 D5 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW5_1CS S1 SELT5 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW5_2 S2 SELB6 D5 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW5_2CD D5 SELT6 D5 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW5_2CS S2 SELT6 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW5_3 S3 SELB7 D5 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW5_3CD D5 SELT7 D5 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW5_3CS S3 SELT7 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD5 SD DMPB1 D5 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD5CD D5 DMPT1 D5 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD5CS SD DMPT1 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG5 G5 RUN1 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG5 G5 RUNB1 VG G5 sg13_hv_pmos w=1u l=0.5u ng=1
XNP5 G5 PCH1 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP5 G5 PCHB1 VGP G5 sg13_hv_pmos w=1u l=0.5u ng=1
XPK5 G5 PRKB1 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 6, group 2
XMU6 D6 G6 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW6_0 S0 SELB8 D6 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW6_0CD D6 SELT8 D6 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW6_0CS S0 SELT8 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW6_1 S1 SELB9 D6 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW6_1CD D6 SELT9 D6 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW6_1CS S1 SELT9 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW6_2 S2 SELB10 D6 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW6_2CD D6 SELT10 D6 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW6_2CS S2 SELT10 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW6_3 S3 SELB11 D6 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW6_3CD D6 SELT11 D6 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW6_3CS S3 SELT11 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD6 SD DMPB2 D6 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD6CD D6 DMPT2 D6 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD6CS SD DMPT2 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG6 G6 RUN2 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG6 G6 RUNB2 VG G6 sg13_hv_pmos w=1u l=0.5u ng=1
XNP6 G6 PCH2 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP6 G6 PCHB2 VGP G6 sg13_hv_pmos w=1u l=0.5u ng=1
XPK6 G6 PRKB2 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 7, group 3
XMU7 D7 G7 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW7_0 S0 SELB12 D7 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW7_0CD D7 SELT12 D7 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW7_0CS S0 SELT12 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW7_1 S1 SELB13 D7 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW7_1CD D7 SELT13 D7 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW7_1CS S1 SELT13 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW7_2 S2 SELB14 D7 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW7_2CD D7 SELT14 D7 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW7_2CS S2 SELT14 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW7_3 S3 SELB15 D7 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW7_3CD D7 SELT15 D7 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW7_3CS S3 SELT15 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD7 SD DMPB3 D7 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD7CD D7 DMPT3 D7 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD7CS SD DMPT3 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG7 G7 RUN3 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG7 G7 RUNB3 VG G7 sg13_hv_pmos w=1u l=0.5u ng=1
XNP7 G7 PCH3 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP7 G7 PCHB3 VGP G7 sg13_hv_pmos w=1u l=0.5u ng=1
XPK7 G7 PRKB3 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 8, group 0
XMU8 D8 G8 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW8_0 S0 SELB0 D8 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW8_0CD D8 SELT0 D8 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW8_0CS S0 SELT0 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW8_1 S1 SELB1 D8 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW8_1CD D8 SELT1 D8 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW8_1CS S1 SELT1 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW8_2 S2 SELB2 D8 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW8_2CD D8 SELT2 D8 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW8_2CS S2 SELT2 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW8_3 S3 SELB3 D8 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW8_3CD D8 SELT3 D8 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW8_3CS S3 SELT3 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD8 SD DMPB0 D8 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD8CD D8 DMPT0 D8 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD8CS SD DMPT0 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG8 G8 RUN0 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG8 G8 RUNB0 VG G8 sg13_hv_pmos w=1u l=0.5u ng=1
XNP8 G8 PCH0 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP8 G8 PCHB0 VGP G8 sg13_hv_pmos w=1u l=0.5u ng=1
XPK8 G8 PRKB0 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 9, group 1
XMU9 D9 G9 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW9_0 S0 SELB4 D9 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW9_0CD D9 SELT4 D9 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW9_0CS S0 SELT4 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW9_1 S1 SELB5 D9 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW9_1CD D9 SELT5 D9 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW9_1CS S1 SELT5 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW9_2 S2 SELB6 D9 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW9_2CD D9 SELT6 D9 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW9_2CS S2 SELT6 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW9_3 S3 SELB7 D9 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW9_3CD D9 SELT7 D9 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW9_3CS S3 SELT7 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD9 SD DMPB1 D9 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD9CD D9 DMPT1 D9 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD9CS SD DMPT1 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG9 G9 RUN1 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG9 G9 RUNB1 VG G9 sg13_hv_pmos w=1u l=0.5u ng=1
XNP9 G9 PCH1 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP9 G9 PCHB1 VGP G9 sg13_hv_pmos w=1u l=0.5u ng=1
XPK9 G9 PRKB1 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 10, group 2
XMU10 D10 G10 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW10_0 S0 SELB8 D10 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW10_0CD D10 SELT8 D10 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW10_0CS S0 SELT8 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW10_1 S1 SELB9 D10 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW10_1CD D10 SELT9 D10 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW10_1CS S1 SELT9 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW10_2 S2 SELB10 D10 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW10_2CD D10 SELT10 D10 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW10_2CS S2 SELT10 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW10_3 S3 SELB11 D10 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW10_3CD D10 SELT11 D10 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW10_3CS S3 SELT11 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD10 SD DMPB2 D10 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD10CD D10 DMPT2 D10 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD10CS SD DMPT2 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG10 G10 RUN2 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG10 G10 RUNB2 VG G10 sg13_hv_pmos w=1u l=0.5u ng=1
XNP10 G10 PCH2 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP10 G10 PCHB2 VGP G10 sg13_hv_pmos w=1u l=0.5u ng=1
XPK10 G10 PRKB2 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 11, group 3
XMU11 D11 G11 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW11_0 S0 SELB12 D11 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW11_0CD D11 SELT12 D11 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW11_0CS S0 SELT12 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW11_1 S1 SELB13 D11 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW11_1CD D11 SELT13 D11 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW11_1CS S1 SELT13 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW11_2 S2 SELB14 D11 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW11_2CD D11 SELT14 D11 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW11_2CS S2 SELT14 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW11_3 S3 SELB15 D11 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW11_3CD D11 SELT15 D11 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW11_3CS S3 SELT15 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD11 SD DMPB3 D11 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD11CD D11 DMPT3 D11 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD11CS SD DMPT3 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG11 G11 RUN3 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG11 G11 RUNB3 VG G11 sg13_hv_pmos w=1u l=0.5u ng=1
XNP11 G11 PCH3 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP11 G11 PCHB3 VGP G11 sg13_hv_pmos w=1u l=0.5u ng=1
XPK11 G11 PRKB3 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 12, group 0
XMU12 D12 G12 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW12_0 S0 SELB0 D12 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW12_0CD D12 SELT0 D12 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW12_0CS S0 SELT0 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW12_1 S1 SELB1 D12 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW12_1CD D12 SELT1 D12 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW12_1CS S1 SELT1 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW12_2 S2 SELB2 D12 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW12_2CD D12 SELT2 D12 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW12_2CS S2 SELT2 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW12_3 S3 SELB3 D12 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW12_3CD D12 SELT3 D12 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW12_3CS S3 SELT3 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD12 SD DMPB0 D12 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD12CD D12 DMPT0 D12 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD12CS SD DMPT0 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG12 G12 RUN0 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG12 G12 RUNB0 VG G12 sg13_hv_pmos w=1u l=0.5u ng=1
XNP12 G12 PCH0 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP12 G12 PCHB0 VGP G12 sg13_hv_pmos w=1u l=0.5u ng=1
XPK12 G12 PRKB0 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 13, group 1
XMU13 D13 G13 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW13_0 S0 SELB4 D13 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW13_0CD D13 SELT4 D13 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW13_0CS S0 SELT4 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW13_1 S1 SELB5 D13 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW13_1CD D13 SELT5 D13 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW13_1CS S1 SELT5 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW13_2 S2 SELB6 D13 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW13_2CD D13 SELT6 D13 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW13_2CS S2 SELT6 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW13_3 S3 SELB7 D13 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW13_3CD D13 SELT7 D13 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW13_3CS S3 SELT7 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD13 SD DMPB1 D13 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD13CD D13 DMPT1 D13 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD13CS SD DMPT1 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG13 G13 RUN1 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG13 G13 RUNB1 VG G13 sg13_hv_pmos w=1u l=0.5u ng=1
XNP13 G13 PCH1 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP13 G13 PCHB1 VGP G13 sg13_hv_pmos w=1u l=0.5u ng=1
XPK13 G13 PRKB1 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 14, group 2
XMU14 D14 G14 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW14_0 S0 SELB8 D14 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW14_0CD D14 SELT8 D14 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW14_0CS S0 SELT8 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW14_1 S1 SELB9 D14 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW14_1CD D14 SELT9 D14 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW14_1CS S1 SELT9 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW14_2 S2 SELB10 D14 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW14_2CD D14 SELT10 D14 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW14_2CS S2 SELT10 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW14_3 S3 SELB11 D14 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW14_3CD D14 SELT11 D14 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW14_3CS S3 SELT11 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD14 SD DMPB2 D14 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD14CD D14 DMPT2 D14 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD14CS SD DMPT2 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG14 G14 RUN2 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG14 G14 RUNB2 VG G14 sg13_hv_pmos w=1u l=0.5u ng=1
XNP14 G14 PCH2 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP14 G14 PCHB2 VGP G14 sg13_hv_pmos w=1u l=0.5u ng=1
XPK14 G14 PRKB2 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

* unit 15, group 3
XMU15 D15 G15 VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW15_0 S0 SELB12 D15 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW15_0CD D15 SELT12 D15 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW15_0CS S0 SELT12 S0 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW15_1 S1 SELB13 D15 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW15_1CD D15 SELT13 D15 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW15_1CS S1 SELT13 S1 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW15_2 S2 SELB14 D15 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW15_2CD D15 SELT14 D15 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW15_2CS S2 SELT14 S2 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW15_3 S3 SELB15 D15 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSW15_3CD D15 SELT15 D15 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSW15_3CS S3 SELT15 S3 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD15 SD DMPB3 D15 VDDA sg13_hv_pmos w=1u l=0.5u ng=1
XSD15CD D15 DMPT3 D15 VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XSD15CS SD DMPT3 SD VDDA sg13_hv_pmos w=0.44u l=0.5u ng=1
XNG15 G15 RUN3 VG VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG15 G15 RUNB3 VG G15 sg13_hv_pmos w=1u l=0.5u ng=1
XNP15 G15 PCH3 VGP VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPP15 G15 PCHB3 VGP G15 sg13_hv_pmos w=1u l=0.5u ng=1
XPK15 G15 PRKB3 VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1

XDUM2 VDDA VDDA VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XDUM3 VDDA VDDA VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
.ends am_array
