boot_idle bench: selected word-line driver idle for 1 us, then one pulse
* ============================================================================
* boot_idle.sp   Isolation-node level after an idle period
* ============================================================================

.option method=gear reltol=1e-4

.include circuits/wl_driver.spice

* ----------------------------------------------------------------------------
* Supplies and phases
* ----------------------------------------------------------------------------
VDD   vdd   0  {vdd}
VDDH  vddh  0  {vddh}
VSS   vss   0  0

VP1   p1s   0  PWL(0 0 1u 0 1.0015u {vdd} 1.0035u {vdd} 1.005u 0)
RP1   p1s   phi1   5
VP2   p2s   0  0
RP2   p2s   phi2   5
VP2B  p2bs  0  {vdd}
RP2B  p2bs  phi2b  200

VSEL  sels  0  {vdd}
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

* The step is capped only near the pulse, so the idle microsecond costs few points.
.tran 1n 1.006u
.save v(vdd) v(wl8) v(xdut.xdriver.iso)

* Figures come from konvel.check_boot_idle on the table written here.
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let iso = v(xdut.xdriver.iso)
wrdata boot_idle.dat vdd wl8 iso
.endc

.end
