decoder: predecoder and row decoder selection
* ============================================================================
* decoder.sp   Predecoder and row decoder testbench
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------
Vdd     vdd          0  {vdd}
Vss     vss          0  0
Vphi2   phi2_ideal   0  PULSE(0 {vdd} 5n 1.5n 1.5n 2n 10n)
Vpre    pre_source   0  PULSE({vdd} 0 0.7n 0.1n 0.1n 3.4n 10n)
Rpre    pre_source   pre  200

* ----------------------------------------------------------------------------
* Address and chip select
* ----------------------------------------------------------------------------
* Cycles 0 to 11 apply addresses 0 0 1 0 4 0 16 0 21 63 42 0, with CS = 0 in
* cycles 0 and 7.
Va0  a0_source  0  PWL(0n 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd} 100n {vdd} 100.2n 0)
Va1  a1_source  0  PWL(0n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0)
Va2  a2_source  0  PWL(0n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0 80n 0 80.2n {vdd} 100n {vdd} 100.2n 0)
Va3  a3_source  0  PWL(0n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0)
Va4  a4_source  0  PWL(0n 0 60n 0 60.2n {vdd} 70n {vdd} 70.2n 0 80n 0 80.2n {vdd} 100n {vdd} 100.2n 0)
Va5  a5_source  0  PWL(0n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0)
Vcs  cs_source  0  PWL(0n 0 10n 0 10.2n {vdd} 70n {vdd} 70.2n 0 80n 0 80.2n {vdd})
Ra0  a0_source  a0  1k
Ra1  a1_source  a1  1k
Ra2  a2_source  a2  1k
Ra3  a3_source  a3  1k
Ra4  a4_source  a4  1k
Ra5  a5_source  a5  1k
Rcs  cs_source  cs  1k

* ----------------------------------------------------------------------------
* Predecoders
* ----------------------------------------------------------------------------
Xpredecode_a  a0 a1 cs  value_a0 value_a1 value_a2 value_a3  vdd vss  predecoder
Xpredecode_b  a2 a3 cs  value_b0 value_b1 value_b2 value_b3  vdd vss  predecoder
Xpredecode_c  a4 a5 cs  value_c0 value_c1 value_c2 value_c3  vdd vss  predecoder
Cvalue_a0  value_a0  0  2f
Cvalue_a1  value_a1  0  2f
Cvalue_a2  value_a2  0  2f
Cvalue_a3  value_a3  0  2f
Cvalue_b0  value_b0  0  2f
Cvalue_b1  value_b1  0  2f
Cvalue_b2  value_b2  0  2f
Cvalue_b3  value_b3  0  2f
Cvalue_c0  value_c0  0  2f
Cvalue_c1  value_c1  0  2f
Cvalue_c2  value_c2  0  2f
Cvalue_c3  value_c3  0  2f

* ----------------------------------------------------------------------------
* Predecoded lines
* ----------------------------------------------------------------------------
* Each line stands in for its addr_driver: a PHI2-shaped ramp, gated by the
* predecoded value, through 50 ohm. The value only changes while PHI2 is low.
Bline_a0  drive_a0  0  V = v(phi2_ideal) * (v(value_a0) > v(vdd)/2 ? 1 : 0)
Bline_a1  drive_a1  0  V = v(phi2_ideal) * (v(value_a1) > v(vdd)/2 ? 1 : 0)
Bline_a2  drive_a2  0  V = v(phi2_ideal) * (v(value_a2) > v(vdd)/2 ? 1 : 0)
Bline_a3  drive_a3  0  V = v(phi2_ideal) * (v(value_a3) > v(vdd)/2 ? 1 : 0)
Bline_b0  drive_b0  0  V = v(phi2_ideal) * (v(value_b0) > v(vdd)/2 ? 1 : 0)
Bline_b1  drive_b1  0  V = v(phi2_ideal) * (v(value_b1) > v(vdd)/2 ? 1 : 0)
Bline_b2  drive_b2  0  V = v(phi2_ideal) * (v(value_b2) > v(vdd)/2 ? 1 : 0)
Bline_b3  drive_b3  0  V = v(phi2_ideal) * (v(value_b3) > v(vdd)/2 ? 1 : 0)
Bline_c0  drive_c0  0  V = v(phi2_ideal) * (v(value_c0) > v(vdd)/2 ? 1 : 0)
Bline_c1  drive_c1  0  V = v(phi2_ideal) * (v(value_c1) > v(vdd)/2 ? 1 : 0)
Bline_c2  drive_c2  0  V = v(phi2_ideal) * (v(value_c2) > v(vdd)/2 ? 1 : 0)
Bline_c3  drive_c3  0  V = v(phi2_ideal) * (v(value_c3) > v(vdd)/2 ? 1 : 0)
Rline_a0  drive_a0  pa0  50
Rline_a1  drive_a1  pa1  50
Rline_a2  drive_a2  pa2  50
Rline_a3  drive_a3  pa3  50
Rline_b0  drive_b0  pb0  50
Rline_b1  drive_b1  pb1  50
Rline_b2  drive_b2  pb2  50
Rline_b3  drive_b3  pb3  50
Rline_c0  drive_c0  pc0  50
Rline_c1  drive_c1  pc1  50
Rline_c2  drive_c2  pc2  50
Rline_c3  drive_c3  pc3  50

* 100 um of wire and 15 more NAND3 inputs on each line
Cwire_a0  pa0  0  20f
Cwire_a1  pa1  0  20f
Cwire_a2  pa2  0  20f
Cwire_a3  pa3  0  20f
Cwire_b0  pb0  0  20f
Cwire_b1  pb1  0  20f
Cwire_b2  pb2  0  20f
Cwire_b3  pb3  0  20f
Cwire_c0  pc0  0  20f
Cwire_c1  pc1  0  20f
Cwire_c2  pc2  0  20f
Cwire_c3  pc3  0  20f
XMload_a0  vss  pa0  vss  vss  sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMload_a1  vss  pa1  vss  vss  sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMload_a2  vss  pa2  vss  vss  sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMload_a3  vss  pa3  vss  vss  sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMload_b0  vss  pb0  vss  vss  sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMload_b1  vss  pb1  vss  vss  sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMload_b2  vss  pb2  vss  vss  sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMload_b3  vss  pb3  vss  vss  sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMload_c0  vss  pc0  vss  vss  sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMload_c1  vss  pc1  vss  vss  sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMload_c2  vss  pc2  vss  vss  sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMload_c3  vss  pc3  vss  vss  sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ----------------------------------------------------------------------------
* Rows under test
* ----------------------------------------------------------------------------
Xrow0   pa0 pb0 pc0  pre  sel0   vdd vss  row_decoder
Xrow1   pa1 pb0 pc0  pre  sel1   vdd vss  row_decoder
Xrow4   pa0 pb1 pc0  pre  sel4   vdd vss  row_decoder
Xrow16  pa0 pb0 pc1  pre  sel16  vdd vss  row_decoder
Xrow21  pa1 pb1 pc1  pre  sel21  vdd vss  row_decoder
Xrow63  pa3 pb3 pc3  pre  sel63  vdd vss  row_decoder
Csel0   sel0   0  2f
Csel1   sel1   0  2f
Csel4   sel4   0  2f
Csel16  sel16  0  2f
Csel21  sel21  0  2f
Csel63  sel63  0  2f

.ic v(xrow0.dyn)={vdd}  v(xrow1.dyn)={vdd}  v(xrow4.dyn)={vdd}  v(xrow16.dyn)={vdd}  v(xrow21.dyn)={vdd}  v(xrow63.dyn)={vdd}
.ic v(sel0)=0  v(sel1)=0  v(sel4)=0  v(sel16)=0  v(sel21)=0  v(sel63)=0

* ----------------------------------------------------------------------------
* Sequence and checks
* ----------------------------------------------------------------------------
* Figures come from konvel.check_decoder on the table written here.
.control
set num_threads=1
save v(vdd) v(sel0) v(sel1) v(sel4) v(sel16) v(sel21) v(sel63)
+ v(xrow0.dyn) v(xrow1.dyn) v(xrow4.dyn) v(xrow16.dyn) v(xrow21.dyn) v(xrow63.dyn)
+ v(pa0) v(pa1) v(pa2) v(pa3) v(pb0) v(pb1) v(pb2) v(pb3) v(pc0) v(pc1) v(pc2) v(pc3)
tran 20p 120n
set wr_singlescale
set wr_vecnames
let dyn0 = v(xrow0.dyn)
let dyn1 = v(xrow1.dyn)
let dyn4 = v(xrow4.dyn)
let dyn16 = v(xrow16.dyn)
let dyn21 = v(xrow21.dyn)
let dyn63 = v(xrow63.dyn)
wrdata decoder.dat vdd sel0 sel1 sel4 sel16 sel21 sel63 dyn0 dyn1 dyn4 dyn16 dyn21 dyn63
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 pc0 pc1 pc2 pc3
.endc

.end
