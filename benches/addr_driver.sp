addr_driver bench: selected, unselected, selected
* ============================================================================
* addr_driver.sp   Address-line driver selection and bootstrap
* ============================================================================

.option method=gear reltol=1e-4

.include circuits/addr_driver.spice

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
VP1B  p1bs  0  PULSE({vdd} 0 0.7n 100p 100p 3.4n 10n)
RP1B  p1bs  phi1b  200

* ----------------------------------------------------------------------------
* Predecoded input, one cycle low
* ----------------------------------------------------------------------------
VP    ps    0  PWL(0 {vdd} 10n {vdd} 10.2n 0 20n 0 20.2n {vdd})
RP    ps    p  1k

* ----------------------------------------------------------------------------
* Driver and predecoded line
* ----------------------------------------------------------------------------
XDUT  p phi1 phi1b phi2 line0 vdd vddh vss addr_driver

RW1   line0 line1  30
RW2   line1 line2  30
CW1   line1 0      10f
CW2   line2 0      10f
XG    0 line2 0 0  sg13_lv_nmos w=0.6u l=0.13u m=16 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ic v(xdut.xdriver.q)={vdd} v(xdut.xdriver.qb)=0

.tran 20p 30n
.save v(vdd) v(line0) v(line2) v(xdut.xdriver.iso)

.control
set num_threads=1
run
let amp = v(vdd)[0]
meas tran iso_dc_v    find v(xdut.xdriver.iso) at=0
meas tran iso_init_v  find v(xdut.xdriver.iso) at=24.99n
meas tran boot_max_v  max  v(xdut.xdriver.iso)
meas tran line_first  find v(line2) at=8.5n
meas tran line_third  find v(line2) at=28.5n
meas tran clamp_near  max  v(line0) from=15n to=20n
meas tran clamp_far   max  v(line2) from=15n to=20n
let line_high_pct = 100 * min(line_first, line_third) / amp
let clamp_pct = 100 * max(clamp_near, clamp_far) / amp
echo "line_high_pct = $&line_high_pct"
echo "clamp_pct = $&clamp_pct"
echo "boot_max_v = $&boot_max_v"
echo "iso_dc_v = $&iso_dc_v"
echo "iso_init_v = $&iso_init_v"
.endc

.end
