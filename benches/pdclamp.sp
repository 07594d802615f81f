* pdclamp: am_pdclamp with am_ref, run, power-down, VDDL missing
.include $ROOT/cells/am_pdclamp.spice
.include $ROOT/cells/am_ref.spice

.param vdd=3.3 vddl=1.2
vdd VDDA 0 {vdd}
* the two blocks' supply, through an ammeter
vblk VDDA VDB 0
* VDDL: present until 90 us, then gone
vvl VDDL 0 pwl(0 {vddl} 90u {vddl} 91u 0)
* PD driver (VDDL logic): PD to 5 us, run to 40 us, PD to 70 us, run after
vpd PDS 0 pwl(0 {vddl} 5u {vddl} 5.01u 0 40u 0 40.01u {vddl} 70u {vddl} 70.01u 0)
rpd PDS PD 1k
xpc VDB VDDL 0 PD PDA PDAB VGM VG VGP VC VBN VBP am_pdclamp
xref VDB 0 PDA PDAB IREF IREFP VBN VBP am_ref
* master replicas on IREF and IREFP
xma0 IREF IREF VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
xma1 IREF IREF VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
xma2 IREF IREF VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
xma3 IREF IREF VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
xmb0 IREFP IREFP VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
xmb1 IREFP IREFP VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
xmb2 IREFP IREFP VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
xmb3 IREFP IREFP VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
* the master's bias lines at their run levels (VDDA in PD), through 1 Mohm
vbl VBL 0 pwl(0 {vdd} 5u {vdd} 5.01u {vdd-1.2} 40u {vdd-1.2} 40.01u {vdd} 70u {vdd} 70.01u {vdd-1.2})
vbc VBC 0 pwl(0 {vdd} 5u {vdd} 5.01u {vdd-1.6} 40u {vdd-1.6} 40.01u {vdd} 70u {vdd} 70.01u {vdd-1.6})
rgm VBL VGM 1meg
rg  VBL VG  1meg
cg  VG VDDA 10p
rgp VBL VGP 1meg
rc  VBC VC  1meg

.control
set num_threads=1
save v(VDDA) v(PDA) v(PDAB) v(VBN) v(VBP) i(vblk) @n.xpc.xmpu.nsg13_hv_pmos[ids] @n.xpc.xcg.nsg13_hv_pmos[ids] @n.xpc.xcgm.nsg13_hv_pmos[ids] @n.xpc.xcgp.nsg13_hv_pmos[ids] @n.xpc.xcc.nsg13_hv_pmos[ids] @n.xpc.xcbn.nsg13_hv_nmos[ids] @n.xpc.xcbp.nsg13_hv_pmos[ids]
tran 20n 120u
meas tran pda_run_v find v(PDA) at=38u
meas tran pdab_run_v find v(PDAB) at=38u
meas tran m_irun avg @n.xpc.xmpu.nsg13_hv_pmos[ids] from=35u to=40u
let irun_na = abs(m_irun)*1e9
echo "irun_na = $&irun_na"
* run-mode leakage of each clamp into its node
let ilk = abs(@n.xpc.xcg.nsg13_hv_pmos[ids])
meas tran m_lkvg find ilk at=38u
let ileak_vg_na = m_lkvg*1e9
echo "ileak_vg_na = $&ileak_vg_na"
let ilk = abs(@n.xpc.xcgm.nsg13_hv_pmos[ids])
meas tran m_lkvgm find ilk at=38u
let ileak_vgm_na = m_lkvgm*1e9
echo "ileak_vgm_na = $&ileak_vgm_na"
let ilk = abs(@n.xpc.xcgp.nsg13_hv_pmos[ids])
meas tran m_lkvgp find ilk at=38u
let ileak_vgp_na = m_lkvgp*1e9
echo "ileak_vgp_na = $&ileak_vgp_na"
let ilk = abs(@n.xpc.xcc.nsg13_hv_pmos[ids])
meas tran m_lkvc find ilk at=38u
let ileak_vc_na = m_lkvc*1e9
echo "ileak_vc_na = $&ileak_vc_na"
let ilk = abs(@n.xpc.xcbn.nsg13_hv_nmos[ids])
meas tran m_lkvbn find ilk at=38u
let ileak_vbn_na = m_lkvbn*1e9
echo "ileak_vbn_na = $&ileak_vbn_na"
let ilk = abs(@n.xpc.xcbp.nsg13_hv_pmos[ids])
meas tran m_lkvbp find ilk at=38u
let ileak_vbp_na = m_lkvbp*1e9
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
let ivdda_pd_na = m_ipd*1e9
echo "ivdda_pd_na = $&ivdda_pd_na"
meas tran pda_novddl_v find v(PDA) at=120u
.endc
.end
