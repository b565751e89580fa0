.. ===========================================================================
.. design_review.rst   Faults found in the plan and where each is covered
.. ===========================================================================

Design Review
=============

1 Findings
----------

The plan of the macro was read by reviewers with no part in it before any
circuit was drawn. Each fault below was shown on a concrete case. The table
gives the failing case, its severity, the fix taken into the design, and the
bench or run that covers it. A finding whose part is not built yet is listed
as such, and stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An input latch whose PMOS is clocked by the output phase is open from
       10.0 to 10.9 ns, when the pins already carry the next operation, so a
       checkerboard write of 0 then 1 pulses the wrong bit line and a read
       followed by a write latches WE = 1 into the read.
     - fatal
     - Every input latch is open only while its own input phase is above
       VDD/2, its PMOS clocked by PHI1B or PHI2B from control.
     - Bench bl_driver (row driver_previous_operation) and the pattern bench.
   * - R2
     - Write energy per column came to 103 to 108 fJ: two level shifters per
       data change, a VDD latch driving two thick-oxide gates, PRE switching
       every cycle and the source resistance left unmeasured.
     - serious
     - One level-shifter toggle per data change, phase energy taken at the
       ideal sources with 5 ohm, bit line at most 65 fF, VDDH of 2.4 V.
     - Bench write_energy, with its breakdown by supply and block.
   * - R3
     - The ratio claimed near 0.6 does not follow from the write-energy
       equations with the conventional word-line and decoder energy.
     - serious
     - F, I, S and B are stated and the ratio estimate is 0.77.
     - Not built yet: the model bench.
   * - R4
     - The on-resistance equation of the reference has no solution when the
       isolation node starts at VDD, because alpha Vph is below 2 Vth.
     - serious
     - The overdrive is derived again as V_init + alpha Vph - Vph - Vth.
     - Not built yet: the porting note and a model test.
   * - R5
     - A pattern bench of 1,200 MOS at a 10 ps step takes about 34 minutes a
       corner.
     - serious
     - At most 1,000 MOS, tstep 50 ps, mismatch rows on column-level decks.
     - CPU time recorded in the pattern deck's header.
   * - R6
     - The bit-line differential row had samples but no corners, so only the
       typical corner would be judged.
     - serious
     - The locked row lists all five corners.
     - Bench read_margin at five corners with 30 samples.
   * - R7
     - M2 keeps charging the isolation node below threshold while the phases
       are stopped, so the first pulse after an idle period at ff bootstraps
       the node to about 3.33 V.
     - serious
     - VDDH of 2.4 V, isolation node held within 0.1 V of V_init at DC.
     - Bench boot_idle at ff and fs (row bootstrap_after_idle), and the
       pattern bench started from the DC point.
   * - R8
     - A drawn cell in a configuration of kind models is simulated even where
       LVS fails, and DRC is not run.
     - serious
     - The drawn slice gets its own configuration of kind analog.
     - Not built yet: the slice layout.
   * - R9
     - Without CS in the bit-line driver, a CS = 0 cycle with WE = 1 still
       pulses a bit line.
     - serious
     - Control gives WR = CS and WE, and the bit-line driver takes WR.
     - Pattern bench, figure idle_pulses (row idle_cycles_quiet).

2 Second Review
---------------

A second reading of the plan raised the cases below. Each entry says whether
it held for the plan and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 25 29

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - S1
     - The planned pattern rows (0 to 3, 20 to 23, 40 to 43, 60 to 63) all
       have A5A4 equal to A3A2, so a decoder with its PC input wired to PB
       still reads back without error, while address 16 would overwrite row 0.
     - Held. The pattern now uses rows 0, 1, 4, 15, 16, 21, 22, 25, 37, 42,
       43, 46, 51, 58, 60 and 63. Every group has pairs of rows that differ in
       that group alone, and such pairs hold opposite checkerboard data.
     - Pattern bench, and the unit tests of the pattern definition.
   * - S2
     - After a CS = 0 or read cycle the isolation node of the bit-line driver
       has been discharged, so a write recharges it even when its data did
       not change. Most writes of a slow sample stream follow an idle cycle.
     - Held for the plan. The write_energy bench prints the energy of a write
       after an idle cycle with the data unchanged and changed.
     - Bench write_energy (same_after_idle_fj, changed_after_idle_fj). The
       model's F and I on this basis are not built yet.
   * - S3
     - Equal speed of the conventional reference is not defined, and the
       reference's own size decides the energy ratio.
     - Held for the plan. Equal speed is taken as the same time from the
       start of the write window to 95% bit-line swing at typical, on the
       same loads, with the lowest-energy conventional driver that meets it.
     - Not built yet: the conventional reference drivers.
