* ============================================================================
* addr_driver.spice   Bootstrapped predecoded address-line latch/driver
* ============================================================================

.subckt addr_driver IN PHI_IN PHI_INB PHI_OUT OUT VDD VDDH VSS

* ----------------------------------------------------------------------------
* Input gate and VDD latch
* ----------------------------------------------------------------------------
XMGN  IN    PHI_IN  q     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; min L, overrides keeper
XMGP  IN    PHI_INB q     VDD  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; matches NMOS for full 1
XMIN  qb    q       VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; drives M4 and shifter gate
XMIP  qb    q       VDD   VDD  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; 2x NMOS for rise = fall
XMKN  q     qb      VSS   VSS  sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
XMKP  q     qb      VDD   VDD  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper

* ----------------------------------------------------------------------------
* Level-shifting latch into VDDH
* ----------------------------------------------------------------------------
XMLA  lsb   q       VSS   VSS  sg13_hv_nmos w=1u    l=0.45u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; VDD gate drive must beat PMOS
XMLB  ls    qb      VSS   VSS  sg13_hv_nmos w=1u    l=0.45u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; VDD gate drive must beat PMOS
XMPA  lsb   ls      VDDH  VDDH sg13_hv_pmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, toggles at ss
XMPB  ls    lsb     VDDH  VDDH sg13_hv_pmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, toggles at ss

* ----------------------------------------------------------------------------
* Bootstrap switch and clamp
* ----------------------------------------------------------------------------
XM2   ls    VDDH    iso   VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, keeps iso parasitics low
XM3   PHI_OUT iso   OUT   VSS  sg13_hv_nmos w=1.5u  l=0.45u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u ; 35 fF line, least ramp loss plus iso charge
XM4   OUT   qb      VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; holds only coupling, line stays below VDD

* Bleed about 30 nA (tt) from iso so that M2's subthreshold current cannot
* lift it above V_init while the phases are stopped. The stack draws current
* only while iso is charged and follows M2's leakage with temperature.
XB1   iso   VDD     nb1   VSS  sg13_hv_nmos w=0.22u l=2u    as=0.075p ad=0.075p ps=1.12u pd=1.12u ; long L, sees the boot level
XB2   nb1   nb1     nb2   VSS  sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u ; diode, lowers XB1 overdrive
XB3   nb2   nb2     VSS   VSS  sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u ; second diode, sets nA level

.ends addr_driver
