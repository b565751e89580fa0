* ============================================================================
* row_decoder.spice   Precharged NAND3 row decoder with keeper
* ============================================================================

.subckt row_decoder PA PB PC PRE SEL VDD VSS

* ----------------------------------------------------------------------------
* Precharge and keeper
* ----------------------------------------------------------------------------
XMpre   dyn     PRE  VDD     VDD  sg13_lv_pmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; restores dyn within the PHI1 flat top
XMkeep  dyn     SEL  VDD     VDD  sg13_lv_pmos  w=0.15u  l=0.5u   as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  ; weak, long L so the stack wins at ss

* ----------------------------------------------------------------------------
* Evaluation stack
* ----------------------------------------------------------------------------
* The three predecoded lines rise together on the 1.5 ns PHI2 ramp. The
* keeper replaces the charge that the stack nodes draw from dyn during that
* ramp, so the stack nodes are not precharged.
XMa     dyn     PA   top     VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; small, 16 loads per predecoded line
XMb     top     PB   bottom  VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; small, 16 loads per predecoded line
XMc     bottom  PC   VSS     VSS  sg13_lv_nmos  w=0.4u   l=0.13u  as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  ; small, 16 loads per predecoded line

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------
XMsn    SEL     dyn  VSS     VSS  sg13_lv_nmos  w=0.3u   l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; 2 fF latch input
XMsp    SEL     dyn  VDD     VDD  sg13_lv_pmos  w=0.6u   l=0.13u  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 2x NMOS for rise = fall

.ends row_decoder
