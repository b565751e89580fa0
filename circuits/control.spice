* ============================================================================
* control.spice   Phase squaring, op latch and read/write timing
* ============================================================================

.subckt control CS WE PHI1 PHI2 WR RD PRE PCB SAE PHI1B PHI2B WS WQB VDD VDDH VSS

* ============================================================================
* Phase squaring
* ============================================================================

* Each phase is squared by three inverters. The first conducts through while
* the 1.5 ns ramp crosses its threshold, so it is the narrowest that still
* closes the windows at ss, and the output stages are sized for their loads.

* PHI1 to PHI1B and PRE
XMq1n1  phi1_bar1   PHI1        VSS         VSS  sg13_lv_nmos  w=1u     l=0.13u  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; narrowest that meets ss
XMq1p1  phi1_bar1   PHI1        VDD         VDD  sg13_lv_pmos  w=2u     l=0.13u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; 2x NMOS puts the trip near VDD/2
XMq1n2  phi1_true   phi1_bar1   VSS         VSS  sg13_lv_nmos  w=1.5u   l=0.13u  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u   ; drives PHI1B, PRE and SAE stages
XMq1p2  phi1_true   phi1_bar1   VDD         VDD  sg13_lv_pmos  w=3u     l=0.13u  as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u   ; 2x NMOS for rise = fall
XMq1n3  PHI1B       phi1_true   VSS         VSS  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   ; 10 fF of input-gate PMOS
XMq1p3  PHI1B       phi1_true   VDD         VDD  sg13_lv_pmos  w=1u     l=0.13u  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; 2x NMOS for rise = fall
XMpren  PRE         phi1_true   VSS         VSS  sg13_lv_nmos  w=1.5u   l=0.13u  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u   ; 80 fF of precharge gates
XMprep  PRE         phi1_true   VDD         VDD  sg13_lv_pmos  w=3u     l=0.13u  as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u   ; 2x NMOS for rise = fall

* PHI2 to PHI2B
XMq2n1  phi2_bar1   PHI2        VSS         VSS  sg13_lv_nmos  w=1u     l=0.13u  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; narrowest that meets ss
XMq2p1  phi2_bar1   PHI2        VDD         VDD  sg13_lv_pmos  w=2u     l=0.13u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; 2x NMOS puts the trip near VDD/2
XMq2n2  phi2_true   phi2_bar1   VSS         VSS  sg13_lv_nmos  w=1.5u   l=0.13u  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u   ; drives the PHI2B stage
XMq2p2  phi2_true   phi2_bar1   VDD         VDD  sg13_lv_pmos  w=3u     l=0.13u  as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u   ; 2x NMOS for rise = fall
XMq2n3  PHI2B       phi2_true   VSS         VSS  sg13_lv_nmos  w=1.5u   l=0.13u  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u   ; 75 fF of input-gate PMOS and keepers
XMq2p3  PHI2B       phi2_true   VDD         VDD  sg13_lv_pmos  w=3u     l=0.13u  as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u   ; 2x NMOS for rise = fall

* ============================================================================
* Op latch, open while PHI1 is high
* ============================================================================

* Chip select
XMcstn  CS          PHI1        cs_hold     VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; overpowers the feedback
XMcstp  CS          PHI1B       cs_hold     VDD  sg13_lv_pmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; passes the high level
XMcsin  cs_bar      cs_hold     VSS         VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; storage inverter
XMcsip  cs_bar      cs_hold     VDD         VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; 2x NMOS for rise = fall
XMcsfn  cs_hold     cs_bar      VSS         VSS  sg13_lv_nmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak feedback
XMcsfp  cs_hold     cs_bar      VDD         VDD  sg13_lv_pmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak feedback

* Write enable
XMwetn  WE          PHI1        we_hold     VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; overpowers the feedback
XMwetp  WE          PHI1B       we_hold     VDD  sg13_lv_pmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; passes the high level
XMwein  we_bar      we_hold     VSS         VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; storage inverter
XMweip  we_bar      we_hold     VDD         VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; 2x NMOS for rise = fall
XMwefn  we_hold     we_bar      VSS         VSS  sg13_lv_nmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak feedback
XMwefp  we_hold     we_bar      VDD         VDD  sg13_lv_pmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak feedback

* ============================================================================
* WR and RD
* ============================================================================

* WR = CS and WE
XMwrn1  wr_bar      cs_hold     wr_mid      VSS  sg13_lv_nmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; 2-high stack
XMwrn2  wr_mid      we_hold     VSS         VSS  sg13_lv_nmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; 2-high stack
XMwrp1  wr_bar      cs_hold     VDD         VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; one of two in parallel
XMwrp2  wr_bar      we_hold     VDD         VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; one of two in parallel
XMwron  WR          wr_bar      VSS         VSS  sg13_lv_nmos  w=1.5u   l=0.13u  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u   ; 70 fF of data-gate inputs and wire
XMwrop  WR          wr_bar      VDD         VDD  sg13_lv_pmos  w=3u     l=0.13u  as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u   ; 2x NMOS for rise = fall

* RD = CS and not WE
XMrdn1  rd_bar      cs_hold     rd_mid      VSS  sg13_lv_nmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; 2-high stack
XMrdn2  rd_mid      we_bar      VSS         VSS  sg13_lv_nmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; 2-high stack
XMrdp1  rd_bar      cs_hold     VDD         VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; one of two in parallel
XMrdp2  rd_bar      we_bar      VDD         VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; one of two in parallel
XMrdon  RD          rd_bar      VSS         VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; PCB gate and read latch
XMrdop  RD          rd_bar      VDD         VDD  sg13_lv_pmos  w=0.8u   l=0.13u  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u   ; 2x NMOS for rise = fall

* ============================================================================
* Write state, open while PHI2 is high
* ============================================================================

* The write state of operation k is held from PHI2(k) through PHI1(k+1) and
* shared by the 64 bit-line drivers. WS drives the M2 gates of both rails of
* every column, WQB their clamp select and isolation-node dump devices.
XMwstn  WR          PHI2        ws_hold     VSS  sg13_lv_nmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; overpowers the feedback early in the ramp
XMwstp  WR          PHI2B       ws_hold     VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; passes the high level
XMwsin  ws_bar      ws_hold     VSS         VSS  sg13_lv_nmos  w=0.8u   l=0.13u  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u   ; storage inverter, drives the shifter
XMwsip  ws_bar      ws_hold     VDD         VDD  sg13_lv_pmos  w=1.6u   l=0.13u  as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u   ; 2x NMOS for rise = fall
XMwsfn  ws_hold     ws_bar      VSS         VSS  sg13_lv_nmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak feedback
XMwsfp  ws_hold     ws_bar      VDD         VDD  sg13_lv_pmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak feedback
XMwsbn  ws_true     ws_bar      VSS         VSS  sg13_lv_nmos  w=1u     l=0.13u  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; drives the WQB stage and the shifter
XMwsbp  ws_true     ws_bar      VDD         VDD  sg13_lv_pmos  w=2u     l=0.13u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; 2x NMOS for rise = fall

* WQB, VDD level
XMwqn   WQB         ws_true     VSS         VSS  sg13_lv_nmos  w=1u     l=0.13u  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; 175 fF of dump and clamp-select gates and wire
XMwqp   WQB         ws_true     VDD         VDD  sg13_lv_pmos  w=2u     l=0.13u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; 2x NMOS for rise = fall

* Level shifter into VDDH, series PMOS gated by the input of its own side
XMwlc   wsh_b       ws_true     VSS         VSS  sg13_hv_nmos  w=6u     l=0.45u  as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u  ; pulls the WS buffer on, sets the WS rise at ss
XMwld   wsh         ws_bar      VSS         VSS  sg13_hv_nmos  w=2u     l=0.45u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; beats the limited pull-up at ss
XMwsc   nwa         ws_true     VDDH        VDDH sg13_hv_pmos  w=2u     l=0.5u   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; limits the fight current, lifts the buffer gates
XMwpc   wsh_b       wsh         nwa         VDDH sg13_hv_pmos  w=2u     l=0.4u   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; cross-coupled pull-up
XMwsd   nwb         ws_bar      VDDH        VDDH sg13_hv_pmos  w=1u     l=0.5u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; limits the fight current
XMwpd   wsh         wsh_b       nwb         VDDH sg13_hv_pmos  w=1u     l=0.4u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; cross-coupled pull-up

* WS buffer, VDDH level
* The buffer takes the shifter node that an NMOS pulls down at the start of a
* write, so WS rises one stage after the shifter flips.
XMws2n  WS          wsh_b       VSS         VSS  sg13_hv_nmos  w=3u     l=0.45u  as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u   ; 150 fF of M2 gates and wire, falls soon after WQB rises
XMws2p  WS          wsh_b       VDDH        VDDH sg13_hv_pmos  w=10u    l=0.4u   as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u  ; thick-oxide PMOS is weak, 0.4 ns rise at ss

* ============================================================================
* Bit-line precharge
* ============================================================================

* PCB follows PHI2 through its own first stage, whose strong PMOS puts the
* trip well above VDD/2. PHI2 falls through it early, so PCB is released
* before PHI1 of the next cycle rises.
XMpkan  pcb_phase_b PHI2        VSS         VSS  sg13_lv_nmos  w=0.15u  l=0.13u  as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak NMOS puts the trip high
XMpkap  pcb_phase_b PHI2        VDD         VDD  sg13_lv_pmos  w=0.8u   l=0.13u  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u   ; strong PMOS puts the trip high
XMpkbn  pcb_phase   pcb_phase_b VSS         VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; drives the PCB NAND
XMpkbp  pcb_phase   pcb_phase_b VDD         VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; 2x NMOS for rise = fall

XMpcn1  pcb_bar     RD          pcb_mid     VSS  sg13_lv_nmos  w=0.8u   l=0.13u  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u   ; 2-high stack, slow assert
XMpcn2  pcb_mid     pcb_phase   VSS         VSS  sg13_lv_nmos  w=0.8u   l=0.13u  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u   ; 2-high stack, slow assert
XMpcp1  pcb_bar     RD          VDD         VDD  sg13_lv_pmos  w=1.5u   l=0.13u  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u   ; fast release of PCB
XMpcp2  pcb_bar     pcb_phase   VDD         VDD  sg13_lv_pmos  w=1.5u   l=0.13u  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u   ; fast release of PCB
XMpbn1  pcb_buf     pcb_bar     VSS         VSS  sg13_lv_nmos  w=2u     l=0.13u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; fast release of PCB
XMpbp1  pcb_buf     pcb_bar     VDD         VDD  sg13_lv_pmos  w=1.5u   l=0.13u  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u   ; slow assert of PCB
XMpbn2  PCB         pcb_buf     VSS         VSS  sg13_lv_nmos  w=2u     l=0.13u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; slow assert leaves SAE time to fall
XMpbp2  PCB         pcb_buf     VDD         VDD  sg13_lv_pmos  w=10u    l=0.13u  as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u  ; releases 200 fF before PHI1 rises

* ============================================================================
* Sense enable
* ============================================================================

* Read held through PHI2, open while PHI2 is high
XMr2tn  RD          PHI2        read_hold2  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; overpowers the feedback
XMr2tp  RD          PHI2B       read_hold2  VDD  sg13_lv_pmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; passes the high level
XMr2in  read_bar2   read_hold2  VSS         VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; storage inverter
XMr2ip  read_bar2   read_hold2  VDD         VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; 2x NMOS for rise = fall
XMr2fn  read_hold2  read_bar2   VSS         VSS  sg13_lv_nmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak feedback
XMr2fp  read_hold2  read_bar2   VDD         VDD  sg13_lv_pmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak feedback

* Read carried into the next cycle, open while PHI1 is high
XMr3tn  read_bar2   PHI1        read_bar3   VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; overpowers the feedback
XMr3tp  read_bar2   PHI1B       read_bar3   VDD  sg13_lv_pmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; passes the high level
XMr3in  read3       read_bar3   VSS         VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; storage inverter
XMr3ip  read3       read_bar3   VDD         VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; 2x NMOS for rise = fall
XMr3fn  read_bar3   read3       VSS         VSS  sg13_lv_nmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak feedback
XMr3fp  read_bar3   read3       VDD         VDD  sg13_lv_pmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak feedback

* Phase flag, set while PHI1 is high and cleared while PHI2 is high
* The flag marks the gap after PHI1 has fallen. Both phases are also low from
* PHI2 falling to PHI1 rising, and the flag keeps SAE low in that gap.
XMf1n1  flag        PHI1B       flag_mid1   VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; 2-high stack
XMf1n2  flag_mid1   flag_bar    VSS         VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; 2-high stack
XMf1p1  flag        PHI1B       VDD         VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; one of two in parallel
XMf1p2  flag        flag_bar    VDD         VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; one of two in parallel
XMf2n1  flag_bar    PHI2B       flag_mid2   VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; 2-high stack
XMf2n2  flag_mid2   flag        VSS         VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; 2-high stack
XMf2p1  flag_bar    PHI2B       VDD         VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; one of two in parallel
XMf2p2  flag_bar    flag        VDD         VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; one of two in parallel

* SAE = read3 and flag and not PHI2 and not PHI1
* The window closes on the first PHI2 stage rather than on PHI2B, so SAE
* falls two gate delays before PCB can start the next precharge.
XMsgn1  sense_bar   read3       sense_mid1  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; 3-high stack
XMsgn2  sense_mid1  flag        sense_mid2  VSS  sg13_lv_nmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; 3-high stack
XMsgn3  sense_mid2  phi2_bar1   VSS         VSS  sg13_lv_nmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; 3-high stack
XMsgp1  sense_bar   read3       VDD         VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; one of three in parallel
XMsgp2  sense_bar   flag        VDD         VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; one of three in parallel
XMsgp3  sense_bar   phi2_bar1   VDD         VDD  sg13_lv_pmos  w=1.2u   l=0.13u  as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u   ; fast end of the sense window
XMsen1  SAE         phi1_true   VSS         VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; one of two in parallel
XMsen2  SAE         sense_bar   VSS         VSS  sg13_lv_nmos  w=0.8u   l=0.13u  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u   ; fast end of the sense window
XMsep1  sae_mid     sense_bar   VDD         VDD  sg13_lv_pmos  w=1.6u   l=0.13u  as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u   ; 2-high stack, fast sense edge
XMsep2  SAE         phi1_true   sae_mid     VDD  sg13_lv_pmos  w=1.6u   l=0.13u  as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u   ; late input next to the output

.ends control
