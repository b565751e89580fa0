.. ===========================================================================
.. datasheet.rst   Konvel macro datasheet
.. ===========================================================================

Konvel Datasheet
================

Konvel is a 4-kbit (64 rows of 64 bits) 6T SRAM macro on IHP SG13G2 whose
write path recovers the energy of its high-capacitance lines. The predecoded
address lines, the word lines and the bit lines of a write are charged from
two clock-power phases through bootstrapped latch/drivers and return their
charge to the same phase as it falls. The drivers are ported from Energy
Recovery for the Design of High-Speed, Low-Power Static RAMs (sections 2 and
3), and the port is described in the Porting Note. Reads use bit-line
precharge and a StrongARM sense amplifier.

Every figure is tagged with the kind of netlist that produced it and names
its run (bench and corner). The kinds are listed below.

=========  ===================================================================
Kind       Netlist
=========  ===================================================================
model      equations (1) to (4) of the reference with block energies from
           runs of the model bench at the same corner
schematic  the hand-written blocks with junction areas and estimated wire
           loads
extracted  the drawn column slice (capacitance only) as the critical column
           of the macro bench, the other blocks schematic
=========  ===================================================================

The generated tables name the bench and corner of each figure, and their
runs were made in this revision with `signoff sim` (`make datasheet-runs`)
on the slice drawn at the column pitch. Figures typed into the text name
their run in full.

1 Function and Block Diagram
----------------------------

A write applied at the pins in cycle k is latched in PHI1 and PHI2 of that
cycle and acts on the array in PHI1 of cycle k+1, when the selected word line
and one bit line of every column pulse with PHI1 while the other bit line is
clamped. A read is applied the same way. Its word line pulses in PHI1 of
cycle k+1, the sense amplifier fires as PHI1 falls, and Q is valid in PHI2.
The phases sequence the pipeline, so the macro holds no synthesized logic.

::

   A5..A0, CS, WE           PHI1, PHI2 (100 MHz clock-power phases)
        |                          |
   predecoder x3 --> addr_driver x12 --> 12 predecoded lines (PHI2)
                                             |
                         row_decoder x64 (precharged NAND3)
                                             |
                         wl_driver x64 ----> word line (PHI1)
                                             |
   D63..D0 ---------> bl_driver x64 ----> BL, BLB ---- 6T array, 64 x 64
   control: WR, RD, PRE, PCB, SAE,           |
   PHI1B, PHI2B, WS, WQB            precharge, sense_amp x64 --> Q63..Q0

The blocks are listed below.

============  ==================================================  =====
Block         Function                                            Count
============  ==================================================  =====
predecoder    static 2-to-4 AND gated by CS                       3
addr_driver   bootstrapped driver, input in PHI1, output in PHI2  12
row_decoder   precharged NAND3 with keeper and output inverter    64
wl_driver     bootstrapped driver, input in PHI2, output in PHI1  64
bl_driver     dual-rail bootstrapped write driver                 64
bitcell       6T cell, sg13_lv, 2.5 um by 3.0 um                  4096
precharge     PMOS precharge and equaliser                        64
sense_amp     StrongARM with SR output latch                      64
control       operation latch, read and write strobes, squared    1
              phases, write state WS and WQB
============  ==================================================  =====

2 Pins and Supplies
-------------------

The pins are listed below. Inputs change within 200 ps at the start of a
cycle and are held until the start of the next.

==========  =========  ==========================================================
Pin         Direction  Function
==========  =========  ==========================================================
A5..A0      input      row address
CS          input      chip select; CS = 0 is a no-operation cycle
WE          input      1 writes, 0 reads (with CS = 1)
D63..D0     input      write data
Q63..Q0     output     read data, held until the next read
PHI1, PHI2  input      clock-power phases, the energy of every pulsed line
VDD         supply     core, array, static logic and input latches
VDDH        supply     level-shifting latches and bootstrap charging devices
VSS         supply     ground
==========  =========  ==========================================================

The supplies and phases must stay within the ranges below. The phase
amplitude equals VDD.

==========  ====  ====  ====  ====  =============================================
Pin         Min   Typ   Max   Unit  Conditions
==========  ====  ====  ====  ====  =============================================
VDD         1.08  1.20  1.32  V
VDDH        2.28  2.40  2.52  V
PHI1, PHI2  0     VDD   VDD   V     100 MHz, 1.5 ns ramps, 2.0 ns flat top, no gap
==========  ====  ====  ====  ====  =============================================

The benches drive each phase from an ideal ramp source through 5 ohm, which
stands for the generator's switch and the phase grid. The corners are tt
(VDD 1.20 V, VDDH 2.40 V, 27 C), ss and sf (1.08 V, 2.28 V, 0 C) and ff and
fs (1.32 V, 2.52 V, 85 C).

3 Power-Up Order
----------------

VDD must rise first, then VDDH, then the phases. Every level shifter into
VDDH takes its input from a VDD latch, and with VDD down both of its inputs
are low. The first phase cycle must be a CS = 0 cycle. Latches can come up
set, so in its PHI1 the bit lines of every column, and the word lines of rows
whose latch came up set, can pulse and write cells of any row. Its PHI2 sets
the write state and empties every isolation node through WQB. The array holds
no defined data until it is written.

The phases may be stopped, low, after any CS = 0 cycle and restarted with
PHI1. The CS = 0 cycle before the stop leaves every isolation node empty, so
the bleeders draw no current while the phases are stopped (section 6).

4 Pipeline Timing
-----------------

PHI1 rises from 0 ns of each 10 ns cycle and falls from 3.5 ns to 5.0 ns.
PHI2 rises from 5.0 ns and falls from 8.5 ns to 10.0 ns. The windows of an
operation applied in cycle k are listed below.

=============  ================================================  =============================================
Window         Write (CS = 1, WE = 1)                            Read (CS = 1, WE = 0)
=============  ================================================  =============================================
PHI1, k        address latched, decoder precharged               same
PHI2, k        predecoded lines pulse, row selected, D and WR    same, bit lines precharged after the last
               latched in bl_driver                              read was sensed
PHI1, k+1      word line and one bit line pulse, the other       word line pulses, bit lines develop a
               is clamped                                        differential
PHI1 fall      both lines return their charge to PHI1            sense amplifier fires at VDD/2 of PHI1
PHI2, k+1                                                        Q valid, held until the next read
=============  ================================================  =============================================

The waveforms below come from bench datasheet_waves at tt (extracted, this
revision). Row 0 is written with 1 over a stored 0, read, written with 0
and read again. Each label marks the cycle in which the operation acts on the
lines, one cycle after it was applied at the pins.

.. figure:: datasheet_waves.png

   Write and read waveforms, bench datasheet_waves, tt, extracted

The figures of the same bench are listed below.

.. begin generated: waves

.. Generated by konvel/datasheet.py from the runs that the table names; edit the generator, not the table.

================================================  =====  ====  =========  ===================
Quantity                                          Value  Unit  Kind       Run
================================================  =====  ====  =========  ===================
written bit line before PHI1 falls, share of VDD  100.0  %     extracted  datasheet_waves, tt
isolation node before PHI1 rises (V_init)         1.49   V     extracted  datasheet_waves, tt
isolation node at the top of PHI1 (V_boot)        2.47   V     extracted  datasheet_waves, tt
bootstrap gain alpha                              0.81         extracted  datasheet_waves, tt
written bit line before PHI1 falls, share of VDD  99.9   %     extracted  datasheet_waves, ss
bootstrap gain alpha                              0.80         extracted  datasheet_waves, ss
Q valid after the start of the word line's cycle  4.94   ns    extracted  datasheet_waves, tt
Q valid after the start of the word line's cycle  5.60   ns    extracted  datasheet_waves, ss
================================================  =====  ====  =========  ===================

.. end generated: waves

Q is valid about 1 ns after the sense edge, which comes 4.25 ns into the
cycle in which the read's word line pulses, so a read applied in cycle k
delivers Q a little over 15 ns after its pins change.

5 Corners
---------

The read-back pattern writes and reads 16 addresses of the critical column
(a checkerboard and its inverse, each written then read, and a walking one
written, read and cleared at each address, with CS = 0 cycles between its
parts). Its figures at each corner are listed below. The written bit line
and word line are given as the lowest share of the phase amplitude reached
before the phase falls, the clamped line as the highest share reached while
its phase pulses. The figures come from the pattern bench at each corner
(extracted, design runs of this revision).

.. begin generated: corners

.. Generated by konvel/datasheet.py from the runs that the table names; edit the generator, not the table.

================  ======  ============  =============  ===========  =============  ===========
Corner            Errors  Bit line (%)  Word line (%)  Clamped (%)  Boot peak (V)  Idle pulses
================  ======  ============  =============  ===========  =============  ===========
tt, 1.20 V, 27 C  0       100.00        99.99          3.77         2.61           0
ss, 1.08 V, 0 C   0       99.92         99.97          3.70         2.36           0
ff, 1.32 V, 85 C  0       99.97         99.97          4.19         2.83           0
sf, 1.08 V, 0 C   0       100.00        99.98          4.14         2.38           0
fs, 1.32 V, 85 C  0       99.98         99.98          3.79         2.82           0
================  ======  ============  =============  ===========  =============  ===========

.. end generated: corners

The limits are zero errors, at least 95% on the written line, at most 10% on
the clamped line and at most 3.3 V on every bootstrapped node.

The input latches of the word-line and address drivers are also run with
fixed-seed mismatch at ss, each fed by its own predecoder or row decoder
and clocked by the macro's control (bench row_path, schematic, 20 samples).
Every predecoded and word line pulsed when selected and stayed low
otherwise. A short sequence on the macro (bench mismatch_pattern, extracted,
4 samples at ss) writes row 63 with 1 and row 0 with 0 after two CS = 0
cycles, reads both, writes row 63 with 0 and reads both again after a
CS = 0 cycle. It read back without error, with every selected word line at
99.966% of the phase or more before PHI1 falls (clean-clone sign-off run
of commit 83ba8f3).

The data level shifter of bl_driver is slowest with slow PMOS, hot and at
the lowest supplies. Bench write_sequence runs the macro (extracted slice)
through two CS = 0 cycles, six writes that each change the data and their
reads, at ss with 85 C, VDD 1.08 V and VDDH 2.28 V, in 8 fixed-seed
mismatch samples. The shifter's rising output stood at 92.65% of VDDH or
more when the PHI1 of its write started, against 90%, the written lines
reached 99.54% to 99.78%, and every read was right (design run of this
revision, and the same figures in the clean-clone sign-off run of commit
83ba8f3).

6 Energy
--------

Energy is given per written column at tt. It counts the phases at their
ideal sources, VDD, VDDH, and 1/64 of the word-line, decoder, address and
control energy. A write that follows a write costs F per column whatever its
data and I more where the column's data changed. A write that follows a
CS = 0 cycle or a read pays the write state again (P), because the isolation
node of its rail is charged from empty and the write-state shifter in control
toggles twice. The specification's limit is 100 fJ for a changed write.
The slice drawn at the column pitch misses it, because the driver's nets
carry more wiring at that pitch than in the first, 24 um wide drawing, and
the row is on the pending list.

.. begin generated: energy

.. Generated by konvel/datasheet.py from the runs that the table names; edit the generator, not the table.

====================================  =====  ====  =========  ================
Quantity                              Value  Unit  Kind       Run
====================================  =====  ====  =========  ================
changed write of 0, back to back      117.1  fJ    extracted  write_energy, tt
changed write after a CS = 0 cycle    171.2  fJ    extracted  write_energy, tt
unchanged write after a CS = 0 cycle  116.5  fJ    extracted  write_energy, tt
idle cycle (CS = 0, phases running)   8.9    fJ    extracted  write_energy, tt
====================================  =====  ====  =========  ================

.. end generated: energy

The write_energy bench measures a changed write of 0, the costlier
direction. The model bench's transistor write run of the macro averages a
write of 0 and a write of 1 and also gives the unchanged write, in the model
table below.

The changed write back to back splits by supply and by block as listed
below. The blocks and the source resistance add up to the total.

.. begin generated: split

.. Generated by konvel/datasheet.py from the runs that the table names; edit the generator, not the table.

==========================================  =====  ====  =========  ================
Quantity                                    Value  Unit  Kind       Run
==========================================  =====  ====  =========  ================
phases, at the ideal sources                16.8   fJ    extracted  write_energy, tt
of which the 5 ohm source resistance        3.1    fJ    extracted  write_energy, tt
VDD                                         43.4   fJ    extracted  write_energy, tt
VDDH                                        56.8   fJ    extracted  write_energy, tt
column (bl_driver, cells, wiring)           101.9  fJ    extracted  write_energy, tt
control                                     8.5    fJ    extracted  write_energy, tt
row (decoder, word-line driver, word line)  1.5    fJ    extracted  write_energy, tt
address path                                1.5    fJ    extracted  write_energy, tt
latch clocks                                0.6    fJ    extracted  write_energy, tt
==========================================  =====  ====  =========  ================

.. end generated: split

The model bench gives F, I, P and the conventional reference's S and B from
its own block runs, the energy of a read after a write and after a read, and
the times at which both kinds of driver bring their lines to 95% after the
phase starts to rise. A write leaves both bit lines at 0 V, so a read that
follows a write precharges both of them, where the conventional driver
leaves one line high. In this revision the precharge also fights the clamps
of the written lines, which makes a read after a write cost 2.8 times a
read after a read (design-review case C2, pending).

.. begin generated: model

.. Generated by konvel/datasheet.py from the runs that the table names; edit the generator, not the table.

================================================  =====  ======  =========  =========
Quantity                                          Value  Unit    Kind       Run
================================================  =====  ======  =========  =========
changed write, both directions, transistors       104.8  fJ      extracted  model, tt
unchanged write, transistors                      27.6   fJ      extracted  model, tt
F, every write                                    27.1   fJ      model      model, tt
I, more for a data change                         76.2   fJ      model      model, tt
P, more after a CS = 0 cycle                      47.3   fJ      model      model, tt
S, conventional, every write                      26.0   fJ      model      model, tt
B, conventional, more for a data change           112.8  fJ      model      model, tt
E_ER/E_con at activity 0.5                        0.791          model      model, tt
E_ER/E_con at activity 0.5 after a CS = 0 cycle   1.364          model      model, tt
crossover activity                                0.03           model      model, tt
break-even burst length at activity 0.5           3      writes  model      model, tt
system ratio at activity 0.5, with the generator  0.839          model      model, tt
model against transistors, write energy           1.5    %       model      model, tt
read after a write, energy recovery               751.2  fJ      model      model, tt
read after a read, energy recovery                271.8  fJ      model      model, tt
read after a write, conventional                  268.0  fJ      model      model, tt
read after a read, conventional                   277.6  fJ      model      model, tt
write-to-read turn, energy recovery               479.4  fJ      model      model, tt
write-to-read turn, conventional                  -9.6   fJ      model      model, tt
bit line to 95%, energy-recovery driver           1.62   ns      model      model, tt
bit line to 95%, conventional driver              1.61   ns      model      model, tt
word line to 95%, energy-recovery driver          1.57   ns      model      model, tt
word line to 95%, conventional driver             1.55   ns      model      model, tt
predecoded line to 95%, energy-recovery driver    1.54   ns      model      model, tt
predecoded line to 95%, conventional driver       1.51   ns      model      model, tt
sense offset, sigma of 8 samples                  8.2    mV      model      model, tt
bit-line differential, mean of 8 samples          1047   mV      model      model, tt
read error rate, base-10 logarithm                -3467          model      model, tt
================================================  =====  ======  =========  =========

.. figure:: datasheet_activity.png

   Energy per written column against switching activity (model, tt)

.. figure:: datasheet_burst.png

   Energy per written column against burst length (model, tt)

.. end generated: model

With the phases stopped the macro draws only leakage. The standby figures
below come from the leakage bench (schematic), with the phases stopped after
a CS = 0 cycle and, for comparison, with the drivers left armed by a write.

.. begin generated: standby

.. Generated by konvel/datasheet.py from the runs that the table names; edit the generator, not the table.

==========================================  =====  ====  =========  ===========
Quantity                                    Value  Unit  Kind       Run
==========================================  =====  ====  =========  ===========
phases stopped after a CS = 0 cycle, VDD    9.44   uA    schematic  leakage, ff
phases stopped after a CS = 0 cycle, VDDH   5.2    nA    schematic  leakage, ff
phases stopped after a CS = 0 cycle, power  12.5   uW    schematic  leakage, ff
drivers armed, VDD                          9.39   uA    schematic  leakage, ff
drivers armed, VDDH                         21.8   uA    schematic  leakage, ff
drivers armed, power                        67.3   uW    schematic  leakage, ff
phases stopped after a CS = 0 cycle, power  0.16   uW    schematic  leakage, tt
drivers armed, power                        6.04   uW    schematic  leakage, tt
array leakage per bit                       1549   pA    schematic  leakage, ff
==========================================  =====  ====  =========  ===========

.. end generated: standby

The armed figures show why the phases must stop after a CS = 0 cycle. With
the drivers armed, every charged isolation node's bleeder draws from VDDH,
which multiplies the standby power at both corners.

7 Energy Ratio against Activity and Burst Length
------------------------------------------------

The ratio E_ER/E_con per column at activity a is (F + a I) / (S + a B) for
writes that follow writes, as equations (3) and (4) of the reference define
it. For writes that follow a CS = 0 cycle, P is added to the energy-recovery
side, and in a burst of n writes it is shared, (F + a I + P/n) against
(S + a B). The specification's limit is 0.8 at activity 0.5 (model, tt), with
a stretch figure of 0.55. The ratio, the crossover activity and the
break-even burst length are given in the model table of section 6. A
crossover of none would mean that the two paths cost the same at no activity
from 0 to 1, and a break-even length of none that the energy-recovery path
costs more in a burst of any length. The plots of section 6 are drawn from
F, I, P, S and B of the model bench at tt (model, this revision).

8 Sense Amplifier
-----------------

The sense amplifier is untrimmed. Its 3-sigma input offset from 50
fixed-seed mismatch samples is listed below, taken as the larger magnitude of
the mean plus and minus 3 sigma.

.. begin generated: read

.. Generated by konvel/datasheet.py from the runs that the table names; edit the generator, not the table.

===============================  =====  ====  =========  =========================
Quantity                         Value  Unit  Kind       Run
===============================  =====  ====  =========  =========================
3-sigma input offset, untrimmed  21.0   mV    extracted  sa_offset, ss, 50 samples
3-sigma input offset, untrimmed  28.3   mV    extracted  sa_offset, ff, 50 samples
===============================  =====  ====  =========  =========================

.. end generated: read

The limit is 45 mV at ss and ff. The bench instantiates the extracted
slice, so the drawn amplifier is measured with its wiring, its precharge
and its bit lines. The amplifier is drawn mirror-symmetric about the
column's centre line, with its input and cross-coupled pairs
common-centroid, and without mismatch it resolves 1.0 mV at tt, 1.1 mV at
ss and 1.3 mV at ff (sa_offset, extracted, design runs of this revision).
The bit-line differential at the sense edge is at least 746 mV over 30 cell
mismatch samples at the worst corner, ss, against a limit of 120 mV, and Q
is past VDD/2 1 ns after the sense edge in every sample at every corner
(read_margin, extracted, clean-clone sign-off run of commit 83ba8f3). Resetting the drawn
amplifier costs 89.8 fJ from VDD after each read at tt (the cell alone with
its extracted wiring, 50 mV input), against 62.1 fJ for the first drawing,
because each finger of its common-centroid pairs has its own source and
drain.

The extracted wiring of each internal net of the amplifier is listed below
beside its twin (extracted, `signoff extract` of the slice in `make loads`,
this revision). Each figure sums every extracted capacitor on the net.

=====  ===========  =====  ===========
Net    Wiring (fF)  Twin   Wiring (fF)
=====  ===========  =====  ===========
DP     6.562        DN     6.604
OUTP   13.415       OUTN   13.493
SET    2.977        RST    2.977
SQ     0.796        SQB    0.795
Q      3.078        QB     3.081
=====  ===========  =====  ===========

The largest couplings are matched the same way: OUTP to SAE 0.326 fF
against OUTN to SAE 0.346 fF, and DP to OUTN 0.968 fF against DN to OUTP
0.978 fF. The model's read error rate takes the
spread of the offset and of the differential from eight fixed-seed samples
of the same two benches at tt, and at a differential of more than 100 times
the offset's sigma it lies far below any rate that can be counted (model
table of section 6).

9 Phase Energy
--------------

Phase energy is the net energy delivered by the two ideal ramp sources over
a cycle, with every returned joule credited. The 5 ohm source resistance
sits between each source and the macro, so its loss is counted in the phase
energy, as the split table of section 6 shows. The losses of a real
generator beyond that resistance are carried by the model's generator
efficiency, taken as 0.8, which divides the phase part of both paths'
energy (system ratio in the model table of section 6).

10 Layout
---------

One column slice is drawn from the kit's parametric cells: the bl_driver,
precharge and sense amplifier below 16 cells at a pitch of 2.5 um by 3.0 um.
Its frame is 5.0 um wide, two column pitches, and 129.13 um tall, of which
81.13 um is periphery. The columns alternate between the two ends of the
array, so 32 peripheries fit under each side of the 160 um array, each the
mirror image of its neighbour, and every bit line runs over its own cells
alone. The slice, its 16 cells and the slice beside its mirror image pass
DRC and LVS (configuration column_slice). Its extracted bit line with the
load of the other 48 cells is 64.29 fF at tt and 64.93 fF at ss (slice_bitline,
extracted, design run of this revision), within the 65 fF that the energy
figures assume. The tracks that cross the array run through every slot at
full width, and the benches carry their extracted load for the other 63
slots. At this pitch the driver's nets carry more wiring than in the first,
24 um wide drawing, so a changed write costs more (section 6).

The nets of the driver on VDDH and its isolation nodes carry the extracted
wiring below, beside the first drawing's (extracted, `signoff extract` of
the slice in `make loads`). The schematic carries no wiring on these nets,
and Konvel Architecture, section 6 allows the driver's drawn wiring 8 fJ of
a changed write in all.

=====================  ===================  ==========================
Net                    This revision (fF)   First drawing, 24 um (fF)
=====================  ===================  ==========================
ls / lsb               2.78 / 2.76          1.67 / 1.80
nla / nlb              0.08 / 0.08          0.15 / 0.14
iso_bl / iso_blb       0.83 / 0.83          1.46 / 1.45
nba1 / nbb1            3.01 / 2.26          1.66 / 1.28
=====================  ===================  ==========================

.. figure:: column_slice.png

   Column slice, from the GDS written by the layout script

11 Comparison with the Kit's SRAM Macro
---------------------------------------

The kit's own 64 x 64 macro, RM_IHPSG13_1P_64x64_c2_bm_bist, is compared
with Konvel below. Its figures are typed in from the typical view of the IHP
SG13G2 SRAM library, the Liberty library
RM_IHPSG13_1P_64x64_c2_bm_bist_typ_1p20V_25C (revision 1.0.4, 1.20 V,
25 C). The
write and read energies are the internal energy of one access as the
library states it for a rising A_CLK with A_MEN and A_WEN or A_REN high. They
do not depend on the data and exclude the energy of the input pins (0.24 pJ
for a rising A_DIN bit) and of the output load. The standby figure is the
library's cell leakage power. The clock-to-output time is the A_CLK to
A_DOUT delay at the least input slew and output load. The library gives a
minimum clock pulse width of 0.21 ns and no minimum period.

.. begin generated: comparison

.. Generated by konvel/datasheet.py from the runs that the table names; edit the generator, not the table.

====================================  =========  =============  ==================================================================
Figure                                Kit macro  Konvel         Konvel kind and run
====================================  =========  =============  ==================================================================
64-bit write, every bit changed (pJ)  50.5       7.49           extracted, write_energy, tt
the same after a CS = 0 cycle (pJ)    50.5       10.96          extracted, write_energy, tt
64-bit read (pJ)                      39.1       see section 6  model, per column
standby power (nW)                    49.5       161            schematic, leakage, tt
clock edge to data out (ns)           3.07       4.94           extracted, datasheet_waves, tt, from PHI1 of the word line's cycle
cycle (ns)                            not given  10.0           phases at 100 MHz
area (um2)                            50489      30720          cells alone at 2.5 um by 3.0 um
====================================  =========  =============  ==================================================================

.. end generated: comparison

Konvel's write energy is 64 times the energy per written column, so it holds
the control, row and address energy once. Konvel's energy includes its
phases at the ideal sources, which a real generator raises by its
efficiency. Konvel's area is that of its cells alone. Its column
peripheries add 2 x 160 um x 81.13 um, 25,962 um2, and its row periphery
and control are not drawn. Konvel's standby power is far above the
kit's, from the leakage of its drivers, control and cells (section 6).
