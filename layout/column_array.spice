* ============================================================================
* column_array.spice   The 16 drawn cells of the column slice
* ============================================================================

.subckt column_array WL0 WL1 WL4 WL15 WL16 WL21 WL22 WL25
+ WL37 WL42 WL43 WL46 WL51 WL58 WL60 WL63 BL BLB VDD VSS

xcell0   BL BLB WL0   VDD VSS bitcell
xcell1   BL BLB WL1   VDD VSS bitcell
xcell4   BL BLB WL4   VDD VSS bitcell
xcell15  BL BLB WL15  VDD VSS bitcell
xcell16  BL BLB WL16  VDD VSS bitcell
xcell21  BL BLB WL21  VDD VSS bitcell
xcell22  BL BLB WL22  VDD VSS bitcell
xcell25  BL BLB WL25  VDD VSS bitcell
xcell37  BL BLB WL37  VDD VSS bitcell
xcell42  BL BLB WL42  VDD VSS bitcell
xcell43  BL BLB WL43  VDD VSS bitcell
xcell46  BL BLB WL46  VDD VSS bitcell
xcell51  BL BLB WL51  VDD VSS bitcell
xcell58  BL BLB WL58  VDD VSS bitcell
xcell60  BL BLB WL60  VDD VSS bitcell
xcell63  BL BLB WL63  VDD VSS bitcell

.ends column_array
