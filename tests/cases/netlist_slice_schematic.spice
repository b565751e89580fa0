* column slice as its schematic instantiates it
.subckt column_slice D WR BL BLB VDD VSS
xdriver D WR BL BLB VDD VSS bl_driver
xcell0 BL BLB WL0 VDD VSS bitcell
.ends column_slice
