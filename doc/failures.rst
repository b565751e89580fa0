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
