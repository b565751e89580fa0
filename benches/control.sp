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
* input-gate PMOS of 64 wl_driver, PHI1B those of 12 addr_driver. WR drives the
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
Cphi1b  phi1b  0  10f
Cphi2b  phi2b  0  50f
Cws     ws     0  150f
Cwqb    wqb    0  175f

.ic v(xdut.cs_hold)=0  v(xdut.we_hold)=0  v(xdut.read_hold2)=0  v(xdut.read_bar3)={vdd}
.ic v(xdut.flag)=0  v(xdut.flag_bar)={vdd}
.ic v(xdut.ws_hold)=0  v(xdut.ws_low)={vdd}  v(xdut.ws_bar)={vdd}

* ----------------------------------------------------------------------------
* Sequence and checks
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(vddh) v(phi1) v(phi2) v(wr) v(rd) v(pre) v(pcb) v(sae) v(phi1b) v(phi2b) v(ws) v(wqb)
save v(phi1_ideal) v(phi2_ideal) i(vdd) i(vddh) i(vphi1) i(vphi2)
tran 10p 100n
linearize

* Waveforms sit on a 10 ps grid, so index = 100 x time in ns.
compose chip_select  values 0 1 1 1 1 0 1 1 0 0
compose write_enable values 0 1 1 0 0 1 1 0 0 0
let cycles = length(chip_select)
let supply = v(vdd)[0]
let boot_supply = v(vddh)[0]
let half = supply/2
let high = 0.8*supply
let low = 0.2*supply
let wr = v(wr)
let rd = v(rd)
let pre = v(pre)
let pcb = v(pcb)
let sae = v(sae)
let phi1 = v(phi1)
let phi2 = v(phi2)
let ws = v(ws)
let wqb = v(wqb)
let last = length(ws) - 1
let window_errors = 0
let pcb_restore_ok = 1
let sae_delay_ps = 0
let ws_delay_ps = 0

let k = 1
while k lt cycles
  let start = 1000*k
  let wanted_wr = chip_select[k]*write_enable[k]
  let wanted_rd = chip_select[k]*(1 - write_enable[k])
  let wanted_sae = chip_select[k - 1]*(1 - write_enable[k - 1])
  let wrong = 0

  * WR and RD held from mid PHI1 flat top to the end of the cycle
  if wanted_wr
    let wrong = wrong + (vecmin(wr[start + 250, start + 1000]) lt high)
  else
    let wrong = wrong + (vecmax(wr[start + 250, start + 1000]) gt low)
  end
  if wanted_rd
    let wrong = wrong + (vecmin(rd[start + 250, start + 1000]) lt high)
  else
    let wrong = wrong + (vecmax(rd[start + 250, start + 1000]) gt low)
  end

  * PRE asserted in the PHI1 flat top and released through PHI2
  let wrong = wrong + (vecmax(pre[start + 150, start + 350]) gt low)
  let wrong = wrong + (vecmin(pre[start + 500, start + 1000]) lt high)

  * PCB asserted in the PHI2 flat top of a read only, after SAE has fallen,
  * and released (0.9 VDD) before PHI1 of the next cycle rises at 10.0 ns
  if wanted_rd
    let wrong = wrong + (vecmax(pcb[start + 700, start + 850]) gt low)
    let wrong = wrong + (vecmin(pcb[start, start + 550]) lt high)
    let above = pcb[start + 550, start + 900] gt half
    let i = start + 550 + mean(above)*length(above)
    let wrong = wrong + (sae[i] gt low)
    if pcb[start + 1000] lt 0.9*supply
      let pcb_restore_ok = 0
      let wrong = wrong + 1
    end
  else
    let wrong = wrong + (vecmin(pcb[start, start + 1000]) lt high)
  end

  * SAE from PHI1 falling to PHI2 rising, after a read only
  * The squared phases lag by up to 0.5 ns at ss, so each check window
  * leaves 0.9 ns for an edge.
  if wanted_sae
    let wrong = wrong + (vecmin(sae[start + 480, start + 560]) lt high)
    let wrong = wrong + (vecmax(sae[start, start + 400]) gt low)
    let wrong = wrong + (vecmax(sae[start + 660, start + 1000]) gt low)

    let above = phi1[start + 350, start + 500] gt half
    let i = start + 350 + mean(above)*length(above) - 1
    let t_phase = i + (phi1[i] - half)/(phi1[i] - phi1[i + 1])
    let below = sae[start + 400, start + 560] lt half
    let i = start + 400 + mean(below)*length(below) - 1
    let t_sense = i + (half - sae[i])/(sae[i + 1] - sae[i])
    let delay_ps = 10*(t_sense - t_phase)
    if delay_ps gt sae_delay_ps
      let sae_delay_ps = delay_ps
    end
  else
    let wrong = wrong + (vecmax(sae[start, start + 1000]) gt low)
  end

  * WS and WQB hold the write state from 8.0 ns of PHI2(k) to the end of
  * PHI1(k+1), which leaves the isolation nodes 2 ns to charge or empty
  let hold_end = start + 1500
  if hold_end gt last
    let hold_end = last
  end
  if wanted_wr
    let wrong = wrong + (vecmin(ws[start + 800, hold_end]) lt 0.9*boot_supply)
    let wrong = wrong + (vecmax(wqb[start + 800, hold_end]) gt low)
  else
    let wrong = wrong + (vecmax(ws[start + 800, hold_end]) gt 0.1*boot_supply)
    let wrong = wrong + (vecmin(wqb[start + 800, hold_end]) lt high)
  end

  * WS rise, PHI2 at VDD/2 to WS at 0.9 VDDH, on a write after another operation
  let wanted_before = chip_select[k - 1]*write_enable[k - 1]
  if wanted_wr gt wanted_before
    let below = phi2[start + 500, start + 700] lt half
    let t_phase = start + 500 + mean(below)*length(below)
    let below = ws[start + 500, start + 1000] lt 0.9*boot_supply
    let t_state = start + 500 + mean(below)*length(below)
    let delay_ps = 10*(t_state - t_phase)
    if delay_ps gt ws_delay_ps
      let ws_delay_ps = delay_ps
    end
  end

  if wrong gt 0
    let window_errors = window_errors + 1
  end
  let k = k + 1
end

* Squared phase edges, 10 to 90 percent, in cycle 2
foreach node phi1b phi2b
  let wave = v({$node})
  let edge = 0
  foreach centre 75 425 575 925
    let lo = 2000 + $centre - 20
    let hi = 2000 + $centre + 100
    let near = wave[lo, hi] gt 0.1*supply
    let far = wave[lo, hi] gt 0.9*supply
    let count = abs(mean(near) - mean(far))*length(near)
    if count gt edge
      let edge = count
    end
  end
  let edge_{$node} = 10*edge
end
let phib_edge_ps = edge_phi2b
let phi1b_edge_ps = edge_phi1b

* Energy of one cycle from VDD, VDDH and the ideal phase sources: a write
* after an idle cycle (1), a read after a write (3) and an idle cycle after a
* no-op (9).
let p_vdd = -v(vdd)*i(vdd)
let p_vddh = -v(vddh)*i(vddh)
let e_vddh = integ(p_vddh)
let write_vddh_fj = (e_vddh[2000] - e_vddh[1000])*1e15
let read_vddh_fj = (e_vddh[4000] - e_vddh[3000])*1e15
let idle_vddh_fj = (e_vddh[10000] - e_vddh[9000])*1e15
let p_phase = -(v(phi1_ideal)*i(vphi1) + v(phi2_ideal)*i(vphi2))
let e_vdd = integ(p_vdd)
let e_phase = integ(p_phase)
let write_vdd_fj = (e_vdd[2000] - e_vdd[1000])*1e15
let write_phase_fj = (e_phase[2000] - e_phase[1000])*1e15
let read_vdd_fj = (e_vdd[4000] - e_vdd[3000])*1e15
let read_phase_fj = (e_phase[4000] - e_phase[3000])*1e15
let idle_vdd_fj = (e_vdd[10000] - e_vdd[9000])*1e15
let idle_phase_fj = (e_phase[10000] - e_phase[9000])*1e15
let idle_fj = idle_vdd_fj + idle_vddh_fj + idle_phase_fj

echo "window_errors = $&window_errors"
echo "sae_delay_ps = $&sae_delay_ps"
echo "phib_edge_ps = $&phib_edge_ps"
echo "phi1b_edge_ps = $&phi1b_edge_ps"
echo "pcb_restore_ok = $&pcb_restore_ok"
echo "ws_delay_ps = $&ws_delay_ps"
echo "write_vdd_fj = $&write_vdd_fj"
echo "write_vddh_fj = $&write_vddh_fj"
echo "write_phase_fj = $&write_phase_fj"
echo "read_vdd_fj = $&read_vdd_fj"
echo "read_vddh_fj = $&read_vddh_fj"
echo "read_phase_fj = $&read_phase_fj"
echo "idle_vdd_fj = $&idle_vdd_fj"
echo "idle_vddh_fj = $&idle_vddh_fj"
echo "idle_phase_fj = $&idle_phase_fj"
echo "idle_fj = $&idle_fj"
.endc

.end
