Konvel write energy per column from the ideal sources
* ============================================================================
* write_energy.sp     Write energy per column, by supply and block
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

* Zero-volt sources split each phase by the blocks it feeds.
Vphi1_col   phi1 phi1_col   0
Vphi1_row   phi1 phi1_row   0
Vphi1_latch phi1 phi1_latch 0
Vphi1_ctl   phi1 phi1_ctl   0
Vphi2_addr  phi2 phi2_addr  0
Vphi2_latch phi2 phi2_latch 0
Vphi2_ctl   phi2 phi2_ctl   0

Vvdd       vdd       0 {vdd}
Vvdd_col   vdd_col   0 {vdd}
Vvdd_row   vdd_row   0 {vdd}
Vvdd_ctl   vdd_ctl   0 {vdd}
Vvddh_col  vddh_col  0 {vddh}
Vvddh_row  vddh_row  0 {vddh}
Vvddh_addr vddh_addr 0 {vddh}
Vvddh_ctl  vddh_ctl  0 {vddh}

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

* Writes alternate between rows 0 and 1 with the data of every column changed
* (cycles 2 to 6), then a write of unchanged data after a CS = 0 cycle (8) and
* a write of changed data after one (10). D holds through the CS = 0 cycles.
Va0 a0_source 0 PWL(0 {0*vdd} 30n {0*vdd} 30.2n {1*vdd} 40n {1*vdd} 40.2n {0*vdd}
+ 50n {0*vdd} 50.2n {1*vdd} 60n {1*vdd} 60.2n {0*vdd} 100n {0*vdd} 100.2n {1*vdd})
Ra0 a0_source a0 1k
Vcs cs_source 0 PWL(0 {0*vdd} 20n {0*vdd} 20.2n {1*vdd} 70n {1*vdd} 70.2n {0*vdd}
+ 80n {0*vdd} 80.2n {1*vdd} 90n {1*vdd} 90.2n {0*vdd} 100n {0*vdd} 100.2n {1*vdd}
+ 110n {1*vdd} 110.2n {0*vdd})
Rcs cs_source cs 1k
Vd d_source 0 PWL(0 {0*vdd} 20n {0*vdd} 20.2n {1*vdd} 30n {1*vdd} 30.2n {0*vdd}
+ 40n {0*vdd} 40.2n {1*vdd} 50n {1*vdd} 50.2n {0*vdd} 60n {0*vdd} 60.2n {1*vdd}
+ 100n {1*vdd} 100.2n {0*vdd})
Rd d_source d 1k
* The 63 other columns' data pins, in parallel
Rd_other d_source d_other 15.87
Vwe we_source 0 {vdd}
Rwe we_source we 1k
Vhigh_address address_source 0 0
Raddress address_source a_high 1k

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

xmacro a0 a_high a_high a_high a_high a_high cs we d d_other q
+ phi1_latch phi2_latch phi1_col phi1_row phi2_addr phi1_ctl phi2_ctl
+ vdd vdd_col vdd_row vdd_ctl vddh_col vddh_row vddh_addr vddh_ctl 0 konvel
Cq q 0 5f

.include benches/konvel_initial.sp

.option method=gear reltol=1e-4
.tran 50p 140n

.control
set num_threads=1
save v(phi1_source) i(vphi1) v(phi2_source) i(vphi2) v(phi1) v(phi2)
save i(vphi1_col) i(vphi1_row) i(vphi1_latch) i(vphi1_ctl) i(vphi2_addr) i(vphi2_latch) i(vphi2_ctl)
save i(vvdd) i(vvdd_col) i(vvdd_row) i(vvdd_ctl) i(vvddh_col) i(vvddh_row) i(vvddh_addr) i(vvddh_ctl)
save v(vdd) v(vdd_col) v(vdd_row) v(vdd_ctl) v(vddh_col) v(vddh_row) v(vddh_addr) v(vddh_ctl)
run
set wr_singlescale
set wr_vecnames

* ammeter currents negated so that every column reads into the + terminal
let v_phi1 = v(phi1_source)
let i_phi1 = i(vphi1)
let v_phi2 = v(phi2_source)
let i_phi2 = i(vphi2)
let v_phi1_col = v(phi1)
let i_phi1_col = -i(vphi1_col)
let v_phi1_row = v(phi1)
let i_phi1_row = -i(vphi1_row)
let v_phi1_latch = v(phi1)
let i_phi1_latch = -i(vphi1_latch)
let v_phi1_ctl = v(phi1)
let i_phi1_ctl = -i(vphi1_ctl)
let v_phi2_addr = v(phi2)
let i_phi2_addr = -i(vphi2_addr)
let v_phi2_latch = v(phi2)
let i_phi2_latch = -i(vphi2_latch)
let v_phi2_ctl = v(phi2)
let i_phi2_ctl = -i(vphi2_ctl)
let v_vdd = v(vdd)
let i_vdd = i(vvdd)
let v_vdd_col = v(vdd_col)
let i_vdd_col = i(vvdd_col)
let v_vdd_row = v(vdd_row)
let i_vdd_row = i(vvdd_row)
let v_vdd_ctl = v(vdd_ctl)
let i_vdd_ctl = i(vvdd_ctl)
let v_vddh_col = v(vddh_col)
let i_vddh_col = i(vvddh_col)
let v_vddh_row = v(vddh_row)
let i_vddh_row = i(vvddh_row)
let v_vddh_addr = v(vddh_addr)
let i_vddh_addr = i(vvddh_addr)
let v_vddh_ctl = v(vddh_ctl)
let i_vddh_ctl = i(vvddh_ctl)
wrdata energy.dat v_phi1 i_phi1 v_phi2 i_phi2 v_phi1_col i_phi1_col v_phi1_row i_phi1_row
+ v_phi1_latch i_phi1_latch v_phi1_ctl i_phi1_ctl v_phi2_addr i_phi2_addr
+ v_phi2_latch i_phi2_latch v_phi2_ctl i_phi2_ctl v_vdd i_vdd
+ v_vdd_col i_vdd_col v_vdd_row i_vdd_row v_vdd_ctl i_vdd_ctl
+ v_vddh_col i_vddh_col v_vddh_row i_vddh_row v_vddh_addr i_vddh_addr v_vddh_ctl i_vddh_ctl
.endc
.end
