* column slice, extracted and flat
.subckt column_slice D WR BL BLB VDD VSS
X0 BL xdriver_iso_bl PHI1 VSS sg13_hv_nmos w=1.5u l=0.45u
X1 xcell0_q WL0 BL VSS sg13_lv_nmos w=0.15u l=0.13u
.ends column_slice
* a bl_driver of the other columns outside the slice
.subckt bl_driver D BL
xdriver D BL inner
.ends bl_driver
