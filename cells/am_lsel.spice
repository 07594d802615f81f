* am_lsel: select level shifter
* A (VDDL, high = drain switch on) -> YB (low = switch on) and its complement YT for the
* compensating devices. Both lines swing from VSS to the select rail VSH of am_selrail, just
* above the gate level where a drain switch's channel forms, so a switch and its compensating
* devices trade channel charge over the same part of the swing. W2 starts the falling YB and
* the rising YT of a switch-on together, WT the reverse.
* PDB low: footer opens the latch, X held high, YB high and YT low (switches open).
.subckt am_lsel VDDA VDDL VSS VSH GH PDB A YB YT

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
XMPD X PDB VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1   ; PD: X high, switches open

* buffer X -> Z
XM3 Z X VSS VSS sg13_hv_nmos w=2u l=1u ng=1          ; off path: W*L 2
XM4 Z X VDDA VDDA sg13_hv_pmos w=3u l=0.5u ng=1      ; fast Z rise (switch-on)

* delay node W: strong pull-down, starved pull-up
XM5 W Z VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1        ; W down in 0.2 ns
XM6 P Z VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1        ; pull-up switch, W*L 2
XM7 W VSS P VDDA sg13_hv_pmos w=1.6u l=2.6u ng=1     ; starved: about 10 uA; W*L 4.2
XCW VSS W VSS VSS sg13_hv_nmos w=3u l=3u ng=1        ; about 40 fF: the switch-off delay

* sharpen W, then the timing pair: W2 by an inverter, WT by a pass gate of the same delay
XM8 WB W VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XM9 WB W VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=1
XM10 W2 WB VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1     ; drives three gates
XM11 W2 WB VDDA VDDA sg13_hv_pmos w=8u l=0.5u ng=1
XM12 WT VDDA WB VSS sg13_hv_nmos w=3u l=0.6u ng=1    ; pass gate sized to the inverter delay
XM13 WT VSS WB VDDA sg13_hv_pmos w=6u l=0.5u ng=1

* gates from W2 (low = switch on): YB pull-down, YT follower and YT keeper
XNB NB W2 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPB NB W2 VDDA VDDA sg13_hv_pmos w=2.5u l=0.5u ng=1
XNT GT W2 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPT GT W2 GH GH sg13_hv_pmos w=6u l=0.5u ng=1        ; well at GH; 6u: GT rises with NB
XNK KT W2 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPK KT W2 VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1    ; weak: the keeper comes on as the follower fades

* gates from WT (low = switch off): YT pull-down, YB follower and YB keeper
XNB2 NT WT VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPB2 NT WT VDDA VDDA sg13_hv_pmos w=2.5u l=0.5u ng=1
XNG2 GB WT VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPG2 GB WT GH GH sg13_hv_pmos w=6u l=0.5u ng=1
XNK2 KB WT VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XPK2 KB WT VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1

* YB: pull-down, follower from VDDA (the charge of a rising line), keeper to VSH (its last part)
XPDB YB NB VSS VSS sg13_hv_nmos w=3u l=0.6u ng=1     ; about 0.3 ns into 130 fF
XPUB VDDA GB YB VSS sg13_hv_nmos w=6u l=0.6u ng=1    ; twice the pull-down: matches it at mid-swing
XKPB VSH KB YB VSS sg13_hv_nmos w=4u l=0.6u ng=1     ; holds the line against its neighbours' edges

* YT: the same
XPDT YT NT VSS VSS sg13_hv_nmos w=3u l=0.6u ng=1
XPUT VDDA GT YT VSS sg13_hv_nmos w=6u l=0.6u ng=1
XKPT VSH KT YT VSS sg13_hv_nmos w=4u l=0.6u ng=1
.ends
