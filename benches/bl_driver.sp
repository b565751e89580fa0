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
* cycle   0   1   2     3   4     5   6   7   8
* op      W1  W0  read  W0  no-op W0  W0  W1  no-op
VD    ds    0  PWL(0 {vdd} 10n {vdd} 10.2n 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0 40n 0 40.2n {vdd}
+                  50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 80n {vdd} 80.2n 0)
RD    ds    d   1k
VWR   wrs   0  PWL(0 {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd} 40n {vdd} 40.2n 0 50n 0 50.2n {vdd}
+                  80n {vdd} 80.2n 0)
RWR   wrs   wr  1k

* ----------------------------------------------------------------------------
* Driver and bit lines
* ----------------------------------------------------------------------------
XDUT  d wr phi1 phi2 phi2b bl0 blb0 vdd vddh vss bl_driver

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

.ic v(xdut.dq)=0 v(xdut.dqb)={vdd} v(xdut.wq)=0 v(xdut.wqb)={vdd}

.tran 20p 90n
.save v(vdd) v(vddh) v(p1s) v(p2s) v(bl0) v(bl4) v(blb0) v(blb4)
+     v(xdut.iso_bl) v(xdut.iso_blb) v(xdut.clamp_bl) v(xdut.clamp_blb)
+     vp1#branch vp2#branch vdd#branch vddh#branch

.control
set num_threads=1
run
let amp = v(vdd)[0]

* expected rail per operation
compose data  values 1 0 1 0 1 0 0 1
compose write values 1 1 0 1 0 1 1 1

* rail check in PHI1 of the next cycle
let r1_errors = 0
let bl_high = amp
let clamp_high = 0
let k = 0
while k < 8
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

* energy from the ideal sources, PHI2(k) through PHI1(k+1)
let power = -(v(p1s) * i(vp1) + v(p2s) * i(vp2) + v(vdd) * i(vdd) + v(vddh) * i(vddh))
meas tran e_changed    integ power from=15n to=25n
meas tran e_after_idle integ power from=55n to=65n
meas tran e_same       integ power from=65n to=75n
meas tran boot_bl      max v(xdut.iso_bl)
meas tran boot_blb     max v(xdut.iso_blb)

let bl_high_pct = 100 * bl_high / amp
let clamp_pct = 100 * clamp_high / amp
let boot_max_v = max(boot_bl, boot_blb)
let e_changed_fj = e_changed * 1e15
let e_same_fj = e_same * 1e15
let e_after_idle_fj = e_after_idle * 1e15
echo "r1_errors = $&r1_errors"
echo "bl_high_pct = $&bl_high_pct"
echo "clamp_pct = $&clamp_pct"
echo "boot_max_v = $&boot_max_v"
echo "e_changed_fj = $&e_changed_fj"
echo "e_same_fj = $&e_same_fj"
echo "e_after_idle_fj = $&e_after_idle_fj"
.endc

.end
