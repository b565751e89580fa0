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
.save v(vdd) v(vddh) v(bl0) v(bl4) v(blb0) v(blb4)
+     v(xdut.iso_bl) v(xdut.iso_blb) v(xdut.clamp_bl) v(xdut.clamp_blb) v(xdut.ls) v(xdut.lsb)
+     v(p1s) v(p2s) v(p2bs) vp1#branch vp2#branch vp2b#branch vdd#branch vddh#branch vws#branch vwqb#branch

* Figures come from konvel.check_bl_driver on the table written here.
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let iso_bl = v(xdut.iso_bl)
let iso_blb = v(xdut.iso_blb)
let clamp_bl = v(xdut.clamp_bl)
let clamp_blb = v(xdut.clamp_blb)
let ls = v(xdut.ls)
let lsb = v(xdut.lsb)
let v_phi1 = v(p1s)
let i_phi1 = i(vp1)
let v_phi2 = v(p2s)
let i_phi2 = i(vp2)
let v_phi2b = v(p2bs)
let i_phi2b = i(vp2b)
let v_vdd = v(vdd)
let i_vdd = i(vdd)
let v_vddh = v(vddh)
let i_vddh = i(vddh)
let i_ws = i(vws)
let i_wqb = i(vwqb)
wrdata bl_driver.dat vdd vddh bl0 bl4 blb0 blb4 iso_bl iso_blb clamp_bl clamp_blb ls lsb
+ i_ws i_wqb v_phi1 i_phi1 v_phi2 i_phi2 v_vdd i_vdd v_vddh i_vddh v_phi2b i_phi2b
.endc

.end
