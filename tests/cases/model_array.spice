* small array for the unit search of tools/am_model.py: a dummy first, then a switch and a unit
.subckt am_array VDDA VSS VG S0 SELB0
X0 VDDA VDDA VDDA VDDA sg13_hv_pmos w=2.8u l=7u pre_layout=0
X1 S0 SELB0 d4 VDDA sg13_hv_pmos w=1u l=0.5u
X2 d4 g4 VDDA VDDA sg13_hv_pmos w=2.8u l=7u
X3 g4 VG VSS VSS sg13_hv_nmos w=4u l=7u
.ends am_array
