read_margin: worst-case column read at the far cell
* ============================================================================
* read_margin.sp   Column read margin at the sense edge
* ============================================================================

.include circuits/wordline_load.spice
.include circuits/wl_driver.spice

* ----------------------------------------------------------------------------
* Supplies, phases and clocks
* ----------------------------------------------------------------------------

VDD   vdd   0  {vdd}
VDDH  vddh  0  {vddh}

* Ideal ramps through 5 ohm stand for the phase generator and its grid.
VPHI1 phi1_s 0  PULSE(0 {vdd} 0    1.5n 1.5n 2n 10n)
RPHI1 phi1_s phi1  5
VPHI2 phi2_s 0  PULSE(0 {vdd} 5n   1.5n 1.5n 2n 10n)
RPHI2 phi2_s phi2  5
VP2B  p2b_s  0  PULSE({vdd} 0 5.7n 100p 100p 3.4n 10n)
RP2B  p2b_s  phi2b 200

* bit lines precharged in PHI2 of the cycle before
VPCB  pcb_s 0  PULSE({vdd} 0 5.7n 100p 100p 3.4n 20n)
RPCB  pcb_s pcb  200

* sense edge where PHI1 falls through VDD/2
VSAE  sae_s 0  PULSE(0 {vdd} 14.2n 100p 100p 1.4n 20n)
RSAE  sae_s sae  200

* ----------------------------------------------------------------------------
* Word line
* ----------------------------------------------------------------------------

* Row 63 is selected in PHI2 of the first cycle, valid at 6.5 ns as the
* decoder bench gives it at ss, so its word line pulses with PHI1 of the
* second. The read cell sits at the far end of the estimated word line.
VSEL  sel_s 0  PWL(0 0 6.3n 0 6.5n {vdd} 11.5n {vdd} 11.7n 0)
RSEL  sel_s sel  1k

XWLD  sel phi2 phi2b phi1 wl_near vdd vddh 0 wl_driver
XWL   wl_near wl 0 wordline_load

* ----------------------------------------------------------------------------
* Bit lines
* ----------------------------------------------------------------------------

* 192 um of Metal2 in 8 sections, node 0 at the sense amplifier
RBL1   bl0   bl1   12
CBL1   bl1   0    4.8f
RBLB1  blb0  blb1  12
CBLB1  blb1  0    4.8f
RBL2   bl1   bl2   12
CBL2   bl2   0    4.8f
RBLB2  blb1  blb2  12
CBLB2  blb2  0    4.8f
RBL3   bl2   bl3   12
CBL3   bl3   0    4.8f
RBLB3  blb2  blb3  12
CBLB3  blb3  0    4.8f
RBL4   bl3   bl4   12
CBL4   bl4   0    4.8f
RBLB4  blb3  blb4  12
CBLB4  blb4  0    4.8f
RBL5   bl4   bl5   12
CBL5   bl5   0    4.8f
RBLB5  blb4  blb5  12
CBLB5  blb5  0    4.8f
RBL6   bl5   bl6   12
CBL6   bl6   0    4.8f
RBLB6  blb5  blb6  12
CBLB6  blb6  0    4.8f
RBL7   bl6   bl7   12
CBL7   bl7   0    4.8f
RBLB7  blb6  blb7  12
CBLB7  blb7  0    4.8f
RBL8   bl7   bl8   12
CBL8   bl8   0    4.8f
RBLB8  blb7  blb8  12
CBLB8  blb8  0    4.8f

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

* row 63 is read, every other row stores the opposite value
XC00  bl1 blb1 0    vdd 0 bitcell
XC01  bl1 blb1 0    vdd 0 bitcell
XC04  bl1 blb1 0    vdd 0 bitcell
XC15  bl2 blb2 0    vdd 0 bitcell
XC16  bl3 blb3 0    vdd 0 bitcell
XC21  bl3 blb3 0    vdd 0 bitcell
XC22  bl3 blb3 0    vdd 0 bitcell
XC25  bl4 blb4 0    vdd 0 bitcell
XC37  bl5 blb5 0    vdd 0 bitcell
XC42  bl6 blb6 0    vdd 0 bitcell
XC43  bl6 blb6 0    vdd 0 bitcell
XC46  bl6 blb6 0    vdd 0 bitcell
XC51  bl7 blb7 0    vdd 0 bitcell
XC58  bl8 blb8 0    vdd 0 bitcell
XC60  bl8 blb8 0    vdd 0 bitcell
XC63  bl8 blb8 wl   vdd 0 bitcell

* The 48 other rows are access devices only. Copies made with m share one
* mismatch draw, which is why the 16 rows above are separate instances.
XLBL1  bl1  0 0   0 sg13_lv_nmos w=0.15u l=0.13u m=5 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBLB1 blb1 0 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=5 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBL2  bl2  0 0   0 sg13_lv_nmos w=0.15u l=0.13u m=7 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBLB2 blb2 0 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=7 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBL3  bl3  0 0   0 sg13_lv_nmos w=0.15u l=0.13u m=5 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBLB3 blb3 0 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=5 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBL4  bl4  0 0   0 sg13_lv_nmos w=0.15u l=0.13u m=7 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBLB4 blb4 0 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=7 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBL5  bl5  0 0   0 sg13_lv_nmos w=0.15u l=0.13u m=7 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBLB5 blb5 0 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=7 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBL6  bl6  0 0   0 sg13_lv_nmos w=0.15u l=0.13u m=5 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBLB6 blb6 0 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=5 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBL7  bl7  0 0   0 sg13_lv_nmos w=0.15u l=0.13u m=7 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBLB7 blb7 0 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=7 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBL8  bl8  0 0   0 sg13_lv_nmos w=0.15u l=0.13u m=5 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLBLB8 blb8 0 vdd 0 sg13_lv_nmos w=0.15u l=0.13u m=5 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Column periphery
* ----------------------------------------------------------------------------

XPRE  pcb bl0 blb0 vdd precharge
XSA   bl0 blb0 sae q vdd 0 sense_amp

* bit-line driver drains, off during a read
XDSW1 bl0  0 phi1 0 sg13_hv_nmos w=1.50u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDCL1 bl0  0 0    0 sg13_hv_nmos w=1.00u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDSW2 blb0 0 phi1 0 sg13_hv_nmos w=1.50u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDCL2 blb0 0 0    0 sg13_hv_nmos w=1.00u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output load
CQ    q    0 5f
XBN   qbuf q 0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP   qbuf q vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------

* Both bit lines start at 0 V, as a write leaves them, so the precharge
* must restore them from the bottom. Q starts opposite to the expected read.
.ic v(xc00.q)=0 v(xc00.qb)={vdd} v(xc01.q)=0 v(xc01.qb)={vdd}
.ic v(xc04.q)=0 v(xc04.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}
.ic v(xc16.q)=0 v(xc16.qb)={vdd} v(xc21.q)=0 v(xc21.qb)={vdd}
.ic v(xc22.q)=0 v(xc22.qb)={vdd} v(xc25.q)=0 v(xc25.qb)={vdd}
.ic v(xc37.q)=0 v(xc37.qb)={vdd} v(xc42.q)=0 v(xc42.qb)={vdd}
.ic v(xc43.q)=0 v(xc43.qb)={vdd} v(xc46.q)=0 v(xc46.qb)={vdd}
.ic v(xc51.q)=0 v(xc51.qb)={vdd} v(xc58.q)=0 v(xc58.qb)={vdd}
.ic v(xc60.q)=0 v(xc60.qb)={vdd} v(xc63.q)={vdd} v(xc63.qb)=0
.ic v(bl0)=0 v(bl1)=0 v(bl2)=0 v(bl3)=0 v(bl4)=0 v(bl5)=0 v(bl6)=0 v(bl7)=0 v(bl8)=0
.ic v(blb0)=0 v(blb1)=0 v(blb2)=0 v(blb3)=0 v(blb4)=0 v(blb5)=0 v(blb6)=0 v(blb7)=0 v(blb8)=0
.ic v(q)=0 v(xsa.qb)={vdd}
.ic v(xwld.xdriver.q)=0 v(xwld.xdriver.qb)={vdd}

.option method=gear reltol=1e-4
.save v(bl0) v(blb0) v(bl8) v(blb8) v(q) v(vdd) v(xc63.q) v(xc63.qb) v(wl)

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* Figures come from konvel.check_read_margin on the table written here.
.control
set num_threads=1
save v(vdd) v(bl0) v(blb0) v(bl8) v(blb8) v(q) v(wl) v(xc63.q) v(xc63.qb)
tran 10p 16.5n
set wr_singlescale
set wr_vecnames
let cell_q = v(xc63.q)
let cell_qb = v(xc63.qb)
wrdata read_margin.dat vdd bl0 blb0 bl8 blb8 q wl cell_q cell_qb
.endc

.end
