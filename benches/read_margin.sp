read_margin: worst-case read of the far cell on the drawn column
* ============================================================================
* read_margin.sp   Read margin of the drawn column at the sense edge
* ============================================================================

.include circuits/wordline_load.spice
.include circuits/wl_driver.spice
.include circuits/column_load.spice

* ----------------------------------------------------------------------------
* Supplies, phases and clocks
* ----------------------------------------------------------------------------

VDD   vdd   0  {vdd}
VDDH  vddh  0  {vddh}

* The write driver idles as in a read, its clamps and isolation nodes emptied by WQB.
VWQB  wqb   0  {vdd}

* Ideal ramps through 5 ohm stand for the phase generator and its grid.
VPHI1 phi1_s 0  PULSE(0 {vdd} 0    1.5n 1.5n 2n 10n)
RPHI1 phi1_s phi1  5
VPHI2 phi2_s 0  PULSE(0 {vdd} 5n   1.5n 1.5n 2n 10n)
RPHI2 phi2_s phi2  5
VP2B  p2b_s  0  PULSE({vdd} 0 5.7n 100p 100p 3.4n 10n)
RP2B  p2b_s  phi2b 200

* bit lines precharged in PHI2 of the cycle before
VPCB  pcb_s 0  PULSE({vdd} 0 5.7n 100p 100p 3.4n 20n)
RPCB  pcb_s pcb  200

* sense edge where PHI1 falls through VDD/2
VSAE  sae_s 0  PULSE(0 {vdd} 14.2n 100p 100p 1.4n 20n)
RSAE  sae_s sae  200

* ----------------------------------------------------------------------------
* Word line
* ----------------------------------------------------------------------------

* Row 63 is selected in PHI2 of the first cycle, valid at 6.5 ns as the
* decoder bench gives it at ss, so its word line pulses with PHI1 of the
* second. The read cell sits at the far end of the estimated word line.
VSEL  sel_s 0  PWL(0 0 6.3n 0 6.5n {vdd} 11.5n {vdd} 11.7n 0)
RSEL  sel_s sel  1k

XWLD  sel phi2 phi2b phi1 wl_near vdd vddh 0 wl_driver
XWL   wl_near wl 0 wordline_load

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------

* The drawn column holds the first 16 rows with its bit lines, write driver,
* precharge and sense amplifier. The other 48 cells load the bit lines at
* its far end. Row 63 is read, and every other drawn row stores the opposite
* value.
XCOLUMN 0 0 0 wqb phi1 phi2 phi2b pcb sae 0 0 0 0 0 0 0 0
+       0 0 0 0 0 0 0 wl q bl blb vdd vddh 0 column_slice
XLOAD bl blb 0 column_load

* output load
CQ    q    0 5f
XBN   qbuf q 0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP   qbuf q vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------

* Both bit lines start at 0 V, as a write leaves them, so the precharge
* must restore them from the bottom. Q starts opposite to the expected read.
.ic v(xcolumn.xcell0.q)=0  v(xcolumn.xcell0.qb)={vdd}  v(xcolumn.xcell1.q)=0  v(xcolumn.xcell1.qb)={vdd}
.ic v(xcolumn.xcell4.q)=0  v(xcolumn.xcell4.qb)={vdd}  v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}
.ic v(xcolumn.xcell16.q)=0 v(xcolumn.xcell16.qb)={vdd} v(xcolumn.xcell21.q)=0 v(xcolumn.xcell21.qb)={vdd}
.ic v(xcolumn.xcell22.q)=0 v(xcolumn.xcell22.qb)={vdd} v(xcolumn.xcell25.q)=0 v(xcolumn.xcell25.qb)={vdd}
.ic v(xcolumn.xcell37.q)=0 v(xcolumn.xcell37.qb)={vdd} v(xcolumn.xcell42.q)=0 v(xcolumn.xcell42.qb)={vdd}
.ic v(xcolumn.xcell43.q)=0 v(xcolumn.xcell43.qb)={vdd} v(xcolumn.xcell46.q)=0 v(xcolumn.xcell46.qb)={vdd}
.ic v(xcolumn.xcell51.q)=0 v(xcolumn.xcell51.qb)={vdd} v(xcolumn.xcell58.q)=0 v(xcolumn.xcell58.qb)={vdd}
.ic v(xcolumn.xcell60.q)=0 v(xcolumn.xcell60.qb)={vdd} v(xcolumn.xcell63.q)={vdd} v(xcolumn.xcell63.qb)=0
.ic v(bl)=0 v(blb)=0 v(xload.bl4)=0 v(xload.blb4)=0
.ic v(q)=0 v(xcolumn.xsense.qb)={vdd}
.ic v(xwld.xdriver.q)=0 v(xwld.xdriver.qb)={vdd}

.option method=gear reltol=1e-4
.save v(bl) v(blb) v(xload.bl4) v(xload.blb4) v(q) v(vdd) v(xcolumn.xcell63.q) v(xcolumn.xcell63.qb) v(wl)

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* Figures come from konvel.check_read_margin on the table written here. The
* sense amplifier's inputs are the column's bit-line ports (bl0, blb0), and
* the far end is the last section of the other 48 cells (bl8, blb8).
.control
set num_threads=1
tran 10p 16.5n
set wr_singlescale
set wr_vecnames
let bl0 = v(bl)
let blb0 = v(blb)
let bl8 = v(xload.bl4)
let blb8 = v(xload.blb4)
let cell_q = v(xcolumn.xcell63.q)
let cell_qb = v(xcolumn.xcell63.qb)
wrdata read_margin.dat vdd bl0 blb0 bl8 blb8 q wl cell_q cell_qb
.endc

.end
