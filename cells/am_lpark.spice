* am_lpark: park and pre-charge driver
* PARK, PRE (VDDL logic) -> the unit gate-side switches of one group, break-before-make.
*   park: PRKB low;  pre-charge: PCH high, PCHB low;  run: RUN high, RUNB low.
* Each switch turns on only after the other two read off at their outputs,
* through slow-rise feedback inverters (dead time). Latches hold the state
* when VDDL is missing (both shifter inputs low).
.subckt am_lpark VDDA VDDL VSS PARK PRE RUN RUNB PCH PCHB PRKB
* PARK shifter: KX = !PARK, KY = PARK (each falls fast through its NMOS)
XKI1 KA PARK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; L 0.13u: least LV leakage
XKI2 KA PARK VDDL VDDL sg13_lv_pmos w=1u l=0.3u ng=1    ; L 0.3u: 6x less leakage than 0.13u
XKN1 KX PARK VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1      ; beats XKP1 3x at ss, 3.6 V, VDDL 1.08
XKN2 KY KA VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
XKP1 KX KY VDDA VDDA sg13_hv_pmos w=0.7u l=3u ng=1      ; weak: easy flip
XKP2 KY KX VDDA VDDA sg13_hv_pmos w=0.7u l=3u ng=1
* PRE shifter: RX = !PRE, RY = PRE
XRI1 RA PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRI2 RA PRE VDDL VDDL sg13_lv_pmos w=1u l=0.3u ng=1
XRN1 RX PRE VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
XRN2 RY RA VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
XRP1 RX RY VDDA VDDA sg13_hv_pmos w=0.7u l=3u ng=1
XRP2 RY RX VDDA VDDA sg13_hv_pmos w=0.7u l=3u ng=1
* run enable, low = on: NAND4(!PARK, !PRE, pch off, park off)
XA1 EBR KX VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1      ; L 1u: leakage
XA2 EBR RX VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
XA3 EBR FPC VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
XA4 EBR FPK VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
XA5 EBR KX NA1 VSS sg13_hv_nmos w=2u l=0.6u ng=1        ; stack of 4: fast turn-on
XA6 NA1 RX NA2 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XA7 NA2 FPC NA3 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XA8 NA3 FPK VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
* pre-charge enable, low = on: NAND3(PRE, run off, park off)
XB1 EBC RY VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
XB2 EBC FRN VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
XB3 EBC FPK VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
XB5 EBC RY NB1 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XB6 NB1 FRN NB2 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XB7 NB2 FPK VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
* park enable, low = on: NAND4(PARK, !PRE, run off, pch off)
XC1 EBK KY VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
XC2 EBK RX VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
XC3 EBK FRN VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
XC4 EBK FPC VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
XC5 EBK KY NC1 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XC6 NC1 RX NC2 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XC7 NC2 FRN NC3 VSS sg13_hv_nmos w=2u l=0.6u ng=1
XC8 NC3 FPC VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
* run drivers: EBR -> ER -> RUNB -> RUN (RUNB leads on, RUN trails off)
XD1 ER EBR VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XD2 ER EBR VDDA VDDA sg13_hv_pmos w=1u l=0.6u ng=1
XD3 RUNB ER VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XD4 RUNB ER VDDA VDDA sg13_hv_pmos w=1.5u l=0.6u ng=1   ; 40 fF in about 0.3 ns
XD5 RUN RUNB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XD6 RUN RUNB VDDA VDDA sg13_hv_pmos w=1.5u l=0.6u ng=1
* pre-charge drivers: EBC -> EC -> PCHB -> PCH
XE1 EC EBC VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XE2 EC EBC VDDA VDDA sg13_hv_pmos w=1u l=0.6u ng=1
XE3 PCHB EC VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XE4 PCHB EC VDDA VDDA sg13_hv_pmos w=1.5u l=0.6u ng=1
XE5 PCH PCHB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XE6 PCH PCHB VDDA VDDA sg13_hv_pmos w=1.5u l=0.6u ng=1
* park drivers: EBK -> EK -> PRKB
XG1 EK EBK VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XG2 EK EBK VDDA VDDA sg13_hv_pmos w=1u l=0.6u ng=1
XG3 PRKB EK VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XG4 PRKB EK VDDA VDDA sg13_hv_pmos w=1.5u l=0.6u ng=1
* off feedback, read at the outputs; slow rise sets the dead time
XF1 FRN RUN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XF2 FRN RUN VDDA VDDA sg13_hv_pmos w=0.5u l=4u ng=1     ; slow rise: dead time 2 to 5 ns
XF3 FPC PCH VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XF4 FPC PCH VDDA VDDA sg13_hv_pmos w=0.5u l=4u ng=1
XF5 PKN PRKB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XF6 PKN PRKB VDDA VDDA sg13_hv_pmos w=1u l=0.6u ng=1
XF7 FPK PKN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XF8 FPK PKN VDDA VDDA sg13_hv_pmos w=0.5u l=4u ng=1
.ends
