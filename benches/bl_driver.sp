bl_driver bench: write, read and no-op sequence with energy
* ============================================================================
* bl_driver.sp   Bit-line driver rail selection, clamp and energy
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and phases
* ----------------------------------------------------------------------------
VDD   vdd   0  {vdd}
VDDH  vddh  0  {vddh}
VSS   vss   0  0

VP1   p1s   0  PULSE(0 {vdd} 0    1.5n 1.5n 2n 10n)
RP1   p1s   phi1   5
VP2   p2s   0  PULSE(0 {vdd} 5n   1.5n 1.5n 2n 10n)
RP2   p2s   phi2   5
VP2B  p2bs  0  PULSE({vdd} 0 5.7n 100p 100p 3.4n 10n)
RP2B  p2bs  phi2b  200

* ----------------------------------------------------------------------------
* Operations
* ----------------------------------------------------------------------------
* D changes in the read and no-op cycles too, and must not reach the latch.
* cycle   0   1   2   3     4   5      6      7   8      9   10  11
* op      W1  W0  W0  read  W0  no-op  no-op  W0  no-op  W1  W0  no-op
* D       1   0   0   1     0   1      0      0   1      1   0   1
VD    ds    0  PWL(0 {vdd} 10n {vdd} 10.2n 0 30n 0 30.2n {vdd} 40n {vdd} 40.2n 0 50n 0 50.2n {vdd}
+                  60n {vdd} 60.2n 0 80n 0 80.2n {vdd} 100n {vdd} 100.2n 0 110n 0 110.2n {vdd})
RD    ds    d   1k
VWR   wrs   0  PWL(0 {vdd} 30n {vdd} 30.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd}
+                  80n {vdd} 80.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0)
RWR   wrs   wr  1k

* WS and WQB stand for the write state that the control latches in PHI2 and
* shares with 64 columns. Their edges are those of the control bench at ss
* and are used at every corner: WS rises from 7.0 to 7.8 ns and falls from
* 7.1 to 7.8 ns, WQB falls from 6.9 to 7.3 ns and rises from 6.7 to 7.0 ns.
* The capacitors are one column's share of the 160 um lines.
VWS   wss   0  PWL(0 0 7.0n 0 7.8n {vddh} 37.1n {vddh} 37.8n 0 47.0n 0 47.8n {vddh} 57.1n {vddh} 57.8n 0
+                  77.0n 0 77.8n {vddh} 87.1n {vddh} 87.8n 0 97.0n 0 97.8n {vddh} 117.1n {vddh} 117.8n 0)
RWS   wss   ws  1k
CWS   ws    0   0.5f
VWQB  wqbs  0  PWL(0 {vdd} 6.9n {vdd} 7.3n 0 36.7n 0 37.0n {vdd} 46.9n {vdd} 47.3n 0 56.7n 0 57.0n {vdd}
+                  76.9n {vdd} 77.3n 0 86.7n 0 87.0n {vdd} 96.9n {vdd} 97.3n 0 116.7n 0 117.0n {vdd})
RWQB  wqbs  wqb 1k
CWQB  wqb   0   0.5f

* ----------------------------------------------------------------------------
* Driver and bit lines
* ----------------------------------------------------------------------------
XDUT  d wr ws wqb phi1 phi2 phi2b bl0 blb0 vdd vddh vss bl_driver

RB1   bl0   bl1   25
RB2   bl1   bl2   25
RB3   bl2   bl3   25
RB4   bl3   bl4   25
CB1   bl1   0     9.5f
CB2   bl2   0     9.5f
CB3   bl3   0     9.5f
CB4   bl4   0     9.5f
CBC   bl4   0     27f

RBB1  blb0  blb1  25
RBB2  blb1  blb2  25
RBB3  blb2  blb3  25
RBB4  blb3  blb4  25
CBB1  blb1  0     9.5f
CBB2  blb2  0     9.5f
CBB3  blb3  0     9.5f
CBB4  blb4  0     9.5f
CBBC  blb4  0     27f

.ic v(xdut.dq)=0 v(xdut.dqb)={vdd}

.tran 20p 126n
.save v(vdd) v(vddh) v(p1s) v(p2s) v(bl0) v(bl4) v(blb0) v(blb4)
+     v(xdut.iso_bl) v(xdut.iso_blb) v(xdut.clamp_bl) v(xdut.clamp_blb)
+     v(xdut.ls) v(xdut.lsb) v(wss) v(wqbs)
+     v(p2bs) vp1#branch vp2#branch vp2b#branch vdd#branch vddh#branch vws#branch vwqb#branch

.control
set num_threads=1
run
let amp = v(vdd)[0]

* expected rail per operation
compose data  values 1 0 0 1 0 1 0 0 1 1 0 1
compose write values 1 1 1 0 1 0 0 1 0 1 1 0

* rail check in PHI1 of the next cycle
let r1_errors = 0
let bl_high = amp
let clamp_high = 0
let k = 0
while k < 12
  let t_top = (10 * (k + 1) + 3.5) * 1e-9
  let t_start = (10 * (k + 1)) * 1e-9
  let t_end = (10 * (k + 1) + 5) * 1e-9
  meas tran bl_top  find v(bl4)  at=$&t_top
  meas tran blb_top find v(blb4) at=$&t_top
  meas tran bl_max  max  v(bl0)  from=$&t_start to=$&t_end
  meas tran blb_max max  v(blb0) from=$&t_start to=$&t_end
  meas tran cl_max  max  v(xdut.clamp_bl)  from=$&t_start to=$&t_end
  meas tran clb_max max  v(xdut.clamp_blb) from=$&t_start to=$&t_end
  if write[k] > 0.5
    if data[k] > 0.5
      let pulsed = bl_top
      let clamped = blb_max
      let gate_ok = clb_max > amp / 2
    else
      let pulsed = blb_top
      let clamped = bl_max
      let gate_ok = cl_max > amp / 2
    end
    if pulsed < amp / 2 | clamped > amp / 10 | gate_ok < 0.5
      let r1_errors = r1_errors + 1
    end
    if pulsed < bl_high
      let bl_high = pulsed
    end
    if clamped > clamp_high
      let clamp_high = clamped
    end
  else
    if bl_max > amp / 10 | blb_max > amp / 10 | cl_max > amp / 2 | clb_max > amp / 2
      let r1_errors = r1_errors + 1
    end
  end
  let k = k + 1
end

* The data shifter must have toggled by the end of the PHI2 flat top
* (8.5 ns), and the isolation node of the rail to pulse must be within 50 mV
* of its level in a steady write (cycle 2) just before PHI1 rises.
let shift_late = 0
let iso_short = 0
let iso_low_mv = 0
let high = v(vddh)[0]
meas tran iso_steady find v(xdut.iso_blb) at=29.9n
let k = 0
while k < 12
  let t_flat = (10 * k + 8.5) * 1e-9
  let t_before = (10 * k + 9.9) * 1e-9
  meas tran ls_flat  find v(xdut.ls)  at=$&t_flat
  meas tran lsb_flat find v(xdut.lsb) at=$&t_flat
  meas tran iso_a    find v(xdut.iso_bl)  at=$&t_before
  meas tran iso_b    find v(xdut.iso_blb) at=$&t_before
  if write[k] > 0.5
    if data[k] > 0.5
      let wrong_level = (ls_flat lt 0.9 * high) | (lsb_flat gt 0.1 * high)
      let iso_level = iso_a
    else
      let wrong_level = (lsb_flat lt 0.9 * high) | (ls_flat gt 0.1 * high)
      let iso_level = iso_b
    end
    if wrong_level > 0.5
      let shift_late = shift_late + 1
    end
    let shortfall = 1000 * (iso_steady - iso_level)
    if shortfall > 50
      let iso_short = iso_short + 1
    end
    if shortfall > iso_low_mv
      let iso_low_mv = shortfall
    end
  end
  let k = k + 1
end

* energy by supply from the ideal sources, PHI2(k) through PHI1(k+1), and
* from the WS and WQB sources as state
let p_phase = -(v(p1s) * i(vp1) + v(p2s) * i(vp2))
let p_vdd   = -v(vdd) * i(vdd)
let p_vddh  = -v(vddh) * i(vddh)
let p_phi2b = -v(p2bs) * i(vp2b)
* WS and WQB are charged as a CMOS driver would charge them: the net charge
* that a line takes in a cycle is drawn from VDDH or VDD, and a line that
* gives charge back dumps it into VSS.
let i_ws = -i(vws)
let i_wqb = -i(vwqb)
compose cycles values 1 2 3 5 6 7 9
set kinds = ( changed same read idle_entry idle after_idle_same after_idle_changed )
let phase_fj = vector(7)
let vdd_fj   = vector(7)
let vddh_fj  = vector(7)
let phi2b_fj = vector(7)
let state_fj = vector(7)
let k = 0
foreach kind $kinds
  let t_from = (10 * cycles[k] + 5) * 1e-9
  let t_to = t_from + 10e-9
  meas tran e_phase integ p_phase from=$&t_from to=$&t_to
  meas tran e_vdd   integ p_vdd   from=$&t_from to=$&t_to
  meas tran e_vddh  integ p_vddh  from=$&t_from to=$&t_to
  meas tran e_phi2b integ p_phi2b from=$&t_from to=$&t_to
  meas tran q_ws  integ i_ws  from=$&t_from to=$&t_to
  meas tran q_wqb integ i_wqb from=$&t_from to=$&t_to
  let e_state = v(vddh)[0] * (q_ws + abs(q_ws)) / 2 + v(vdd)[0] * (q_wqb + abs(q_wqb)) / 2
  let phase_fj[k] = e_phase * 1e15
  let vdd_fj[k]   = e_vdd * 1e15
  let vddh_fj[k]  = e_vddh * 1e15
  let phi2b_fj[k] = e_phi2b * 1e15
  let state_fj[k] = e_state * 1e15
  let total = phase_fj[k] + vdd_fj[k] + vddh_fj[k] + phi2b_fj[k] + state_fj[k]
  let supply_phase = phase_fj[k]
  let supply_vdd = vdd_fj[k]
  let supply_vddh = vddh_fj[k]
  let supply_phi2b = phi2b_fj[k]
  let supply_state = state_fj[k]
  echo "{$kind}_fj = $&total"
  echo "{$kind}_phase_fj = $&supply_phase"
  echo "{$kind}_vdd_fj = $&supply_vdd"
  echo "{$kind}_vddh_fj = $&supply_vddh"
  echo "{$kind}_phi2b_fj = $&supply_phi2b"
  echo "{$kind}_state_fj = $&supply_state"
  let k = k + 1
end

* The data toggle from the VDDH difference between a changed and an unchanged
* write after a no-op, and the isolation-node charge from that between a
* changed and an unchanged write after a write, less the toggle.
let data_toggle_fj = vddh_fj[6] - vddh_fj[5]
let iso_charge_fj = vddh_fj[0] - vddh_fj[1] - data_toggle_fj
echo "data_toggle_fj = $&data_toggle_fj"
echo "iso_charge_fj = $&iso_charge_fj"

meas tran boot_bl      max v(xdut.iso_bl)
meas tran boot_blb     max v(xdut.iso_blb)

let bl_high_pct = 100 * bl_high / amp
let clamp_pct = 100 * clamp_high / amp
let boot_max_v = max(boot_bl, boot_blb)
echo "r1_errors = $&r1_errors"
echo "shift_late = $&shift_late"
echo "iso_short = $&iso_short"
echo "iso_low_mv = $&iso_low_mv"
echo "bl_high_pct = $&bl_high_pct"
echo "clamp_pct = $&clamp_pct"
echo "boot_max_v = $&boot_max_v"
.endc

.end
