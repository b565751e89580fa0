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
