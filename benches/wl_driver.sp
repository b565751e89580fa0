wl_driver bench: selected, unselected, selected
* ============================================================================
* wl_driver.sp   Word-line driver selection and bootstrap
* ============================================================================

.option method=gear reltol=1e-4

.include circuits/wl_driver.spice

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
* Row select, late in PHI2
* ----------------------------------------------------------------------------
VSEL  sels  0  PWL(0 {vdd} 1.5n {vdd} 1.7n 0 7.5n 0 7.7n {vdd} 11.5n {vdd} 11.7n 0
+                  27.5n 0 27.7n {vdd} 31.5n {vdd} 31.7n 0)
RSEL  sels  sel  1k

* ----------------------------------------------------------------------------
* Driver and word line
* ----------------------------------------------------------------------------
XDUT  sel phi2 phi2b phi1 wl0 vdd vddh vss wl_driver

R1 wl0 wl1 12.5
R2 wl1 wl2 12.5
R3 wl2 wl3 12.5
R4 wl3 wl4 12.5
R5 wl4 wl5 12.5
R6 wl5 wl6 12.5
R7 wl6 wl7 12.5
R8 wl7 wl8 12.5
C1 wl1 0 4f
C2 wl2 0 4f
C3 wl3 0 4f
C4 wl4 0 4f
C5 wl5 0 4f
C6 wl6 0 4f
C7 wl7 0 4f
C8 wl8 0 4f
XA1 0 wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XA2 0 wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XA3 0 wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XA4 0 wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XA5 0 wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XA6 0 wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XA7 0 wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XA8 0 wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u m=16 as=0.068p ad=0.068p ps=1.08u pd=1.08u

.ic v(xdut.xdriver.q)={vdd} v(xdut.xdriver.qb)=0

.tran 20p 40n
.save v(vdd) v(wl0) v(wl8) v(xdut.xdriver.iso)

* Figures come from konvel.check_wl_driver on the table written here.
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let iso = v(xdut.xdriver.iso)
wrdata wl_driver.dat vdd wl0 wl8 iso
.endc

.end
