bitcell_write: energy-recovery write of one cell
* ============================================================================
* bitcell_write.sp   Energy-recovery write of one cell
* ============================================================================

* The word line falls 0.3 V behind the bit line, the most lag the pipeline
* allows, so the access device on the written side is on during the fall.
.param tlag = {1.5n*0.3/vdd}

* ----------------------------------------------------------------------------
* Supplies and phase
* ----------------------------------------------------------------------------

VDD   vdd    0  {vdd}
VPHI1 phi1_s 0  PWL(0 0 1.5n {vdd} 3.5n {vdd} 5n 0)
RPHI1 phi1_s phi1  5
VWL   wl_s   0  PWL(0 0 1.5n {vdd} {3.5n + tlag} {vdd} {5n + tlag} 0)
RWL   wl_s   wl_d  5

* ----------------------------------------------------------------------------
* Drivers and lines
* ----------------------------------------------------------------------------

* BL rises through the bit-line switch, BLB is held by the clamp
RSW   phi1  bl    1k
RCL   blb   0     200
CBL   bl    0     55f
CBLB  blb   0     55f

* word line through its driver switch
RWLD  wl_d  wl    2k
CWL   wl    0     64f

* ----------------------------------------------------------------------------
* Cell
* ----------------------------------------------------------------------------

XC    bl blb wl vdd 0 bitcell
.ic v(xc.q)=0 v(xc.qb)={vdd}

.option method=gear reltol=1e-4
.save v(xc.q) v(xc.qb) v(wl) v(vdd)

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* Figures come from konvel.check_bitcell_write on the table written here.
.control
set num_threads=1
tran 10p 8n
set wr_singlescale
set wr_vecnames
let q = v(xc.q)
let qb = v(xc.qb)
wrdata bitcell_write.dat vdd q qb wl
.endc

.end
