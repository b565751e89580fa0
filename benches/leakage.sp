leakage: array leakage per bit and macro standby current
* ============================================================================
* leakage.sp   Array leakage per bit and macro standby current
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

* ----------------------------------------------------------------------------
* Macro in standby
* ----------------------------------------------------------------------------

.include circuits/bitline_wire.spice
.include circuits/wordline_load.spice
.include circuits/predecoded_wire.spice
.include circuits/decoder_load.spice
.include circuits/column_load.spice
.include circuits/bl_driver_drawn.spice
.include circuits/sense_amp_drawn.spice
.include circuits/wl_driver.spice
.include circuits/addr_driver.spice
.include circuits/konvel.spice

* A write to row 0 (cycle 1) and a CS = 0 cycle (2), then the phases stop low
* at 30 ns. They restart with PHI1 at 60 ns for one more write, and stop again
* at 70 ns with the drivers armed.
VPHI1 phi1_source 0 PWL(0 0 1.5n {vdd} 3.5n {vdd} 5n 0 10n 0 11.5n {vdd} 13.5n {vdd} 15n 0
+                       20n 0 21.5n {vdd} 23.5n {vdd} 25n 0 60n 0 61.5n {vdd} 63.5n {vdd} 65n 0)
RPHI1 phi1_source phi1 5
VPHI2 phi2_source 0 PWL(0 0 5n 0 6.5n {vdd} 8.5n {vdd} 10n 0 15n 0 16.5n {vdd} 18.5n {vdd} 20n 0
+                       25n 0 26.5n {vdd} 28.5n {vdd} 30n 0 65n 0 66.5n {vdd} 68.5n {vdd} 70n 0)
RPHI2 phi2_source phi2 5

VMACRO  vdd_macro  0 {vdd}
VMACROH vddh_macro 0 {vddh}

VCS cs_source 0 PWL(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 60n 0 60.2n {vdd} 70n {vdd} 70.2n 0)
RCS cs_source cs 1k
VPIN pin_source 0 {vdd}
RWE pin_source we 1k
RD  pin_source d 1k
RDO pin_source d_other 15.87
VADDRESS address_source 0 0
RADDRESS address_source a_low 1k

xmacro a_low a_low a_low a_low a_low a_low cs we d d_other q
+ phi1 phi2 phi1 phi1 phi2 phi1 phi2
+ vdd_macro vdd_macro vdd_macro vdd_macro vddh_macro vddh_macro vddh_macro vddh_macro 0 konvel
Cq q 0 5f

.include benches/konvel_initial.sp

.option method=gear reltol=1e-4
.save v(vdd_macro) v(vddh_macro) i(vcell) i(vbl) i(vmacro) i(vmacroh) v(xmacro.xdriver_other.iso_bl) v(xmacro.xdriver_other.iso_blb)

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* Current is read from a transient after the .ic release has settled, because
* an operating point alone can leave a cell metastable.
* Figures come from konvel.check_leakage on the table written here.
.control
set num_threads=1
tran 100p 100n
set wr_singlescale
set wr_vecnames
let i_cell = i(vcell)
let i_bl = i(vbl)
let i_macro = i(vmacro)
let i_macroh = i(vmacroh)
let iso_bl = v(xmacro.xdriver_other.iso_bl)
let iso_blb = v(xmacro.xdriver_other.iso_blb)
wrdata leakage.dat vdd_macro vddh_macro i_cell i_bl i_macro i_macroh iso_bl iso_blb
.endc

.end
