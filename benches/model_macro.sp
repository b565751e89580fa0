Konvel model bench: transistor write run of the macro
* ============================================================================
* model_macro.sp   Macro write energy and edges for the model bench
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

* zero-volt sources split each phase by block, as in the write-energy bench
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
* Macro
* ----------------------------------------------------------------------------

* The pins (a0, cs, we, d, d_other) are driven by the operation sequence
* that the model bench appends. A1 to A5 stay low.
Vaddress_low address_low_source 0 0
Raddress_low address_low_source a_low 1k

xmacro a0 a_low a_low a_low a_low a_low cs we d d_other q
+ phi1_latch phi2_latch phi1_col phi1_row phi2_addr phi1_ctl phi2_ctl
+ vdd vdd_col vdd_row vdd_ctl vddh_col vddh_row vddh_addr vddh_ctl 0 konvel
Cq q 0 5f

.include benches/konvel_initial.sp

* row 0 holds 0 and row 1 holds 1
.ic v(xmacro.xcolumn.xcell0.q)=0 v(xmacro.xcolumn.xcell0.qb)={vdd}
.ic v(xmacro.xcolumn.xcell1.q)={vdd} v(xmacro.xcolumn.xcell1.qb)=0

.option method=gear reltol=1e-4
.tran 50p 170n

.control
set num_threads=1
save v(phi1_source) i(vphi1) v(phi2_source) i(vphi2) v(phi1) v(phi2)
save i(vphi1_col) i(vphi1_row) i(vphi1_latch) i(vphi1_ctl) i(vphi2_addr) i(vphi2_latch) i(vphi2_ctl)
save i(vvdd) i(vvdd_col) i(vvdd_row) i(vvdd_ctl) i(vvddh_col) i(vvddh_row) i(vvddh_addr) i(vvddh_ctl)
save v(vdd) v(vdd_col) v(vdd_row) v(vdd_ctl) v(vddh_col) v(vddh_row) v(vddh_addr) v(vddh_ctl)
save v(xmacro.wr) v(xmacro.ws) v(xmacro.wqb) v(xmacro.phi1b) v(xmacro.phi2b) v(xmacro.pcb)
save v(xmacro.sae) v(xmacro.pre) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.bl) v(xmacro.blb)
run
set wr_singlescale
set wr_vecnames

* energies of the ideal sources and phase branches, currents into the + terminal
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

* control outputs and word lines, the edges that the block runs reproduce
let wave_wr = v(xmacro.wr)
let wave_ws = v(xmacro.ws)
let wave_wqb = v(xmacro.wqb)
let wave_phi1b = v(xmacro.phi1b)
let wave_phi2b = v(xmacro.phi2b)
let wave_pcb = v(xmacro.pcb)
let wave_sae = v(xmacro.sae)
let wave_pre = v(xmacro.pre)
let wave_wl0 = v(xmacro.wl0)
let wave_wl1 = v(xmacro.wl1)
let wave_bl = v(xmacro.bl)
let wave_blb = v(xmacro.blb)

wrdata macro.dat v_phi1 i_phi1 v_phi2 i_phi2 v_phi1_col i_phi1_col v_phi1_row i_phi1_row
+ v_phi1_latch i_phi1_latch v_phi1_ctl i_phi1_ctl v_phi2_addr i_phi2_addr
+ v_phi2_latch i_phi2_latch v_phi2_ctl i_phi2_ctl v_vdd i_vdd
+ v_vdd_col i_vdd_col v_vdd_row i_vdd_row v_vdd_ctl i_vdd_ctl
+ v_vddh_col i_vddh_col v_vddh_row i_vddh_row v_vddh_addr i_vddh_addr v_vddh_ctl i_vddh_ctl
+ wave_wr wave_ws wave_wqb wave_phi1b wave_phi2b wave_pcb wave_sae wave_pre wave_wl0 wave_wl1
+ wave_bl wave_blb
.endc
.end
