* ref: am_ref alone, IREF and IREFP into master replicas
.include $ROOT/cells/am_ref.spice

.param vdd=3.3
vdd VDDA 0 {vdd}
* am_ref's own supply, through an ammeter
vcore VDDA VDR 0
* PD, PDB at VDDA levels: PD high to 2 us, run to 40 us, PD again from 40 us
vpd PDS 0 pwl(0 {vdd} 2u {vdd} 2.02u 0 40u 0 40.02u {vdd})
vpdb PDBS 0 pwl(0 0 2u 0 2.02u {vdd} 40u {vdd} 40.02u 0)
rpd PDS PD 10k
rpdb PDBS PDB 10k
xref VDR 0 PD PDB IREF IREFP VBN VBP am_ref

* master replicas: four 2.8u/7u PMOS diodes per pin, the array unit, ammeters in series
via VDDA MA 0
xma0 IREF IREF MA MA sg13_hv_pmos w=2.8u l=7u ng=1
xma1 IREF IREF MA MA sg13_hv_pmos w=2.8u l=7u ng=1
xma2 IREF IREF MA MA sg13_hv_pmos w=2.8u l=7u ng=1
xma3 IREF IREF MA MA sg13_hv_pmos w=2.8u l=7u ng=1
vib VDDA MB 0
xmb0 IREFP IREFP MB MB sg13_hv_pmos w=2.8u l=7u ng=1
xmb1 IREFP IREFP MB MB sg13_hv_pmos w=2.8u l=7u ng=1
xmb2 IREFP IREFP MB MB sg13_hv_pmos w=2.8u l=7u ng=1
xmb3 IREFP IREFP MB MB sg13_hv_pmos w=2.8u l=7u ng=1

.control
set num_threads=1
save i(vcore) i(via) i(vib) v(IREF) v(IREFP) v(VBN) v(VBP) @n.xref.xcore.xpcut.nsg13_hv_pmos[ids] @n.xref.xcore.xpm.nsg13_hv_pmos[ids] @n.xref.xcore.xqc.nsg13_hv_pmos[ids]
* at the corner's supply: run, then power-down
tran 20n 60u
meas tran m_iref avg i(via) from=30u to=40u
meas tran m_irefp avg i(vib) from=30u to=40u
meas tran m_icore avg i(vcore) from=30u to=40u
let icore_ua = m_icore*1e6
let iref_ua = m_iref*1e6
let irefp_ua = m_irefp*1e6
* start-up: injector supply, S pull-up, re-arm pull-up
let istart = abs(@n.xref.xcore.xpcut.nsg13_hv_pmos[ids]) + abs(@n.xref.xcore.xpm.nsg13_hv_pmos[ids]) + abs(@n.xref.xcore.xqc.nsg13_hv_pmos[ids])
meas tran m_istart avg istart from=30u to=40u
let istart_na = m_istart*1e9
meas tran m_istpd avg istart from=55u to=60u
let istart_pd_na = m_istpd*1e9
echo "istart_pd_na = $&istart_pd_na"
meas tran m_ipd avg i(vcore) from=55u to=60u
let ipd_na = m_ipd*1e9
meas tran m_viref find v(IREF) at=40u
meas tran m_vbn find v(VBN) at=40u
echo "iref_ua = $&iref_ua"
echo "irefp_ua = $&irefp_ua"
echo "icore_ua = $&icore_ua"
echo "istart_na = $&istart_na"
echo "ipd_na = $&ipd_na"
* line: IREF at 2.4 V and 3.6 V, the corner's process and temperature
alterparam vdd=2.4
reset
tran 20n 30u
meas tran m_i24 avg i(via) from=25u to=30u
set i24v = $&m_i24
alterparam vdd=3.6
reset
tran 20n 30u
meas tran m_i36 avg i(via) from=25u to=30u
let dline_pct = 100*abs(m_i36-$i24v)/$i24v
echo "dline_pct = $&dline_pct"
.endc
.end
