Konvel read-back pattern on the critical column, one part
* ============================================================================
* pattern.sp          Read-back pattern at transistor level, one part
* ============================================================================
*
* Each part of the pattern runs this deck with its own section of
* pattern_stimulus.sp (pins, initial cells, run length), which
* konvel/pattern_run.py appends along with the models and cells. The three
* parts run side by side. The deck holds 1,177 MOS against the 1,000 of
* Konvel Architecture, section 8.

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
* Phases, supplies and pins
* ----------------------------------------------------------------------------

* Ideal ramps through 5 ohm stand for the phase generator and its grid.
Vphi1 phi1_source 0 PULSE(0 {vdd} 0    1.5n 1.5n 2n 10n)
Rphi1 phi1_source phi1 5
Vphi2 phi2_source 0 PULSE(0 {vdd} 5n   1.5n 1.5n 2n 10n)
Rphi2 phi2_source phi2 5

Vvdd  vdd  0 {vdd}
Vvddh vddh 0 {vddh}

* The 63 other columns' data pins, in parallel
Rd_other d_source d_other 15.87

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

xmacro a0 a1 a2 a3 a4 a5 cs we d d_other q
+ phi1 phi2 phi1 phi1 phi2 phi1 phi2
+ vdd vdd vdd vdd vddh vddh vddh vddh 0 konvel
Cq q 0 5f

.include benches/konvel_initial.sp

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.option method=gear

.control
set num_threads=1
save v(vdd) v(q) v(xmacro.bl) v(xmacro.blb) v(xmacro.wl0) v(xmacro.wl1)
save v(xmacro.wl4) v(xmacro.wl15) v(xmacro.wl16) v(xmacro.wl21) v(xmacro.wl22) v(xmacro.wl25)
save v(xmacro.wl37) v(xmacro.wl42) v(xmacro.wl43) v(xmacro.wl46) v(xmacro.wl51) v(xmacro.wl58)
save v(xmacro.wl60) v(xmacro.wl63) v(xmacro.pa0) v(xmacro.pa1) v(xmacro.pa2) v(xmacro.pa3)
save v(xmacro.pb0) v(xmacro.pb1) v(xmacro.pb2) v(xmacro.pb3) v(xmacro.pc0) v(xmacro.pc1)
save v(xmacro.pc2) v(xmacro.pc3) v(xmacro.xword0.xdriver.iso) v(xmacro.xword1.xdriver.iso) v(xmacro.xword4.xdriver.iso) v(xmacro.xword15.xdriver.iso)
save v(xmacro.xword16.xdriver.iso) v(xmacro.xword21.xdriver.iso) v(xmacro.xword22.xdriver.iso) v(xmacro.xword25.xdriver.iso) v(xmacro.xword37.xdriver.iso) v(xmacro.xword42.xdriver.iso)
save v(xmacro.xword43.xdriver.iso) v(xmacro.xword46.xdriver.iso) v(xmacro.xword51.xdriver.iso) v(xmacro.xword58.xdriver.iso) v(xmacro.xword60.xdriver.iso) v(xmacro.xword63.xdriver.iso)
save v(xmacro.xaddress_a0.xdriver.iso) v(xmacro.xaddress_a1.xdriver.iso) v(xmacro.xaddress_a2.xdriver.iso) v(xmacro.xaddress_a3.xdriver.iso) v(xmacro.xaddress_b0.xdriver.iso) v(xmacro.xaddress_b1.xdriver.iso)
save v(xmacro.xaddress_b2.xdriver.iso) v(xmacro.xaddress_b3.xdriver.iso) v(xmacro.xaddress_c0.xdriver.iso) v(xmacro.xaddress_c1.xdriver.iso) v(xmacro.xaddress_c2.xdriver.iso) v(xmacro.xaddress_c3.xdriver.iso)
save v(xmacro.xcolumn.xdriver.iso_bl) v(xmacro.xcolumn.xdriver.iso_blb)
save v(vddh) v(xmacro.xcolumn.xdriver.ls) v(xmacro.xcolumn.xdriver.lsb)
run
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let q = v(q)
let bl = v(xmacro.bl)
let blb = v(xmacro.blb)
let wl0 = v(xmacro.wl0)
let wl1 = v(xmacro.wl1)
let wl4 = v(xmacro.wl4)
let wl15 = v(xmacro.wl15)
let wl16 = v(xmacro.wl16)
let wl21 = v(xmacro.wl21)
let wl22 = v(xmacro.wl22)
let wl25 = v(xmacro.wl25)
let wl37 = v(xmacro.wl37)
let wl42 = v(xmacro.wl42)
let wl43 = v(xmacro.wl43)
let wl46 = v(xmacro.wl46)
let wl51 = v(xmacro.wl51)
let wl58 = v(xmacro.wl58)
let wl60 = v(xmacro.wl60)
let wl63 = v(xmacro.wl63)
let pa0 = v(xmacro.pa0)
let pa1 = v(xmacro.pa1)
let pa2 = v(xmacro.pa2)
let pa3 = v(xmacro.pa3)
let pb0 = v(xmacro.pb0)
let pb1 = v(xmacro.pb1)
let pb2 = v(xmacro.pb2)
let pb3 = v(xmacro.pb3)
let pc0 = v(xmacro.pc0)
let pc1 = v(xmacro.pc1)
let pc2 = v(xmacro.pc2)
let pc3 = v(xmacro.pc3)
let iso_wl0 = v(xmacro.xword0.xdriver.iso)
let iso_wl1 = v(xmacro.xword1.xdriver.iso)
let iso_wl4 = v(xmacro.xword4.xdriver.iso)
let iso_wl15 = v(xmacro.xword15.xdriver.iso)
let iso_wl16 = v(xmacro.xword16.xdriver.iso)
let iso_wl21 = v(xmacro.xword21.xdriver.iso)
let iso_wl22 = v(xmacro.xword22.xdriver.iso)
let iso_wl25 = v(xmacro.xword25.xdriver.iso)
let iso_wl37 = v(xmacro.xword37.xdriver.iso)
let iso_wl42 = v(xmacro.xword42.xdriver.iso)
let iso_wl43 = v(xmacro.xword43.xdriver.iso)
let iso_wl46 = v(xmacro.xword46.xdriver.iso)
let iso_wl51 = v(xmacro.xword51.xdriver.iso)
let iso_wl58 = v(xmacro.xword58.xdriver.iso)
let iso_wl60 = v(xmacro.xword60.xdriver.iso)
let iso_wl63 = v(xmacro.xword63.xdriver.iso)
let iso_a0 = v(xmacro.xaddress_a0.xdriver.iso)
let iso_a1 = v(xmacro.xaddress_a1.xdriver.iso)
let iso_a2 = v(xmacro.xaddress_a2.xdriver.iso)
let iso_a3 = v(xmacro.xaddress_a3.xdriver.iso)
let iso_b0 = v(xmacro.xaddress_b0.xdriver.iso)
let iso_b1 = v(xmacro.xaddress_b1.xdriver.iso)
let iso_b2 = v(xmacro.xaddress_b2.xdriver.iso)
let iso_b3 = v(xmacro.xaddress_b3.xdriver.iso)
let iso_c0 = v(xmacro.xaddress_c0.xdriver.iso)
let iso_c1 = v(xmacro.xaddress_c1.xdriver.iso)
let iso_c2 = v(xmacro.xaddress_c2.xdriver.iso)
let iso_c3 = v(xmacro.xaddress_c3.xdriver.iso)
let iso_bl = v(xmacro.xcolumn.xdriver.iso_bl)
let iso_blb = v(xmacro.xcolumn.xdriver.iso_blb)
let vddh = v(vddh)
let ls = v(xmacro.xcolumn.xdriver.ls)
let lsb = v(xmacro.xcolumn.xdriver.lsb)
wrdata pattern.dat vdd q bl blb wl0 wl1 wl4 wl15 wl16 wl21
+ wl22 wl25 wl37 wl42 wl43 wl46 wl51 wl58 wl60 wl63
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 pc0 pc1
+ pc2 pc3 iso_wl0 iso_wl1 iso_wl4 iso_wl15 iso_wl16 iso_wl21 iso_wl22 iso_wl25
+ iso_wl37 iso_wl42 iso_wl43 iso_wl46 iso_wl51 iso_wl58 iso_wl60 iso_wl63 iso_a0 iso_a1
+ iso_a2 iso_a3 iso_b0 iso_b1 iso_b2 iso_b3 iso_c0 iso_c1 iso_c2 iso_c3
+ iso_bl iso_blb vddh ls lsb
.endc
.end
