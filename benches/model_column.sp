Konvel model bench: energy-recovery column block run
* ============================================================================
* model_column.sp   Column block of the macro, its inputs reproduced
* ============================================================================

.include circuits/bitline_wire.spice
.include circuits/column_load.spice
.include circuits/bl_driver_drawn.spice
.include circuits/sense_amp_drawn.spice

* ----------------------------------------------------------------------------
* Phases and supplies
* ----------------------------------------------------------------------------

Vphi1 phi1_source 0 PULSE(0 {vdd} 0  1.5n 1.5n 2n 10n)
Rphi1 phi1_source phi1 5
Vphi2 phi2_source 0 PULSE(0 {vdd} 5n 1.5n 1.5n 2n 10n)
Rphi2 phi2_source phi2 5
Vphi1_col   phi1 phi1_col   0
Vphi2_latch phi2 phi2_latch 0

Vvdd_col   vdd_col   0 {vdd}
Vvddh_col  vddh_col  0 {vddh}

* ----------------------------------------------------------------------------
* Critical column, as in the macro
* ----------------------------------------------------------------------------

* WR, WS, WQB, PHI2B, PCB and SAE from the control and the word lines of
* rows 0 and 1 are sources that repeat the macro's waveforms through the
* resistance of their tracks (appended by the model bench). The other word
* lines stay low in this sequence.
xcolumn d wr ws wqb phi1_col phi2_latch phi2b pcb sae
+ wl0 wl1 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ q bl blb vdd_col vddh_col 0 column_slice
xcolumn_load bl blb 0 column_load
Cq q 0 5f

* ----------------------------------------------------------------------------
* Other 63 columns, as in the macro
* ----------------------------------------------------------------------------

xdriver_other    d_other wr ws wqb phi1_col phi2_latch phi2b bl_other blb_other vdd_col vddh_col 0 bl_driver_drawn m=63
xprecharge_other pcb bl_other blb_other vdd_col precharge m=63
xsense_other     bl_other blb_other sae q_other vdd_col 0 sense_amp_drawn m=63
cq_other         q_other 0 315f
xwire_other      bl_other blb_other 0 bitline_wire m=63
xcells_other_0   bl_other blb_other 0 vdd_col 0 bitcell m=2016
xcells_other_1   bl_other blb_other 0 vdd_col 0 bitcell m=2016

* row 0 holds 0 and row 1 holds 1
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={vdd}
.ic v(xcolumn.xcell1.q)={vdd} v(xcolumn.xcell1.qb)=0
.ic v(xdriver_other.dq)=0 v(xdriver_other.dqb)={vdd}
.ic v(q_other)=0 v(xsense_other.QB)={vdd}
.ic v(xcells_other_0.Q)=0 v(xcells_other_0.QB)={vdd}
.ic v(xcells_other_1.Q)={vdd} v(xcells_other_1.QB)=0
.ic v(q)=0

.option method=gear reltol=1e-4
.tran 50p 170n

.control
set num_threads=1
save v(phi1_source) i(vphi1) v(phi2_source) i(vphi2) v(phi1) v(phi2)
save i(vphi1_col) i(vphi2_latch) v(vdd_col) i(vvdd_col) v(vddh_col) i(vvddh_col)
save i(vdrive_wr) i(vdrive_ws) i(vdrive_wqb) i(vdrive_phi2b) i(vdrive_pcb) i(vdrive_sae)
save v(bl) v(blb) v(sae)
save v(drive_wr) v(drive_ws) v(drive_wqb) v(drive_phi2b) v(drive_pcb) v(drive_sae)
run
set wr_singlescale
set wr_vecnames

* sources, currents into the + terminal
let v_phi1 = v(phi1_source)
let i_phi1 = i(vphi1)
let v_phi2 = v(phi2_source)
let i_phi2 = i(vphi2)
let v_phi1_col = v(phi1)
let i_phi1_col = -i(vphi1_col)
let v_phi2_latch = v(phi2)
let i_phi2_latch = -i(vphi2_latch)
let v_vdd_col = v(vdd_col)
let i_vdd_col = i(vvdd_col)
let v_vddh_col = v(vddh_col)
let i_vddh_col = i(vvddh_col)

* inputs from the control, their source voltage and the current into the column
let in_wr = -i(vdrive_wr)
let in_ws = -i(vdrive_ws)
let in_wqb = -i(vdrive_wqb)
let in_phi2b = -i(vdrive_phi2b)
let in_pcb = -i(vdrive_pcb)
let in_sae = -i(vdrive_sae)
let src_wr = v(drive_wr)
let src_ws = v(drive_ws)
let src_wqb = v(drive_wqb)
let src_phi2b = v(drive_phi2b)
let src_pcb = v(drive_pcb)
let src_sae = v(drive_sae)

let wave_bl = v(bl)
let wave_blb = v(blb)
let wave_sae = v(sae)

wrdata column.dat v_phi1 i_phi1 v_phi2 i_phi2 v_phi1_col i_phi1_col v_phi2_latch i_phi2_latch
+ v_vdd_col i_vdd_col v_vddh_col i_vddh_col
+ in_wr in_ws in_wqb in_phi2b in_pcb in_sae
+ src_wr src_ws src_wqb src_phi2b src_pcb src_sae wave_bl wave_blb wave_sae
.endc
.end
