* railloop: am_selrail's replica loop, broken at the replica switch's gate
.include $ROOT/cells/am_ref.spice
.include $ROOT/cells/am_master.spice
.include $ROOT/cells/am_selrail.spice

vdd VDDA 0 {vdd}
* bias from the reference and the master, running
vpd PD 0 0
vpdb PDB 0 {vdd}
xref VDDA 0 PD PDB VGM VGP VBN VBP am_ref
xm VDDA 0 VBN VGM VGP VC am_master
xrail VDDA 0 VGM VC VBN VBP PD PDB VSH GH VR VRX am_selrail
* DC closed through a huge inductor, AC driven through a huge capacitor. VR no longer carries
* XMR's gate here; 0.3 pF added on VR moved pm_deg by -0.26 deg at tt and -0.25 at slow and
* fast (am_selrail drawn, scratch copy of this deck), so it is left off
lbrk VR VRX 1e9
cin VRX DRV 1
vac DRV 0 dc 0 ac 1
* the rail's load: twenty shifters' keepers and followers hold lines at VSH; a line's worth of
* capacitance stands in for them, the loop sees VSH only through the buffer
cl VSH 0 1p

.control
set num_threads=1
op
let vsh_v = v(VSH)
let vr_v = v(VR)
echo "vsh_v = $&vsh_v"
echo "vr_v = $&vr_v"
ac dec 40 1 1G
* loop gain with the feedback's own sign taken out: phase 0 at low frequency
let t = -v(VR)/v(VRX)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac f_unity_hz when t_db=0 fall=1
meas ac phase_unity find t_deg at=f_unity_hz
let t_dc_db = t_db[0]
let pm_deg = 180 + phase_unity
echo "t_dc_db = $&t_dc_db"
echo "pm_deg = $&pm_deg"
.endc
.end
