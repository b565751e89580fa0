* ============================================================================
* bitcell.spice   Six-transistor static memory cell
* ============================================================================

.subckt bitcell BL BLB WL VDD VSS

* storage latch
XMPD1 Q   QB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2x access width for read stability
XMPU1 Q   QB  VDD VDD sg13_lv_pmos w=0.15u l=0.20u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; long and narrow so the access device wins a write
XMPD2 QB  Q   VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2x access width for read stability
XMPU2 QB  Q   VDD VDD sg13_lv_pmos w=0.15u l=0.20u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; long and narrow so the access device wins a write

* access devices
XMPG1 BL  WL  Q   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; min width keeps the bit-line drain small
XMPG2 BLB WL  QB  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; min width keeps the bit-line drain small

.ends bitcell
