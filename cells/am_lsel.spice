* am_lsel: select level shifter
* A (VDDL logic, high = drain switch on) -> YB (VDDA, low = switch on) and its
* complement YT for the switches' compensating devices.
* Switch-on edge fast: A drives the latch pull-down directly, W pulled low hard.
* Switch-off edge delayed: after the latch flips, W rises through a starved
* long-L pull-up (make-before-break of the drain switches); YB and YT switch
* fast on both edges, so each switch's charge meets its compensation in time.
* PDB low: footer opens the latch, X held high, YB high and YT low (switches open).
.subckt am_lsel VDDA VDDL VSS PDB A YB YT
* input inverter, VDDL
XMI1 AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; L 0.13u: least LV leakage
XMI2 AB A VDDL VDDL sg13_lv_pmos w=2u l=1u ng=1      ; off path: W*L 2
* cross-coupled pair: X = !A falls on A rise, Y = A falls on A fall
XMN1 X A NF VSS sg13_hv_nmos w=6u l=0.6u ng=1        ; beats XMP1 3x at ss, 3.6 V, VDDL 1.08
XMN2 Y AB NF VSS sg13_hv_nmos w=6u l=0.6u ng=1
XMP1 X Y VDDA VDDA sg13_hv_pmos w=0.7u l=3u ng=1     ; weak: easy flip; W*L 2.1
XMP2 Y X VDDA VDDA sg13_hv_pmos w=0.7u l=3u ng=1
* power-down footer and hold-off
XMF NF PDB VSS VSS sg13_hv_nmos w=4u l=1u ng=1       ; L 1u: PD leakage
XMPD X PDB VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1   ; PD: X high, YB high
* buffer X -> Z
XM3 Z X VSS VSS sg13_hv_nmos w=2u l=1u ng=1          ; off path: W*L 2
XM4 Z X VDDA VDDA sg13_hv_pmos w=3u l=0.5u ng=1      ; fast Z rise (switch-on)
* delay node W: strong pull-down, starved pull-up
XM5 W Z VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1        ; W down in 0.2 ns
XM6 P Z VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1        ; pull-up switch, W*L 2
XM7 W VSS P VDDA sg13_hv_pmos w=1.6u l=2.6u ng=1     ; starved: about 10 uA; W*L 4.2
XCW VSS W VSS VSS sg13_hv_nmos w=3u l=3u ng=1        ; about 40 fF: the switch-off delay
* sharpen W, then two matched paths: an inverter and a pass gate
XM8 WB W VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XM9 WB W VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1
XM10 W2 WB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XM11 W2 WB VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1
XM12 WT VDDA WB VSS sg13_hv_nmos w=0.7u l=0.6u ng=1   ; pass gate sized to the inverter delay
XM13 WT VSS WB VDDA sg13_hv_pmos w=1.4u l=0.5u ng=1
* outputs: strong pull-down, weaker pull-up, so the falling line leads
XM14 YB WT VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XM15 YB WT VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1
XM16 YT W2 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XM17 YT W2 VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1
.ends
