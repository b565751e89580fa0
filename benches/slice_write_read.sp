slice_write_read: column slice writes a cell and reads it back
* ============================================================================
* slice_write_read.sp   Write and read of the far cell on the column slice
* ============================================================================

.include circuits/boot_driver.spice
.include circuits/wl_driver.spice
.include circuits/wordline_load.spice

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies, phases and clocks
* ----------------------------------------------------------------------------

* The column and the word-line driver have their own sources, so the
* column's energy is measured alone.
VDD   vdd      0  {vdd}
VDDH  vddh     0  {vddh}
VDDR  vdd_row  0  {vdd}
VDDHR vddh_row 0  {vddh}

* Ideal ramps through 5 ohm stand for the phase generator and its grid.
VPHI1 phi1_s  0  PULSE(0 {vdd} 0    1.5n 1.5n 2n 10n)
RPHI1 phi1_s  phi1      5
VPHI2 phi2_s  0  PULSE(0 {vdd} 5n   1.5n 1.5n 2n 10n)
RPHI2 phi2_s  phi2      5
VP1R  phi1r_s 0  PULSE(0 {vdd} 0    1.5n 1.5n 2n 10n)
RP1R  phi1r_s phi1_row  5
VP2R  phi2r_s 0  PULSE(0 {vdd} 5n   1.5n 1.5n 2n 10n)
RP2R  phi2r_s phi2_row  5
VP2B  p2b_s   0  PULSE({vdd} 0 5.7n 100p 100p 3.4n 10n)
RP2B  p2b_s   phi2b     200

* ----------------------------------------------------------------------------
* Operations
* ----------------------------------------------------------------------------
* cycle  0      1        2     3        4     5
* op     read   write 1  read  write 0  read  no-op
* Each operation is sampled in PHI2 of its cycle and acts in PHI1 of the next.
VD    d_s   0  PWL(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
RD    d_s   d    1k
VWR   wr_s  0  PWL(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd} 40n {vdd} 40.2n 0)
RWR   wr_s  wr   1k

* write state from the control, latched in PHI2 like WR: WS at VDDH on
* both M2 gates, WQB at VDD on the clamp select and the isolation dumps
VWS   ws_s  0  PWL(0 0 16.4n 0 16.7n {vddh} 26.4n {vddh} 26.7n 0 36.4n 0 36.7n {vddh} 46.4n {vddh} 46.7n 0)
RWS   ws_s  ws   200
VWQB  wqb_s 0  PWL(0 {vdd} 16.4n {vdd} 16.7n 0 26.4n 0 26.7n {vdd} 36.4n {vdd} 36.7n 0 46.4n 0 46.7n {vdd})
RWQB  wqb_s wqb  200

* precharge in PHI2 of each read, sense edge where PHI1 falls through VDD/2
VPCB  pcb_s 0  PWL(0 {vdd} 25.7n {vdd} 25.8n 0 29.1n 0 29.2n {vdd} 45.7n {vdd} 45.8n 0 49.1n 0 49.2n {vdd})
RPCB  pcb_s pcb  200
VSAE  sae_s 0  PWL(0 0 34.2n 0 34.3n {vdd} 35.6n {vdd} 35.7n 0 54.2n 0 54.3n {vdd} 55.6n {vdd} 55.7n 0)
RSAE  sae_s sae  200
CQ    q     0    5f

* ----------------------------------------------------------------------------
* Word lines
* ----------------------------------------------------------------------------
* Row 63, the cell farthest from the read path, is selected from cycle 1 to
* cycle 4. The other word lines are held low by their drivers' clamps.
VSEL  sel_s 0  PWL(0 0 16.3n 0 16.5n {vdd} 51.5n {vdd} 51.7n 0)
RSEL  sel_s sel  1k
XWLD  sel phi2_row phi2b phi1_row wl_near vdd_row vddh_row 0 wl_driver
XWL   wl_near wl63 0 wordline_load

RW0   wl0   0  1k
RW1   wl1   0  1k
RW4   wl4   0  1k
RW15  wl15  0  1k
RW16  wl16  0  1k
RW21  wl21  0  1k
RW22  wl22  0  1k
RW25  wl25  0  1k
RW37  wl37  0  1k
RW42  wl42  0  1k
RW43  wl43  0  1k
RW46  wl46  0  1k
RW51  wl51  0  1k
RW58  wl58  0  1k
RW60  wl60  0  1k

* ----------------------------------------------------------------------------
* Column slice
* ----------------------------------------------------------------------------

XDUT  d wr ws wqb phi1 phi2 phi2b pcb sae wl0 wl1 wl4 wl15 wl16 wl21 wl22 wl25
+     wl37 wl42 wl43 wl46 wl51 wl58 wl60 wl63 q bl blb vdd vddh 0 column_slice

* the written cell starts opposite to its first write, Q opposite to its first read
.ic v(xdut.xcell63.q)=0 v(xdut.xcell63.qb)={vdd} v(q)=0 v(xdut.xsense.qb)={vdd}
.ic v(xdut.xcell0.q)=0  v(xdut.xcell0.qb)={vdd}  v(xdut.xcell1.q)={vdd}  v(xdut.xcell1.qb)=0
.ic v(xdut.xcell4.q)=0  v(xdut.xcell4.qb)={vdd}  v(xdut.xcell15.q)={vdd} v(xdut.xcell15.qb)=0
.ic v(xdut.xcell16.q)=0 v(xdut.xcell16.qb)={vdd} v(xdut.xcell21.q)={vdd} v(xdut.xcell21.qb)=0
.ic v(xdut.xcell22.q)=0 v(xdut.xcell22.qb)={vdd} v(xdut.xcell25.q)={vdd} v(xdut.xcell25.qb)=0
.ic v(xdut.xcell37.q)=0 v(xdut.xcell37.qb)={vdd} v(xdut.xcell42.q)={vdd} v(xdut.xcell42.qb)=0
.ic v(xdut.xcell43.q)=0 v(xdut.xcell43.qb)={vdd} v(xdut.xcell46.q)={vdd} v(xdut.xcell46.qb)=0
.ic v(xdut.xcell51.q)=0 v(xdut.xcell51.qb)={vdd} v(xdut.xcell58.q)={vdd} v(xdut.xcell58.qb)=0
.ic v(xdut.xcell60.q)=0 v(xdut.xcell60.qb)={vdd}

.tran 20p 60n
.save v(vdd) v(bl) v(blb) v(q) v(wl63) v(xdut.xcell63.q) v(vddh) v(phi1_s) v(phi2_s)
+     v(xdut.xdriver.iso_bl) v(xdut.xdriver.iso_blb)
+     vdd#branch vddh#branch vphi1#branch vphi2#branch

* Figures come from konvel.check_slice_write_read on the table written here.
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let cell_q = v(xdut.xcell63.q)
let iso_bl = v(xdut.xdriver.iso_bl)
let iso_blb = v(xdut.xdriver.iso_blb)
let v_phi1 = v(phi1_s)
let i_phi1 = i(vphi1)
let v_phi2 = v(phi2_s)
let i_phi2 = i(vphi2)
let v_vdd = v(vdd)
let i_vdd = i(vdd)
let v_vddh = v(vddh)
let i_vddh = i(vddh)
wrdata slice_write_read.dat vdd bl blb q cell_q iso_bl iso_blb v_phi1 i_phi1 v_phi2 i_phi2 v_vdd i_vdd v_vddh i_vddh
.endc

.end
