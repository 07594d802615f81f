* am_pdclamp: power-down translator and clamps
* PD (VDDL logic, high = power-down) -> PDA (VDDA, high in PD), PDAB its complement.
* Fail-safe: VDDL = 0 leaves RUN low, MNT off, and the pull-up reads power-down.
.subckt am_pdclamp VDDA VDDL VSS PD PDA PDAB VGM VG VGP VC VBN VBP
* RUN = !PD on VDDL
XIP  RUN  PD   VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
XIN  RUN  PD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
* holds RUN low once PDA is high (VDDL missing: RUN would float and follow PDA through MNT)
* L 20u: a few uA at most, the VDDL inverter overrides it on PD release
XRUK RUN  PDA  VSS  VSS  sg13_hv_nmos w=0.3u l=20u ng=1
* translator: HV NMOS at VDDL drive, 5 uA at ss -40 C, 1.08 V, against the weak pull-up
XMNT PDA  RUN  VSS  VSS  sg13_hv_nmos w=1u l=1u ng=1
* always-on pull-up: L 200u, about 150 nA at tt
XMPU PDA  VSS  VDDA VDDA sg13_hv_pmos w=0.3u l=200u ng=1
* PDA follows a VDDA ramp while VDDL is missing: 0.22 pF against about 25 fF of NMOS gates
XCPU VDDA PDA  cap_cmim w=12u l=12u
* PDAB = !PDA on VDDA, L 2u against leakage
XPAP PDAB PDA  VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1
XPAN PDAB PDA  VSS  VSS  sg13_hv_nmos w=0.5u l=2u ng=1
* clamps to VDDA in PD; L 1u: off leakage tens of pA at 125 C
XCGM VGM  PDAB VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1
XCG  VG   PDAB VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1
XCGP VGP  PDAB VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1
XCC  VC   PDAB VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1
XCBP VBP  PDAB VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1
* clamp VBN to VSS in PD
XCBN VBN  PDA  VSS  VSS  sg13_hv_nmos w=1u l=1u ng=1
.ends am_pdclamp
