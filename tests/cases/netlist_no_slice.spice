* cells without the column slice
.subckt bl_driver D BL
XM1 BL D 0 0 sg13_lv_nmos w=0.3u l=0.13u
.ends bl_driver
