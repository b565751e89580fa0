* Extraction with a capacitor that has no value
X0 xpair_mid IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X4 xpair_mid2 xpair_mid VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C0 xpair_mid xpair_mid2
