* two cells of a flat extracted array
.subckt array BL0 BL1 BLB0 BLB1 WL0 VDDA VSS
X0 xr0c0_q xr0c0_qb VSS VSS sg13_lv_nmos ad=71.25f pd=0.91u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X1 xr0c0_qb xr0c0_q VSS VSS sg13_lv_nmos ad=71.25f pd=0.91u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X2 VDDA xr0c0_qb xr0c0_q VDDA sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X3 VDDA xr0c0_q xr0c0_qb VDDA sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X4 BL0 WL0 xr0c0_q VSS sg13_lv_nmos ad=55.5f pd=0.74u as=71.25f ps=0.91u w=0.15u l=0.13u pre_layout=0
X5 BLB0 WL0 xr0c0_qb VSS sg13_lv_nmos ad=55.5f pd=0.74u as=71.25f ps=0.91u w=0.15u l=0.13u pre_layout=0
X6 xr0c1_q xr0c1_qb VSS VSS sg13_lv_nmos ad=71.25f pd=0.91u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X7 xr0c1_qb xr0c1_q VSS VSS sg13_lv_nmos ad=71.25f pd=0.91u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X8 VDDA xr0c1_qb xr0c1_q VDDA sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X9 VDDA xr0c1_q xr0c1_qb VDDA sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X10 BL1 WL0 xr0c1_q VSS sg13_lv_nmos ad=55.5f pd=0.74u as=71.25f ps=0.91u w=0.15u l=0.13u pre_layout=0
X11 BLB1 WL0 xr0c1_qb VSS sg13_lv_nmos ad=55.5f pd=0.74u as=71.25f ps=0.91u w=0.15u l=0.13u pre_layout=0
Cw0 VDDA xr0c0_q 3.5755e-16
Cw1 VSS xr0c0_qb 2.6679e-16
Cw2 xr0c0_q xr0c0_qb 4.1689e-16
Cw3 VDDA xr0c1_q 3.5755e-16
Cw4 VSS xr0c1_qb 2.6679e-16
Cw5 xr0c1_q xr0c1_qb 4.1689e-16
Cw6 xr0c0_qb xr0c1_qb 6.63e-18
Cw7 BL1 xr0c1_q 3.108e-17
R0 BL1 xr0c1_q 10
.ends array
