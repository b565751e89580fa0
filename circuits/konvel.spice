* ============================================================================
* konvel.spice        Macro as simulated: critical row and column, loads
* ============================================================================

* generated from the slice's extraction, beside this file
.include track_load.spice

.subckt konvel A0 A1 A2 A3 A4 A5 CS WE D D_OTHER Q
+ PHI1 PHI2 PHI1_COL PHI1_ROW PHI2_ADDR PHI1_CTL PHI2_CTL
+ VDD VDD_COL VDD_ROW VDD_CTL VDDH_COL VDDH_ROW VDDH_ADDR VDDH_CTL VSS

* ----------------------------------------------------------------------------
* Control and address path
* ----------------------------------------------------------------------------

xcontrol CS WE PHI1_CTL PHI2_CTL wr rd pre pcb sae phi1b phi2b ws wqb VDD_CTL VDDH_CTL VSS control

* WR, WS, WQB, PHI2B, PCB, SAE and the phases cross the peripheries of the
* other 63 columns, each slot with the track wiring that the slice extracts
xtracks wr ws wqb phi2b pcb sae PHI1_COL PHI2 VSS track_load

* predecoders
xpredecoder_a A0 A1 CS qa0 qa1 qa2 qa3 VDD VSS predecoder
xpredecoder_b A2 A3 CS qb0 qb1 qb2 qb3 VDD VSS predecoder
xpredecoder_c A4 A5 CS qc0 qc1 qc2 qc3 VDD VSS predecoder

* address drivers, one per predecoded line
xaddress_a0 qa0 PHI1 phi1b PHI2_ADDR pa0 VDD VDDH_ADDR VSS addr_driver
xaddress_a1 qa1 PHI1 phi1b PHI2_ADDR pa1 VDD VDDH_ADDR VSS addr_driver
xaddress_a2 qa2 PHI1 phi1b PHI2_ADDR pa2 VDD VDDH_ADDR VSS addr_driver
xaddress_a3 qa3 PHI1 phi1b PHI2_ADDR pa3 VDD VDDH_ADDR VSS addr_driver
xaddress_b0 qb0 PHI1 phi1b PHI2_ADDR pb0 VDD VDDH_ADDR VSS addr_driver
xaddress_b1 qb1 PHI1 phi1b PHI2_ADDR pb1 VDD VDDH_ADDR VSS addr_driver
xaddress_b2 qb2 PHI1 phi1b PHI2_ADDR pb2 VDD VDDH_ADDR VSS addr_driver
xaddress_b3 qb3 PHI1 phi1b PHI2_ADDR pb3 VDD VDDH_ADDR VSS addr_driver
xaddress_c0 qc0 PHI1 phi1b PHI2_ADDR pc0 VDD VDDH_ADDR VSS addr_driver
xaddress_c1 qc1 PHI1 phi1b PHI2_ADDR pc1 VDD VDDH_ADDR VSS addr_driver
xaddress_c2 qc2 PHI1 phi1b PHI2_ADDR pc2 VDD VDDH_ADDR VSS addr_driver
xaddress_c3 qc3 PHI1 phi1b PHI2_ADDR pc3 VDD VDDH_ADDR VSS addr_driver

* predecoded line wires
xwire_a0 pa0 VSS predecoded_wire
xwire_a1 pa1 VSS predecoded_wire
xwire_a2 pa2 VSS predecoded_wire
xwire_a3 pa3 VSS predecoded_wire
xwire_b0 pb0 VSS predecoded_wire
xwire_b1 pb1 VSS predecoded_wire
xwire_b2 pb2 VSS predecoded_wire
xwire_b3 pb3 VSS predecoded_wire
xwire_c0 pc0 VSS predecoded_wire
xwire_c1 pc1 VSS predecoded_wire
xwire_c2 pc2 VSS predecoded_wire
xwire_c3 pc3 VSS predecoded_wire

* ----------------------------------------------------------------------------
* Exercised rows: decoder, word-line driver, word line
* ----------------------------------------------------------------------------

xdecoder0   pa0 pb0 pc0 pre sel0   VDD_ROW VSS row_decoder
xword0      sel0   PHI2 phi2b PHI1_ROW wld0   VDD_ROW VDDH_ROW VSS wl_driver
xline0      wld0   wl0   VSS wordline_load
xdecoder1   pa1 pb0 pc0 pre sel1   VDD_ROW VSS row_decoder
xword1      sel1   PHI2 phi2b PHI1_ROW wld1   VDD_ROW VDDH_ROW VSS wl_driver
xline1      wld1   wl1   VSS wordline_load
xdecoder4   pa0 pb1 pc0 pre sel4   VDD_ROW VSS row_decoder
xword4      sel4   PHI2 phi2b PHI1_ROW wld4   VDD_ROW VDDH_ROW VSS wl_driver
xline4      wld4   wl4   VSS wordline_load
xdecoder15  pa3 pb3 pc0 pre sel15  VDD_ROW VSS row_decoder
xword15     sel15  PHI2 phi2b PHI1_ROW wld15  VDD_ROW VDDH_ROW VSS wl_driver
xline15     wld15  wl15  VSS wordline_load
xdecoder16  pa0 pb0 pc1 pre sel16  VDD_ROW VSS row_decoder
xword16     sel16  PHI2 phi2b PHI1_ROW wld16  VDD_ROW VDDH_ROW VSS wl_driver
xline16     wld16  wl16  VSS wordline_load
xdecoder21  pa1 pb1 pc1 pre sel21  VDD_ROW VSS row_decoder
xword21     sel21  PHI2 phi2b PHI1_ROW wld21  VDD_ROW VDDH_ROW VSS wl_driver
xline21     wld21  wl21  VSS wordline_load
xdecoder22  pa2 pb1 pc1 pre sel22  VDD_ROW VSS row_decoder
xword22     sel22  PHI2 phi2b PHI1_ROW wld22  VDD_ROW VDDH_ROW VSS wl_driver
xline22     wld22  wl22  VSS wordline_load
xdecoder25  pa1 pb2 pc1 pre sel25  VDD_ROW VSS row_decoder
xword25     sel25  PHI2 phi2b PHI1_ROW wld25  VDD_ROW VDDH_ROW VSS wl_driver
xline25     wld25  wl25  VSS wordline_load
xdecoder37  pa1 pb1 pc2 pre sel37  VDD_ROW VSS row_decoder
xword37     sel37  PHI2 phi2b PHI1_ROW wld37  VDD_ROW VDDH_ROW VSS wl_driver
xline37     wld37  wl37  VSS wordline_load
xdecoder42  pa2 pb2 pc2 pre sel42  VDD_ROW VSS row_decoder
xword42     sel42  PHI2 phi2b PHI1_ROW wld42  VDD_ROW VDDH_ROW VSS wl_driver
xline42     wld42  wl42  VSS wordline_load
xdecoder43  pa3 pb2 pc2 pre sel43  VDD_ROW VSS row_decoder
xword43     sel43  PHI2 phi2b PHI1_ROW wld43  VDD_ROW VDDH_ROW VSS wl_driver
xline43     wld43  wl43  VSS wordline_load
xdecoder46  pa2 pb3 pc2 pre sel46  VDD_ROW VSS row_decoder
xword46     sel46  PHI2 phi2b PHI1_ROW wld46  VDD_ROW VDDH_ROW VSS wl_driver
xline46     wld46  wl46  VSS wordline_load
xdecoder51  pa3 pb0 pc3 pre sel51  VDD_ROW VSS row_decoder
xword51     sel51  PHI2 phi2b PHI1_ROW wld51  VDD_ROW VDDH_ROW VSS wl_driver
xline51     wld51  wl51  VSS wordline_load
xdecoder58  pa2 pb2 pc3 pre sel58  VDD_ROW VSS row_decoder
xword58     sel58  PHI2 phi2b PHI1_ROW wld58  VDD_ROW VDDH_ROW VSS wl_driver
xline58     wld58  wl58  VSS wordline_load
xdecoder60  pa0 pb3 pc3 pre sel60  VDD_ROW VSS row_decoder
xword60     sel60  PHI2 phi2b PHI1_ROW wld60  VDD_ROW VDDH_ROW VSS wl_driver
xline60     wld60  wl60  VSS wordline_load
xdecoder63  pa3 pb3 pc3 pre sel63  VDD_ROW VSS row_decoder
xword63     sel63  PHI2 phi2b PHI1_ROW wld63  VDD_ROW VDDH_ROW VSS wl_driver
xline63     wld63  wl63  VSS wordline_load

* ----------------------------------------------------------------------------
* Other 48 rows as loads
* ----------------------------------------------------------------------------

xdecoder_load pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 pc0 pc1 pc2 pc3 pre VDD_ROW VSS decoder_load
xword_load VSS PHI2 phi2b PHI1_ROW wld_load VDD_ROW VDDH_ROW VSS wl_driver m=48

* ----------------------------------------------------------------------------
* Critical column
* ----------------------------------------------------------------------------

xcolumn D wr ws wqb PHI1_COL PHI2 phi2b pcb sae
+ wl0 wl1 wl4 wl15 wl16 wl21 wl22 wl25
+ wl37 wl42 wl43 wl46 wl51 wl58 wl60 wl63
+ Q bl blb VDD_COL VDDH_COL VSS column_slice

* other 48 cells, three times the extracted load of the drawn 16
xcolumn_load bl blb VSS column_load

* ----------------------------------------------------------------------------
* Other 63 columns, toggling with the critical column
* ----------------------------------------------------------------------------

* D_OTHER carries the same data as D through the source resistance of 63 pins.

* The drivers and sense amplifiers carry the wiring that the slice extracts
* on their internal nets. Each output Q drives its own 5 fF pin load.
xdriver_other    D_OTHER wr ws wqb PHI1_COL PHI2 phi2b bl_other blb_other VDD_COL VDDH_COL VSS bl_driver_drawn m=63
xprecharge_other pcb bl_other blb_other VDD_COL precharge m=63
xsense_other     bl_other blb_other sae q_other VDD_COL VSS sense_amp_drawn m=63
cq_other         q_other VSS 315f
xwire_other      bl_other blb_other VSS bitline_wire m=63
xcells_other_0   bl_other blb_other VSS VDD_COL VSS bitcell m=2016
xcells_other_1   bl_other blb_other VSS VDD_COL VSS bitcell m=2016

.ends konvel
