* am_lsel: select level shifter
* A (VDDL logic, high = drain switch on) -> YB (VDDA, low = switch on).
* Switch-on edge fast: A drives the latch pull-down directly, YB pulled low hard.
* Switch-off edge slow: after the latch flips, YB rises through a starved
* long-L pull-up only (make-before-break of the drain switches).
* PDB low: footer opens the latch, X held high, YB high (switches open).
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
XCW W VSS cap_cmim w=5u l=5u                         ; 40 fF: the switch-off delay
* complementary outputs, both edges fast; the falling output leads
XM8 WB W VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XM9 WB W VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1
XM10 YT W VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XM11 YT W VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1
XM12 YB WB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XM13 YB WB VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1
.ends
