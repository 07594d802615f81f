* extracted_top: an array as the extractor writes it, devices renumbered, nets named by place
.subckt small_array VDDA VSS VG S0 SELB0 SELB1 RUN0
X0 S0 SELB0 net_12_5_3_1 VDDA sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u
X1 net_12_5_3_1 well_14_52_32_76_dw VDDA VDDA sg13_hv_pmos ad=0.952p pd=6.28u as=0.952p ps=6.28u w=2.8u l=7u
X2 VDDA VDDA VDDA VDDA sg13_hv_pmos ad=0.952p pd=6.28u as=0.952p ps=6.28u w=2.8u l=7u
X3 net_40_5_3_1 well_42_1_32_76_dw VDDA VDDA sg13_hv_pmos w=2.8u
+ l=7u
X4 S0 SELB1 net_40_5_3_1 VDDA sg13_hv_pmos w=1u l=0.5u
X5 well_14_52_32_76_dw RUN0 VG VSS sg13_hv_nmos w=1u l=0.6u
X6 well_42_1_32_76_dw RUN0 VG VSS sg13_hv_nmos w=1u l=0.6u
Cw0 SELB0 S0 1.2e-17
Cw1 VG well_14_52_32_76_dw 3e-17
.ends small_array
.subckt ankle_mirror VDDA VSS OUT0
xarray VDDA VSS VG S0 SEL0 SEL1 RUN small_array
XLOAD S0 S0 VSS VSS sg13_hv_nmos w=2u l=1u ng=1
.ends ankle_mirror
