slice_bitline: bit-line capacitance of the column slice in the read state
* ============================================================================
* slice_bitline.sp   Bit-line capacitance of the slice and of the column
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and held inputs
* ----------------------------------------------------------------------------

VDD   vdd   0  {vdd}
VDDH  vddh  0  {vddh}

* One PHI2 pulse latches the read state, WR low, then the phases stop low.
* Both isolation nodes are empty and the clamps are off, so the lines float
* as in a read.
RPHI1 phi1   0      5
VPHI2 phi2_s 0      PWL(0 0 1n 0 2.5n {vdd} 4.5n {vdd} 6n 0)
RPHI2 phi2_s phi2   5
VP2B  p2b_s  0      PWL(0 {vdd} 1.7n {vdd} 1.8n 0 5.2n 0 5.3n {vdd})
RP2B  p2b_s  phi2b  200
RD    d      0      1k
RWR   wr     0      1k
RWS   ws     0      1k
RWQB  wqb    vdd    1k
RPCB  pcb    vdd    200
RSAE  sae    0      200
CQ    q      0      5f
CQC   qc     0      5f

* word lines held low by their drivers' clamps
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
RW63  wl63  0  1k

* ----------------------------------------------------------------------------
* Slice alone and slice with the other 48 cells
* ----------------------------------------------------------------------------
* Each line is ramped from 0 to VDD in 1 ns while the other is held at 0, as
* a write leaves them, and its charge gives its capacitance.

VBL   bl_s   0  PWL(0 0 10n 0 11n {vdd} 20n {vdd} 21n 0)
RBL   bl_s   bl    100
VBLB  blb_s  0  PWL(0 0 30n 0 31n {vdd} 40n {vdd} 41n 0)
RBLB  blb_s  blb   100
VBLC  blc_s  0  PWL(0 0 10n 0 11n {vdd} 20n {vdd} 21n 0)
RBLC  blc_s  blc   100
VBLBC blbc_s 0  PWL(0 0 30n 0 31n {vdd} 40n {vdd} 41n 0)
RBLBC blbc_s blbc  100

XDUT  d wr ws wqb phi1 phi2 phi2b pcb sae wl0 wl1 wl4 wl15 wl16 wl21 wl22 wl25
+     wl37 wl42 wl43 wl46 wl51 wl58 wl60 wl63 q bl blb vdd vddh 0 column_slice
XCOL  d wr ws wqb phi1 phi2 phi2b pcb sae wl0 wl1 wl4 wl15 wl16 wl21 wl22 wl25
+     wl37 wl42 wl43 wl46 wl51 wl58 wl60 wl63 qc blc blbc vdd vddh 0 column_slice

* The other 48 cells are three copies of the extracted 16 with their own
* bit-line wire (Konvel Architecture, section 8). Only capacitance is
* extracted, so the line's resistance is left out, and it does not change the
* charge of a 1 ns ramp through 100 ohm.
XOTHER1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 blc blbc vdd 0 column_array
XOTHER2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 blc blbc vdd 0 column_array
XOTHER3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 blc blbc vdd 0 column_array

.ic v(xdut.xcell0.q)=0  v(xdut.xcell0.qb)={vdd}  v(xdut.xcell1.q)={vdd}  v(xdut.xcell1.qb)=0
.ic v(xdut.xcell4.q)=0  v(xdut.xcell4.qb)={vdd}  v(xdut.xcell15.q)={vdd} v(xdut.xcell15.qb)=0
.ic v(xdut.xcell16.q)=0 v(xdut.xcell16.qb)={vdd} v(xdut.xcell21.q)={vdd} v(xdut.xcell21.qb)=0
.ic v(xdut.xcell22.q)=0 v(xdut.xcell22.qb)={vdd} v(xdut.xcell25.q)={vdd} v(xdut.xcell25.qb)=0
.ic v(xdut.xcell37.q)=0 v(xdut.xcell37.qb)={vdd} v(xdut.xcell42.q)={vdd} v(xdut.xcell42.qb)=0
.ic v(xdut.xcell43.q)=0 v(xdut.xcell43.qb)={vdd} v(xdut.xcell46.q)={vdd} v(xdut.xcell46.qb)=0
.ic v(xdut.xcell51.q)=0 v(xdut.xcell51.qb)={vdd} v(xdut.xcell58.q)={vdd} v(xdut.xcell58.qb)=0
.ic v(xdut.xcell60.q)=0 v(xdut.xcell60.qb)={vdd} v(xdut.xcell63.q)={vdd} v(xdut.xcell63.qb)=0
.ic v(xcol.xcell0.q)=0  v(xcol.xcell0.qb)={vdd}  v(xcol.xcell1.q)={vdd}  v(xcol.xcell1.qb)=0
.ic v(xcol.xcell4.q)=0  v(xcol.xcell4.qb)={vdd}  v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0
.ic v(xcol.xcell16.q)=0 v(xcol.xcell16.qb)={vdd} v(xcol.xcell21.q)={vdd} v(xcol.xcell21.qb)=0
.ic v(xcol.xcell22.q)=0 v(xcol.xcell22.qb)={vdd} v(xcol.xcell25.q)={vdd} v(xcol.xcell25.qb)=0
.ic v(xcol.xcell37.q)=0 v(xcol.xcell37.qb)={vdd} v(xcol.xcell42.q)={vdd} v(xcol.xcell42.qb)=0
.ic v(xcol.xcell43.q)=0 v(xcol.xcell43.qb)={vdd} v(xcol.xcell46.q)={vdd} v(xcol.xcell46.qb)=0
.ic v(xcol.xcell51.q)=0 v(xcol.xcell51.qb)={vdd} v(xcol.xcell58.q)={vdd} v(xcol.xcell58.qb)=0
.ic v(xcol.xcell60.q)=0 v(xcol.xcell60.qb)={vdd} v(xcol.xcell63.q)={vdd} v(xcol.xcell63.qb)=0
.ic v(q)=0 v(xdut.xsense.qb)={vdd} v(qc)=0 v(xcol.xsense.qb)={vdd}
.ic v(xother1.xcell0_q)=0 v(xother1.xcell0_qb)={vdd} v(xother1.xcell1_q)={vdd} v(xother1.xcell1_qb)=0
.ic v(xother1.xcell4_q)=0 v(xother1.xcell4_qb)={vdd} v(xother1.xcell15_q)={vdd} v(xother1.xcell15_qb)=0
.ic v(xother1.xcell16_q)=0 v(xother1.xcell16_qb)={vdd} v(xother1.xcell21_q)={vdd} v(xother1.xcell21_qb)=0
.ic v(xother1.xcell22_q)=0 v(xother1.xcell22_qb)={vdd} v(xother1.xcell25_q)={vdd} v(xother1.xcell25_qb)=0
.ic v(xother1.xcell37_q)=0 v(xother1.xcell37_qb)={vdd} v(xother1.xcell42_q)={vdd} v(xother1.xcell42_qb)=0
.ic v(xother1.xcell43_q)=0 v(xother1.xcell43_qb)={vdd} v(xother1.xcell46_q)={vdd} v(xother1.xcell46_qb)=0
.ic v(xother1.xcell51_q)=0 v(xother1.xcell51_qb)={vdd} v(xother1.xcell58_q)={vdd} v(xother1.xcell58_qb)=0
.ic v(xother1.xcell60_q)=0 v(xother1.xcell60_qb)={vdd} v(xother1.xcell63_q)={vdd} v(xother1.xcell63_qb)=0
.ic v(xother2.xcell0_q)=0 v(xother2.xcell0_qb)={vdd} v(xother2.xcell1_q)={vdd} v(xother2.xcell1_qb)=0
.ic v(xother2.xcell4_q)=0 v(xother2.xcell4_qb)={vdd} v(xother2.xcell15_q)={vdd} v(xother2.xcell15_qb)=0
.ic v(xother2.xcell16_q)=0 v(xother2.xcell16_qb)={vdd} v(xother2.xcell21_q)={vdd} v(xother2.xcell21_qb)=0
.ic v(xother2.xcell22_q)=0 v(xother2.xcell22_qb)={vdd} v(xother2.xcell25_q)={vdd} v(xother2.xcell25_qb)=0
.ic v(xother2.xcell37_q)=0 v(xother2.xcell37_qb)={vdd} v(xother2.xcell42_q)={vdd} v(xother2.xcell42_qb)=0
.ic v(xother2.xcell43_q)=0 v(xother2.xcell43_qb)={vdd} v(xother2.xcell46_q)={vdd} v(xother2.xcell46_qb)=0
.ic v(xother2.xcell51_q)=0 v(xother2.xcell51_qb)={vdd} v(xother2.xcell58_q)={vdd} v(xother2.xcell58_qb)=0
.ic v(xother2.xcell60_q)=0 v(xother2.xcell60_qb)={vdd} v(xother2.xcell63_q)={vdd} v(xother2.xcell63_qb)=0
.ic v(xother3.xcell0_q)=0 v(xother3.xcell0_qb)={vdd} v(xother3.xcell1_q)={vdd} v(xother3.xcell1_qb)=0
.ic v(xother3.xcell4_q)=0 v(xother3.xcell4_qb)={vdd} v(xother3.xcell15_q)={vdd} v(xother3.xcell15_qb)=0
.ic v(xother3.xcell16_q)=0 v(xother3.xcell16_qb)={vdd} v(xother3.xcell21_q)={vdd} v(xother3.xcell21_qb)=0
.ic v(xother3.xcell22_q)=0 v(xother3.xcell22_qb)={vdd} v(xother3.xcell25_q)={vdd} v(xother3.xcell25_qb)=0
.ic v(xother3.xcell37_q)=0 v(xother3.xcell37_qb)={vdd} v(xother3.xcell42_q)={vdd} v(xother3.xcell42_qb)=0
.ic v(xother3.xcell43_q)=0 v(xother3.xcell43_qb)={vdd} v(xother3.xcell46_q)={vdd} v(xother3.xcell46_qb)=0
.ic v(xother3.xcell51_q)=0 v(xother3.xcell51_qb)={vdd} v(xother3.xcell58_q)={vdd} v(xother3.xcell58_qb)=0
.ic v(xother3.xcell60_q)=0 v(xother3.xcell60_qb)={vdd} v(xother3.xcell63_q)={vdd} v(xother3.xcell63_qb)=0

.tran 20p 45n
.save v(vdd) v(bl) v(blb) v(blc) v(blbc) i(vbl) i(vblb) i(vblc) i(vblbc)

* Figures come from konvel.check_slice_bitline on the table written here.
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let i_bl = i(vbl)
let i_blb = i(vblb)
let i_blc = i(vblc)
let i_blbc = i(vblbc)
wrdata slice_bitline.dat vdd bl blb blc blbc i_bl i_blb i_blc i_blbc
.endc

.end
