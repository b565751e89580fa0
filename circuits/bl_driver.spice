* ============================================================================
* bl_driver.spice   Dual-rail bootstrapped bit-line write driver
* ============================================================================

.subckt bl_driver D WR PHI1 PHI2 PHI2B BL BLB VDD VDDH VSS

* ----------------------------------------------------------------------------
* Data input gate and VDD latch
* ----------------------------------------------------------------------------
* D is passed only when WR is high, so a read or no-op leaves the data
* latch and its level shifter untouched. The keepers are cut while PHI2 is
* high, because WR reaches 64 of these latches and would otherwise have to
* overpower 64 keepers.
XMWRN wrb   WR      VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, one small PMOS gate
XMWRP wrb   WR      VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2x NMOS for rise = fall
XMDEN D     WR      dg    VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series with phase gate
XMDEP D     wrb     dg    VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series with phase gate
XMDGN dg    PHI2    dq    VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; phase load, overrides keeper
XMDGP dg    PHI2B   dq    VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, each PHI2B load costs VDD every cycle
XMDIN dqb   dq      VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, drives only gates
XMDIP dqb   dq      VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2x NMOS for rise = fall
XMDKN dq    dqb     dkn   VSS  sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
XMDKC dkn   PHI2B   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper off while the gate is open
XMDKP dq    dqb     dkp   VDD  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
XMDKD dkp   PHI2    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper off while the gate is open

* ----------------------------------------------------------------------------
* Write-enable input gate and VDD latch
* ----------------------------------------------------------------------------
XMWGN WR    PHI2    wq    VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; phase load, overrides keeper
XMWGP WR    PHI2B   wq    VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, each PHI2B load costs VDD every cycle
XMWIN wqb   wq      VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, drives only gates
XMWIP wqb   wq      VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2x NMOS for rise = fall
XMWKN wq    wqb     wkn   VSS  sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
XMWKC wkn   PHI2B   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper off while the gate is open
XMWKP wq    wqb     wkp   VDD  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
XMWKD wkp   PHI2    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper off while the gate is open

* ----------------------------------------------------------------------------
* Level-shifting latches into VDDH
* ----------------------------------------------------------------------------
* The PMOS in series with each cross-coupled PMOS is gated by the same VDD
* input as the pull-down on its side, so it drops to VDDH - VDD of gate drive
* while that side is pulled down and the fight stays small.

* data, one toggle per data change
XMLA  lsb   dq      VSS   VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, beats the limited pull-up at ss
XMLB  ls    dqb     VSS   VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, beats the limited pull-up at ss
XMSA  nla   dq      VDDH  VDDH sg13_hv_pmos w=0.3u  l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L limits the fight current
XMPA  lsb   ls      nla   VDDH sg13_hv_pmos w=0.3u  l=0.4u  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, its gate loads the other side
XMSB  nlb   dqb     VDDH  VDDH sg13_hv_pmos w=0.3u  l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L limits the fight current
XMPB  ls    lsb     nlb   VDDH sg13_hv_pmos w=0.3u  l=0.4u  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, its gate loads the other side

* write state, drives both M2 gates
XMLC  wsb   wq      VSS   VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, beats the limited pull-up at ss
XMLD  ws    wqb     VSS   VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, beats the limited pull-up at ss
XMSC  nwa   wq      VDDH  VDDH sg13_hv_pmos w=0.3u  l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L limits the fight current
XMPC  wsb   ws      nwa   VDDH sg13_hv_pmos w=0.3u  l=0.4u  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, its gate loads the other side
XMSD  nwb   wqb     VDDH  VDDH sg13_hv_pmos w=0.3u  l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L limits the fight current
XMPD  ws    wsb     nwb   VDDH sg13_hv_pmos w=0.3u  l=0.4u  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, its gate loads the other side

* ----------------------------------------------------------------------------
* Clamp select
* ----------------------------------------------------------------------------
* clamp_bl = WR and not D, clamp_blb = WR and D
XMCA  clamp_bl  wqb  cb1  VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series pair of NOR2
XMCB  cb1       dq   VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series pair of NOR2
XMCC  clamp_bl  wqb  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, single M4 gate
XMCD  clamp_bl  dq   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, single M4 gate
XMCE  clamp_blb wqb  cb2  VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series pair of NOR2
XMCF  cb2       dqb  VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series pair of NOR2
XMCG  clamp_blb wqb  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, single M4 gate
XMCH  clamp_blb dqb  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, single M4 gate

* ----------------------------------------------------------------------------
* BL rail
* ----------------------------------------------------------------------------
XM2A  ls    ws      iso_bl  VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, keeps iso parasitics low
XMRA  iso_bl wqb    VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; empties iso for a read
XM3A  PHI1  iso_bl  BL      VSS  sg13_hv_nmos w=1.5u  l=0.45u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u ; least ramp loss plus iso charge
XM4A  BL    clamp_bl VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; holds only coupling, line stays below VDD

* bleeder, holds iso_bl at V_init while the phases are stopped
XBA1  iso_bl VDD    nba1    VSS  sg13_hv_nmos w=0.3u  l=2u    as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L, sees the boot level
XBA2  nba1  nba1    nba2    VSS  sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u ; diode, lowers XBA1 overdrive
XBA3  nba2  nba2    VSS     VSS  sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u ; second diode, sets nA level

* ----------------------------------------------------------------------------
* BLB rail
* ----------------------------------------------------------------------------
XM2B  lsb   ws      iso_blb VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, keeps iso parasitics low
XMRB  iso_blb wqb   VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; empties iso for a read
XM3B  PHI1  iso_blb BLB     VSS  sg13_hv_nmos w=1.5u  l=0.45u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u ; least ramp loss plus iso charge
XM4B  BLB   clamp_blb VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; holds only coupling, line stays below VDD

* bleeder, holds iso_blb at V_init while the phases are stopped
XBB1  iso_blb VDD   nbb1    VSS  sg13_hv_nmos w=0.3u  l=2u    as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L, sees the boot level
XBB2  nbb1  nbb1    nbb2    VSS  sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u ; diode, lowers XBB1 overdrive
XBB3  nbb2  nbb2    VSS     VSS  sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u ; second diode, sets nA level

.ends bl_driver
