control: phase squaring, op latch and read/write windows
* ============================================================================
* control.sp   Control block testbench
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and phases
* ----------------------------------------------------------------------------
Vdd     vdd          0     {vdd}
Vddh    vddh         0     {vddh}
Vss     vss          0     0
Vphi1   phi1_ideal   0     PULSE(0 {vdd} 0n 1.5n 1.5n 2n 10n)
Vphi2   phi2_ideal   0     PULSE(0 {vdd} 5n 1.5n 1.5n 2n 10n)
Rphi1   phi1_ideal   phi1  5
Rphi2   phi2_ideal   phi2  5

* ----------------------------------------------------------------------------
* Operations
* ----------------------------------------------------------------------------
* Cycles 0 to 9: idle, write, write, read, read, no-op (WE = 1), write, read,
* no-op (WE = 0), idle.
Vcs  cs_source  0  PWL(0n 0 10n 0 10.2n {vdd} 50n {vdd} 50.2n 0 60n 0 60.2n {vdd} 80n {vdd} 80.2n 0)
Vwe  we_source  0  PWL(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0)
Rcs  cs_source  cs  1k
Rwe  we_source  we  1k

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
Xdut  cs we phi1 phi2  wr rd pre pcb sae phi1b phi2b  ws wqb  vdd vddh vss  control

* PHI2B carries the data-gate PMOS and keeper cuts of 64 bl_driver and the
* input-gate PMOS and keeper cuts of 64 wl_driver, PHI1B those of 12
* addr_driver (each keeper cut 0.15 um of gate, 0.74 fF/um). WR drives the
* data gates of 64 bl_driver, WS their 128 M2 gates and WQB their 128 dump
* gates and 256 clamp-select gates, each over 160 um of wire. The 150 fF on WS
* is an estimate above the 1.6 fF a column that the bl_driver bench draws
* (about 105 fF for 64 columns).
* SAE carries 64 drawn sense amplifiers, each drawing 11.2 fF x VDD on a rising edge (tt, 10.8 at ss, 10.1 at ff), and 32 fF of wire.
Cwr     wr     0  70f
Crd     rd     0  5f
Cpre    pre    0  80f
Cpcb    pcb    0  200f
Csae    sae    0  746f
Cphi1b  phi1b  0  11.3f
Cphi2b  phi2b  0  57f
Cws     ws     0  150f
Cwqb    wqb    0  175f

.ic v(xdut.cs_hold)=0  v(xdut.we_hold)=0  v(xdut.read_hold2)=0  v(xdut.read_bar3)={vdd}
.ic v(xdut.flag)=0  v(xdut.flag_bar)={vdd}
.ic v(xdut.ws_hold)=0  v(xdut.ws_low)={vdd}  v(xdut.ws_bar)={vdd}

* ----------------------------------------------------------------------------
* Sequence and checks
* ----------------------------------------------------------------------------
* Figures come from konvel.check_control on the table written here.
.control
set num_threads=1
save v(vdd) v(vddh) v(phi1) v(phi2) v(wr) v(rd) v(pre) v(pcb) v(sae) v(phi1b) v(phi2b) v(ws) v(wqb)
save v(phi1_ideal) v(phi2_ideal) i(vdd) i(vddh) i(vphi1) i(vphi2)
tran 10p 100n
set wr_singlescale
set wr_vecnames
let v_phi1 = v(phi1_ideal)
let i_phi1 = i(vphi1)
let v_phi2 = v(phi2_ideal)
let i_phi2 = i(vphi2)
let v_vdd = v(vdd)
let i_vdd = i(vdd)
let v_vddh = v(vddh)
let i_vddh = i(vddh)
wrdata control.dat vdd vddh phi1 phi2 wr rd pre pcb sae phi1b phi2b ws wqb
+ v_phi1 i_phi1 v_phi2 i_phi2 v_vdd i_vdd v_vddh i_vddh
.endc

.end
