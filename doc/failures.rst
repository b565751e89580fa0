.. ===========================================================================
.. failures.rst   Design failures met on the way, with cause and fix
.. ===========================================================================

Design Failures
===============

Each entry names the block, what failed in simulation, why, and the fix that
is now in the design. Figures are from schematic runs of the named bench.

1 Bootstrapped Drivers
----------------------

1.1 Isolation node creeping up at DC
   wl_driver, bench boot_idle at tt: with no path out of the isolation node,
   M2's subthreshold current lifted it to 2.08 V at the DC point against a
   V_init of 1.50 V, and the first pulse after the phases had stopped
   bootstrapped it to 3.21 V. A three-device bleeder now sits on every
   isolation node (an sg13_hv device of 0.22/2 um with its gate on VDD above
   two sg13_lv diodes of 0.15/2 um). It draws about 29 nA at tt and 260 nA at
   ff, only while the node is charged, and holds the node within 0.1 V of
   V_init at every corner run.

1.2 Data latch of bl_driver not flipping
   bl_driver, bench bl_driver at tt: with the series data-enable and phase
   input devices cut to 0.3 um the keeper won and two writes pulsed the wrong
   rail (r1_errors = 2). The input devices are back at 0.5 um.

1.3 Write-state level shifter stuck at ss
   bl_driver, bench bl_driver at ss: a 0.6 um thick-oxide NMOS driven from
   1.08 V could not pull against the 0.22 um PMOS, so the isolation nodes were
   never charged (r1_errors = 6) and the contention burned about 400 fJ a
   cycle. The shifter is back at 1 um NMOS and 0.3 um PMOS, which toggles at
   every corner run.

1.4 Level shifter over its toggle budget
   bl_driver, bench bl_driver at tt: each cross-coupled shifter (2 um
   thick-oxide NMOS against 0.3/1 um PMOS) was replaced by a 0.3 um NMOS
   against a 0.3/1 um PMOS gated by the same input in series with a
   0.3/0.4 um cross-coupled PMOS. A changed write fell from 101.8 to 71.4 fJ,
   but the data toggle still cost 14.3 fJ and the write-state toggles 14.9
   and 13.0 fJ, against 12 fJ. Runs of the shifter alone put the floor at
   about 11 fJ with no fight at all, from four thick-oxide devices at the
   PCell minimum of 0.30 um and the drain of M2. Devices of 0.15 and 0.22 um
   gave 9 to 11 fJ but are below that minimum. Not fixed.

1.5 Shorter series PMOS in the shifter
   bl_driver, bench bl_driver at tt: with the series PMOS at 0.3/0.5 um in
   place of 0.3/1 um, VDD fell by 1.0 fJ a changed write but VDDH rose by
   2.4 fJ (data toggle 16.0 fJ). The 1 um length is kept.

1.6 Input-latch keepers left uncut
   bl_driver, bench bl_driver at all five corners: with the PHI2B-gated
   keeper cut removed, to take 33 fF off PHI2B, the 0.15 um input PMOS could
   no longer flip the data latch (r1_errors = 2). With the keeper NMOS at
   0.15/2 um the latch flipped, but a changed write took 14.4 fJ from VDD
   against 10.9 fJ. The cut devices are back.

1.7 Weaker keepers with the cut kept
   bl_driver, bench bl_driver at tt: keepers of 0.15/2 um in place of
   0.15/0.5 um raised the VDD energy of a changed write from 10.9 to 15.4 fJ
   through their gate capacitance on the latch nodes. Reverted.

1.8 Narrower M3
   bl_driver, bench bl_driver at tt: M3 at 1.2 um in place of 1.5 um saved
   2.1 fJ of isolation-node charge but added 5.7 fJ of phase energy to every
   write. Reverted.

1.9 Bleeder below the PCell minimum
   bl_driver and the word-line driver: the thick-oxide bleeder device of
   0.22/2 um is narrower than the kit's 0.30 um minimum. At 0.3/2.7 um (the
   same W/L) the isolation-node charge of a changed write rose from 18.1 to
   19.9 fJ (bench bl_driver at tt) through the larger gate. At 0.3/2 um it
   costs 19.2 fJ and bleeds about 40 nA at tt, and that size is kept.

1.10 Word-line isolation node short at ss
   boot_driver, bench wl_driver at ss: with the leaner shifter and a 0.15 um
   input PMOS the isolation node reached only 1.18 V by 9.99 ns and the third
   pulse 1.070 V (99.1% of the phase). The first cut's slower shifter never
   emptied the node in the bench's 1.8 ns deselect window, so its node started
   that pulse full (1.45 V). With the input PMOS at 0.3 um the node reaches
   1.28 V and the pulse 99.98%. A 1 um shifter NMOS with 0.6 um PMOS added
   0.02 V and a 0.6 um M2 0.04 V, because M2 charges the node in its
   subthreshold tail, so neither is kept.

1.11 Write after a CS = 0 cycle over its limit
   konvel, bench write_energy at tt: a changed write between two CS = 0
   cycles costs 124.2 fJ per column against the 100 fJ of the row
   write_after_idle (226 fJ in the first cut), and a changed write after a
   write costs 69.7 fJ. The difference is the two write-state toggles
   (26.4 fJ of VDDH), the WR pins of the 64 drivers and the WR driver
   (14.6 fJ from the control's VDD), and the write-state latch with its
   thick-oxide gates (10.8 fJ from VDD). Not fixed. A write state made once
   in control and shared by the 64 columns would remove the write-state latch
   and shifter of every column, but it changes the ports of bl_driver.

1.12 Shared write state with a slow WS buffer
   control, bench control at tt, ss and sf: with the write state latched once
   in control (attempt 2 on the write after a CS = 0 cycle), a first cut with
   a shifter of 1.5 um thick-oxide NMOS and a two-inverter buffer (final PMOS
   4/0.4 um) into the 150 fF of WS put WS at 0.9 VDDH 2.18 ns (tt) and
   3.03 ns (ss) after PHI2 crossed VDD/2. Against a window from 7.5 ns it gave
   window_errors 2 at tt and 4 at ss, and with a 10/0.4 um final PMOS still 2
   at ss and sf (2.28 ns at ss). Most of the delay was the shifter node rising
   through its limited pull-up and the buffer's first stage. WS is now one
   inverter (10/0.4 um PMOS) on the shifter node that a 6 um NMOS pulls down
   at the start of a write, and the delay is 1.23 ns at tt and 1.92 ns at ss.
   The window now starts at 8.0 ns. With WS rising from 7.0 to 7.8 ns, the
   bench bl_driver finds every isolation node within 45 mV of its steady
   level at 9.9 ns at all five corners, and the rule for the former shifter
   in each column was 8.5 ns.

1.13 WQB held low until WS has fallen
   control, bench control at tt: a WQB pull-up in series with a thick-oxide
   PMOS gated by WS keeps the dump devices off while M2 still conducts, but
   that PMOS has only VDD of gate drive, and in a read after a write WQB was
   at 0.18 V at 7.85 ns (window_errors 2). It would also have released the
   clamps after PCB asserts (6.37 ns at tt). Reverted to a plain inverter.

1.14 WS falling after WQB rises
   bl_driver, bench bl_driver at tt with the WS and WQB edges of the control
   bench at ss: WQB rises 0.4 ns before WS starts to fall, so the data
   shifter feeds the isolation node through M2 while XMRA empties it. A
   write-to-idle cycle then draws 8.75 fJ from VDDH (18.3 fJ at fs, 23.1 fJ at
   ff) against 1.39 fJ at tt with WQB rising after WS has fallen. In the macro
   (write_energy at tt) the column's VDDH in the CS = 0 cycle after a write is
   1.27 fJ. Not fixed, because a later WQB also releases the clamps later.

1.15 Drawn bit-line driver short of swing at ss
   column slice, bench slice_write_read at ss on the extracted slice: with M3
   at 1.5 um the written bit line reached 86.6% of VDD before PHI1 fell,
   against 100% on the schematic. The isolation node started at 1.30 V and
   rose to only 1.83 V (alpha 0.49), where about 1.94 V (alpha 0.59) is
   needed. The drawn node carries 1.4 fF of wiring, 0.7 fF of it to VSS, and
   the extracted M3 has none of the kit's pre-layout overlap and fringe
   estimate. With that estimate put back on M3 alone in the extracted netlist
   the line reached 92.1%, so a good part of the schematic's margin was that
   estimate. M3's gate of about 3.1 fF and alpha 0.49 put about 3.2 fF beside
   the channel, so M3 at 2.2 um was expected to give alpha 0.59 and a boot to
   1.94 V. M3 is now wider (1.18).

1.16 Coupling capacitor on each isolation node
   column slice, bench slice_write_read at ss, with the capacitors added to
   the extracted netlist by hand: a thick-oxide MOS capacitor of 1.0/0.45 um
   on each isolation node (gate on the node, source and drain on PHI1) lifted
   the line to 98.7%, but the slice's write of 0 rose from 201.6 to 207.0 fJ.
   M3 at 2.2 um in the same netlist reached 99.1% for 203.8 fJ, because its
   channel couples just as well and it also lowers the ramp loss, where the
   capacitor only loads PHI1. Not drawn.

1.17 M3 at 1.8 to 2.2 um short with the full column
   column slice, bench slice_write_read at ss: with M3 widened in the
   extracted netlist the line reached 93.6% at 1.8 um and 97.1% at 2.0 um.
   Drawn at 2.2 um it reached 98.9% (BL) and 98.6% (BLB) with the node at
   1.99 V. With the extracted load of the other 48 cells of the column
   (column_load) added to both lines, the same netlist reached only 94.4% and
   92.9%, because the full line charges slowly through a switch with little
   overdrive left. At tt on the schematic a changed write cost 66.4 fJ (bench
   bl_driver), and bench write_energy gave column_fj 71.6 and
   changed_after_idle_fj 95.5. M3 is now wider still.

1.18 M3 at 2.5 um
   column slice, benches slice_write_read, bl_driver and write_energy: M3 is
   2.5/0.45 um in each rail, drawn. On the extracted slice the written lines
   reach 99.8% at ss, and 96.3% with the other 48 cells' load added. At sf
   (the ss deck with the sf device models) they reach 99.98%, and 99.5% with
   that load. The isolation node boots from 1.29 to 2.03 V at ss
   (alpha 0.68) and peaks at 2.59 V at ff and 2.56 V at fs, and at 2.81 V at
   ff on the schematic. Bench bl_driver gives r1_errors 0 at all five
   corners. At tt on the schematic (bench bl_driver) a changed write costs
   67.0 fJ against 67.8 fJ at 1.5 um, a write of unchanged data 14.8 against
   22.8 fJ and a changed write after a CS = 0 cycle 60.0 against 61.5 fJ,
   because the lower ramp loss (phase 21.5 to 12.9 fJ) outweighs the larger
   isolation-node charge (20.7 to 28.2 fJ). Bench write_energy on the
   schematic gives column_fj 72.9 against 70.7 and changed_after_idle_fj 96.7
   against 94.6, because there the phases save less.
   The slice's write of 0 at tt costs 244.6 fJ extracted against 239.7 fJ,
   and bitline_64_cells is 64.13 fF at ss against 63.50 fF. M3 at 2.7 um
   reached 97.8% with the full column load, but changed_after_idle_fj rose to
   97.6, so it is not kept.

1.19 Shifter too slow for changed writes on the drawn latch
   column slice at ss, a copy of the slice_write_read deck with three
   back-to-back writes of changed data (no column load, ideal PHI2B edge, not
   kept): the latch nodes of 8 to 10 fF made dqb rise 1.1 ns after PHI2's
   midpoint, and the 0.3 um thick-oxide pull-down, which sees only 1.08 V of
   gate drive, took 2.2 ns more to pull ls below the cross-coupled PMOS's
   threshold while it also emptied the old isolation node through M2. The
   lines reached 71.2% and 61.1%. The steps below were each run on that copy.

   ========================================  ==============  =============
   Change                                    Swing (%)       VDDH (fJ, ss)
   ========================================  ==============  =============
   first cut (XMLA, XMLB 0.3 um)             71.2 / 61.1     54.7
   XMLA, XMLB 0.6 um                         95.6 / 90.3     53.8
   and XMDGP, XMDIN 0.3 um                   95.7 / 92.8     53.6
   and XMSA, XMSB at L = 0.6 um              97.9 / 95.6     57.9
   XMLA, XMLB 1 um, L = 0.6 um               98.7 / 98.2     58.3
   XMLA, XMLB 1 um, L = 1 um                 97.6 / 96.5     54.4
   XMLA, XMLB 1 um in two fingers, L = 1 um  98.5 / 93.6     57.1
   ========================================  ==============  =============

   The two-finger pull-down drew ls and lsb longer (3.0 and 3.6 fF against
   2.1 and 2.4 fF) and was not kept. The pattern bench at ss with the
   one-finger 1 um pull-down and L = 1 um (extracted slice, design run)
   reached only 83.5%, so the slice deck missed what the macro adds (1.20).

1.20 Changed writes with the full column and the control's PHI2B
   column slice at ss, the copy of 1.19 with the other 48 cells' load added
   and, from the third row of the table on, PHI2B falling 0.54 ns after
   PHI2's midpoint as the control makes it (bench slice_changed now keeps
   this set-up, with its reads moved off the written cycles): with the 1 um
   pull-down and L = 0.6 um the
   lines reached 92.0% (ideal PHI2B) and the isolation node only 1.24 V of
   its 1.32 V when PHI1 rose, because M2 charges it as a source follower
   whose last 100 mV take about 1 ns. A write of 1 waits for PHI2B, since
   the NMOS of the input gate passes only PHI2 - Vth.

   ==================================  ===========  ======================
   Change                              Swing (%)    Changed write (fJ, tt,
                                                    bench bl_driver)
   ==================================  ===========  ======================
   M2 0.3 um, ideal PHI2B              92.0         71.8
   M2 0.5 um, ideal PHI2B              95.4         75.6
   M2 0.5 um, control's PHI2B          93.2         75.6
   and XMDGP 0.6 um                    94.6         75.8
   M2 0.8 um                           95.6         81.1
   ==================================  ===========  ======================

   M2 at 0.8 um adds 5.5 fJ a changed write for one point of swing and was
   not kept. The design keeps M2 at 0.5 um and XMDGP at 0.6 um. At tt on the
   schematic (bench bl_driver) a changed write now costs 75.8 fJ against 67.0
   fJ before 1.19, a changed write after a CS = 0 cycle 66.6 against 60.0 fJ,
   a data toggle 17.6 against 13.5 fJ and the isolation-node charge 31.2
   against 28.2 fJ. The pattern bench at ss (extracted slice, design run)
   reaches 95.4% on changed writes of 1 and 99.0% on those of 0, with every
   read right.

1.21 Driver sized for the changed write of 0
   konvel, bench write_energy at tt, and bench slice_changed at tt on the
   extracted slice: the steady cycle of write_energy writes a 0 over a 1, and
   this direction costs most, because the VDD latch charges dqb and the clamp
   node clamp_bl from VDD while dq gives its charge back to the data pin.
   With the slice redrawn for less coupling (5.16) and its loads
   regenerated, column_fj was 110.31 fJ. The driver was then resized in two
   steps. The first (M2 0.4 um, XMLA and XMLB 0.8 um, bleeder XBA1 and XBB1
   at L = 0.45 um) gave 106.30 fJ. The second, which the design keeps, gives
   101.39 fJ (changed_after_idle_fj 132.74, same_after_idle_fj 93.32):

   ======================  ==============  ==============================
   Device                  Before          Now
   ======================  ==============  ==============================
   XMLA, XMLB              1 um            0.6 um
   XM2A, XM2B              0.5 um          0.3 um
   XMSA, XMSB              L = 0.6 um      L = 0.8 um
   XBA1, XBB1              L = 2 um        L = 1 um
   XMDIN                   0.3 um          0.15 um
   XMDKN, XMDKP            L = 0.5 um      L = 0.13 um
   XMCA, XMCB, XMCE, XMCF  0.3 um          0.15 um
   ======================  ==============  ==============================

   In the slice_changed deck the write of 0 (figure zero_fj) fell to
   101.64 fJ and the write of 1 to 89.75 fJ at tt, and the lines reach
   98.84% at ss. The changes below were each run on a copy of the extracted
   slice's netlist with only the device sizes edited, so the wiring is the
   slice's, and each figure is the change of the write of 0 at tt against
   the sizes of the time. None was kept.

   ====================================  ==================================
   Change                                Result
   ====================================  ==================================
   M3 2.2 um                             no change
   M3 2.7 um                             +0.2 fJ, swing at ss +0.7 points
   M3 3.0 um                             +0.8 fJ
   XMSA, XMSB at L = 1 um                no change
   third bleeder diode, L = 0.5 um       -0.56 fJ, but the isolation node
                                         creeps 0.19 V above V_init at ss,
                                         against 0.1 V
   XBA1 at L = 0.45 um, 0.5 um diodes    unchanged write at ff (bench
                                         bl_driver) 25.5 to 54.6 fJ, from
                                         the bleeder current
   M4 0.35 um                            no gain, clamped rail 4.9%
   XMDIP 0.22 um                         no gain
   WS 0.2 V and 0.3 V below VDDH         more phase loss, swing at ss 77%
                                         and 67%
   bleeders removed                      -8.2 fJ, a bound only, since then
                                         nothing holds the node with the
                                         phases stopped
   ====================================  ==================================

   XBA1 at L = 1 um lies between the two bleeder trials: -1.5 fJ at tt and
   +1.9 fJ of unchanged write at ff against L = 2 um, with the same DC creep
   (0.04, 0.13 and 0.006 V at tt, ss and ff, bench bl_driver). The write is
   still over 100 fJ with these sizes (1.22).

1.22 Shifter outputs lifted from VDD first
   bl_driver, bench slice_changed at tt on the extracted slice: in a changed
   write the rising shifter output and the isolation node behind it were
   charged from VDDH alone. Two minimum thick-oxide NMOS (XMQA, XMQB), each
   with its gate on a latch node and its drain on VDD, now lift the rising
   output to VDD - Vth before the cross-coupled PMOS take over, so that part
   of the charge comes from VDD at half the voltage. Added to the extracted
   netlist with no wiring of their own, they lowered the write of 0 from
   101.64 to 98.30 fJ (VDDH 53.99 to 47.02 fJ, VDD 30.47 to 34.21 fJ) and
   the write of 1 from 89.75 to 86.18 fJ, and the lines reached 99.08% at ss
   against 98.84%. The trials below were run on the same netlist with the
   pre-lift devices in it.

   ===========================  ===============  ===========================
   Change                       Write of 0 (fJ)  Kept
   ===========================  ===============  ===========================
   XMQA, XMQB 0.5 um            98.24            no, 0.06 fJ less
   XMSA, XMSB at L = 1 um       98.31            no
   XMDIP 0.22 um                98.30            no
   M3 2.2 um                    98.62            no
   XMLA, XMLB 0.5 um            97.98            yes
   ===========================  ===============  ===========================

   With XMLA and XMLB at 0.5 um the lines reach 98.94% at ss on that
   netlist, and in bench bl_driver (schematic) the isolation node comes
   within 47.7 mV (ss) and 48.3 mV (sf) of its steady level before PHI1,
   against 50 mV. Drawn, the pre-lift devices carry wiring of their own
   (5.18), and bench write_energy at tt (design run, drawn column in the
   macro) gives 98.40 fJ a changed write, within the limit of 100 fJ.

1.23 Input latches of the word-line and address drivers under mismatch
   boot_driver, bench row_path at ss with fixed-seed mismatch (schematic, the
   latches fed by their own predecoders and row decoders): in 12 of the
   first 16 samples predecoded or word lines missed their pulse (1 to 12 of
   16 a sample), and at fs with 1.08 V, 2.28 V and 0 C every pulse was
   missed with no mismatch at all. Bench mismatch_pattern (the macro with
   the extracted slice, a short write and read sequence, 8 samples at ss)
   left a selected word line low in 7 samples and read back 2 and 3 of 4
   reads wrong in two. Without mismatch both benches passed at ss. The
   latch's keepers stayed on while its gate was open. At 1.08 V and 0 C the
   0.3 um input PMOS, fed by a 0.6 um decoder output, could not pull q past
   the inverter's trip against the 0.15/0.5 um NMOS keeper, and the NMOS
   input device stops at VDD - Vth. In a first form of row_path, where one
   predecoder output fed two latches, q stopped at 0.37 V with the input
   pulled down to 0.88 V even without mismatch. The keepers are now cut
   while the gate is open (an NMOS on PHI_INB and a PMOS on PHI_IN), as in
   bl_driver (sections 1.6 and 4.1), and the conventional references, which
   carry the same latch, have the same cut. The cut gates slowed PHI1B by
   18 ps and PHI2B by 6 ps in the macro at tt, which took the conventional
   bit line from 1.613 to 1.637 ns against the energy-recovery line's
   1.617 ns, so the PHI1B stage of control is now 0.8/1.6 um in place of
   0.4/0.8 um and the PHI2B stage 1.55/3.1 um in place of 1.5/3 um. Both
   edges then lie within 3 ps of where they were. The figures below are
   design runs at tt (write_energy and the model bench) before the change,
   with the cut alone, and with the cut and the resized stages.

   =====================================  ======  ======  ==============
   Figure                                 Before  Cut     Cut and stages
   =====================================  ======  ======  ==============
   changed write, column_fj (fJ)          114.73  114.43  114.46
   VDD (fJ)                               43.99   43.67   43.73
   VDDH (fJ)                              53.83   53.84   53.84
   phases (fJ)                            16.91   16.92   16.90
   row (fJ)                               1.81    1.52    1.52
   address (fJ)                           1.69    1.48    1.48
   control (fJ)                           8.29    8.47    8.55
   changed write after a CS = 0 (fJ)      168.97  168.22  168.29
   idle cycle (fJ)                        8.63    8.82    8.89
   ratio at activity 0.5 (model)          0.7806  0.7773  0.7756
   model agreement (%)                    1.28    1.28    1.27
   conventional bit line to 95% (ns)      1.613   1.637   1.609
   conventional word line to 95% (ns)     1.555   1.581   1.552
   =====================================  ======  ======  ==============

   With the cut alone, row_path gave no capture error in 20 samples at ss,
   in 8 samples each at tt, ff, sf and fs, and in 8 samples at fs with
   1.08 V, 2.28 V and 0 C. With the cut and the stages, the clean-clone
   sign-off run of commit 5601208 gave no capture error in 20 samples at ss,
   and mismatch_pattern read back without error in 4 samples at ss with
   every selected word line at 99.965% or more of the phase.

1.24 Data level shifter late at ss, 85 C under mismatch
   bl_driver, bench write_sequence (the macro with the extracted slice: two
   CS = 0 cycles, six writes that each change the data, then their reads) at
   ss with 85 C, VDD 1.08 V and VDDH 2.28 V, 8 fixed-seed mismatch samples:
   a 1 reaches dq only once PHI2B has fallen, 6.85 ns into the cycle, and
   the shifter's rising output ls then took 2.7 ns to pass VDDH/2. When
   PHI1 started it stood at 67.9% to 82.4% of VDDH (figure shift_high_pct)
   and the isolation node at 1.23 V, against 1.33 V in a write of 0 (sample
   1). Node probes showed lsb held near 0.8 V for 0.5 ns while XMLA emptied
   the old isolation node through M2 against XMSA and XMPA, which left XMPB
   1.5 V of gate drive. The written lines still reached 97.76% to 99.31%
   (97.23% worst in 40 samples of the same bench), and every read was right.
   The shifter is the slowest with slow PMOS, hot and at the lowest VDD and
   VDDH; the sizes of 1.21 and 1.22 were chosen at ss and 0 C.

   The changes below were each run on a copy of the extracted slice's
   netlist with only the device sizes edited (wiring as drawn before), in
   the macro at that corner, and on the schematic in bench bl_driver at tt
   for their energy. A is XMDEP at 0.6 um and XMDIN at 0.3 um, which bring
   the 1 to dq and dqb down through their drawn wiring sooner. The first
   table gives ls at the start of PHI1 in sample 34 of that bench; the
   second the lowest shift_high_pct of samples 4, 7 and 8, the three
   lowest with A and L = 0.5 um.

   ==============================================  ================  ========
   Change                                          Changed write     ls (V)
                                                   (fJ, bl_driver)
   ==============================================  ================  ========
   none                                            62.39             1.59
   A                                               62.68             1.79
   XMSA, XMSB at L = 0.4 um                        64.40             1.93
   A and L = 0.6 um                                62.97             1.99
   A and L = 0.5 um                                63.48             2.06
   A and L = 0.4 um                                64.69             2.09
   A, XMQA and XMQB 0.6 um                         63.19             1.84
   A, XMQA and XMQB 1 um                           64.36             1.86
   A, L = 0.4 um, XMQA and XMQB 0.6 um             65.09             2.11
   L = 0.4 um, XMLA and XMLB 1 um (junctions       66.38             2.22
   of 0.5 um devices)
   ==============================================  ================  ========

   ==============================================  ================  ========
   Change                                          Changed write     Lowest
                                                   (fJ, bl_driver)   (%)
   ==============================================  ================  ========
   A and L = 0.5 um                                63.48             88.0
   A, L = 0.5 um, XMDGN and XMDEN 0.6 um           63.61             89.1
   A, L = 0.5 um, XMDGN and XMDEN 1 um             63.88             89.7
   A, L = 0.4 um, XMDGN and XMDEN 1 um             65.07             90.7
   A, XMLA and XMLB 0.75 um                        64.57             89.1
   A, L = 0.5 um, XMLA and XMLB 0.75 um            64.95             96.3
   A, L = 0.6 um, XMLA and XMLB 0.65 um (kept)     63.92             93.1
   ==============================================  ================  ========

   A and L = 0.4 um gave 89.1% at worst over all 8 samples. Only a stronger
   pull-down lets lsb fall past the plateau; a shorter series PMOS alone
   adds fight, and wider input gates move dq by tens of picoseconds. The
   kept sizes are XMDEP 0.6 um, XMDIN 0.3 um, XMLA and XMLB 0.65 um and
   XMSA and XMSB at L = 0.6 um. Drawn, XMSB moved 0.2 um so that it still
   shares its column with XMPB, and the implant of XMSA, now 0.2 um shorter,
   ended 0.28 um from its mirror's across the frame edge (pSD.b, 0.31 um),
   so the implant of a thick-oxide PMOS that ends that near an edge is now
   carried to it. The frame grew from 129.13 to 129.31 um; the bit line
   stays at 64.93 fF at ss. On the drawn slice with its regenerated loads,
   bench write_sequence gives shift_high_pct 92.65% to 95.59% and lines of
   99.54% to 99.78% in the 8 samples, with every read right. The table
   below gives design runs at tt (write_energy and the model bench, drawn
   slice) before and after.

   =====================================  ======  ======
   Figure                                 Before  After
   =====================================  ======  ======
   changed write, column_fj (fJ)          114.46  117.06
   VDD (fJ)                               43.73   43.44
   VDDH (fJ)                              53.84   56.84
   phases (fJ)                            16.90   16.77
   column block (fJ)                      99.30   101.91
   changed write after a CS = 0 (fJ)      168.29  171.23
   unchanged write after a CS = 0 (fJ)    116.23  116.53
   idle cycle (fJ)                        8.89    8.89
   ratio at activity 0.5 (model)          0.7756  0.7910
   F, I, P (model, fJ)                    27.10,  27.10,
                                          73.79,  76.17,
                                          47.60   47.25
   model agreement (%)                    1.27    1.45
   =====================================  ======  ======

   In bench bl_driver at tt the changed write went from 62.39 to 63.92 fJ,
   the data toggle from 12.11 to 12.59 fJ and the isolation-node charge from
   23.61 to 24.53 fJ. The changed write of the macro rose by 2.6 fJ (2.3%),
   and the ratio at activity 0.5 stays under 0.8 with 0.009 to spare.

2 Read Path
-----------

2.1 Sense amplifier offset with no mismatch
   sense_amp, bench sa_offset at tt: the NAND SR latch sat directly on the
   StrongARM's output nodes and loaded them unequally according to its stored
   state, which gave an offset of 40 mV with no mismatch at all. Inverter
   buffers now sit between the output nodes and a NOR SR latch, and the
   offset with no mismatch is 0.02 mV.

2.2 Mismatch offset from the cross-coupled pair
   sense_amp, bench sa_offset at ss and ff with 20 samples: sigma was 26 to
   32 mV. With the inputs near VDD the input pair integrates with little gain,
   so the threshold mismatch of the cross-coupled NMOS (1/0.2 um) reached the
   input almost whole. The cross-coupled NMOS is now 4/0.5 um, the PMOS
   4/0.3 um and the input pair 4/0.26 um, each in four fingers, with the tail
   at 0.4/0.26 um. Sigma is now about 9 mV at ss and 12 mV at ff, at the cost
   of a 917 ps decision with 120 mV of input at ss.

2.3 Word line short of the phase under mismatch
   read_margin at ss with 30 mismatch samples, its word line driven through
   the first cut's wl_driver with the select at 7.7 ns: in two samples the
   far end of the word line reached only 56.7% and 60.1% of VDD, so the
   differential at the sense edge was 33.5 and 71.5 mV against 120 mV. The
   level shifter (a 1 um thick-oxide NMOS on a 1.08 V gate against a 0.3 um
   PMOS) flipped about 3.4 ns after the latch, inside PHI1, so the isolation
   node was charged late and did not bootstrap. With the select at 6.5 ns, as
   the decoder gives it at ss, one sample still reached only 76.4%. Through
   boot_driver, whose shifter has a series PMOS switched by its input, every
   sample reaches 99.98% and the worst differential is 986 mV.

3 Decoder and Control
---------------------

3.1 SAE opening after PHI2
   control, bench control at tt: both phases are also below VDD/2 from the
   fall of PHI2 to the rise of PHI1, so SAE built from RD and the two squared
   phases fired in the wrong gap. A set/reset flag (set while PHI1 is high,
   cleared while PHI2 is high) and an RD latch open in PHI1 now confine SAE to
   the gap after PHI1 falls.

3.2 Squared phases late at ss
   control, bench control at ss: a small first inverter on the 1.5 ns ramp put
   PHI2B 0.57 ns behind the VDD/2 crossing, so PCB was released after 10.1 ns
   and SAE ran past 6.3 ns. The first two stages are wider, and SAE ends on
   the first PHI2 stage. The lag is now 0.3 ns at tt and 0.49 ns at ss.

3.3 Long first squaring stage
   control, bench control at tt: a first stage of 0.15/0.45 um at a length
   of 0.4 um put PHI1B 0.5 to 0.64 ns behind PHI1 at VDD/2, SAE 0.63 ns after
   it, and gave 3 window errors.

3.4 Minimum first squaring stage
   control, bench control at ss: a first stage of 0.15/0.4 um at minimum
   length cut an idle cycle to 346 fJ at tt, but PHI1B lagged the first cut
   by 0.26 ns at ss, PRE fell only at 11.45 ns and rose at 14.99 ns, and all
   9 cycles had window errors.

3.5 Phase squaring on two skewed paths
   control, bench control at tt and ss: separate wide and narrow paths
   driving the PMOS and NMOS of the output stages removed their crowbar
   current, but an idle cycle still cost 369 to 377 fJ at tt, because the
   PRE, PHI1B and PHI2B loads take 237 fJ of it, and all 9 cycles failed at
   ss.

3.6 Five-stage squaring chain
   control, bench control at ss: a chain growing from a minimum first stage
   cost 339 fJ an idle cycle at tt, but its first stage tripped only at
   0.72 V on the rising phase at ss and all 9 cycles failed.

3.7 PCB released after 10.0 ns
   control, bench control at ss with PCB judged at 10.0 ns: with the squaring
   stages at 1/2 um and 1.5/3 um, PCB reached 0.9 VDD after 10.0 ns (3 window
   errors). PCB now follows PHI2 through its own first stage of 0.15/0.8 um,
   whose trip well above VDD/2 releases it earlier, and the runs at all five
   corners meet 10.0 ns.

3.8 SAE sized for one sense amplifier
   control, bench control: SAE was loaded with 5 fF, but it clocks 64 sense
   amplifiers. One drawn amplifier takes 11.2 fF of charge on its SAE edge
   at tt (10.8 at ss, 10.1 at ff, sense_amp_drawn alone), so SAE carries
   746 fF with its wire. The first SAE buffer for that load (a NAND3 of PHI1
   through a high-trip inverter, PHI2 and the read flag, then an inverter of
   6/24 um) failed three windows at ss (SAE at half 699 ps after PHI1's
   midpoint) and one at ff, and raised the idle cycle from 383.8 to 425.5 fJ
   (tt), because the 24 um PMOS in one finger carries at ss less than half
   the current of the same width in fingers, the NAND3 stack is slow, and
   the new gates on the phases switch in every cycle. A NOR3 of PHI1, PHI2
   and the read flag with two inverters, wider, and then a five-stage path
   with one-finger outputs, still failed three windows at ss (SAE at half
   5.00 to 5.03 ns, because a PMOS on PHI1 conducts only once PHI1 is a
   threshold below VDD) and one at ff (SAE fell after PCB at 6.21 ns, with a
   PHI2 NMOS of 0.3 to 1 um). With fingered outputs and stages too small for
   746 fF, SAE reached 0.8 VDD at 4.93 and 4.90 ns at ss. With a 48 um
   output PMOS in ten fingers, a 10 um fourth-stage NMOS, a 4 um PHI2 NMOS
   and a 14 um first stack every window was met, but the idle cycle at ss
   rose from 292.9 to 307.2 fJ, because read3 fell 0.65 ns after the flag
   set and sense_bar glitched in the first idle cycle after a read. The
   read3 latch is now open while the flag is clear, and the first stage is
   gated by sense_bar at the rail, so nothing on the path switches in a
   cycle that is not a read. Every window is met at all five corners, SAE
   reaches half 416 ps after PHI1's midpoint at ss, and the idle cycle costs
   352.2 fJ at tt against 383.8 fJ before. A read after a read now costs
   2280 fJ of VDD at tt against 764 fJ, 1074 fJ of it SAE's own charge.

3.9 Write state waiting for PHI2B
   control, bench control at ss: the write-state latch passed WR through an
   NMOS on PHI2 and a PMOS on PHI2B, so the start of a write, a rising edge,
   waited for PHI2B, which falls 0.54 ns after PHI2's midpoint, and WS
   reached half 1.89 ns after that midpoint. Both sides of the latch are now
   pulled down through 2 um NMOS on PHI2 (WR on one side, its complement on
   the other) into a cross-coupled pair of 0.3 um devices, so either edge
   starts as PHI2 crosses a threshold. WS reaches half 1.54 ns after the
   midpoint at ss (1.03 ns at tt), WQB rises at the end of a write when it
   did before, and WS falls 0.18 ns earlier, so the isolation node is fed
   through M2 while it is emptied for 0.48 ns instead of 0.67 ns. Every
   window is met at all five corners. A write cycle costs 540 fJ of VDD in
   the control at tt against 524 fJ.

3.10 Smaller squaring stages that lost timing
   control, bench control at tt and ss: before the stages of 3.14 were
   kept, these were run and not kept. A PHI2 chain of 0.6/1.2 um (or
   0.6/1.4 um) then 0.8/1.6 um cost 310.0 and 310.8 fJ an idle cycle at tt,
   but PHI2B fell 26 and 31 ps later at ss. A chain of 0.7/1.4 then 0.9/1.8
   um saved 1.4 fJ more at ss, but PHI2B fell 13 ps later. A PHI1 chain of
   0.8/1.6 then 1.2/2.4 um with a PRE stage of 1.5/3 um left PRE 73 ps to
   spare at 0.2 VDD at ss against 89 ps, and one of 0.6/1.2 then 1/2 um with
   PRE at 1.8/3.6 um cost 305.6 fJ idle but left 78 ps. The PCB NAND with a
   0.3 um PHI2 NMOS brought PCB to 0.2 VDD 18 ps after 7.0 ns at ss (three
   window errors), so that device is 0.5 um.

3.11 WS charged from VDD or from WQB
   control, bench control at tt and ss: a 2 or 5 um thick-oxide NMOS from
   VDD to WS, gated by ws_true, cut the VDDH of a write after an idle cycle
   by 24 or 38 fJ but raised its VDD by 24 or 44 fJ, because its VDD gate
   stops it near VDD - Vth, and ws_delay at ss grew from 1540 to 1550 and
   1570 ps. Sharing WQB's charge into WS through a thin-oxide diode and a
   3 um thick-oxide NMOS on ws_true gave 1544.9 against 1545.1 fJ, with
   ws_delay at ss 1580 ps. A return path from WS to VDD through two
   thick-oxide PMOS gated by wsh_b and wsh opened while ws2p was still on
   and shorted VDDH to VDD: the VDDH at the end of a write rose from 194.7
   to 304.3 and 414.8 fJ, and WS fell 98 and 201 ps later at tt. All three
   were reverted.

3.12 Narrower WS pull-down
   control, bench control at tt and ss: ws2n at 2 or 1.5 um in place of 3
   um saved 22 or 33 fJ of VDDH at the end of a write, but WS fell 190 ps
   later at tt, which also lengthens the overlap of section 1.14, and at
   1.5 um WS reached 0.1 VDDH 30 ps after 8.0 ns at ss (two window errors).
   Not kept.

3.13 Wide devices in one finger
   control, bench control at ss: drawn as one finger, the 6 um wsh_b
   pull-down brought WS to 0.9 VDDH 110 ps later (1530 against 1420 ps).
   The wide devices are now in fingers. The PCB PMOS at 7 um in four
   fingers brought PCB to 0.9 VDD 6 ps after 10.0 ns at ss (three window
   errors), so it stays at 10 um.

3.14 Control clock energy still over its budget
   control, benches control (all five corners) and write_energy (tt): the
   PCB NAND now takes PHI2 directly, the read flag is set only in reads,
   the PHI2 chain is 0.8/1.6 then 1/2 um, the PHI1 chain 0.7/1.4 then
   1.1/2.2 um with PRE at 1.8/3.6 um and PHI1B at 0.4/0.8 um, and the wide
   devices are drawn in fingers. An idle cycle costs 308.4 fJ at tt against
   351.5 fJ, a write after an idle cycle 495.9 fJ of VDD and 1014.8 fJ of
   VDDH against 540.4 and 1047.3 fJ, and every window is met at all five
   corners with no margin narrower than before. In bench write_energy the
   control costs 6.37 fJ a column against 7.06 fJ (budget 4 fJ), and
   column_fj fell from 115.4 to 114.65 fJ. Of the idle cycle, 202 fJ is the
   fixed load of PRE, PHI1B and PHI2B.

4 Macro
-------

4.1 WR held low by 64 latch keepers
   konvel, a 40 ns run of the pattern deck at tt: when PHI2 opened the input
   gates of the 64 bit-line drivers, WR fell from 1.2 V to 0.12 V and stayed
   there, so no bit-line driver took the write and no bit line moved. Each
   driver's WR latch had a static keeper, and 64 of them together sank more
   current than the WR driver of control could source. The keepers of the WR
   and data latches in bl_driver are now cut while PHI2 is high, so the input
   never fights them.

4.2 One data pin loading 64 latches
   konvel, same run: the copy that stands for the other 63 columns hung on the
   critical column's D pin and its 1 kohm source. The copy now has its own
   pin, D_OTHER, fed through 1 kohm / 63 from the same stimulus, as 63 data
   pins in parallel would be.

4.3 Writes after a read or a no-op short of swing at ss
   konvel, pattern bench at ss and sf: every write that followed a read or a
   CS = 0 cycle lifted its bit line to only 56% (ss) and 84% (sf) of the
   phase, though the data still read back right. WR sagged to 0.72 V when
   PHI2 opened the 64 WR latches, so the latched write state rose slowly, and
   the write-state level shifter of bl_driver, whose thick-oxide NMOS sees only
   1.08 V of gate drive at ss, did not flip until PHI1 was rising. M2 was then
   still on and held the isolation node at 1.5 V, so it never bootstrapped.
   The WR driver of control is now four times wider (NMOS 6 um, PMOS 12 um),
   and both level shifters of bl_driver have 2 um NMOS against 0.3/1 um PMOS.
   In a 45 ns run of the pattern deck at ss the write state now flips at
   27.8 ns and the first write after the idle cycles reaches 100% of the
   phase.

4.4 Other 63 columns without their drawn wiring
   konvel, bench write_energy at tt: the copy that stands for the other 63
   columns held bl_driver and precharge as bare schematics, with no wire on
   their internal nets, and no sense amplifier, so the figure of 81.7 fJ a
   written column counted the drawn wiring of one column in 64. With the
   capacitance that the slice extracts on the internal nets of bl_driver and
   sense_amp added to the copy (circuits/bl_driver_drawn.spice and
   circuits/sense_amp_drawn.spice, written by layout/drawn_wiring.py) and the
   63 sense amplifiers added, the same circuit gives 140.8 fJ, and a changed
   write after a CS = 0 cycle 178.0 fJ against 106.1 fJ. The sense
   amplifiers account for 2.5 fJ of it (run without them, 143.4 against
   145.8 fJ, final sizes). The rest is the drawn driver: latch nodes of 7 to
   10 fF at VDD, shifter nodes of 2.1 to 2.4 fF and a bleeder node of 5.2 fF
   at VDDH. The copy keeps the drawn wiring, so column_write_energy and
   write_after_idle are no longer met (signoff/pending).

4.5 Layout estimate of the kit's models counted twice in the copy
   konvel, bench write_energy at tt: the devices of bl_driver_drawn and
   sense_amp_drawn, and the access devices of column_load, kept the kit's
   default pre_layout = 1, under which the MOS models add their own estimate
   of gate overlap and fringe, while the extracted wiring on the same nets
   already holds both. A copy of bl_driver_drawn driven beside the extracted
   slice with the same edges (slice_changed deck, tt) took 72.4 fJ of VDDH on
   a changed write where the slice's own driver took 62.9 fJ, and 49.9 fJ
   with no wiring at all. With pre_layout = 0 written by both generators, as
   the extraction writes it, column_fj fell from 128.76 to 115.45 fJ and
   changed_after_idle_fj from 164.88 to 148.99 fJ (design runs on the
   circuits of the time).

5 Layout
--------

Figures in this section are extracted (capacitance only) unless a run is
named schematic.

5.1 Bootstrap nodes on long tracks
   column_slice, bench slice_write_read at tt: the first drawing of bl_driver
   by the row generator, one track a net with its risers at the edge, put 10 fF
   on each isolation node and 9 to 15 fF on ls, lsb and ws, and the written
   bit line reached 54% of VDD. Metal1 bridges between facing columns, local
   gate links, risers placed by each net's span and a hand order of the
   thick-oxide row brought it to 85%.

5.2 Coupling between packed tracks
   column_slice, bench slice_write_read at tt: with the tracks at a 0.42 um
   pitch the write-state latch missed PHI2 and the bit line reached 73%. At a
   0.63 um pitch in bl_driver it reached 99.5% at tt, but only 62% at ss,
   where the long-L write-state shifter raised ws too late on its drawn load.

5.3 Bit line over 65 fF
   column_slice, bench slice_bitline at tt, ss and ff: the 64-cell bit line
   read 65.8 to 67.1 fF against the 65 fF of Konvel Architecture, section 10,
   from about 16 fF of periphery and drawn access drains (ad 0.1005p, pd
   1.34u, the PCell's least at w = 0.15 um) twice the schematic's. The BL and
   BLB bus moved to Metal5 over the input pair, supply straps to the array
   edge, empty tracks beside the lines, a shorter driver and Metal1 supply
   rails on every periphery row bring it to 62.7 fF at tt and 63.5 fF at ss.
   The schematic cell now carries the drawn junctions.

5.4 Hand-placed bl_driver core
   column_slice, bench slice_write_read: with the bootstrap core drawn by hand
   in five rows (VDD latch and clamp select, VDDH shifter PMOS, one
   thick-oxide row with M3A and M3B sharing PHI1, M4 and the bleeders), the
   isolation nodes carry 1.36 and 1.38 fF of wiring and ls and lsb 1.96 and
   2.15 fF, against 2.28, 1.42, 4.07 and 3.65 fF drawn by the generator. The
   latch nodes dq and dqb stay at 8.3 and 9.6 fF, because dq reaches gates in
   four rows. At ss the bit line rose from 83.7% to 86.6%, still short of
   95%, because the isolation node's wiring couples mostly to VSS. Ordering
   the latch rows by annealing, moving the dqb clamp to the row end, and
   wider spacing of BL and BLB did not help.

5.5 Changed writes short of swing at ss in the macro
   konvel, pattern bench at ss with the extracted slice (M3 at 2.5 um): every
   write whose data differed from the previous write lifted its bit line to
   only 51.6 to 70.1% of the phase, while writes of unchanged data reached
   99.1 to 100% and every read came back right. The new rail's isolation
   node started only at 0.46 to 0.90 V when PHI1 rose, against about 1.3 V,
   because the data level shifter began to flip only about 3 ns after PHI2
   rose. The drawn latch nodes dq and dqb carry 8.3 and 9.6 fF against about
   2 fF on the schematic, and the shifter's pull-up is current-limited by
   design, so the latch and the shifter are slow on the drawn load. The slice
   bench did not show it, because its writes follow reads. The shifter's
   pull-down, M2 and the input gate are now wider (1.19, 1.20), the latch is
   drawn as a compact block (5.10), and bench slice_changed holds back-to-back
   changed writes with the full column load.


5.6 Latch drawn between the core and the clamps
   column slice, a copy of the slice_write_read deck with three changed
   writes at ss (1.19): with the VDD latch drawn above the thick-oxide core,
   the bleeder diodes moved farther from their devices, nba1 rose from 5.16
   to 6.87 fF and nbb1 from 2.57 to 3.61 fF, the bleeder nodes took charge
   from the isolation node in the boot (1.865 V against 1.939 V at 32 ns)
   and the changed write reached 91.9% against 97.7%. With those two nets'
   wiring scaled by 0.7 in the extracted netlist it reached 95.7%. The latch
   is now a two-row block at the bottom of the driver, with the diodes kept
   beside the core.

5.7 Mirrored latch block
   Same deck at ss: with dq on the right of the latch block, the riser of
   clamp_blb was pushed to the row end on 9 to 10 um tracks (6.24 fF) and the
   changed write took 32.5 fJ from VDD against 28.5 fJ. The block is drawn
   unmirrored, with dq and dqb leaving from their gate lines.

5.8 Gate tracks of fixed height
   column slice, DRC and LVS: the first hand-drawn latch placed its gate
   lines at fixed heights, so with XMDGP widened to 0.6 um DRC failed
   (Gat.c, Gat.f, Cnt.f, Cnt.j, M1.a, M1.b) and LVS lost one PMOS. The gate
   lines are now placed from each row's tallest device.

5.9 Shifter nodes taken from the bottom of the core row
   Same deck at ss: ls and lsb taken down from the bridges at the bottom of
   the core row grew ls from 2.12 to 2.67 fF and the isolation nodes from
   1.47 to 1.52 fF, and the changed write's VDDH rose from 58.2 to 65.7 fJ.
   The cause was not found, and the change was reverted.

5.10 Compact latch block, wiring left
   column slice, signoff run of signoff/column_slice.toml (SIGNOFF PASS) and
   the same deck at tt: the hand-drawn latch block (PMOS row under NMOS row,
   each pair's gates on one poly line, outputs joined by short Metal2 lines)
   cut dg from 2.40 to 1.16 fF, wrb from 3.40 to 1.24 fF, dq from 7.24 to
   5.03 fF, dqb from 9.59 to 6.29 fF and the clamp nodes from 4.63 and 4.16
   to 3.82 and 3.58 fF, and the changed write's VDD from 46.5 to 41.5 fJ
   (tt). dq and dqb keep about 2 fF in their poly and gate lines and an 8 um
   riser across the shifter row, the clamp nodes climb 16 um to M4, and ls,
   lsb and the bleeder nodes were not redrawn.

5.11 Shifter output dropped at its column
   column slice, DRC: ls taken down from XMLB's drain column came 0.18 um
   from XMLB's gate stub in Metal2, against the 0.21 um of rule M2.b. It now
   leaves from the middle of the Metal1 bridge between XMLB and XM2A. Unlike
   5.9 it takes no track, so ls fell from 2.12 to 1.81 fF and the changed
   write of bench slice_changed at tt from 106.38 to 100.88 fJ.

5.12 lsb joined beside ls
   column slice, bench slice_changed at tt: lsb alone in Metal2, with XMPB's
   gate taken in Metal2 over the Metal1 link of ls and beside ls up to its
   jog, raised the ls-lsb coupling from 0.32 to 0.43 fF, and the changed
   write rose from 100.88 to 101.65 fJ though lsb fell from 2.05 to 1.83 fF.
   The Metal2 now passes below the link and lsb turns away just above the
   shifter (0.34 fF, 100.32 fJ).

5.13 Both shifter outputs turning early
   column slice, bench slice_changed at tt: turning ls early as well put it
   0.18 um from the VDDH tap stub and raised its coupling to VDDH from 0.32
   to 0.43 fF, for 100.94 fJ. Only lsb turns early.

5.14 Clamp riser pushed to the block's edge
   column slice, bench slice_changed at tt: while lsb still had a riser
   between the bit-line buses, clamp_bl found no room there and rose at the
   block's edge, so it grew from 3.15 to 5.70 fF and the changed write to
   103.5 fJ. With lsb joined directly the clamp risers are searched outwards
   from M4's gate, and the coupling between the clamp nodes fell from 0.77
   to 0.25 fF.

5.15 Changed write of the slice still over 100 fJ
   column slice, bench slice_changed at tt: with the bleeder diodes drawn
   directly above their devices (nba1 from 5.17 to 1.58 fF, nbb1 from 2.65
   to 1.21 fF), ls and lsb taken straight to the shifter (1.76 and 1.84 fF)
   and the clamp nodes at 3.03 and 2.95 fF, the changed write costs
   100.35 fJ (phase 18.67, VDD 17.83, VDDH 63.85) against 110.03 fJ, and the
   lines reach 98.98% at ss against 95.24%. dq and dqb still carry 4.9 and
   6.2 fF in the latch block and its riser, and the clamp nodes climb 16 um
   to M4. The gaps above the bleeders widen the slice from 27.55 to
   31.30 um. With this drawing and the write-state latch of 3.9, the pattern
   bench at ss reaches 99.4% on every write (extracted slice in the macro,
   design run), against 95.9% with the latch block of 5.10 alone. The
   energy rows are still missed (4.4).

5.16 Coupling between the latch, clamp and shifter nets
   column slice, bench slice_changed at tt and signoff run of
   signoff/column_slice.toml (SIGNOFF PASS): the risers and tracks of the
   latch, clamp and shifter nets were redrawn for less coupling between
   nets that swing apart. The clamp line takes its via clear of the
   endcap, the WQB via moved, the latch and clamp risers keep 0.70 um from
   the supply buses, WS takes the track after the latch nodes with the
   tracks beside it empty, and dqb and clamp_bl, which rise together, may
   run 0.84 um apart. With the devices of the time the write of 0 fell from
   114.16 to 110.68 fJ and the write of 1 from 100.00 to 97.13 fJ, the lines
   reached 99.26% at ss, and the slice measures 3203.4 um2. These variants
   were drawn and measured in the same way and not kept: dq paired with
   clamp_blb, risers 0.85 um from the buses, the riser of dq taken from
   XMLA, WS on the track nearest its row, the cross-coupled PMOS 0.9 um
   apart, and wider track pitches. Their figures were not carried into
   this record.

5.17 Notch between a rail column and its bridge
   column slice, DRC: with XMLA at 0.6 um the Metal1 column that joins its
   VSS drain to the rail above the row started 0.02 um above the Metal1
   bridge to XMRB's VSS column, a notch against the 0.18 um of rule M1.b. A
   rail column that the next device bridges now reaches down to the
   bridge.

5.18 Pre-lift devices in the thick-oxide row
   column slice, bench slice_changed at tt and ss and signoff run of
   signoff/column_slice.toml: XMQA and XMQB share a drain column with the
   shifter outputs, but a column of the row joins only two devices, and ls
   and lsb now have three each. A plan word A/B stands device B over
   device A with their shared column joined in Metal1, so XMQB stands over
   XM2A and XMLA over XM2B. Their dq gates meet on a Metal3 line inside the
   row, dqb reaches XMQA on the gate channel with an empty track on each
   side, both take VDD from the track that feeds the bleeder gates, and the
   latch and clamp risers keep 0.95 um from the supply buses. Runs of the
   extracted netlist with one net's capacitance raised put the cost of each
   fF to ground in the write of 0 at 6.1 fJ on lsb, 5.6 fJ on iso_blb,
   1.48 fJ on dqb and 1.46 fJ on clamp_bl, and about none on dq, ls and
   clamp_blb, while each fF between dq and VDD costs about 1.4 fJ, since dq
   falls and VDD recharges the coupling. The drawings below were not kept
   (write of 0 and write of 1 at tt, XMLA and XMLB at 0.6 um).

   ============================  ==========  ==========  ====================================
   Drawing                       Write of 0  Write of 1  Cause
                                 (fJ)        (fJ)
   ============================  ==========  ==========  ====================================
   dq gates in the gate channel  102.39      86.38       dqb beside WS, WS to dqb +1.0 fF and
                                                         WS to dq +1.1 fF
   dqb gates joined in the row   102.29      84.60       dq beside the VDD track, dq to VDD
                                                         +1.7 fF (its first drawing failed
                                                         Metal2 minimum area)
   both crossings in the row     100.97      87.22       lines 0.70 um apart, dq to dqb
                                                         +0.35 fF
   shifter PMOS 0.80 um apart    99.76       88.54       with the other changes of the kept
                                                         drawing, lsb +0.02 fF
   clamp_bl rising at its PMOS   99.08       88.69       WQB via at column 8, write of 1
                                                         higher
   ============================  ==========  ==========  ====================================

   The kept drawing gave 99.13 and 88.53 fJ and 98.77% at ss. Against the
   slice before the pre-lift devices, the wiring of dq rose from 4.38 to
   5.19 fF, dqb from 5.47 to 6.39 fF, ls from 1.52 to 1.67 fF and lsb from
   1.64 to 1.81 fF, and the slice grew from 3203.4 to 3216.5 um2 for the
   extra track. With XMLA and XMLB at 0.5 um the write of 0 is 98.54 fJ,
   the write of 1 88.16 fJ and the swing at ss 98.59%.

5.19 Isolation node on risers at the column pitch
   column slice at 5 um, bench slice_changed at ss: in the first drawing at
   two column pitches each isolation node carried 5.7 fF of wiring, and the
   lines reached 61.2% with a 1.56 V boot. The node's riser ran 8 um beside
   other risers (2.2 fF to nba1, 1.6 fF to ls). M2 and MR now share the
   isolation column right under M3's gate, the bleeder's first device stands
   upright beside M3, and all three meet on one Metal1 line: 0.84 fF, and
   98.6% at ss.

5.20 Bit line over 65 fF with the drawn sense amplifier
   column slice at 5 um, bench slice_bitline at ss: 68.1 fF, from Metal4
   supply buses beside the cells and supply risers beside the bit lines. The
   cell buses moved to Metal3 at the frame edges, the supplies pass the
   sense amplifier on Metal5 at the edges, its SAE rails are joined on Metal5
   over the centre line, and tracks are shared: 64.86 fF.

5.21 Bleeder diodes off the bit-line path
   column slice at 5 um, benches slice_bitline and slice_changed at ss:
   moving the bleeder diodes below the clamps shortened the bit line to
   about 64.5 fF, but lengthened ls and lsb or dq and dqb and nba1, and the
   swing at ss fell to 94.0% (diodes between the pre-lift and charging rows)
   or 92.0% (below the shifter). The diodes stay above the clamps.

5.22 Driver wiring above the 24 um drawing
   column slice at 5 um, bench write_energy at tt: at 5 um the driver
   stacked into 11 rows, so dq and dqb reached gates over 6 rows on 17 to
   20 um risers, and the Metal3 channel tracks sat at minimum pitch (about
   0.25 fF/um extracted). Against the 24 um drawing, ls and lsb rose from
   1.67 and 1.80 to 3.88 and 3.75 fF, dq and dqb from 5.17 and 6.39 to 9.75
   and 11.11 fF, and the clamp nodes from 2.97 and 2.94 to 4.93 and
   4.51 fF. Metal5 risers 0.84 um apart for nets that swing apart, shared
   tracks, empty tracks between PHI2 and PHI2B (their coupling over 63 slots
   from 88 to 40 fF) and beside ls and lsb (-0.5 fF each), and the shifter
   between its pull-downs and charging devices took the driver's wiring from
   55.0 to 50.0 fF (summed) and the changed write from 133.2 to 129.1 fJ,
   against 98.4 fJ with the 24 um drawing. A 0.63 um track pitch saved
   1.7 fF and was not kept. With the old wiring file for the other 63
   drivers the write was 104.7 fJ, and with the old track estimates
   127.2 fJ, so about 28 fJ came from the driver's wiring and 6 fJ from the
   tracks. The model's ratio_a50 rose to 0.893 and its P, with the tracks'
   extracted load in the control run, to 44.0 fJ. The floorplan was then
   compacted (5.29).

5.23 Tiling at the frame edges
   column slice at 5 um, KLayout DRC of the slice beside its mirror images:
   edge via spacing, the bleeder's thick-oxide gate 0.06 um past the edge,
   and pSD notches. The edge risers stand 0.21 um inside the frame, Metal5
   lines run on the edges, the bleeder device at 0.31 um, and the implants
   reach the edge.

5.24 Sense-amplifier dummies kept by LVS
   sense_amp cell, LVS and reset energy at tt: dummies with source and drain
   on DP or DN and gate on VSS were not dropped by LVS (15 NMOS in the
   layout against 11 in the schematic), and added gate overlap and junction
   to DP and DN, so the extracted reset cost 100.7 fJ a read (the schematic
   with them 78.8 fJ against 46.2 fJ without). Each dummy's gate now sits
   on the net it shares diffusion with, so it is shorted and dropped, and
   the reset costs 88.7 fJ.

5.25 Gate pads beside contact columns
   sense_amp cell, DRC: gate pads 0.14 um from their row's contact columns
   failed M1.b in 51 places, and vias at Metal2 jog ends needed endcaps
   (M2.c1, 12 places). The pads stand at least 0.18 um off the rows.

5.26 Sense-amplifier reset energy above the first drawing
   sense_amp cell, reset bench at tt (VDD energy in the 3 ns after SAE
   falls, 50 mV input): the mirrored cell costs 88.7 fJ a read against
   62.1 fJ for the first drawing on the same bench, and its schematic with
   the drawn junctions 58.3 fJ. Without its wiring capacitance it costs
   75.6 fJ, so 13.1 fJ is wiring, and most of the rest is the junction of
   the common-centroid quads, where every finger has its own source and
   drain. Dummies tied to VSS in the input rows were not tried. Not fixed.

5.27 Sense-amplifier edge vias that did not tile
   sense_amp cell beside its mirror image: the Via1s on the VDD and VSS
   edge lines sat at x = 0.11 um, so their mirrored twins came 0.03 um away
   against the 0.22 um of V1.b (6 errors in the pair at x = 5). Widening the
   edge line left a 0.13 um Metal2 notch (M2.b). The vias stand 0.215 um
   inside the frame on widened Metal2 pads, and the rail via 1.00 um inside
   on a Metal2 jog. The pair (the slice and its mirror image about x = 5)
   is now a DRC and LVS cell of the slice's sign-off. A pair drawn 1 um
   apart fails its LVS with the tracks open, which shows that the check
   sees the abutment.

5.28 Read too slow at ss on the drawn amplifier
   read_margin at ss, extracted slice: Q crossed VDD/2 at about 15.35 ns,
   after the 15.25 ns check instant, in every sample, because the drawn
   amplifier's SAE-to-Q delay was 1206 ps against 872 ps for its schematic
   (wiring on OUTP, OUTN, DP and DN, 0.40 um tail). The tail was widened to
   0.80 um (two fingers): 880 ps on the cell at ss, and Q at 15.111 to
   15.147 ns in all 30 samples at ss. The 3-sigma offset on the extracted
   slice is 24.2 mV at ss and 29.3 mV at ff (50 samples each), and the
   reset costs 1.1 fJ more a read at tt. The check is now the project row
   read_in_time.

5.29 Driver floorplan compacted at the column pitch
   column slice at 5 um, bench write_energy at tt and the model bench at
   tt, each step kept on the one before. Wiring is given as ls/lsb,
   dq/dqb and clamp_bl/clamp_blb in fF (nba1/nbb1 3.00/2.35 and the
   isolation nodes 0.84/0.83 throughout). The table below lists the steps.

   ====================================  ===============================  ==========  ======================
   Step                                  Wiring (fF)                      column_fj   Model at tt
                                                                          (fJ)
   ====================================  ===============================  ==========  ======================
   drawing of 5.22                       3.88/3.75, 9.75/11.11,           129.1       ratio 0.893
                                         4.93/4.51
   latch risers beside the clamp node    3.30/3.60, 9.35/10.22,           124.09
   that rises with them, pads joined     4.81/4.40
   in Metal1, shifter taps above the
   row, VDDH under ls/lsb
   ls/lsb risers at 1.20/3.80, an        3.22/3.03, 9.58/10.20            121.99
   empty track beside VDDH
   XMPB's gate joined to lsb in Metal1,  3.19/2.55, 9.10/9.67             117.88
   ls/lsb on one track above the
   shifter
   PHI2B on the driver's bottom track    same                             116.88      ratio 0.825, I 76.85,
   (2.83 against 3.59 fF a slot)                                                      P 49.69
   XMPA's gate joined to ls in Metal2    2.65/2.55, 9.03/9.65,            116.01      ratio 0.813, I 74.91,
                                         4.80/4.40                                    P 47.95
   ====================================  ===============================  ==========  ======================

   These variants were not kept: the dq riser on Metal4 with lsb's at
   4.16 (dq to dqb from 1.40 to 0.69 fF, but the control block from 8.71
   to 9.58 fJ, 117.48 fJ), the gates of XMSB and XMSA on the pads' side
   (117.39 fJ), a 0.56 um Metal3 pitch (no change), XMQB and XMLB sharing
   the ls column (DRC Gat.d, their widths differ), the dqb riser at 2.30
   (dq to dqb from 1.98 to 4.39 fF), and the isolation-node row reordered
   on the BLB side (M4.b). A first track of dq reached the segment of wrb
   on a shared track, and LVS merged the two nets. In a write of 0 dqb
   and clamp_bl are charged from VDD, while in a write of 1 dq is charged
   from D through the input gate, so the slice takes 42.2 fJ from VDD in a
   write of 0 against 26.6 fJ in a write of 1. The rest of the gap to the
   24 um drawing is spread over dqb (a 20 um Metal5 riser and about 12 um
   of Metal2 stubs), ls and lsb and the clamp risers. The slice stays
   within its rows at ss (bit line of 64 cells 64.884 fF, swing 99.88%),
   and the energy rows column_write_energy and energy_ratio are missed.

5.30 Empty tracks beside dqb and the clamp nodes
   column slice at 5 um, bench slice_changed at tt on a scratch
   extraction, and the model and write_energy at tt. Moving the latch
   devices or their risers did not pay. Row 3 reordered, so that XMDIP's
   dqb column stands over XMDIN's, cut dqb from 9.65 to 9.19 fF and
   clamp_bl from 4.80 to 4.25 fF, but the write of 0 rose from 111.49 to
   111.72 fJ, because dq to dqb rose by 0.29 fF, and the drawing failed
   M2.b. Risers of dq, dqb and the clamp nodes moved by 0.07 to 0.12 um
   failed M4.b or gained under 0.1 fJ. What paid was an empty track between
   dqb and a neighbour in channels 2 and 3 and between the clamp nodes and
   VDD (channel 3) and nba1/nbb1 (channel 9), with dqb's riser at x = 1.95.
   Together they cut dqb from 9.65 to 9.18 fF, the clamp nodes from 4.80
   and 4.40 to 4.42 and 4.24 fF and nbb1 from 2.35 to 2.26 fF. The write of
   0 fell from 111.49 to 110.40 fJ and the write of 1 from 97.84 to
   96.48 fJ. Against the same tree with the drawing of 5.29, the model's I
   fell from 74.91 to 73.82 fJ and F from 27.40 to 27.32 fJ, P rose from
   47.95 to 48.08 fJ, the ratio at activity 0.5 went from 0.788 to 0.781,
   and column_fj fell from 116.0 to 114.7 fJ. The slice grew from 127.45 to
   129.13 um, and the bit line of 64 cells at ss from 64.88 to 64.93 fF. A
   fifth empty track, between WR and dqb in channel 0, saved 0.05 fJ on the
   slice but lengthened the PHI2, PHI2B and WR risers, so the array's
   PHI2-to-WR coupling rose from 127 to 133 fF, F to 27.52 fJ and P to
   48.54 fJ, and it was not kept. Tracks beside ls and lsb (channel 5 or 6
   reordered) added 0.1 to 0.3 fF to each and cost 0.4 to 1.5 fJ.

6 Model Bench and Conventional References
-----------------------------------------

Figures in this section are from the model bench and its block runs at tt
(drawn slice in the macro, the other blocks schematic) unless named.

6.1 Conventional bit-line driver too slow
   bl_driver_conv: PHI1B falls 1.09 ns after PHI1 starts to rise, which
   leaves 0.57 ns to reach the 1.663 ns at which bl_driver's line reaches
   95%, and the first drivers had the window NOR and its inverter on the
   timed path. Wider clocked inverters stopped gaining at 1.85 ns. Drivers
   with a predriver for each output device reached 1.647 ns at 19.9 fJ an
   unchanged write, and a window device shared between them cost more
   (24.3 fJ) because its node toggled. The kept driver makes each output
   gate a latch node that the window sets from the data, with an
   output-enable latch that WQB clears, so an unchanged write switches only
   the window's clock gates: 1.655 ns at 9.4 fJ unchanged and 119.5 fJ
   changed. S fell from 32.4 to 21.8 fJ and the ratio moved from 0.688 to
   0.740. The sizes swept are listed below (energy per column, PHI1B's
   charge included after the first row).

   ==================================================  ========  =============
   Driver and sizes (um)                               t95 (ns)  Unchanged /
                                                                 changed (fJ)
   ==================================================  ========  =============
   clocked inverters, stacks 0.6/0.3, PHI1B not        3.19      7.8 / 97.9
   counted
   clocked inverters x3, enb 1.2/0.6                   2.07      19.6 / 121.8
   clocked inverters x5, enb 1.8/0.9                   1.90      30.4 / 139.4
   clocked inverters x8, enb 2.4/1.2                   1.85      45.0 / 163.7
   x3, window NOR 0.8, enb 0.8/0.4                     1.94      19.5 / 121.7
   x4, NOR 1.2, enb 1.2/0.6                            1.77      27.6 / 133.3
   x5, NOR 1.6, enb 1.6/0.8                            1.66      36.1 / 145.1
   predrivers, output 1.2/0.6, NAND 0.6, NOR 0.6       1.763     18.5 / 117.8
   predrivers, output 1.4, NAND 0.7, NOR 0.7           1.688     20.3 / 120.6
   predrivers, output 1.6, NAND 0.8, NOR 0.8           1.632     22.1 / 123.5
   predrivers, output 1.6, NAND 0.6, NOR 0.8           1.633     20.8 / 121.7
   predrivers, output 1.6, NAND 0.5, NOR 0.8           1.635     20.1 / 120.8
   predrivers, output 1.6, NAND 0.6, NOR 0.6           1.647     19.9 / 120.8
   predrivers, output 1.5, NAND 0.6, NOR 0.8           1.656     20.4 / 121.0
   shared window device, output 1.2, 1.6, 2.0          1.753,    20.4, 24.3,
                                                       1.625,    28.2 (unchanged)
                                                       1.548
   latch, output 1.6, clocked-inverter NMOS 0.6,       1.655     9.4 / 119.5
   NOR 0.6 (kept)
   latch, clocked-inverter NMOS 0.8                    1.645     10.2 / 121.0
   latch, output 2.0, NMOS 0.8, NOR 0.8                1.546     11.0 / 123.6
   latch, PMOS side 0.6, enb 0.3/0.6                   1.675     12.4 / 123.4
   latch, output 1.5                                   1.683     9.4 / 119.0
   latch, PMOS side 0.45, output NMOS 0.4              1.654     10.7 / 120.7
   ==================================================  ========  =============

   The 1.683 ns drawing is cheaper by 0.4 fJ but later than bl_driver, so it
   was not kept.

6.2 Conventional word-line and address drivers
   wl_driver_conv and addr_driver_conv were resized together in each run,
   against 1.576 ns (word line) and 1.542 ns (predecoded line) for the
   energy-recovery drivers. Sizes are the NOR PMOS, the inverter NMOS/PMOS
   and the output NMOS/PMOS, and energies are per write for the whole
   macro. The kept sizes are v6 for the word line and v4 for the address
   line. v5's word line (1.712 ns) and v6's address line (1.633 ns) were too
   late.

   ===  =========================  ========  ================  =========================  ========  ====================
   Run  Word-line sizes            t95 (ns)  Row / PHI1B (fJ)  Address sizes              t95 (ns)  Address / PHI2B (fJ)
   ===  =========================  ========  ================  =========================  ========  ====================
   v1   0.8 / 0.8/0.4 / 1.0/3.0    1.420     156 / 136         0.8 / 0.8/0.4 / 0.6/2.0    1.406     236 / 55
   v2   1.2 / 1.5/0.5 / 1.5/5.0    1.341     176 / 196         1.2 / 1.2/0.4 / 1.0/3.0    1.359     267 / 68
   v3   0.6 / 0.6/0.3 / 0.8/2.0    1.517     147 / 109         0.6 / 0.6/0.3 / 0.5/1.5    1.455     221 / 50
   v4   0.45 / 0.45/0.3 / 0.6/1.5  1.620     142 / 89          0.45 / 0.45/0.3 / 0.4/1.2  1.509     211 / 46
   v5   0.4 / 0.4/0.3 / 0.5/1.2    1.712     139 / 83          0.4 / 0.4/0.3 / 0.3/1.0    1.555     206 / 44
   v6   0.5 / 0.5/0.3 / 0.7/1.8    1.554     145 / 96          0.3 / 0.3/0.3 / 0.3/0.8    1.633     200 / 42
   ===  =========================  ========  ================  =========================  ========  ====================

6.3 Control block counted twice in the model
   model bench: the control block read 10.1 fJ a column against 4.9 fJ in
   the macro, because the charge that the held control lines (WS during the
   bootstrap, PHI2B, PCB) take by coupling in a block run was counted as
   charge that the control draws. The charge of a control-made input is now
   counted only while its source rises or stays high, with its sign: 5.20 fJ
   against 5.49 fJ in the macro's transistor run.

6.4 Model against one direction of write
   model bench: the first comparison took a write of 1 only, 79.6 fJ in the
   block runs against 85.0 fJ in the macro (6.8%). A changed write is now
   the mean of a write of 0 and a write of 1, in both, and row 1 starts at
   1, so no cell flips in a measured cycle. The block runs then give
   88.96 fJ against 89.07 fJ in the macro (0.12%). The write_energy bench
   keeps the write of 0 alone, the costlier direction, for the
   specification's 100 fJ row.

6.5 Read after a write
   model bench: a read after a write costs 418.6 fJ a column against
   192.0 fJ after a read, of which the precharge alone draws 352 fJ, and the
   macro run shows the same. PCB falls while WQB is still rising, so the
   clamps of the written lines still hold when the precharge starts. This is
   design-review case C2, seen here at tt. Not fixed (pending review_C2).

6.6 Longer step cap on the pattern
   pattern at tt: the step cap of the pattern's .tran was tried at four
   values, each in one design run (make pattern-step compares the kept cap
   with 50 ps).

   =========  ===========  ===========  ===========  ==============================
   Cap (ps)   CPU minutes  Clamped (%)  Boot (V)     Result
   =========  ===========  ===========  ===========  ==============================
   50         5.11         3.727        2.6077       reference
   100        4.21         3.755        2.6081       kept
   200        4.07         3.705        2.6084       3% faster, figures within
                                                     resolution
   300        stopped      none         none         timestep too small at
                                                     290.8 ns in the checkerboard
   =========  ===========  ===========  ===========  ==============================

   The step is set by the phases' continuous ramps rather than by the cap,
   so a longer cap does not halve the CPU time. The 100 ps cap is kept,
   because 200 ps saves 3% and 300 ps already fails at tt.

6.7 Planted fault that the energy row did not catch
   faults: the circuit fault that moves a figure of the model must fail a
   row that passes. A control squaring stage with its NMOS ten times too
   wide raised column_fj from 98.40 to 98.74 fJ, and with both devices ten
   times too wide to 100.21 fJ, which catches it by 0.2 fJ only. A
   squaring stage whose PMOS takes the other phase stopped the macro
   writing, so column_fj fell to 24.2 fJ and the energy row passed. The
   kept fault gives the word-line driver's M3 25 um in place of 2.5 um:
   column_fj 101.04 fJ (write_energy at tt), and the row block rises from
   1.72 to 4.05 fJ a column, so the model's F moves with it.

6.8 Datasheet waveform bench on the flat slice
   datasheet_waves at tt: `.ic v(xmacro.xcolumn.xcell0.Q)` gave an ngspice
   syntax error, because the critical column is the extracted slice, which
   is flat, so its nodes are named xcolumn.xcell0_q and
   xcolumn.xdriver_iso_bl. The deck uses those names, so it runs with the
   extracted slice only, not with --schematic.

6.9 Model bench stopped by its own time limit in CI
   CI at 7e8a99e: the model bench's runner stopped any ngspice run still
   going after 20 minutes (the pattern's runner after 35). On the CI
   machine the whole check took 33.9 minutes and 197 CPU-minutes, against
   6.5 minutes and 41.4 CPU-minutes on the 8-core design machine, and the
   row, row_conv and column_conv runs had not finished after 20 minutes, so
   the bench printed no figures and the sign-off failed. Both runners now
   wait for their runs with no wall-clock limit, because each run is
   bounded by its stop time and step cap and ngspice stops a run whose step
   falls below its minimum. signoff's own time-outs of the pattern and model
   benches were raised from 40 and 30 to 100 minutes to guard against a
   hung run.

6.10 Planted fault aimed at a row that now misses
   faults: the word-line M3 of 25 um (6.7) raised column_fj above 100 fJ,
   but the slice at the column pitch misses that row without the fault
   (116.0 fJ at tt), so the fault cannot turn a passing row and is listed
   as a miss. A WS buffer whose pull-up is 0.75 um in place of 7.5 um
   moves the model's P and fails control_windows with 2 wrong windows at
   each of the five corners (control bench, design runs on a patched copy).
   Its WS never reached 0.9 VDDH in the window, and the control's post
   script then printed ws_delay_ps as 0, because a missing crossing was
   dropped. It now counts as the whole search window.

6.11 Conventional references slower than the drawn slice
   model at tt: with the slice at the column pitch the energy-recovery bit
   line reaches 95% at 1.617 ns (1.663 ns before) and the tracks' extracted
   load slows PHI2B, so the conventional bit line reached 95% at 1.672 ns
   and the conventional predecoded line at 1.680 ns against 1.542 ns. The
   references were no longer of equal speed, which made S and B too low.
   They were sized again by the rule of 6.1 and 6.2, the lowest energy
   found that reaches 95% no later than the energy-recovery driver, each
   variant a whole model run at tt on a copy of the tree. Sizes are the
   bit-line driver's output PMOS and timed NMOS stacks, and the address
   driver's output PMOS, its PMOS stack and the NMOS of xb, in um.

   ===========  ===============  =========  =========  ======  ======  =======
   Bit line     Address          Bit line   Address    S       B       Ratio
                                 t95 (ns)   t95 (ns)   (fJ)    (fJ)
   ===========  ===============  =========  =========  ======  ======  =======
   1.6 / 0.6    1.2 / 0.45/0.45  1.672      1.680      24.18   111.23  0.813
   1.8 / 0.7    1.6 / 0.6/0.6    1.61724    1.611      24.81   112.48  0.800
   1.8 / 0.8    2.0 / 0.6/0.6    1.613      1.582      25.29   112.85  0.794
   2.0 / 0.8    2.0 / 0.8/0.8    1.575      1.565      25.47   113.71  0.788
   1.8 / 0.8    3.0 / 1.0/1.0    1.613      1.517      25.85   112.85  0.788
   1.8 / 0.8    3.0 / 1.2/1.2    1.613      1.509      26.02   112.86  0.787
   1.8 / 0.8    4.0 / 1.2/1.2    1.613      1.492      26.22   112.86  0.785
   ===========  ===============  =========  =========  ======  ======  =======

   The bit-line driver at 1.8 / 0.7 ties the energy-recovery line within
   0.03 ps, below the resolution of the crossing, so 1.8 / 0.8 is kept.
   The address driver at 3.0 / 1.0 / 1.0 is the first that reaches
   1.542 ns. The word-line reference (1.555 ns against 1.577 ns) was left
   as it was. With the kept sizes the model gives 0.788 at activity 0.5.

7 Energy of a data change
-------------------------

Figures in this section are from schematic runs at tt unless named. The
bl_driver figures are those of bench bl_driver, whose changed write before
any change costs 62.39 fJ (phase 12.73, VDD 12.63, VDDH 37.02), with an
isolation-node charge of 23.61 fJ, a data toggle of 12.11 fJ, a VDD side of
11.49 fJ and a changed write after a CS = 0 cycle of 58.62 fJ. The model
bench on the same circuits (critical column schematic, the other 63 columns
with their drawn wiring) gives ratio_a50 0.739, F 24.78, I 63.73 and
P 34.60 fJ. The schematic runs of the macro benches (model, write_energy,
pattern) were made by running their commands and decks on signoff's own
header and cells file with the second copies of precharge and bitcell
removed, because `signoff sim --schematic` writes those two subcircuits
twice and ngspice then stops on their m= instances.

7.1 Lift from VDD gated by the other shifter output
   bl_driver: the pre-lift devices XMQA and XMQB were replaced by a minimum
   thick-oxide NMOS from a node fed from VDD to each shifter output, gated by
   the other output, so that the lift passes the whole of VDD while the other
   output is still high, with a 0.3 um PMOS gated by the latch feeding each
   node (two devices added). The changed write rose to 65.12 fJ (VDD 18.99,
   VDDH 33.40): the isolation-node charge fell to 16.53 fJ, but the lift
   conducts only while its own output's pull-down (XMLA or XMLB, gated by the
   same latch node) is still on, and the two fight. The write after a CS = 0
   cycle rose to 65.08 fJ. Not kept.

7.2 Lift from the clamp nodes
   bl_driver: the same lift fed from clamp_bl and clamp_blb, which rise from
   VDD only on the rail that is to be written (no device added). The changed
   write rose to 67.57 fJ (VDD 15.51, VDDH 39.31) and the data toggle to
   19.12 fJ. The clamp node rises through two minimum PMOS while the other
   output falls, so the lift stops near 0.3 V, below the 0.45 V of the
   pre-lift it replaced, and the new gates load both shifter outputs. Not
   kept. An NMOS lift passes the whole of VDD only with a gate at least a
   threshold above VDD, and must not conduct once VDDH tops the node up, so
   its gate must fall by then. The shifter outputs fall too early, and a gate
   of its own on VDDH costs 5.8 fJ a femtofarad against the 5 to 8 fJ
   (estimated) that lifting the output and isolation node from 0.45 V to
   VDD would save.

7.3 Isolation nodes sharing their charge
   bl_driver: a minimum thick-oxide NMOS between iso_bl and iso_blb, gated by
   an ideal VDDH pulse in the changed cycles whose own energy is not
   counted, to bound the lever. The table below gives the changed write for
   each pulse.

   ===============================  ==================  ===================
   Pulse (ns after PHI2 starts),    Changed write (fJ)  Isolation-node
   switch width                                         charge (fJ)
   ===============================  ==================  ===================
   none                             62.39               23.61
   0.6 to 1.2, 0.3 um               51.23               15.45
   1.0 to 1.6, 0.3 um               62.96               26.63
   1.2 to 1.8, 0.3 um               71.27               32.47
   0.6 to 1.2, 1 um                 53.24               17.08
   ===============================  ==================  ===================

   dq flips 0.8 to 1.1 ns after PHI2 starts and the old isolation node is
   emptied through M2 within about 0.6 ns after that, so the share pays only
   while it starts before the new data reaches the latch, when no signal of
   the column knows that the data changes. A pulse made from the latch comes
   after the flip and costs more than it saves. The 0.3 um switch also adds
   1.1 fJ to the write after a CS = 0 cycle and lowers the bootstrap peak
   from 2.60 to 2.57 V, and its gate alone would take about 5 fJ of VDDH a
   pulse. Not kept.

7.4 Pre-lift removed
   bl_driver: without XMQA and XMQB the VDD side falls from 11.49 to
   8.39 fJ, but VDDH rises from 37.02 to 42.37 fJ and the changed write from
   62.39 to 64.68 fJ. The pre-lift stays. Latch and clamp select alone take
   8.4 fJ, against 7 fJ in Konvel Architecture, section 6, and their sizes
   were tried in sections 1.5 to 1.7, 1.21 and 1.22.

7.5 WS and WQB sharing their charge
   control, bench control: WS rises while WQB falls at the start of a write
   state, and falls while WQB rises at its end, so a thick-oxide NMOS
   between them (2 or 4 um) was gated by ideal VDDH pulses at both edges. The
   write after an idle cycle rose from 1014.8 to between 1115 and 1571 fJ of
   VDDH and the read after a write from 157.6 to between 214 and 332 fJ of
   VDDH, while its VDD fell from 1038.0 to 896 fJ at best. The drivers of
   both lines stay on through the share, so the WS pull-up drives
   WQB's pull-down through the switch at the start, and the WS pull-up,
   still on, drives WQB at the end. Not kept.

7.6 M2 fed from WS
   bl_driver and control: M2 took WS on its drain and the shifter output on
   its gate, and the dump devices XMRA and XMRB took dqb and dq in place of
   WQB, so WS carries 128 junctions in place of 128 gates, WQB loses its 128
   thick-oxide gates, and no isolation node is fed while it is emptied (no
   device added). The WS buffer was widened (XMws2p 12 um, XMws2n 6 um), and
   bench control carried 65 fF and one isolation node a column on WS and
   95 fF on WQB. Every window was met at the five corners, with ws_delay
   1878 ps at ss against 1515 ps, and bench bl_driver met every row at the
   five corners. The figures below compare the two designs, the first five
   from bench bl_driver and the rest from a copy of the macro in which the
   other 63 columns also hold the changed driver, with the drawn wiring of
   the old one.

   ============================================  ==========  ===========
   Figure                                        Before      M2 on WS
   ============================================  ==========  ===========
   changed write, bench bl_driver (fJ)           62.39       60.56
   changed write after a CS = 0 cycle (fJ)       58.62       56.89
   idle entry (fJ)                               10.07       6.12
   idle entry at ff (fJ)                         25.11       8.22
   isolation node short at ss (mV)               47.7        37.6
   column_fj, bench write_energy (fJ)            97.84       95.80
   changed_after_idle_fj, bench write_energy     131.48      142.05
   transistor write run of the model bench (fJ)  88.59       86.17
   ============================================  ==========  ===========

   The changed write after a CS = 0 cycle costs 10.6 fJ more, while the
   unchanged one costs 1.1 fJ less. In the other 63 columns, whose shifter
   is slower with its drawn wiring, WS rises while the old output is still
   high, so WS feeds the old rail's isolation node through M2 while its dump
   empties it (8.2 fJ more of VDDH in that write than in the unchanged one).
   WS also falls more slowly with the isolation charge on it while its
   pull-up is still on (VDDH of a read after a write in bench control
   459.3 fJ against 345.8 fJ with the buffer of the time). The block runs of
   the model also miscount it (agreement 9.2%), because they count the
   charge of a control-made input only while its source rises or stays high,
   which holds for a gate load and not for a line that feeds the isolation
   nodes. Not kept.

7.7 WS buffer without overlap and a sequenced share
   control, bench control: XMws2p was driven from an inverter on wsh, so that
   it turns off as fast as wsh falls at the end of a write state, and XMws2n
   stayed on wsh_b. At ss, with XMwld at 4 um, the write after an idle cycle
   took 959.4 fJ of VDDH against 910.8 fJ, the read after a write 155.0
   against 129.9 fJ, and ws_delay grew from 1515 to 1974 ps. With a VDDH NOR
   of wsh and wsh_b gating a switch between WS and WQB in the gaps that the
   two gates leave, and WQB driven from wsh by thick-oxide devices, WS
   reached 0.68 V from WQB at the start of a write state at tt, but the
   write took 1081.6 fJ of VDDH against 1014.8 fJ, the read after a write
   297.8 against 157.6 fJ, and WQB rose too slowly to meet its window
   (window_errors 2). With WQB's pull-up back on ws_true and only its
   pull-down on wsh (8 um switch), every window was met at tt and WS
   reached 0.59 V from WQB, but the write after an idle cycle and the read
   after it took 2842 fJ from VDD and VDDH together against 2706 fJ: the
   new VDDH gates switch on the slow edges of wsh and burn what the share
   saves, and at the end of a write state wsh_b rises within 0.2 ns of wsh
   falling, so WS gives little charge before XMws2n empties it. ws_delay
   grew from 1077 to 1478 ps. Not kept.

7.8 Precharge held until WQB has risen
   control, bench control at ss: in a read after a write, PCB falls while
   WQB rises (PCB at 0.76 V and WQB at 0.27 V at 6.6 ns), so the precharge
   fights the clamp that WQB has not yet released (pending item
   review_C2). WQB was added to the PCB NAND as a third input (0.5 or 1 um
   NMOS in the stack, 0.3 um PMOS), with WQB's driver at 2/1 um or 4/2 um and
   then taken from ws_hold, one stage earlier. PCB then reached 0.2 VDD
   after 7.0 ns in every case (window_errors 2), though WQB from ws_hold
   reached 0.89 V by 6.6 ns. Not kept. WQB also empties the isolation nodes,
   and WS falls about 0.8 ns after WQB rises, so an earlier WQB lengthens
   the time for which an isolation node is fed through M2 while it is
   emptied (section 1.14).
