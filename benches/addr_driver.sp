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

* Figures come from konvel.check_addr_driver on the table written here.
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let iso = v(xdut.xdriver.iso)
wrdata addr_driver.dat vdd line0 line2 iso
.endc

.end
