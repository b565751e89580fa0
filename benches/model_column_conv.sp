Konvel model bench: conventional column block run
* ============================================================================
* model_column_conv.sp   Column with conventional drivers on its loads
* ============================================================================

.include circuits/bitline_wire.spice
.include circuits/column_load.spice
.include circuits/sense_amp_drawn.spice

* ----------------------------------------------------------------------------
* Phases and supplies
* ----------------------------------------------------------------------------

* The conventional bit lines are charged from VDD, so only the latch clocks
* of the input gates take a phase.
Vphi2 phi2_source 0 PULSE(0 {vdd} 5n 1.5n 1.5n 2n 10n)
Rphi2 phi2_source phi2 5
Vphi2_latch phi2 phi2_latch 0

Vvdd_col   vdd_col   0 {vdd}

* ----------------------------------------------------------------------------
* Critical column
* ----------------------------------------------------------------------------

* The drawn slice keeps its bit lines, cells, precharge and sense amplifier.
* Its bootstrapped driver is held off (no write state, phases at VSS, VDDH
* at VDD), so it adds only its output junctions to the lines, and the
* conventional driver drives the slice's bit-line ports. WR, WQB, PHI1B,
* PHI2B, PCB and SAE repeat the macro's control waveforms, and the word lines
* of rows 0 and 1 those of the conventional row run, each through the
* resistance of its track (appended by the model bench).
xcolumn 0 0 0 vdd_col 0 0 vdd_col pcb sae
+ wl0 wl1 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ q bl blb vdd_col vdd_col 0 column_slice
xconv d wr wqb phi1b phi2_latch phi2b bl blb vdd_col 0 bl_driver_conv
xcolumn_load bl blb 0 column_load
Cq q 0 5f

* ----------------------------------------------------------------------------
* Other 63 columns
* ----------------------------------------------------------------------------

xdriver_other    d_other wr wqb phi1b phi2_latch phi2b bl_other blb_other vdd_col 0 bl_driver_conv m=63
xprecharge_other pcb bl_other blb_other vdd_col precharge m=63
xsense_other     bl_other blb_other sae q_other vdd_col 0 sense_amp_drawn m=63
cq_other         q_other 0 315f
xwire_other      bl_other blb_other 0 bitline_wire m=63
xcells_other_0   bl_other blb_other 0 vdd_col 0 bitcell m=2016
xcells_other_1   bl_other blb_other 0 vdd_col 0 bitcell m=2016

* Row 0 holds 0 and row 1 holds 1. The last write before the run stored 0,
* which leaves BLB high.
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={vdd}
.ic v(xcolumn.xcell1.q)={vdd} v(xcolumn.xcell1.qb)=0
.ic v(xconv.dq)=0 v(xconv.dqb)={vdd} v(bl)=0 v(blb)={vdd}
.ic v(xdriver_other.dq)=0 v(xdriver_other.dqb)={vdd} v(bl_other)=0 v(blb_other)={vdd}
.ic v(q_other)=0 v(xsense_other.QB)={vdd}
.ic v(xcells_other_0.Q)=0 v(xcells_other_0.QB)={vdd}
.ic v(xcells_other_1.Q)={vdd} v(xcells_other_1.QB)=0
.ic v(q)=0

.option method=gear reltol=1e-4
.tran 50p 170n

.control
set num_threads=1
save v(phi2_source) i(vphi2) v(phi2) i(vphi2_latch) v(vdd_col) i(vvdd_col)
save i(vdrive_wr) i(vdrive_wqb) i(vdrive_phi1b) i(vdrive_phi2b) i(vdrive_pcb) i(vdrive_sae)
save v(bl) v(blb) v(sae)
save v(drive_wr) v(drive_wqb) v(drive_phi1b) v(drive_phi2b) v(drive_pcb) v(drive_sae)
run
set wr_singlescale
set wr_vecnames

* sources, currents into the + terminal
let v_phi2 = v(phi2_source)
let i_phi2 = i(vphi2)
let v_phi2_latch = v(phi2)
let i_phi2_latch = -i(vphi2_latch)
let v_vdd_col = v(vdd_col)
let i_vdd_col = i(vvdd_col)

* inputs from the control, their source voltage and the current into the column
let in_wr = -i(vdrive_wr)
let in_wqb = -i(vdrive_wqb)
let in_phi1b = -i(vdrive_phi1b)
let in_phi2b = -i(vdrive_phi2b)
let in_pcb = -i(vdrive_pcb)
let in_sae = -i(vdrive_sae)
let src_wr = v(drive_wr)
let src_wqb = v(drive_wqb)
let src_phi1b = v(drive_phi1b)
let src_phi2b = v(drive_phi2b)
let src_pcb = v(drive_pcb)
let src_sae = v(drive_sae)

let wave_bl = v(bl)
let wave_blb = v(blb)
let wave_sae = v(sae)

wrdata column_conv.dat v_phi2 i_phi2 v_phi2_latch i_phi2_latch v_vdd_col i_vdd_col
+ in_wr in_wqb in_phi1b in_phi2b in_pcb in_sae
+ src_wr src_wqb src_phi1b src_phi2b src_pcb src_sae wave_bl wave_blb wave_sae
.endc
.end
