Konvel model bench: energy-recovery row and address block run
* ============================================================================
* model_row.sp   Row and address path of the macro, its clocks reproduced
* ============================================================================

.include circuits/wordline_load.spice
.include circuits/predecoded_wire.spice
.include circuits/decoder_load.spice
.include circuits/wl_driver.spice
.include circuits/addr_driver.spice

* ----------------------------------------------------------------------------
* Phases and supplies
* ----------------------------------------------------------------------------

Vphi1 phi1_source 0 PULSE(0 {vdd} 0  1.5n 1.5n 2n 10n)
Rphi1 phi1_source phi1 5
Vphi2 phi2_source 0 PULSE(0 {vdd} 5n 1.5n 1.5n 2n 10n)
Rphi2 phi2_source phi2 5
Vphi1_row   phi1 phi1_row   0
Vphi1_latch phi1 phi1_latch 0
Vphi2_addr  phi2 phi2_addr  0
Vphi2_latch phi2 phi2_latch 0

Vvdd       vdd       0 {vdd}
Vvdd_row   vdd_row   0 {vdd}
Vvddh_row  vddh_row  0 {vddh}
Vvddh_addr vddh_addr 0 {vddh}

* ----------------------------------------------------------------------------
* Address path, as in the macro
* ----------------------------------------------------------------------------

* PRE, PHI1B and PHI2B from the control are sources that repeat the macro's
* waveforms through the resistance of their tracks (appended by the model
* bench). A1 to A5 stay low.
Vaddress_low address_low_source 0 0
Raddress_low address_low_source a_low 1k

xpredecoder_a a0    a_low cs qa0 qa1 qa2 qa3 vdd 0 predecoder
xpredecoder_b a_low a_low cs qb0 qb1 qb2 qb3 vdd 0 predecoder
xpredecoder_c a_low a_low cs qc0 qc1 qc2 qc3 vdd 0 predecoder

xaddress_a0 qa0 phi1_latch phi1b phi2_addr pa0 vdd vddh_addr 0 addr_driver
xaddress_a1 qa1 phi1_latch phi1b phi2_addr pa1 vdd vddh_addr 0 addr_driver
xaddress_a2 qa2 phi1_latch phi1b phi2_addr pa2 vdd vddh_addr 0 addr_driver
xaddress_a3 qa3 phi1_latch phi1b phi2_addr pa3 vdd vddh_addr 0 addr_driver
xaddress_b0 qb0 phi1_latch phi1b phi2_addr pb0 vdd vddh_addr 0 addr_driver
xaddress_b1 qb1 phi1_latch phi1b phi2_addr pb1 vdd vddh_addr 0 addr_driver
xaddress_b2 qb2 phi1_latch phi1b phi2_addr pb2 vdd vddh_addr 0 addr_driver
xaddress_b3 qb3 phi1_latch phi1b phi2_addr pb3 vdd vddh_addr 0 addr_driver
xaddress_c0 qc0 phi1_latch phi1b phi2_addr pc0 vdd vddh_addr 0 addr_driver
xaddress_c1 qc1 phi1_latch phi1b phi2_addr pc1 vdd vddh_addr 0 addr_driver
xaddress_c2 qc2 phi1_latch phi1b phi2_addr pc2 vdd vddh_addr 0 addr_driver
xaddress_c3 qc3 phi1_latch phi1b phi2_addr pc3 vdd vddh_addr 0 addr_driver

xwire_a0 pa0 0 predecoded_wire
xwire_a1 pa1 0 predecoded_wire
xwire_a2 pa2 0 predecoded_wire
xwire_a3 pa3 0 predecoded_wire
xwire_b0 pb0 0 predecoded_wire
xwire_b1 pb1 0 predecoded_wire
xwire_b2 pb2 0 predecoded_wire
xwire_b3 pb3 0 predecoded_wire
xwire_c0 pc0 0 predecoded_wire
xwire_c1 pc1 0 predecoded_wire
xwire_c2 pc2 0 predecoded_wire
xwire_c3 pc3 0 predecoded_wire

* ----------------------------------------------------------------------------
* Exercised rows, as in the macro
* ----------------------------------------------------------------------------

* The critical column's cell on each word line is its two access gates,
* which the column block run drives from a source.
xdecoder0   pa0 pb0 pc0 pre sel0   vdd_row 0 row_decoder
xword0      sel0   phi2_latch phi2b phi1_row wld0   vdd_row vddh_row 0 wl_driver
xline0      wld0   wl0   0 wordline_load
XMcell0     0 wl0   0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder1   pa1 pb0 pc0 pre sel1   vdd_row 0 row_decoder
xword1      sel1   phi2_latch phi2b phi1_row wld1   vdd_row vddh_row 0 wl_driver
xline1      wld1   wl1   0 wordline_load
XMcell1     0 wl1   0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder4   pa0 pb1 pc0 pre sel4   vdd_row 0 row_decoder
xword4      sel4   phi2_latch phi2b phi1_row wld4   vdd_row vddh_row 0 wl_driver
xline4      wld4   wl4   0 wordline_load
XMcell4     0 wl4   0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder15  pa3 pb3 pc0 pre sel15  vdd_row 0 row_decoder
xword15     sel15  phi2_latch phi2b phi1_row wld15  vdd_row vddh_row 0 wl_driver
xline15     wld15  wl15  0 wordline_load
XMcell15    0 wl15  0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder16  pa0 pb0 pc1 pre sel16  vdd_row 0 row_decoder
xword16     sel16  phi2_latch phi2b phi1_row wld16  vdd_row vddh_row 0 wl_driver
xline16     wld16  wl16  0 wordline_load
XMcell16    0 wl16  0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder21  pa1 pb1 pc1 pre sel21  vdd_row 0 row_decoder
xword21     sel21  phi2_latch phi2b phi1_row wld21  vdd_row vddh_row 0 wl_driver
xline21     wld21  wl21  0 wordline_load
XMcell21    0 wl21  0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder22  pa2 pb1 pc1 pre sel22  vdd_row 0 row_decoder
xword22     sel22  phi2_latch phi2b phi1_row wld22  vdd_row vddh_row 0 wl_driver
xline22     wld22  wl22  0 wordline_load
XMcell22    0 wl22  0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder25  pa1 pb2 pc1 pre sel25  vdd_row 0 row_decoder
xword25     sel25  phi2_latch phi2b phi1_row wld25  vdd_row vddh_row 0 wl_driver
xline25     wld25  wl25  0 wordline_load
XMcell25    0 wl25  0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder37  pa1 pb1 pc2 pre sel37  vdd_row 0 row_decoder
xword37     sel37  phi2_latch phi2b phi1_row wld37  vdd_row vddh_row 0 wl_driver
xline37     wld37  wl37  0 wordline_load
XMcell37    0 wl37  0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder42  pa2 pb2 pc2 pre sel42  vdd_row 0 row_decoder
xword42     sel42  phi2_latch phi2b phi1_row wld42  vdd_row vddh_row 0 wl_driver
xline42     wld42  wl42  0 wordline_load
XMcell42    0 wl42  0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder43  pa3 pb2 pc2 pre sel43  vdd_row 0 row_decoder
xword43     sel43  phi2_latch phi2b phi1_row wld43  vdd_row vddh_row 0 wl_driver
xline43     wld43  wl43  0 wordline_load
XMcell43    0 wl43  0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder46  pa2 pb3 pc2 pre sel46  vdd_row 0 row_decoder
xword46     sel46  phi2_latch phi2b phi1_row wld46  vdd_row vddh_row 0 wl_driver
xline46     wld46  wl46  0 wordline_load
XMcell46    0 wl46  0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder51  pa3 pb0 pc3 pre sel51  vdd_row 0 row_decoder
xword51     sel51  phi2_latch phi2b phi1_row wld51  vdd_row vddh_row 0 wl_driver
xline51     wld51  wl51  0 wordline_load
XMcell51    0 wl51  0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder58  pa2 pb2 pc3 pre sel58  vdd_row 0 row_decoder
xword58     sel58  phi2_latch phi2b phi1_row wld58  vdd_row vddh_row 0 wl_driver
xline58     wld58  wl58  0 wordline_load
XMcell58    0 wl58  0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder60  pa0 pb3 pc3 pre sel60  vdd_row 0 row_decoder
xword60     sel60  phi2_latch phi2b phi1_row wld60  vdd_row vddh_row 0 wl_driver
xline60     wld60  wl60  0 wordline_load
XMcell60    0 wl60  0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

xdecoder63  pa3 pb3 pc3 pre sel63  vdd_row 0 row_decoder
xword63     sel63  phi2_latch phi2b phi1_row wld63  vdd_row vddh_row 0 wl_driver
xline63     wld63  wl63  0 wordline_load
XMcell63    0 wl63  0 0 sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; access gates of the critical column's cell

* ----------------------------------------------------------------------------
* Other 48 rows as loads, as in the macro
* ----------------------------------------------------------------------------

xdecoder_load pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 pc0 pc1 pc2 pc3 pre vdd_row 0 decoder_load
xword_load 0 phi2_latch phi2b phi1_row wld_load vdd_row vddh_row 0 wl_driver m=48

* ----------------------------------------------------------------------------
* Initial state, as in the macro
* ----------------------------------------------------------------------------

.ic v(xword0.xdriver.q)=0 v(xword0.xdriver.qb)={vdd}
.ic v(xword1.xdriver.q)=0 v(xword1.xdriver.qb)={vdd}
.ic v(xword4.xdriver.q)=0 v(xword4.xdriver.qb)={vdd}
.ic v(xword15.xdriver.q)=0 v(xword15.xdriver.qb)={vdd}
.ic v(xword16.xdriver.q)=0 v(xword16.xdriver.qb)={vdd}
.ic v(xword21.xdriver.q)=0 v(xword21.xdriver.qb)={vdd}
.ic v(xword22.xdriver.q)=0 v(xword22.xdriver.qb)={vdd}
.ic v(xword25.xdriver.q)=0 v(xword25.xdriver.qb)={vdd}
.ic v(xword37.xdriver.q)=0 v(xword37.xdriver.qb)={vdd}
.ic v(xword42.xdriver.q)=0 v(xword42.xdriver.qb)={vdd}
.ic v(xword43.xdriver.q)=0 v(xword43.xdriver.qb)={vdd}
.ic v(xword46.xdriver.q)=0 v(xword46.xdriver.qb)={vdd}
.ic v(xword51.xdriver.q)=0 v(xword51.xdriver.qb)={vdd}
.ic v(xword58.xdriver.q)=0 v(xword58.xdriver.qb)={vdd}
.ic v(xword60.xdriver.q)=0 v(xword60.xdriver.qb)={vdd}
.ic v(xword63.xdriver.q)=0 v(xword63.xdriver.qb)={vdd}
.ic v(xword_load.xdriver.q)=0 v(xword_load.xdriver.qb)={vdd}
.ic v(xaddress_a0.xdriver.q)=0 v(xaddress_a0.xdriver.qb)={vdd}
.ic v(xaddress_a1.xdriver.q)=0 v(xaddress_a1.xdriver.qb)={vdd}
.ic v(xaddress_a2.xdriver.q)=0 v(xaddress_a2.xdriver.qb)={vdd}
.ic v(xaddress_a3.xdriver.q)=0 v(xaddress_a3.xdriver.qb)={vdd}
.ic v(xaddress_b0.xdriver.q)=0 v(xaddress_b0.xdriver.qb)={vdd}
.ic v(xaddress_b1.xdriver.q)=0 v(xaddress_b1.xdriver.qb)={vdd}
.ic v(xaddress_b2.xdriver.q)=0 v(xaddress_b2.xdriver.qb)={vdd}
.ic v(xaddress_b3.xdriver.q)=0 v(xaddress_b3.xdriver.qb)={vdd}
.ic v(xaddress_c0.xdriver.q)=0 v(xaddress_c0.xdriver.qb)={vdd}
.ic v(xaddress_c1.xdriver.q)=0 v(xaddress_c1.xdriver.qb)={vdd}
.ic v(xaddress_c2.xdriver.q)=0 v(xaddress_c2.xdriver.qb)={vdd}
.ic v(xaddress_c3.xdriver.q)=0 v(xaddress_c3.xdriver.qb)={vdd}
.ic v(xdecoder0.dyn)={vdd} v(sel0)=0
.ic v(xdecoder1.dyn)={vdd} v(sel1)=0
.ic v(xdecoder4.dyn)={vdd} v(sel4)=0
.ic v(xdecoder15.dyn)={vdd} v(sel15)=0
.ic v(xdecoder16.dyn)={vdd} v(sel16)=0
.ic v(xdecoder21.dyn)={vdd} v(sel21)=0
.ic v(xdecoder22.dyn)={vdd} v(sel22)=0
.ic v(xdecoder25.dyn)={vdd} v(sel25)=0
.ic v(xdecoder37.dyn)={vdd} v(sel37)=0
.ic v(xdecoder42.dyn)={vdd} v(sel42)=0
.ic v(xdecoder43.dyn)={vdd} v(sel43)=0
.ic v(xdecoder46.dyn)={vdd} v(sel46)=0
.ic v(xdecoder51.dyn)={vdd} v(sel51)=0
.ic v(xdecoder58.dyn)={vdd} v(sel58)=0
.ic v(xdecoder60.dyn)={vdd} v(sel60)=0
.ic v(xdecoder63.dyn)={vdd} v(sel63)=0

.option method=gear reltol=1e-4
.tran 50p 170n

.control
set num_threads=1
save v(phi1_source) i(vphi1) v(phi2_source) i(vphi2) v(phi1) v(phi2)
save i(vphi1_row) i(vphi1_latch) i(vphi2_addr) i(vphi2_latch)
save v(vdd) i(vvdd) v(vdd_row) i(vvdd_row) v(vddh_row) i(vvddh_row) v(vddh_addr) i(vvddh_addr)
save i(vdrive_pre) i(vdrive_phi1b) i(vdrive_phi2b) v(wl0) v(wl1) v(xwire_a0.n2)
save v(drive_pre) v(drive_phi1b) v(drive_phi2b)
run
set wr_singlescale
set wr_vecnames

* sources, currents into the + terminal
let v_phi1 = v(phi1_source)
let i_phi1 = i(vphi1)
let v_phi2 = v(phi2_source)
let i_phi2 = i(vphi2)
let v_phi1_row = v(phi1)
let i_phi1_row = -i(vphi1_row)
let v_phi1_latch = v(phi1)
let i_phi1_latch = -i(vphi1_latch)
let v_phi2_addr = v(phi2)
let i_phi2_addr = -i(vphi2_addr)
let v_phi2_latch = v(phi2)
let i_phi2_latch = -i(vphi2_latch)
let v_vdd = v(vdd)
let i_vdd = i(vvdd)
let v_vdd_row = v(vdd_row)
let i_vdd_row = i(vvdd_row)
let v_vddh_row = v(vddh_row)
let i_vddh_row = i(vvddh_row)
let v_vddh_addr = v(vddh_addr)
let i_vddh_addr = i(vvddh_addr)

* inputs from the control, their source voltage and the current into the rows and address drivers
let in_pre = -i(vdrive_pre)
let in_phi1b = -i(vdrive_phi1b)
let in_phi2b = -i(vdrive_phi2b)
let src_pre = v(drive_pre)
let src_phi1b = v(drive_phi1b)
let src_phi2b = v(drive_phi2b)

* far ends of word lines 0 and 1 and of predecoded line a0
let wave_wl0 = v(wl0)
let wave_wl1 = v(wl1)
let wave_pa0 = v(xwire_a0.n2)

wrdata row.dat v_phi1 i_phi1 v_phi2 i_phi2 v_phi1_row i_phi1_row v_phi1_latch i_phi1_latch
+ v_phi2_addr i_phi2_addr v_phi2_latch i_phi2_latch v_vdd i_vdd v_vdd_row i_vdd_row
+ v_vddh_row i_vddh_row v_vddh_addr i_vddh_addr in_pre in_phi1b in_phi2b
+ src_pre src_phi1b src_phi2b
+ wave_wl0 wave_wl1 wave_pa0
.endc
.end
