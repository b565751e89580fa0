* ============================================================================
* bl_driver.spice   Dual-rail bootstrapped bit-line write driver
* ============================================================================

.subckt bl_driver D WR WS WQB PHI1 PHI2 PHI2B BL BLB VDD VDDH VSS

* ----------------------------------------------------------------------------
* Data input gate and VDD latch
* ----------------------------------------------------------------------------
* D is passed only when WR is high, so a read or no-op leaves the data
* latch and its level shifter untouched. The keepers are cut while PHI2 is
* high, so the input gate never fights them. The write state (WS on VDDH,
* WQB on VDD) comes from the control, latched once for all 64 columns.
XMWRN wrb   WR      VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, one small PMOS gate
XMWRP wrb   WR      VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2x NMOS for rise = fall
XMDEN D     WR      dg    VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series with phase gate
XMDEP D     wrb     dg    VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as wide as XMDGP, so a 1 reaches dq early at ss, 85 C
XMDGN dg    PHI2    dq    VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; phase load, overrides keeper
XMDGP dg    PHI2B   dq    VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; passes the high level soon after the real PHI2B falls at ss
XMDIN dqb   dq      VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; turns XMSB on soon after a 1 arrives, through the drawn dqb
XMDIP dqb   dq      VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives the drawn dqb and XMLB gate
XMDKN dq    dqb     dkn   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, cut while the gate is open, so its strength never fights it
XMDKC dkn   PHI2B   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper off while the gate is open
XMDKP dq    dqb     dkp   VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, cut while the gate is open, so its strength never fights it
XMDKD dkp   PHI2    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper off while the gate is open

* ----------------------------------------------------------------------------
* Data level shifter into VDDH
* ----------------------------------------------------------------------------
* One toggle per data change. The PMOS in series with each cross-coupled PMOS
* is gated by the same VDD input as the pull-down on its side, so it drops to
* VDDH - VDD of gate drive while that side is pulled down and the fight stays
* small.

XMLA  lsb   dq      VSS   VSS  sg13_hv_nmos w=0.65u l=0.45u as=0.221p ad=0.221p ps=1.98u pd=1.98u ; empties lsb and the old isolation node, so XMPB turns fully on at ss, 85 C
XMLB  ls    dqb     VSS   VSS  sg13_hv_nmos w=0.65u l=0.45u as=0.221p ad=0.221p ps=1.98u pd=1.98u ; empties ls and the old isolation node, so XMPA turns fully on at ss, 85 C
XMSA  nla   dq      VDDH  VDDH sg13_hv_pmos w=0.3u  l=0.6u  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L limits the fight, lifts lsb and its isolation node before PHI1 at ss, 85 C
XMPA  lsb   ls      nla   VDDH sg13_hv_pmos w=0.3u  l=0.4u  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, its gate loads the other side
XMSB  nlb   dqb     VDDH  VDDH sg13_hv_pmos w=0.3u  l=0.6u  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L limits the fight, lifts ls and its isolation node before PHI1 at ss, 85 C
XMPB  ls    lsb     nlb   VDDH sg13_hv_pmos w=0.3u  l=0.4u  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, its gate loads the other side

* The rising output starts from VDD - Vth, so that part of its charge comes
* from VDD at half the voltage. Each is off once its output passes VDD.
XMQA  VDD   dqb     lsb   VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, lifts lsb and its isolation node from VDD
XMQB  VDD   dq      ls    VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, lifts ls and its isolation node from VDD

* ----------------------------------------------------------------------------
* Clamp select
* ----------------------------------------------------------------------------
* clamp_bl = write and not D, clamp_blb = write and D
XMCA  clamp_bl  WQB  cb1  VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, the clamp has until PHI1 to rise
XMCB  cb1       dq   VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, the clamp has until PHI1 to rise
XMCC  clamp_bl  WQB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, single M4 gate
XMCD  clamp_bl  dq   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, single M4 gate
XMCE  clamp_blb WQB  cb2  VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, the clamp has until PHI1 to rise
XMCF  cb2       dqb  VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, the clamp has until PHI1 to rise
XMCG  clamp_blb WQB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, single M4 gate
XMCH  clamp_blb dqb  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, single M4 gate

* ----------------------------------------------------------------------------
* BL rail
* ----------------------------------------------------------------------------
XM2A  ls    WS      iso_bl  VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, the lifted start brings iso near V_init before PHI1 at ss
XMRA  iso_bl WQB    VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; empties iso for a read
XM3A  PHI1  iso_bl  BL      VSS  sg13_hv_nmos w=2.5u  l=0.45u as=0.85p  ad=0.85p  ps=5.68u pd=5.68u ; channel share of the drawn iso sets the ss boot
XM4A  BL    clamp_bl VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; holds only coupling, line stays below VDD

* bleeder, holds iso_bl at V_init while the phases are stopped
XBA1  iso_bl VDD    nba1    VSS  sg13_hv_nmos w=0.3u  l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u ; shorter L loads the node less, longer bleeds less at ff
XBA2  nba1  nba1    nba2    VSS  sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u ; diode, lowers XBA1 overdrive
XBA3  nba2  nba2    VSS     VSS  sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u ; second diode, sets nA level

* ----------------------------------------------------------------------------
* BLB rail
* ----------------------------------------------------------------------------
XM2B  lsb   WS      iso_blb VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min, the lifted start brings iso near V_init before PHI1 at ss
XMRB  iso_blb WQB   VSS     VSS  sg13_hv_nmos w=0.3u  l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; empties iso for a read
XM3B  PHI1  iso_blb BLB     VSS  sg13_hv_nmos w=2.5u  l=0.45u as=0.85p  ad=0.85p  ps=5.68u pd=5.68u ; channel share of the drawn iso sets the ss boot
XM4B  BLB   clamp_blb VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; holds only coupling, line stays below VDD

* bleeder, holds iso_blb at V_init while the phases are stopped
XBB1  iso_blb VDD   nbb1    VSS  sg13_hv_nmos w=0.3u  l=1u    as=0.102p ad=0.102p ps=1.28u pd=1.28u ; shorter L loads the node less, longer bleeds less at ff
XBB2  nbb1  nbb1    nbb2    VSS  sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u ; diode, lowers XBB1 overdrive
XBB3  nbb2  nbb2    VSS     VSS  sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u ; second diode, sets nA level

.ends bl_driver
