row_path bench: address and word-line latches behind their own decoders
* ============================================================================
* row_path.sp   Address and word-line latches behind their decoders
* ============================================================================

.option method=gear

.include circuits/predecoded_wire.spice
.include circuits/decoder_load.spice
.include circuits/wordline_load.spice
.include circuits/wl_driver.spice
.include circuits/addr_driver.spice

* ----------------------------------------------------------------------------
* Supplies and phases
* ----------------------------------------------------------------------------
Vvdd   vdd          0  {vdd}
Vvddh  vddh         0  {vddh}
Vphi1  phi1_source  0  PULSE(0 {vdd} 0  1.5n 1.5n 2n 10n)
Rphi1  phi1_source  phi1  5
Vphi2  phi2_source  0  PULSE(0 {vdd} 5n 1.5n 1.5n 2n 10n)
Rphi2  phi2_source  phi2  5

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
* Cycles 0 to 4 apply rows 0 0 1 2 3, with CS = 0 in cycle 0, so that each
* latch of group A and each word-line latch captures a 1 after a 0, and the
* latches of lines B0 and C0 capture four 1s. A2 to A5 stay low.
Va0    a0_source  0  PWL(0n 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0 40n 0 40.2n {vdd})
Va1    a1_source  0  PWL(0n 0 30n 0 30.2n {vdd})
Vcs    cs_source  0  PWL(0n 0 10n 0 10.2n {vdd})
Ra0    a0_source  a0  1k
Ra1    a1_source  a1  1k
Rlow2  0          a2  1k
Rlow3  0          a3  1k
Rlow4  0          a4  1k
Rlow5  0          a5  1k
Rcs    cs_source  cs  1k
Rwe    vdd        we  1k

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* PHI1B, PHI2B and PRE come from the macro's own control, with the loads of
* the control bench on its outputs
xcontrol cs we phi1 phi2 wr rd pre pcb sae phi1b phi2b ws wqb vdd vddh 0 control
Cwr     wr     0  70f
Crd     rd     0  5f
Cpcb    pcb    0  200f
Csae    sae    0  746f
Cphi1b  phi1b  0  11.3f
Cphi2b  phi2b  0  57f
Cws     ws     0  150f
Cwqb    wqb    0  175f

* ----------------------------------------------------------------------------
* Predecoders and address drivers
* ----------------------------------------------------------------------------
xpredecoder_a a0 a1 cs qa0 qa1 qa2 qa3 vdd 0 predecoder
xpredecoder_b a2 a3 cs qb0 qb1 qb2 qb3 vdd 0 predecoder
xpredecoder_c a4 a5 cs qc0 qc1 qc2 qc3 vdd 0 predecoder

xaddress_a0 qa0 phi1 phi1b phi2 pa0 vdd vddh 0 addr_driver
xaddress_a1 qa1 phi1 phi1b phi2 pa1 vdd vddh 0 addr_driver
xaddress_a2 qa2 phi1 phi1b phi2 pa2 vdd vddh 0 addr_driver
xaddress_a3 qa3 phi1 phi1b phi2 pa3 vdd vddh 0 addr_driver
xaddress_b0 qb0 phi1 phi1b phi2 pb0 vdd vddh 0 addr_driver
xaddress_c0 qc0 phi1 phi1b phi2 pc0 vdd vddh 0 addr_driver

* Wire and 16 decoder inputs a line, as in the macro
xwire_a0 pa0 0 predecoded_wire
xwire_a1 pa1 0 predecoded_wire
xwire_a2 pa2 0 predecoded_wire
xwire_a3 pa3 0 predecoded_wire
xwire_b0 pb0 0 predecoded_wire
xwire_c0 pc0 0 predecoded_wire
XMinputs_a0 0 pa0 0 0 sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMinputs_a1 0 pa1 0 0 sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMinputs_a2 0 pa2 0 0 sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMinputs_a3 0 pa3 0 0 sg13_lv_nmos w=0.4u l=0.13u m=15 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMinputs_b0 0 pb0 0 0 sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMinputs_c0 0 pc0 0 0 sg13_lv_nmos w=0.4u l=0.13u m=12 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMprecharge vdd pre vdd vdd sg13_lv_pmos w=0.4u l=0.13u m=60 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ----------------------------------------------------------------------------
* Rows: decoder, word-line driver, word line
* ----------------------------------------------------------------------------
xdecoder0  pa0 pb0 pc0 pre sel0 vdd 0 row_decoder
xword0     sel0 phi2 phi2b phi1 wld0 vdd vddh 0 wl_driver
xline0     wld0 wl0 0 wordline_load
xdecoder1  pa1 pb0 pc0 pre sel1 vdd 0 row_decoder
xword1     sel1 phi2 phi2b phi1 wld1 vdd vddh 0 wl_driver
xline1     wld1 wl1 0 wordline_load
xdecoder2  pa2 pb0 pc0 pre sel2 vdd 0 row_decoder
xword2     sel2 phi2 phi2b phi1 wld2 vdd vddh 0 wl_driver
xline2     wld2 wl2 0 wordline_load
xdecoder3  pa3 pb0 pc0 pre sel3 vdd 0 row_decoder
xword3     sel3 phi2 phi2b phi1 wld3 vdd vddh 0 wl_driver
xline3     wld3 wl3 0 wordline_load

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
.ic v(xword0.xdriver.q)=0 v(xword0.xdriver.qb)={vdd}
.ic v(xword1.xdriver.q)=0 v(xword1.xdriver.qb)={vdd}
.ic v(xword2.xdriver.q)=0 v(xword2.xdriver.qb)={vdd}
.ic v(xword3.xdriver.q)=0 v(xword3.xdriver.qb)={vdd}
.ic v(xaddress_a0.xdriver.q)=0 v(xaddress_a0.xdriver.qb)={vdd}
.ic v(xaddress_a1.xdriver.q)=0 v(xaddress_a1.xdriver.qb)={vdd}
.ic v(xaddress_a2.xdriver.q)=0 v(xaddress_a2.xdriver.qb)={vdd}
.ic v(xaddress_a3.xdriver.q)=0 v(xaddress_a3.xdriver.qb)={vdd}
.ic v(xaddress_b0.xdriver.q)=0 v(xaddress_b0.xdriver.qb)={vdd}
.ic v(xaddress_c0.xdriver.q)=0 v(xaddress_c0.xdriver.qb)={vdd}
.ic v(xcontrol.cs_hold)=0 v(xcontrol.we_hold)=0
.ic v(xcontrol.read_hold2)=0 v(xcontrol.read_bar3)={vdd}
.ic v(xcontrol.flag)=0 v(xcontrol.flag_bar)={vdd}
.ic v(xcontrol.ws_hold)=0 v(xcontrol.ws_low)={vdd} v(xcontrol.ws_bar)={vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Figures come from konvel.check_row_path on the table written here.
.tran 50p 55n 0 100p

.control
set num_threads=1
save v(vdd) v(pa0) v(pa1) v(pa2) v(pa3) v(pb0) v(pc0) v(wl0) v(wl1) v(wl2) v(wl3)
run
set wr_singlescale
set wr_vecnames
wrdata row_path.dat vdd pa0 pa1 pa2 pa3 pb0 pc0 wl0 wl1 wl2 wl3
.endc

.end
