* ============================================================================
* precharge.spice   Bit-line precharge and equaliser
* ============================================================================

.subckt precharge PCB BL BLB VDD

XMP1 BL  PCB VDD VDD sg13_lv_pmos w=1.50u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; restores 65 fF from 0 V within 2 ns at ss
XMP2 BLB PCB VDD VDD sg13_lv_pmos w=1.50u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; restores 65 fF from 0 V within 2 ns at ss
XMEQ BL  PCB BLB VDD sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; shares charge after a write, small drain on the line

.ends precharge
