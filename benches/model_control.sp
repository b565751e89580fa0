Konvel model bench: control block run
* ============================================================================
* model_control.sp   Control of the macro with its cross-array tracks
* ============================================================================

.include circuits/track_load.spice

* ----------------------------------------------------------------------------
* Phases and supplies
* ----------------------------------------------------------------------------

Vphi1 phi1_source 0 PULSE(0 {vdd} 0  1.5n 1.5n 2n 10n)
Rphi1 phi1_source phi1 5
Vphi2 phi2_source 0 PULSE(0 {vdd} 5n 1.5n 1.5n 2n 10n)
Rphi2 phi2_source phi2 5
Vphi1_ctl   phi1 phi1_ctl   0
Vphi2_ctl   phi2 phi2_ctl   0

Vvdd_ctl   vdd_ctl   0 {vdd}
Vvddh_ctl  vddh_ctl  0 {vddh}

* ----------------------------------------------------------------------------
* Control, as in the macro
* ----------------------------------------------------------------------------

* The gates that the outputs drive in the columns, rows and address drivers
* are counted in those block runs, from the charge that each input draws.
xcontrol cs we phi1_ctl phi2_ctl wr rd pre pcb sae phi1b phi2b ws wqb vdd_ctl vddh_ctl 0 control

* The tracks cross the other 63 columns' peripheries with the wiring that
* the slice extracts, as in the macro, so the phases' share is counted here.
xtracks wr ws wqb phi2b pcb sae phi1 phi2 0 track_load

.ic v(xcontrol.cs_hold)=0 v(xcontrol.we_hold)=0
.ic v(xcontrol.read_hold2)=0 v(xcontrol.read_bar3)={vdd}
.ic v(xcontrol.flag)=0 v(xcontrol.flag_bar)={vdd}
.ic v(xcontrol.ws_hold)=0 v(xcontrol.ws_low)={vdd} v(xcontrol.ws_bar)={vdd}

.option method=gear reltol=1e-4
.tran 50p 170n

.control
set num_threads=1
save v(phi1_source) i(vphi1) v(phi2_source) i(vphi2) v(phi1) v(phi2)
save i(vphi1_ctl) i(vphi2_ctl) v(vdd_ctl) i(vvdd_ctl) v(vddh_ctl) i(vvddh_ctl)
run
set wr_singlescale
set wr_vecnames

* sources, currents into the + terminal
let v_phi1 = v(phi1_source)
let i_phi1 = i(vphi1)
let v_phi2 = v(phi2_source)
let i_phi2 = i(vphi2)
let v_phi1_ctl = v(phi1)
let i_phi1_ctl = -i(vphi1_ctl)
let v_phi2_ctl = v(phi2)
let i_phi2_ctl = -i(vphi2_ctl)
let v_vdd_ctl = v(vdd_ctl)
let i_vdd_ctl = i(vvdd_ctl)
let v_vddh_ctl = v(vddh_ctl)
let i_vddh_ctl = i(vvddh_ctl)

wrdata control.dat v_phi1 i_phi1 v_phi2 i_phi2 v_phi1_ctl i_phi1_ctl v_phi2_ctl i_phi2_ctl
+ v_vdd_ctl i_vdd_ctl v_vddh_ctl i_vddh_ctl
.endc
.end
