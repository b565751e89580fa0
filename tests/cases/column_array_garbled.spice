* column_array, a small extracted netlist with four cells
.subckt column_array WL0 WL1 WL2 WL3 BL BLB VDD VSS
X0 xcell0_q WL0 BL VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X1 BLB WL0 xcell0_qb VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X2 xcell1_q WL1 BL VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X3 BLB WL1 xcell1_qb VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X4 xcell2_q WL2 BL VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X5 BLB WL2 xcell2_qb VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X6 xcell3_q WL3 BL VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X7 BLB WL3 xcell3_qb VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u
X8 xcell0_q xcell0_qb VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
C0 BL VSS 2e-15
C1 VDD BL 1f
C2 BLB VSS 1.5e-15
C3 BL BLB
C4 xcell0_q xcell0_qb 5e-15
.ends column_array
