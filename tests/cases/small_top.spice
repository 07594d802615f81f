* small_top: a two-level netlist for the aging walk
.subckt small_array VDDA VG D0
XMU0 D0 VG VDDA VDDA sg13_hv_pmos w=2.8u l=7u ng=1
XSW0 D0 VDDA VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1
.ends small_array
.subckt ankle_mirror VDDA VSS OUT0
xarray VDDA VG D0 small_array
XLOAD D0 D0 VSS VSS sg13_hv_nmos w=2u
+ l=1u ng=1
.ends ankle_mirror
