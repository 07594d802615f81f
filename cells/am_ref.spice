* am_ref: constant-gm reference with sinks
* Beta multiplier: M1 (1x) diode, M2 (4 x 1x) with rppd RS in its source, PMOS mirror on top.
* Low-voltage cascodes: P1C/P2C (gate VCP), M2K and the sinks' cascodes (gate VCN).
* I = 2/(beta1*RS^2)*(1-1/sqrt(4))^2 = 1/(2*beta1*RS^2): 1.25 uA per core branch at tt.
* VBN: gate of a cascoded 2u/4u reference device at the core current; the sinks are 4 such each.

* core with the mirror gate split: DIO = diode drain (P1 gate), GATE = the mirrors' gate
.subckt am_ref_core VDDA VSS PD PDB DIO GATE VCN VCP
* PMOS mirror, long for output resistance and matching
XP1  P1D  DIO  VDDA VDDA sg13_hv_pmos w=6u l=4u ng=1
XP2  P2D  GATE VDDA VDDA sg13_hv_pmos w=6u l=4u ng=1
* PMOS cascodes: both sides, so P1 and P2 see the same V_SD
XP1C DIO  VCP  P1D  VDDA sg13_hv_pmos w=6u l=1u ng=1
XP2C N1   VCP  P2D  VDDA sg13_hv_pmos w=6u l=1u ng=1
* NMOS 1:4, each unit its own instance
XM1  N1   N1   VSS  VSS  sg13_hv_nmos w=4u l=4u ng=1
XM2A M2D  N1   RS   VSS  sg13_hv_nmos w=4u l=4u ng=1
XM2B M2D  N1   RS   VSS  sg13_hv_nmos w=4u l=4u ng=1
XM2C M2D  N1   RS   VSS  sg13_hv_nmos w=4u l=4u ng=1
XM2D M2D  N1   RS   VSS  sg13_hv_nmos w=4u l=4u ng=1
* cascode on the wide device's drain
XM2K DIO  VCN  M2D  VSS  sg13_hv_nmos w=8u l=1u ng=1
* RS 66 kohm sets the current: 1.25 uA at tt
XRS  RS   VSS  VSS  rppd w=2u l=510u
* VCN: half-current PMOS source into a long NMOS diode, about V_GS + 0.35 V (sinks' V_DS)
XPB   VCN  GATE VDDA VDDA sg13_hv_pmos w=3u l=4u ng=1
XNCB  VCN  VCN VSS  VSS  sg13_hv_nmos w=1u l=20u ng=1
* VCP: half-current NMOS sink (M1 gate) from a long PMOS diode, P1/P2 V_SD about 0.3 V
XNB   VCP  N1  VSS  VSS  sg13_hv_nmos w=4u l=8u ng=1
XPCB  VCP  VCP VDDA VDDA sg13_hv_pmos w=2u l=14u ng=1

* start-up: S held low in PD (and by XCS on a supply ramp); PI, PI2 inject into N1 and VCN
* until PM, on the mirror gate, lifts S
XPCUT SU   PD  VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1
XPI   N1   S   SU   VDDA sg13_hv_pmos w=0.5u l=4u ng=1
XPI2  VCN  S   SU   VDDA sg13_hv_pmos w=0.5u l=4u ng=1
XPM   S    GATE VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1
XNS   S    PD  VSS  VSS  sg13_hv_nmos w=0.5u l=2u ng=1
* holds S low through a VDDA ramp: 0.34 pF against about 15 fF to VDDA
XCS   S    VSS cap_cmim w=15u l=15u
* re-arm: Q rises whenever the core current is gone (N1 low), with the rail up or not, and
* pulls S low; the weak pull-up is the start-up's only current while running (15 to 40 nA)
* and is cut in PD at its low end by QC, while QH ties QW to VDDA, so QW has no current in PD
* One long device, not a stack: a stack's inner nodes (about 1 fF, no other path) fell to -18 V
* on a VDDA ramp in PD, as the channel charge model drew its drain share from them
XQW   QW   VSS VDDA VDDA sg13_hv_pmos w=0.3u l=1200u ng=1  ; <= 40 nA at ff, -40 C, 3.6 V
* QW follows a VDDA ramp: 0.15 pF against the channel's drain share before QH conducts
XCQW  VDDA QW  cap_cmim w=10u l=10u
XQC   Q    PD  QW   VDDA sg13_hv_pmos w=0.5u l=1u ng=1    ; PD cut, small gate on PD
XQH   QW   PDB VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1    ; QW to VDDA in PD
XQL   Q    PD  VSS  VSS  sg13_hv_nmos w=0.5u l=2u ng=1    ; Q defined low in PD
* N1 sense: a quarter of M1's current, over 5x the pull-up at every corner
XQN   Q    N1  VSS  VSS  sg13_hv_nmos w=1u l=4u ng=1
* S pull-down: beats PM, which is off or weak while Q is high
XMS   S    Q   VSS  VSS  sg13_hv_nmos w=0.5u l=2u ng=1

* power-down: M1 gate to VSS
XMPD N1   PD   VSS  VSS  sg13_hv_nmos w=0.5u l=2u ng=1
.ends am_ref_core

.subckt am_ref VDDA VSS PD PDB IREF IREFP VBN VBP
XCORE VDDA VSS PD PDB VBP VBP VCN VCP am_ref_core
* power-down: PMOS mirror gate to VDDA
XPPD VBP PDB VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1

* VBN reference: a 2u/4u device at the core current, its V_DS set by the cascode as in the sinks
XPR   PRD  VBP VDDA VDDA sg13_hv_pmos w=6u l=4u ng=1
XPRC  VBN  VCP PRD  VDDA sg13_hv_pmos w=6u l=1u ng=1
XNRC  VBN  VCN NRD  VSS  sg13_hv_nmos w=2u l=1u ng=1
XNR   NRD  VBN VSS  VSS  sg13_hv_nmos w=2u l=4u ng=1
XNPD  VBN  PD  VSS  VSS  sg13_hv_nmos w=0.5u l=2u ng=1

* IREF sink: 4 x 2u/4u at VBN (1.25 uA each), one cascode
XSA0  SA   VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XSA1  SA   VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XSA2  SA   VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XSA3  SA   VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XSAC  IREF VCN SA  VSS sg13_hv_nmos w=8u l=1u ng=1
* IREFP sink: the same
XSB0  SB   VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XSB1  SB   VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XSB2  SB   VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XSB3  SB   VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XSBC  IREFP VCN SB VSS sg13_hv_nmos w=8u l=1u ng=1

.ends am_ref
