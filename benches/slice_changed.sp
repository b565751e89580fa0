slice_changed: column slice writes changed data back to back
* ============================================================================
* slice_changed.sp   Back-to-back changed writes on the full column
* ============================================================================

.include circuits/boot_driver.spice
.include circuits/wl_driver.spice
.include circuits/wordline_load.spice
.include circuits/column_load.spice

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
* PHI2B and the write state follow the control's edges at ss.
VP2B  p2b_s   0  PULSE({vdd} 0 6.2n 180p 180p 3.4n 10n)
RP2B  p2b_s   phi2b     200

* ----------------------------------------------------------------------------
* Operations
* ----------------------------------------------------------------------------
* cycle  0      1        2        3        4     5
* op     read   write 1  write 0  write 1  read  no-op
* Each operation is sampled in PHI2 of its cycle and acts in PHI1 of the next.
VD    d_s   0  PWL(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd})
RD    d_s   d    1k
VWR   wr_s  0  PWL(0 0 10n 0 10.2n {vdd} 40n {vdd} 40.2n 0)
RWR   wr_s  wr   1k

VWS   ws_s  0  PWL(0 0 16.8n 0 17.3n {vddh} 47.1n {vddh} 47.5n 0)
RWS   ws_s  ws   200
VWQB  wqb_s 0  PWL(0 {vdd} 16.6n {vdd} 17.0n 0 46.7n 0 47.0n {vdd})
RWQB  wqb_s wqb  200

* precharge in PHI2 of each read, sense edge where PHI1 falls through VDD/2
VPCB  pcb_s 0  PWL(0 {vdd} 5.7n {vdd} 5.8n 0 9.1n 0 9.2n {vdd} 45.7n {vdd} 45.8n 0 49.1n 0 49.2n {vdd})
RPCB  pcb_s pcb  200
VSAE  sae_s 0  PWL(0 0 14.2n 0 14.3n {vdd} 15.6n {vdd} 15.7n 0 54.2n 0 54.3n {vdd} 55.6n {vdd} 55.7n 0)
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

* other 48 cells of the column
XLOAD bl blb 0 column_load

* the written cell starts opposite to its first write, Q opposite to the last read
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

* Figures come from konvel.check_slice_changed on the table written here.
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
wrdata slice_changed.dat vdd bl blb q cell_q iso_bl iso_blb v_phi1 i_phi1 v_phi2 i_phi2 v_vdd i_vdd v_vddh i_vddh
.endc

.end
