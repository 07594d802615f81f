* pdclamp: am_pdclamp alone, run, power-down, VDDL missing
.include $ROOT/cells/am_pdclamp.spice

.param vdd=3.3 vddl=1.2
vdd VDDA 0 {vdd}
* the block's supply, through an ammeter
vblk VDDA VDB 0
* VDDL: present until 90 us, then gone
vvl VDDL 0 pwl(0 {vddl} 90u {vddl} 91u 0)
* PD driver (VDDL logic): PD to 5 us, run to 40 us, PD to 70 us, run after
vpd PDS 0 pwl(0 {vddl} 5u {vddl} 5.01u 0 40u 0 40.01u {vddl} 70u {vddl} 70.01u 0)
rpd PDS PD 1k
xpc VDB VDDL 0 PD PDA PDAB VGM VG VGP VC VBN VBP am_pdclamp

* bias lines at their run levels (VDDA, VSS for VBN, in PD), each through 1 Mohm and an ammeter:
* in run the ammeter carries the clamp's leakage, the node's only other path
vbl VBL 0 pwl(0 {vdd} 5u {vdd} 5.01u {vdd-1.2} 40u {vdd-1.2} 40.01u {vdd} 70u {vdd} 70.01u {vdd-1.2})
vbc VBC 0 pwl(0 {vdd} 5u {vdd} 5.01u {vdd-1.6} 40u {vdd-1.6} 40.01u {vdd} 70u {vdd} 70.01u {vdd-1.6})
vbb VBB 0 pwl(0 0 5u 0 5.01u 0.8 40u 0.8 40.01u 0 70u 0 70.01u 0.8)
rgm VBL RGM 1meg
vlgm RGM VGM 0
rg  VBL RG  1meg
vlg RG VG 0
rgp VBL RGP 1meg
vlgp RGP VGP 0
rc  VBC RC  1meg
vlc RC VC 0
rbp VBL RBP 1meg
vlbp RBP VBP 0
rbn VBB RBN 1meg
vlbn RBN VBN 0

.control
set num_threads=1
save v(VDDA) v(PDA) v(PDAB) v(VBN) v(VBP) i(vblk) i(vlgm) i(vlg) i(vlgp) i(vlc) i(vlbp) i(vlbn)
tran 20n 120u
meas tran pda_run_v find v(PDA) at=38u
meas tran pdab_run_v find v(PDAB) at=38u
* the pull-up's current in run is the block's whole supply current there
meas tran m_irun avg i(vblk) from=35u to=40u
let irun_na = abs(m_irun)*1e9
echo "irun_na = $&irun_na"
* run-mode leakage of each clamp into its node
meas tran m_lkvg find i(vlg) at=38u
let ileak_vg_na = abs(m_lkvg)*1e9
echo "ileak_vg_na = $&ileak_vg_na"
meas tran m_lkvgm find i(vlgm) at=38u
let ileak_vgm_na = abs(m_lkvgm)*1e9
echo "ileak_vgm_na = $&ileak_vgm_na"
meas tran m_lkvgp find i(vlgp) at=38u
let ileak_vgp_na = abs(m_lkvgp)*1e9
echo "ileak_vgp_na = $&ileak_vgp_na"
meas tran m_lkvc find i(vlc) at=38u
let ileak_vc_na = abs(m_lkvc)*1e9
echo "ileak_vc_na = $&ileak_vc_na"
meas tran m_lkvbn find i(vlbn) at=38u
let ileak_vbn_na = abs(m_lkvbn)*1e9
echo "ileak_vbn_na = $&ileak_vbn_na"
meas tran m_lkvbp find i(vlbp) at=38u
let ileak_vbp_na = abs(m_lkvbp)*1e9
echo "ileak_vbp_na = $&ileak_vbp_na"
meas tran vbn_run_v find v(VBN) at=38u
meas tran pda_pd_v find v(PDA) at=68u
* PD entry and release delays of PDA (context)
meas tran m_vdd find v(VDDA) at=38u
let m_half = m_vdd/2
meas tran m_tpd when v(PDA)=$&m_half rise=1 from=40u
let tpd_us = (m_tpd-40.005u)*1e6
echo "tpd_us = $&tpd_us"
meas tran m_trun when v(PDA)=$&m_half fall=1 from=70u
let trun_ns = (m_trun-70.005u)*1e9
echo "trun_ns = $&trun_ns"

meas tran pdab_pd_v find v(PDAB) at=68u
meas tran m_ipd avg i(vblk) from=60u to=70u
let ivdda_pd_na = abs(m_ipd)*1e9
echo "ivdda_pd_na = $&ivdda_pd_na"
meas tran pda_novddl_v find v(PDA) at=120u
* PDA's distance below VDDA with VDDL missing: the clamps' gate drive
let pda_drop_novddl_mv = (m_vdd - pda_novddl_v)*1e3
echo "pda_drop_novddl_mv = $&pda_drop_novddl_mv"
.endc
.end
