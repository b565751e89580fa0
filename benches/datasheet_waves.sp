Konvel waveforms of a changed write and a read for the datasheet
* ============================================================================
* datasheet_waves.sp   Write and read waveforms of the macro
* ============================================================================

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

* ----------------------------------------------------------------------------
* Phases and supplies
* ----------------------------------------------------------------------------

* Ideal ramps through 5 ohm stand for the phase generator and its grid.
Vphi1 phi1_source 0 PULSE(0 {vdd} 0  1.5n 1.5n 2n 10n)
Rphi1 phi1_source phi1 5
Vphi2 phi2_source 0 PULSE(0 {vdd} 5n 1.5n 1.5n 2n 10n)
Rphi2 phi2_source phi2 5

Vvdd  vdd  0 {vdd}
Vvddh vddh 0 {vddh}

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

* Row 0 throughout. Two CS = 0 cycles, a write of 1 over the stored 0 (cycle
* 2), a read (3), a write of 0 (4), a read (5) and a CS = 0 cycle (6). Each
* write and read acts on the lines one cycle after it is applied.
Vcs cs_source 0 PWL(0 0 20n 0 20.2n {vdd} 60n {vdd} 60.2n 0)
Rcs cs_source cs 1k
Vwe we_source 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0 60n 0 60.2n {vdd})
Rwe we_source we 1k
Vd d_source 0 PWL(0 0 20n 0 20.2n {vdd} 40n {vdd} 40.2n 0)
Rd d_source d 1k
* The 63 other columns' data pins, in parallel
Rd_other d_source d_other 15.87
Vaddress address_source 0 0
Raddress address_source a_low 1k

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

xmacro a_low a_low a_low a_low a_low a_low cs we d d_other q
+ phi1 phi2 phi1 phi1 phi2 phi1 phi2
+ vdd vdd vdd vdd vddh vddh vddh vddh 0 konvel
Cq q 0 5f

.include benches/konvel_initial.sp

* The critical column is the extracted slice, which is flat, so its inner
* nodes are named xcell0_q and xdriver_iso_bl rather than by hierarchy.
.ic v(xmacro.xcolumn.xcell0_q)=0 v(xmacro.xcolumn.xcell0_qb)={vdd}

.option method=gear reltol=1e-4
.tran 50p 70n

.control
set num_threads=1
save v(vdd) v(phi1) v(phi2) v(xmacro.wl0) v(xmacro.bl) v(xmacro.blb) v(q)
save v(xmacro.xcolumn.xdriver_iso_bl) v(xmacro.xcolumn.xcell0_q)
run
set wr_singlescale
set wr_vecnames

* lines, isolation node, cell and output
let phi1 = v(phi1)
let phi2 = v(phi2)
let wl0 = v(xmacro.wl0)
let bl = v(xmacro.bl)
let blb = v(xmacro.blb)
let iso_bl = v(xmacro.xcolumn.xdriver_iso_bl)
let cell = v(xmacro.xcolumn.xcell0_q)
let q = v(q)
wrdata waves.dat vdd phi1 phi2 wl0 bl blb iso_bl cell q
.endc

.end
