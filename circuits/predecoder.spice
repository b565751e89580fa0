* ============================================================================
* predecoder.spice   Static 2-to-4 predecoder gated by chip select
* ============================================================================

.subckt predecoder A0 A1 CS P0 P1 P2 P3 VDD VSS

* ----------------------------------------------------------------------------
* Address complements
* ----------------------------------------------------------------------------
XMa0n  a0_bar   A0      VSS      VSS  sg13_lv_nmos  w=0.3u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; drives two NAND3 gates
XMa0p  a0_bar   A0      VDD      VDD  sg13_lv_pmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 2x NMOS for rise = fall
XMa1n  a1_bar   A1      VSS      VSS  sg13_lv_nmos  w=0.3u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; drives two NAND3 gates
XMa1p  a1_bar   A1      VDD      VDD  sg13_lv_pmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 2x NMOS for rise = fall

* ----------------------------------------------------------------------------
* P0 = CS and not A1 and not A0
* ----------------------------------------------------------------------------
XM0n1  p0_bar   CS      p0_mid1  VSS  sg13_lv_nmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 3-high stack, 2x inverter NMOS
XM0n2  p0_mid1  a1_bar  p0_mid2  VSS  sg13_lv_nmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 3-high stack, 2x inverter NMOS
XM0n3  p0_mid2  a0_bar  VSS      VSS  sg13_lv_nmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 3-high stack, 2x inverter NMOS
XM0p1  p0_bar   CS      VDD      VDD  sg13_lv_pmos  w=0.4u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; one of three in parallel
XM0p2  p0_bar   a1_bar  VDD      VDD  sg13_lv_pmos  w=0.4u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; one of three in parallel
XM0p3  p0_bar   a0_bar  VDD      VDD  sg13_lv_pmos  w=0.4u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; one of three in parallel
XM0on  P0       p0_bar  VSS      VSS  sg13_lv_nmos  w=0.3u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; 2 fF latch input plus wire
XM0op  P0       p0_bar  VDD      VDD  sg13_lv_pmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 2x NMOS for rise = fall

* ----------------------------------------------------------------------------
* P1 = CS and not A1 and A0
* ----------------------------------------------------------------------------
XM1n1  p1_bar   CS      p1_mid1  VSS  sg13_lv_nmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 3-high stack, 2x inverter NMOS
XM1n2  p1_mid1  a1_bar  p1_mid2  VSS  sg13_lv_nmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 3-high stack, 2x inverter NMOS
XM1n3  p1_mid2  A0      VSS      VSS  sg13_lv_nmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 3-high stack, 2x inverter NMOS
XM1p1  p1_bar   CS      VDD      VDD  sg13_lv_pmos  w=0.4u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; one of three in parallel
XM1p2  p1_bar   a1_bar  VDD      VDD  sg13_lv_pmos  w=0.4u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; one of three in parallel
XM1p3  p1_bar   A0      VDD      VDD  sg13_lv_pmos  w=0.4u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; one of three in parallel
XM1on  P1       p1_bar  VSS      VSS  sg13_lv_nmos  w=0.3u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; 2 fF latch input plus wire
XM1op  P1       p1_bar  VDD      VDD  sg13_lv_pmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 2x NMOS for rise = fall

* ----------------------------------------------------------------------------
* P2 = CS and A1 and not A0
* ----------------------------------------------------------------------------
XM2n1  p2_bar   CS      p2_mid1  VSS  sg13_lv_nmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 3-high stack, 2x inverter NMOS
XM2n2  p2_mid1  A1      p2_mid2  VSS  sg13_lv_nmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 3-high stack, 2x inverter NMOS
XM2n3  p2_mid2  a0_bar  VSS      VSS  sg13_lv_nmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 3-high stack, 2x inverter NMOS
XM2p1  p2_bar   CS      VDD      VDD  sg13_lv_pmos  w=0.4u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; one of three in parallel
XM2p2  p2_bar   A1      VDD      VDD  sg13_lv_pmos  w=0.4u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; one of three in parallel
XM2p3  p2_bar   a0_bar  VDD      VDD  sg13_lv_pmos  w=0.4u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; one of three in parallel
XM2on  P2       p2_bar  VSS      VSS  sg13_lv_nmos  w=0.3u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; 2 fF latch input plus wire
XM2op  P2       p2_bar  VDD      VDD  sg13_lv_pmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 2x NMOS for rise = fall

* ----------------------------------------------------------------------------
* P3 = CS and A1 and A0
* ----------------------------------------------------------------------------
XM3n1  p3_bar   CS      p3_mid1  VSS  sg13_lv_nmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 3-high stack, 2x inverter NMOS
XM3n2  p3_mid1  A1      p3_mid2  VSS  sg13_lv_nmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 3-high stack, 2x inverter NMOS
XM3n3  p3_mid2  A0      VSS      VSS  sg13_lv_nmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 3-high stack, 2x inverter NMOS
XM3p1  p3_bar   CS      VDD      VDD  sg13_lv_pmos  w=0.4u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; one of three in parallel
XM3p2  p3_bar   A1      VDD      VDD  sg13_lv_pmos  w=0.4u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; one of three in parallel
XM3p3  p3_bar   A0      VDD      VDD  sg13_lv_pmos  w=0.4u  l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; one of three in parallel
XM3on  P3       p3_bar  VSS      VSS  sg13_lv_nmos  w=0.3u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; 2 fF latch input plus wire
XM3op  P3       p3_bar  VDD      VDD  sg13_lv_pmos  w=0.6u  l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 2x NMOS for rise = fall

.ends predecoder
