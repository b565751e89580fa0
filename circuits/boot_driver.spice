* ============================================================================
* boot_driver.spice   Bootstrapped latch/driver for word and address lines
* ============================================================================

.subckt boot_driver IN PHI_IN PHI_INB PHI_OUT OUT VDD VDDH VSS m3_width=2.5u

* ----------------------------------------------------------------------------
* Input gate and VDD latch
* ----------------------------------------------------------------------------
* The keepers are cut while the input phase is high, because at 1.08 V and
* 0 C the 0.3 um input PMOS, fed by a decoder's output, cannot pull q past
* the trip against a keeper that stays on.
XMGN  IN    PHI_IN  q     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; min L, overrides keeper
XMGP  IN    PHI_INB q     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; passes a late select high at ss, small PHI_INB load
XMIN  qb    q       VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives M4 and shifter gates
XMIP  qb    q       VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2x NMOS for rise = fall
XMKN  q     qb      nkn   VSS  sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
XMKC  nkn   PHI_INB VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper off while the gate is open
XMKP  q     qb      nkp   VDD  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
XMKD  nkp   PHI_IN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper off while the gate is open

* ----------------------------------------------------------------------------
* Level-shifting latch into VDDH
* ----------------------------------------------------------------------------
* The PMOS in series with each cross-coupled PMOS is gated by the same VDD
* input as the pull-down on its side, so it drops to VDDH - VDD of gate drive
* while that side is pulled down and the fight stays small.
XMLA  lsb   q       VSS   VSS  sg13_hv_nmos w=0.5u  l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; beats the limited pull-up at ss
XMLB  ls    qb      VSS   VSS  sg13_hv_nmos w=0.5u  l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; beats the limited pull-up at ss
XMSA  nla   q       VDDH  VDDH sg13_hv_pmos w=0.3u  l=0.6u  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L limits the fight current
XMPA  lsb   ls      nla   VDDH sg13_hv_pmos w=0.3u  l=0.4u  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, its gate loads the other side
XMSB  nlb   qb      VDDH  VDDH sg13_hv_pmos w=0.3u  l=0.6u  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L limits the fight current
XMPB  ls    lsb     nlb   VDDH sg13_hv_pmos w=0.3u  l=0.4u  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, its gate loads the other side

* ----------------------------------------------------------------------------
* Bootstrap switch and clamp
* ----------------------------------------------------------------------------
XM2   ls    VDDH    iso   VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, keeps iso parasitics low
XM3   PHI_OUT iso   OUT   VSS  sg13_hv_nmos w={m3_width} l=0.45u as={m3_width*0.34e-6} ad={m3_width*0.34e-6}
+                                                  ps={2*m3_width+0.68e-6} pd={2*m3_width+0.68e-6} ; set by the line, see the wrappers
XM4   OUT   qb      VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; holds only coupling, line stays below VDD

* Bleed about 40 nA (tt) from iso so that M2's subthreshold current cannot
* lift it above V_init while the phases are stopped. The stack draws current
* only while iso is charged and follows M2's leakage with temperature.
XB1   iso   VDD     nb1   VSS  sg13_hv_nmos w=0.3u  l=2u    as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L, sees the boot level
XB2   nb1   nb1     nb2   VSS  sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u ; diode, lowers XB1 overdrive
XB3   nb2   nb2     VSS   VSS  sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u ; second diode, sets nA level

.ends boot_driver
