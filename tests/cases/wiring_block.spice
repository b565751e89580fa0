* Small block for the drawn-wiring tests
.subckt pair IN OUT VDD VSS
XMN  mid  IN   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; first stage
XMP  mid  IN   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2 OUT  Mid2 VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
+    as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 OUT  mid  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN3 Mid2 mid  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pair
