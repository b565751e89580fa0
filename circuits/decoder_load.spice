* ============================================================================
* decoder_load.spice  Inputs of the 48 row decoders not simulated
* ============================================================================

.subckt decoder_load PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 PC0 PC1 PC2 PC3 PRE VDD VSS

* Each predecoded line drives 16 decoder inputs, four of them in exercised rows.
* The other 12 are stack gates of the row decoder's size, channel at VSS.
XMA0 VSS PA0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 12 stack inputs
XMA1 VSS PA1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 12 stack inputs
XMA2 VSS PA2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 12 stack inputs
XMA3 VSS PA3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 12 stack inputs
XMB0 VSS PB0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 12 stack inputs
XMB1 VSS PB1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 12 stack inputs
XMB2 VSS PB2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 12 stack inputs
XMB3 VSS PB3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 12 stack inputs
XMC0 VSS PC0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 12 stack inputs
XMC1 VSS PC1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 12 stack inputs
XMC2 VSS PC2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 12 stack inputs
XMC3 VSS PC3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 12 stack inputs

* precharge gates of the 48 rows on PRE
XMPRE VDD PRE VDD VDD sg13_lv_pmos w=0.4u l=0.13u m=48 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 48 precharge devices

.ends decoder_load
