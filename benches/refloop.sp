* refloop: am_ref_core, positive loop broken at the mirror gate
.include $ROOT/cells/am_ref.spice

.param vdd=3.3
vdd VDDA 0 {vdd}
vpd PD 0 0
vpdb PDB 0 {vdd}
xcore VDDA 0 PD PDB DIO GATE VCN VCP am_ref_core
* DC closed through a huge inductor, AC driven through a huge capacitor
lbrk DIO GATE 1e9
cin GATE DRV 1
vac DRV 0 dc 0 ac 1
* replica of the gate load that DIO lost: the mirrors on GATE (P2, PB, PM in the core; PR and the PD switch in am_ref)
xcl1 0 DIO VDDA VDDA sg13_hv_pmos w=6u l=4u ng=1
xcl2 0 DIO VDDA VDDA sg13_hv_pmos w=3u l=4u ng=1
xcl3 0 DIO VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1
xcl4 0 DIO VDDA VDDA sg13_hv_pmos w=6u l=4u ng=1
xcl5 DIO VDDA VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1
* the sinks' and the VBN leg's load on VCN and VCP
xcn1 0 VCN 0 0 sg13_hv_nmos w=8u l=1u ng=1
xcn2 0 VCN 0 0 sg13_hv_nmos w=8u l=1u ng=1
xcn3 0 VCN 0 0 sg13_hv_nmos w=2u l=1u ng=1
xcp1 VDDA VCP VDDA VDDA sg13_hv_pmos w=6u l=1u ng=1

* Newton starts from the running state. The 1 F and 1 GH of the break freeze GATE at 0 V in a
* transient operating point, so that fallback gives a false state: the op must converge directly.
.nodeset v(GATE)={vdd-0.9} v(DIO)={vdd-0.9} v(xcore.n1)=0.8 v(xcore.s)={vdd} v(xcore.q)=0

.control
set num_threads=1
op
let vgate_v = v(GATE)
let vdio_v = v(DIO)
echo "vgate_v = $&vgate_v"
* the loop gain only of the running state: with GATE at a rail no figure is written
let vsg = v(VDDA) - v(GATE)
if vsg < 0.5 or vgate_v < 0.3
  echo "refloop: the operating point is not the running state"
else
  ac dec 20 1 10G
  let tl = mag(v(DIO)/v(GATE))
  meas ac t_max max tl
  let tdc = tl[0]
  echo "t_dc = $&tdc"
end
.endc
.end
