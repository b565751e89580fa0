* ============================================================================
* control.spice   Phase squaring, op latch and read/write timing
* ============================================================================

.subckt control CS WE PHI1 PHI2 WR RD PRE PCB SAE PHI1B PHI2B WS WQB VDD VDDH VSS

* ============================================================================
* Phase squaring
* ============================================================================

* Each phase is squared by three inverters. The first conducts through while
* the 1.5 ns ramp crosses its threshold, so it is the narrowest that still
* closes the windows at ss, and each stage after it is tapered to its load.
* PHI1B clocks latches whose inputs hold until the next cycle and sets the
* read flag, which has the rest of PHI1 to settle, so the PHI1 chain is sized
* for PRE. The conventional references of the model are timed from PHI1B, so
* its stage holds the edge that they were sized against with the keeper cuts
* of the address latches on it.

* PHI1 to PHI1B and PRE
XMq1n1  phi1_bar1   PHI1        VSS         VSS  sg13_lv_nmos  w=0.7u   l=0.13u  as=0.238p  ad=0.238p  ps=2.08u   pd=2.08u   ; narrowest that meets PRE at ss
XMq1p1  phi1_bar1   PHI1        VDD         VDD  sg13_lv_pmos  w=1.4u   l=0.13u  as=0.476p  ad=0.476p  ps=3.48u   pd=3.48u   ; 2x NMOS puts the trip near VDD/2
XMq1n2  phi1_true   phi1_bar1   VSS         VSS  sg13_lv_nmos  w=1.1u   l=0.13u  as=0.374p  ad=0.374p  ps=2.88u   pd=2.88u   ; drives the PHI1B and PRE stages
XMq1p2  phi1_true   phi1_bar1   VDD         VDD  sg13_lv_pmos  w=2.2u   l=0.13u  as=0.748p  ad=0.748p  ps=5.08u   pd=5.08u   ; 2x NMOS for rise = fall
XMq1n3  PHI1B       phi1_true   VSS         VSS  sg13_lv_nmos  w=0.8u   l=0.13u  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u   ; 11 fF of input gates and keeper cuts
XMq1p3  PHI1B       phi1_true   VDD         VDD  sg13_lv_pmos  w=1.6u   l=0.13u  as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u   ; 2x NMOS for rise = fall
XMpren  PRE         phi1_true   VSS         VSS  sg13_lv_nmos  w=1.8u   l=0.13u  as=0.612p  ad=0.612p  ps=4.28u   pd=4.28u   ; 80 fF of precharge gates, PRE by 1.5 ns at ss
XMprep  PRE         phi1_true   VDD         VDD  sg13_lv_pmos  w=3.6u   l=0.13u  as=1.224p  ad=1.224p  ps=7.88u   pd=7.88u   ; 2x NMOS for rise = fall

* PHI2 to PHI2B
XMq2n1  phi2_bar1   PHI2        VSS         VSS  sg13_lv_nmos  w=0.8u   l=0.13u  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u   ; narrowest that keeps the PHI2B lag at ss
XMq2p1  phi2_bar1   PHI2        VDD         VDD  sg13_lv_pmos  w=1.6u   l=0.13u  as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u   ; 2x NMOS puts the trip near VDD/2
XMq2n2  phi2_true   phi2_bar1   VSS         VSS  sg13_lv_nmos  w=1u     l=0.13u  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; a third of the PHI2B stage
XMq2p2  phi2_true   phi2_bar1   VDD         VDD  sg13_lv_pmos  w=2u     l=0.13u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; 2x NMOS for rise = fall
XMq2n3  PHI2B       phi2_true   VSS         VSS  sg13_lv_nmos  w=1.55u  l=0.13u  as=0.527p  ad=0.527p  ps=3.78u   pd=3.78u   ; 82 fF of input-gate PMOS and keeper cuts
XMq2p3  PHI2B       phi2_true   VDD         VDD  sg13_lv_pmos  w=3.1u   l=0.13u  as=1.054p  ad=1.054p  ps=6.88u   pd=6.88u   ; 2x NMOS for rise = fall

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
* Both sides of the latch are pulled down through NMOS on PHI2, so either
* edge of the write state starts as PHI2 crosses a threshold, without waiting
* for PHI2B. The cross-coupled pair is small, so a pass device overpowers it.
XMwstn  WR          PHI2        ws_hold     VSS  sg13_lv_nmos  w=2u     l=0.13u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; end of a write, early in the ramp
XMwstb  wr_bar      PHI2        ws_low      VSS  sg13_lv_nmos  w=2u     l=0.13u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; start of a write, early in the ramp
XMwlan  ws_low      ws_hold     VSS         VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; latch
XMwlap  ws_low      ws_hold     VDD         VDD  sg13_lv_pmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; a seventh of the pass device, loses to it
XMwlbn  ws_hold     ws_low      VSS         VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; latch
XMwlbp  ws_hold     ws_low      VDD         VDD  sg13_lv_pmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; a seventh of the pass device, loses to it
XMwsin  ws_bar      ws_hold     VSS         VSS  sg13_lv_nmos  w=0.8u   l=0.13u  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u   ; drives the shifter
XMwsip  ws_bar      ws_hold     VDD         VDD  sg13_lv_pmos  w=1.6u   l=0.13u  as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u   ; 2x NMOS for rise = fall
XMwsbn  ws_true     ws_low      VSS         VSS  sg13_lv_nmos  w=1u     l=0.13u  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; drives the WQB stage and the shifter
XMwsbp  ws_true     ws_low      VDD         VDD  sg13_lv_pmos  w=2u     l=0.13u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; 2x NMOS for rise = fall

* WQB, VDD level
XMwqn   WQB         ws_true     VSS         VSS  sg13_lv_nmos  w=1u     l=0.13u  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; 175 fF of dump and clamp-select gates and wire
XMwqp   WQB         ws_true     VDD         VDD  sg13_lv_pmos  w=2u     l=0.13u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; 2x NMOS for rise = fall

* Level shifter into VDDH, series PMOS gated by the input of its own side
XMwlc   wsh_b       ws_true     VSS         VSS  sg13_hv_nmos  w=6u     l=0.45u  as=2.04p   ad=1.14p   ps=13.36u  pd=6.76u   ng=2   ; pulls the WS buffer on, sets the WS rise at ss
XMwld   wsh         ws_bar      VSS         VSS  sg13_hv_nmos  w=2u     l=0.45u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; beats the limited pull-up at ss
XMwsc   nwa         ws_true     VDDH        VDDH sg13_hv_pmos  w=2u     l=0.5u   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; limits the fight current, lifts the buffer gates
XMwpc   wsh_b       wsh         nwa         VDDH sg13_hv_pmos  w=2u     l=0.4u   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; cross-coupled pull-up
XMwsd   nwb         ws_bar      VDDH        VDDH sg13_hv_pmos  w=1u     l=0.5u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; limits the fight current
XMwpd   wsh         wsh_b       nwb         VDDH sg13_hv_pmos  w=1u     l=0.4u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; cross-coupled pull-up

* WS buffer, VDDH level
* The buffer takes the shifter node that an NMOS pulls down at the start of a
* write, so WS rises one stage after the shifter flips. The pull-down of that
* node and the buffer PMOS are drawn in two fingers. In one finger the 6 um
* pull-down put WS at 0.9 VDDH 0.11 ns later at ss, and the wider PMOS that
* made up for it cost charge on wsh_b at the end of every write.
XMws2n  WS          wsh_b       VSS         VSS  sg13_hv_nmos  w=3u     l=0.45u  as=1.02p   ad=0.57p   ps=7.36u   pd=3.76u   ng=2   ; 150 fF of M2 gates and wire, falls soon after WQB rises
XMws2p  WS          wsh_b       VDDH        VDDH sg13_hv_pmos  w=7.5u   l=0.4u   as=2.55p   ad=1.425p  ps=16.36u  pd=8.26u   ng=2   ; thick-oxide PMOS is weak, narrowest that keeps the WS rise at ss

* ============================================================================
* Bit-line precharge
* ============================================================================

* The PCB NAND takes PHI2 straight from the phase, and its strong PMOS
* against a weak NMOS stack puts the trip well above VDD/2. PHI2 falls
* through it early, so PCB is released before PHI1 of the next cycle rises.
* In a cycle that is not a read the NAND output holds, so only the gates on
* PHI2 switch.
XMpcn1  pcb_bar     RD          pcb_mid     VSS  sg13_lv_nmos  w=0.8u   l=0.13u  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u   ; 2-high stack
XMpcn2  pcb_mid     PHI2        VSS         VSS  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   ; weak, PCB falls after SAE at ff and by 7.0 ns at ss
XMpcp1  pcb_bar     RD          VDD         VDD  sg13_lv_pmos  w=1.5u   l=0.13u  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u   ; one of two in parallel
XMpcp2  pcb_bar     PHI2        VDD         VDD  sg13_lv_pmos  w=1.5u   l=0.13u  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u   ; strong, puts the trip high, fast release of PCB
XMpbn1  pcb_buf     pcb_bar     VSS         VSS  sg13_lv_nmos  w=2u     l=0.13u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; fast release of PCB
XMpbp1  pcb_buf     pcb_bar     VDD         VDD  sg13_lv_pmos  w=1.5u   l=0.13u  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u   ; slow assert of PCB
XMpbn2  PCB         pcb_buf     VSS         VSS  sg13_lv_nmos  w=2u     l=0.13u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; slow assert leaves SAE time to fall
XMpbp2  PCB         pcb_buf     VDD         VDD  sg13_lv_pmos  w=10u    l=0.13u  as=2.65p   ad=1.9p    ps=16.51u  pd=11.09u  ng=4   ; releases 200 fF before PHI1 rises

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

* Phase flag, set while PHI1 is high after a read and cleared while PHI2 is high
* The flag marks the gap after PHI1 has fallen. Both phases are also low from
* PHI2 falling to PHI1 rising, and the flag keeps SAE low in that gap. The
* set is gated by the read held through PHI2, which changes only while PHI1B
* is high, so the flag and the read3 latch stay still outside reads.
XMf1n1  flag        PHI1B       flag_mid1   VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; one of two in parallel
XMf1n3  flag        read_bar2   flag_mid1   VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; one of two in parallel
XMf1n2  flag_mid1   flag_bar    VSS         VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; in series with both
XMf1p1  flag_set    PHI1B       VDD         VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; 2-high stack
XMf1p3  flag        read_bar2   flag_set    VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; 2-high stack
XMf1p2  flag        flag_bar    VDD         VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; holds the flag set
XMf2n1  flag_bar    PHI2B       flag_mid2   VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; 2-high stack
XMf2n2  flag_mid2   flag        VSS         VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; 2-high stack
XMf2p1  flag_bar    PHI2B       VDD         VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; one of two in parallel
XMf2p2  flag_bar    flag        VDD         VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; one of two in parallel

* Read carried into the next cycle, open while the flag is clear
* The latch is closed from the flag setting in PHI1 to its clearing in PHI2,
* so read3 is settled before the flag rises and sense_bar never glitches low.
XMr3tn  read_bar2   flag_bar    read_bar3   VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; overpowers the feedback
XMr3tp  read_bar2   flag        read_bar3   VDD  sg13_lv_pmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; passes the high level
XMr3in  read3       read_bar3   VSS         VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; storage inverter
XMr3ip  read3       read_bar3   VDD         VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; 2x NMOS for rise = fall
XMr3fn  read_bar3   read3       VSS         VSS  sg13_lv_nmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak feedback
XMr3fp  read_bar3   read3       VDD         VDD  sg13_lv_pmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak feedback

* SAE = read3 and flag and not PHI1 and not PHI2
* The first stage takes PHI1 straight from the phase and is gated by
* sense_bar at the rail, so in a cycle that is not a read nothing on this
* path switches but the gates that the phases drive. Its PMOS starts to
* conduct once PHI1 has fallen by one threshold, and four stages taper up to
* the 64 sense amplifiers. PHI2 ends the window in the third stage, whose
* PHI2 PMOS cuts the pull-up while the PHI2 NMOS pulls the stage down.
XMsgn1  sense_bar   read3       sense_mid   VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; 2-high stack, settles in PHI1
XMsgn2  sense_mid   flag        VSS         VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; 2-high stack, settles in PHI1
XMsgp1  sense_bar   read3       VDD         VDD  sg13_lv_pmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; one of two in parallel
XMsgp2  sense_bar   flag        VDD         VDD  sg13_lv_pmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   ; one of two in parallel

* Start of the window, PHI1 falling
XMs1p1  start_top   sense_bar   VDD         VDD  sg13_lv_pmos  w=12u    l=0.13u  as=3.18p   ad=2.28p   ps=19.82u  pd=13.3u   ng=4   ; settled input at the rail, off outside reads
XMs1p2  start       PHI1        start_top   VDD  sg13_lv_pmos  w=12u    l=0.13u  as=3.18p   ad=2.28p   ps=19.82u  pd=13.3u   ng=4   ; sense edge, sized for the ss window
XMs1n1  start       PHI1        VSS         VSS  sg13_lv_nmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u   pd=0.98u   ; weak, little fight in the PHI1 fall
XMs1n2  start       sense_bar   VSS         VSS  sg13_lv_nmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u   ; holds SAE low outside reads
XMs2n   start_bar   start       VSS         VSS  sg13_lv_nmos  w=5u     l=0.13u  as=1.7p    ad=0.95p   ps=11.36u  pd=5.76u   ng=2   ; sense edge, low trip
XMs2p   start_bar   start       VDD         VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; restores before PHI2 falls

* End of the window, PHI2 rising
XMs3p1  window_top  PHI2        VDD         VDD  sg13_lv_pmos  w=10u    l=0.13u  as=3.4p    ad=1.9p    ps=21.36u  pd=10.76u  ng=2   ; 2-high stack
XMs3p2  window      start_bar   window_top  VDD  sg13_lv_pmos  w=10u    l=0.13u  as=3.4p    ad=1.9p    ps=21.36u  pd=10.76u  ng=2   ; 2-high stack, sense edge
XMs3n1  window      start_bar   VSS         VSS  sg13_lv_nmos  w=0.5u   l=0.13u  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   ; holds SAE low outside the window
XMs3n2  window      PHI2        VSS         VSS  sg13_lv_nmos  w=4u     l=0.13u  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; SAE low before PCB falls at ff

* SAE buffer, 64 sense amplifiers
* The wide devices are drawn in fingers, because one sg13_lv_pmos finger of
* 30 um carries less than half the current of the same width in 3 um fingers.
XMs4n   sae_bar     window      VSS         VSS  sg13_lv_nmos  w=10u    l=0.13u  as=3.4p    ad=1.9p    ps=21.36u  pd=10.76u  ng=2   ; sense edge
XMs4p   sae_bar     window      VDD         VDD  sg13_lv_pmos  w=6u     l=0.13u  as=2.04p   ad=1.14p   ps=13.36u  pd=6.76u   ng=2   ; end of the window
XMsbn   SAE         sae_bar     VSS         VSS  sg13_lv_nmos  w=12u    l=0.13u  as=3.18p   ad=2.28p   ps=20.12u  pd=13.52u  ng=4   ; end of the window, before PCB falls
XMsbp   SAE         sae_bar     VDD         VDD  sg13_lv_pmos  w=48u    l=0.13u  as=10.6p   ad=9.12p   ps=62u     pd=51.8u   ng=10  ; 750 fF of sense amplifiers and wire by 4.8 ns at ss

.ends control
