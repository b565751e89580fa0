.. ===========================================================================
.. porting.rst   Port of the bootstrapped latch/driver to SG13G2
.. ===========================================================================

Porting Note
============

Konvel's word-line, address and bit-line drivers are the bootstrapped
energy-recovery latch/driver of Energy Recovery for the Design of High-Speed,
Low-Power Static RAMs (sections 2 and 3), moved from a 0.8 um, 5 V bulk
process to IHP SG13G2 at 1.2 V. The charging device M2 brings the isolation
node to its initial level while the input phase is high. When the output phase
rises, the node bootstraps through the gate-to-channel capacitance of the
switch M3 and the line follows the phase. The clamp M4 holds an unselected
line at VSS. This note derives M3 from equations (1) and (2) of the reference
against the original, and lists what had to change.

Figures are tagged as in the datasheet. A *schematic* figure comes from the
schematic blocks, an *extracted* one from the drawn column slice in the macro
bench, and a *model* figure from the equations alone. Every run named "this
revision" was made with `signoff sim` on the circuits of commit 46cafcd, which
this revision keeps. The device runs of M3 (bench m3_on) use a one-device
deck at W/L = 2.5/0.45 um, bulk at VSS and drain 10 mV above the source,
simulated by `signoff sim` with the models and corners of the macro.

1 Operating Points
------------------

The two designs are compared below. The original's figures are those of the
reference, sections 2 and 3. The port's come from Konvel Architecture,
sections 2 and 5, and from the runs named.

=================================  ==============================  ======================================  =====================================
Quantity                           Original                        Port                                    Source of the port's figure
=================================  ==============================  ======================================  =====================================
process                            0.8 um bulk CMOS, n-well        SG13G2, sg13_lv core, sg13_hv switch    Konvel Architecture, section 4
phase amplitude Vph                5 V                             VDD, 1.08 to 1.32 V (1.20 typical)      specification
cycle                              5 ns (200 MHz)                  10 ns (100 MHz)                         specification
ramp Tr, flat top Th               1 ns, 0.5 ns                    1.5 ns, 2.0 ns                          Konvel Architecture, section 2
gate supply of M2                  VddH = Vph, no current          VDDH = 2.40 V, 2.28 to 2.52 V           Konvel Architecture, section 2
isolation node before the phase    Vph - Vth                       VDDH - Vth,hv = 1.50 V (tt)             datasheet_waves, tt, extracted
bootstrap gain alpha               not given                       0.82 schematic, 0.72 drawn (tt)         first cut (Konvel Architecture, section 5); datasheet_waves, tt
isolation node at the top          well above Vph + Vth            2.52 V schematic, 2.37 V drawn (tt)     first cut (Konvel Architecture, section 5); datasheet_waves, tt
M3                                 W = 32 um, L = 0.8 um           W = 2.5 um, L = 0.45 um, sg13_hv        bl_driver netlist
load of M3                         1.1 to 2.4 pF (from eq. 1)      63.1 fF (tt), 63.9 fF (ss)              slice_bitline, extracted
on-resistance of M3                192 ohm while charging          1.17 to 2.16 kohm along the ramp (tt)   m3_on, tt, schematic
line at the end of the flat top    4.3 to 4.9 V (86% to 98%)       100.0% (tt), 99.4% (ss)                 datasheet_waves, extracted
=================================  ==============================  ======================================  =====================================

2 Equation (1): Swing
---------------------

Equation (1) gives the line voltage at the end of the ramp and during the
flat top when M3 is taken as a fixed resistance R:

   V_out(t) = Vph (1 - (RC/Tr) (1 - exp(-Tr/RC)) exp(-(t - Tr)/RC)),
   Tr <= t <= Tr + Th.

In the original, the lines reached 4.3 to 4.9 V at the end of the flat top
(t = 1.5 ns) with M3 at 192 ohm, which the reference found to agree with
equation (1). Solved for RC, those swings need RC between 0.21 and 0.46 ns,
which implies a load of 1.1 to 2.4 pF on M3 (model, equation 1). M3 was
sized for speed, by the reference's second criterion.

In the port, the specification asks for 95% of the phase amplitude before
the phase falls (t = 3.5 ns). With the extracted bit line of 63.1 fF at tt
and 63.9 fF at ss, equation (1) allows R up to 14.0 kohm at tt and 13.8 kohm
at ss (model, equation 1). The table below gives the resistance of the drawn
M3 along the ramp (run m3_on), with the gate at V_init + alpha Vph and the
line at the phase.

=========  ======  =====  ================  ===============  =============
Corner     V_init  alpha  R at ramp start   R at half ramp   R at the top
=========  ======  =====  ================  ===============  =============
tt         1.52    0.82   1168 ohm          1518 ohm         2157 ohm
ss, 0 C    1.32    0.82   1470 ohm          2176 ohm         4141 ohm
tt         1.50    0.72   1191 ohm          1707 ohm         3110 ohm
ss, 0 C    1.32    0.70   1470 ohm          2591 ohm         10510 ohm
=========  ======  =====  ================  ===============  =============

The first two rows use the first cut's schematic figures (V_init 1.52 V,
alpha 0.82), the last two the drawn slice's (datasheet_waves, extracted, this
revision). Even the worst resistance, at the top of the ramp at ss with the
drawn alpha, stays below the 13.8 kohm that equation (1) allows, and the line
reaches 99.4% there (datasheet_waves, ss, extracted). Equation (1) with R
fixed at its value at the top of the ramp is pessimistic, since the line
tracks the phase through a lower resistance for most of the ramp. At tt the
swing leaves M3 a wide margin. At ss the margin rests on the bootstrap gain,
because the resistance at the top of the ramp rises steeply as alpha falls,
which is why narrower switches fell short on the drawn slice (Design
Failures, sections 1.15 and 1.17).

3 Equation (2): On-Resistance
-----------------------------

Equation (2) models M3 in its linear region:

   R = L^2 / (mu C_g (alpha Vph - 2 Vth)),   C_g = L W Cox.

Its overdrive assumes an isolation node that starts at Vph - Vth and rises by
alpha Vph, so that the gate stands at Vph - Vth + alpha Vph when the line has
reached Vph, and M3 is left with alpha Vph - 2 Vth. For the original,
equation (2) gave about half of the simulated 192 ohm, which the reference
puts down to the threshold and gate-source voltage varying during the charge.
The reference gives no mobility-oxide product, threshold or alpha. With the
usual figures of a 0.8 um process (mu Cox = 108 uA/V2, Vth = 0.75 V,
alpha = 0.9, assumed here), equation (2) gives 77 ohm at 32 um, 0.40 of the
simulated figure, and would size M3 at 12.9 um for 192 ohm (model,
equation 2).

In the port, the same overdrive is negative at every corner (Design Review,
finding R4). With the thresholds of sg13_hv_nmos at the line's source-bulk
voltage (run m3_on) it is 0.82 x 1.20 - 2 x 0.85 = -0.71 V at tt and
0.82 x 1.08 - 2 x 0.91 = -0.94 V at ss, so equation (2) has no solution. The
isolation node now starts at V_init = VDDH - Vth,hv(V_init) from its own
supply, and the overdrive at the end of the charge is

   V_ov = V_init + alpha Vph - Vph - Vth(Vph),
   R = L / (mu Cox W V_ov).

The mobility-oxide product and the threshold were taken from the slope and
intercept of M3's channel conductance against gate voltage, with the source
at VDD and the gate from VDD + 1.1 V to VDD + 1.4 V (run m3_on): mu Cox is
181 uA/V2 with Vth = 0.847 V at tt, and 205 uA/V2 with Vth = 0.914 V at ss and
0 C. The table below compares the port's form with the simulated resistance
at the top of the ramp.

=========  ======  =====  ======  =====  ======  ================  =========
Corner     V_init  alpha  Vph     Vth    V_ov    R, port's form    R, m3_on
=========  ======  =====  ======  =====  ======  ================  =========
tt         1.52    0.82   1.20    0.847  0.457   2175 ohm          2157 ohm
ss, 0 C    1.32    0.82   1.08    0.914  0.212   4157 ohm          4141 ohm
tt         1.50    0.72   1.20    0.847  0.317   3134 ohm          3110 ohm
ss, 0 C    1.32    0.70   1.08    0.914  0.082   10734 ohm         10510 ohm
=========  ======  =====  ======  =====  ======  ================  =========

The port's form is within 2% of the device, partly because mu Cox and Vth
were fitted on the same device near the same bias. Its use is that it shows
where the overdrive goes. At ss with the drawn alpha only 0.08 V is left, so
the bootstrap gain, not the width, is what protects the swing.

4 Sizing M3
-----------

The reference gives two criteria for M3: its gate must hold enough of the
isolation node's capacitance for the node to bootstrap past Vph + Vth, and it
must be wide enough for the system's speed. In the original the second one
ruled. In the port the first one rules, and the width above it is set by
energy.

* Bootstrap gain. The drawn isolation node carries its wiring and the
  junctions of M2, the reset device and the bleeder beside M3's gate. With M3
  at 1.5 um the drawn node booted with alpha 0.49 and the line reached only
  86.6% at ss (Design Failures, section 1.15). At 2.5 um alpha is 0.70 at ss
  and 0.72 at tt (datasheet_waves, extracted), and the line reaches 99.4% at
  ss.
* Energy. Every write pays the ramp loss of its line, about
  2 (RC/Tr) C VDD^2, which falls as 1/W. With R at half ramp for the drawn
  alpha (1707 ohm) and C = 63.1 fF that is 13.0 fJ at tt (model). Only a
  data change pays the
  isolation-node charge, which grows with W. At activity 0.5 M3 already sits
  near the least sum of the two (Design Review, finding R23), so its width is
  not a lever on the energy ratio.

5 What Changed and Why
----------------------

The changes from the original are listed below with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 16 20 28 36

   * - Item
     - Original
     - Port
     - Reason
   * - gate supply
     - VddH = Vph, drives gates only
     - VDDH = 2.40 V, powers the level shifters and M2
     - The node must start above VDD, or equation (2) has no solution (section
       3). 2.40 V rather than 2.625 V keeps the node below 3.3 V at ff after
       an idle (Design Review, finding R7).
   * - initial level
     - Vph - Vth, from inverters on Vph - Vth
     - VDDH - Vth,hv, 1.50 V at tt and 1.32 V at ss
     - A node that starts at VDD needs a gain of 0.79 at ss and leaves 0.03 V
       of overdrive (Konvel Architecture, section 2).
   * - bootstrap gain
     - not given
     - 0.82 schematic, 0.72 drawn (tt)
     - The drawn node's wiring and the devices on it (section 4).
   * - switch and charging devices
     - one device type
     - sg13_hv for M2, M3, the reset device, the bleeder's top device and the
       level shifter
     - The node boots to 2.37 V at tt and higher at the fast corners, above
       the 1.5 V that an sg13_lv device may see.
   * - level shifter
     - none, the inputs swing to Vph - Vth
     - VDD latch, then a shifter into VDDH with a weakened pull-up and a pre-
       lift from VDD
     - M2's gate must reach VDDH. The shifter toggles once per data change,
       its fight is limited and part of its charge comes from VDD.
   * - isolation-node charge
     - about 0.7 C_iso Vph^2
     - about 2.5 C_iso VDD^2
     - The node charges to 1.5 V from 2.4 V, so the same C_iso/C_BL costs
       three to four times the original's share of the bit line's energy
       (Konvel Architecture, section 6).
   * - write state
     - held in each driver
     - WS (VDDH) and WQB (VDD) from control, shared by the 64 bl_driver
     - A CS = 0 cycle or a read toggles one shifter for the macro rather than
       one in each column.
   * - bleeders
     - none
     - a three-device stack on every isolation node, about 40 nA at tt while
       the node is charged
     - M2's subthreshold current lifts an idle node by up to 0.4 V at 85 C. A
       CS = 0 cycle empties every node before the phases stop, so the bleeders
       draw nothing in standby (Design Review, finding R12).
   * - input latches
     - open in the input phase
     - open only while the input phase is above VDD/2, PMOS on PHI1B or PHI2B
     - A PMOS clocked by the output phase captured the next operation
       (Design Review, finding R1).

The isolation-node charge is the port's own cost. In the bit-line driver
bench at tt (schematic, this revision; 23.6 fJ as recorded in Konvel
Architecture, section 6) it is 24.5 fJ for each data change, against C_BL
VDD^2 = 90.8 fJ for the extracted bit line of 63.1 fF, so it adds 27% of the
bit line's energy to every changed write. The bleeders' cost shows in the
standby figures of the datasheet (section 6): with the phases stopped after
a CS = 0 cycle VDDH draws 5.2 nA
at ff and 85 C, and with the drivers left armed 21.8 uA (leakage, ff,
schematic, this revision).
