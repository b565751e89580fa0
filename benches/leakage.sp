leakage: standby current of the array per bit
* ============================================================================
* leakage.sp   Array standby leakage per bit
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* cell supply and bit lines on separate sources, both at VDD
VCELL vdd  0  {vdd}
VBL   vbl  0  {vdd}
RBL   vbl  bl   10
RBLB  vbl  blb  10

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

* two cells hold 1 and two hold 0, word lines low
XC0   bl blb 0 vdd 0 bitcell
XC1   bl blb 0 vdd 0 bitcell
XC2   bl blb 0 vdd 0 bitcell
XC3   bl blb 0 vdd 0 bitcell

.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd}

.option method=gear reltol=1e-4
.save i(vcell) i(vbl)

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* Current is read from a transient after the .ic release has settled, because
* an operating point alone can leave a cell metastable.
.control
set num_threads=1
tran 10p 5n
meas tran cell_current avg i(vcell) from=3n to=5n
meas tran line_current avg i(vbl) from=3n to=5n
let per_bit = -1e12*(cell_current + line_current)/4
echo "pa_per_bit = $&per_bit"
.endc

.end
