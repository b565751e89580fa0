* ============================================================================
* column_pair.spice   Column slice beside its mirror image
* ============================================================================

.subckt column_pair D_0 Q_0 BL_0 BLB_0 D_1 Q_1 BL_1 BLB_1
+ WL0_0 WL1_0 WL4_0 WL15_0 WL16_0 WL21_0 WL22_0 WL25_0
+ WL37_0 WL42_0 WL43_0 WL46_0 WL51_0 WL58_0 WL60_0 WL63_0
+ WL0_1 WL1_1 WL4_1 WL15_1 WL16_1 WL21_1 WL22_1 WL25_1
+ WL37_1 WL42_1 WL43_1 WL46_1 WL51_1 WL58_1 WL60_1 WL63_1
+ WR WS WQB PHI1 PHI2 PHI2B PCB SAE VDD VDDH VSS

* slot 0 as drawn, slot 1 mirrored about their common edge
xslot0 D_0 WR WS WQB PHI1 PHI2 PHI2B PCB SAE
+ WL0_0 WL1_0 WL4_0 WL15_0 WL16_0 WL21_0 WL22_0 WL25_0
+ WL37_0 WL42_0 WL43_0 WL46_0 WL51_0 WL58_0 WL60_0 WL63_0
+ Q_0 BL_0 BLB_0 VDD VDDH VSS column_slice
xslot1 D_1 WR WS WQB PHI1 PHI2 PHI2B PCB SAE
+ WL0_1 WL1_1 WL4_1 WL15_1 WL16_1 WL21_1 WL22_1 WL25_1
+ WL37_1 WL42_1 WL43_1 WL46_1 WL51_1 WL58_1 WL60_1 WL63_1
+ Q_1 BL_1 BLB_1 VDD VDDH VSS column_slice

.ends column_pair
