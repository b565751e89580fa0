* Extraction of a slice that holds one pair as xpair
.subckt slice IN OUT VDD VSS OTHER
X0 xpair_mid IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 xpair_mid IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X2 OUT xpair_mid2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X3 OUT xpair_mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X4 xpair_mid2 xpair_mid VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C0 xpair_mid xpair_mid2 1.5f
C1 xpair_mid2 xpair_mid 0.5f
C2 xpair_mid VSS 2e-15
C3 xpair_mid OTHER 0.25f
C4 xpair_mid IN 0.75f
C5 IN OUT 3f
C6 xpair_mid2
+ VDD 400a
