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
     - Model bench, which prints ratio_a50 with F, I, S, B and the crossover
       from its block runs at tt (row energy_ratio).
   * - R4
     - The on-resistance equation of the reference has no solution when the
       isolation node starts at VDD, because alpha Vph is below 2 Vth.
     - serious
     - The overdrive is derived again as V_init + alpha Vph - Vph - Vth.
     - The porting note, and the model's tests that equation (2) has no
       solution at the port's slow corner and gives the order of the
       reference's 192 ohm with its 0.8 um figures.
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
     - Bench write_energy (same_after_idle_fj, changed_after_idle_fj), and
       the model bench's penalty P and ratio after a CS = 0 cycle.
   * - S3
     - Equal speed of the conventional reference is not defined, and the
       reference's own size decides the energy ratio.
     - Held for the plan. Equal speed is taken as the same time from the
       start of the write window to 95% bit-line swing at typical, on the
       same loads, with the lowest-energy conventional driver that meets it.
     - The conventional drivers bl_driver_conv, wl_driver_conv and
       addr_driver_conv, whose times to 95% swing the model bench prints
       beside those of the energy-recovery drivers.

3 Review of the First Cut
-------------------------

The first cut of the macro was run and read at its review, and the plan was
then read once more by a reviewer with no part in it. The findings below
changed the drivers, the control, the energy budget and three benches. Each
names the bench or run that now covers it, or the part not built yet that
will.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - A changed write cost 108.8 fJ per column, 63.5 fJ of it from VDDH.
       Each level-shifter toggle of bl_driver cost about 45 fJ, of which 18
       to 20 fJ was contention between the thick-oxide pull-down and the
       cross-coupled PMOS.
     - serious
     - Level shifters with no static fight, at most 12 fJ a toggle at tt,
       still complete in the PHI2 flat top at ss and sf.
     - Bench write_energy at tt with its breakdown (row
       column_write_energy), and bench bl_driver with the energy of each
       kind of cycle.
   * - R11
     - A write after a CS = 0 cycle recharges the isolation node and
       toggles the write-state shifter twice, 175 fJ with the data unchanged
       and 226 fJ with it changed.
     - serious
     - Penalty budget of 39 fJ. A project row holds a changed write after a
       CS = 0 cycle to the specification's 100 fJ.
     - Bench write_energy, figure changed_after_idle_fj (row
       write_after_idle). The model's burst-length figures are not built.
   * - R12
     - With the phases stopped and the drivers left armed, every charged
       isolation node's bleeder draws current from VDDH, about 42 uW for the
       macro at ff and 85 C.
     - serious
     - A CS = 0 cycle before the phases stop empties every isolation node.
     - Bench leakage, standby currents from VDD and VDDH after a CS = 0
       cycle and with the drivers armed, at ff.
   * - R13
     - Bench read_margin drove its word line from PHI1 through 2 kohm, so
       the bit-line differential was judged on a word line that no block of
       the macro makes.
     - serious
     - The bench drives its word line through wl_driver and the word-line
       load.
     - Bench read_margin at five corners with 30 samples (row
       bitline_differential).
   * - R14
     - PCB reached 0.9 VDD only at 10.375 ns at ss, after PHI1 of the next
       cycle had begun to rise, so a write after a read fought the
       precharge.
     - minor
     - PCB released before PHI1 rises at every corner.
     - Bench control at five corners, judged at 10.0 ns (row
       control_windows).
   * - R15
     - A row holding the energy ratio after a CS = 0 cycle to 0.8 cannot
       pass with the budget's own figures.
     - serious
     - The specification's ratio stays on writes that follow writes. The
       ratio after a CS = 0 cycle is a stretch row with the break-even burst
       length.
     - Model bench (ratio_after_idle_a50, stretch row
       energy_ratio_after_idle, and the break-even burst length).
   * - R16
     - The control's clock loads cost 9.1 fJ per column in every cycle,
       more than the plan gave to the address path, decoder and control
       together.
     - serious
     - The control has its own budget line of 4 fJ per column.
     - Bench write_energy, with the control as its own block on its own
       supply.
   * - R17
     - The breakdown of the first cut added up to 101.2 fJ against
       108.8 fJ measured, so about 7.6 fJ belonged to no block.
     - serious
     - Every budget line is a partition of the bench's sources.
     - Bench write_energy, whose blocks and source resistance add up to
       column_fj, and the unit test of that partition.
   * - R18
     - A write leaves both bit lines at 0 V, so the next read precharges
       both, 187 fJ per column against 94 fJ for a conventional driver.
     - serious for the datasheet
     - The datasheet gives read energy after a write and after a read, and
       the model prints the cost of a write-to-read turn.
     - Model bench (write-to-read turn on both sides) and the datasheet's
       energy section.
   * - R19
     - A cascoded level shifter keeps the fight between its pull-down and
       the cross-coupled PMOS, so its toggle energy need not fall.
     - serious
     - A pull-up weakened while the node flips, or a stage with no static
       fight, at most 12 fJ a toggle.
     - Bench bl_driver, energy by kind of cycle at tt, with the toggle's
       completion checked at ss and sf.

4 Review of the Shared Write State
----------------------------------

The write-enable latch and the write-state level shifter moved from every
bl_driver into control after the review above, so that a CS = 0 cycle or a
read toggles one shifter for the macro. The change was read and simulated
by a reviewer with no part in it, on a deck of control with 64 real
bl_driver gate loads at ss and sf (schematic) and on the extracted slice at
ss. The input-latch rule, the absence of glitches on WS and WQB, the
sequences of writes, reads and CS = 0 cycles, the empty isolation nodes with
the phases stopped and the standby current of the new stages were found
sound. The tt, ff and fs corners of that deck and mismatch between columns
were not run. The two faults found are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A write after a CS = 0 cycle at ss, on the extracted slice with the
       load of the other 48 cells. Bench slice_write_read drives WS with an
       ideal edge at 6.4 to 6.7 ns, but control makes it at 7.19 to 7.57 ns.
       With the control's edges the written bit line reaches 95.15% of the
       phase instead of 96.29%, so the margin to 95% falls to 0.15 points.
     - serious
     - Partly fixed. The write-state latch no longer waits for PHI2B, so WS
       reaches half 0.35 ns earlier at ss (Design Failures, section 3.9), and
       bench slice_changed drives the slice with the control's edges and the
       column load. A faster WS shifter and buffer are not built.
     - The pattern bench at ss on the extracted slice, which has the real
       control and column load (row bitline_swing).
   * - C2
     - A read after a write at ss. PCB asserts at 6.785 ns, but the clamp of
       the line written to 0 is released only at 7.005 ns, so for 0.22 ns
       (0.11 ns at sf) the precharge fights the clamp in every column. The
       precharge still completes.
     - minor
     - Not fixed. Holding PCB until WQB has risen missed PCB's window at ss
       (Design Failures, section 7.8), so releasing the clamps before PCB
       asserts stays open (pending review_C2).
     - The pattern bench (read-back after writes) at every corner.

5 Representation of the Other 63 Columns
----------------------------------------

The write energy of the drawn slice and of the macro were compared at tt:
a changed write cost 119 to 124 fJ in the extracted slice against 77 fJ in
its schematic (copy of the slice_write_read deck with changed writes), while
the macro bench gave 81.7 fJ a column. The cases below were found in that
comparison and in the runs that followed it. They were not read by a
reviewer with no part in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The copy that stands for the other 63 columns holds bl_driver and
       precharge as schematics with no wire on their internal nets, so the
       macro bench counts the drawn wiring of one column in 64. Bench
       write_energy at tt gives 81.7 fJ a written column this way and 140.8
       fJ with the slice's extracted wiring on the copy's internal nets.
     - critical
     - The copy uses bl_driver_drawn and sense_amp_drawn, the schematic
       devices with the wiring that the slice extracts on their internal
       nets, generated by `make loads`. The energy rows are pending until the
       drawn driver's wiring comes down.
     - Bench write_energy (column_write_energy, write_after_idle), and the
       unit test that the generated blocks hold the schematics' devices.
   * - D2
     - The macro holds one sense amplifier, and the control bench loads SAE
       with 5 fF, but SAE clocks 64 sense amplifiers of about 11 fF each
       (11.2 fF at tt, one drawn amplifier). With 380 fF on SAE the first
       strengthened SAE path rose 857 ps after PHI1's midpoint at ss, and the
       window check failed three times.
     - serious
     - The macro holds the other 63 sense amplifiers, SAE has a wire of its
       own across the columns, the control bench loads SAE with 746 fF, and
       a five-stage SAE path meets every window at all five corners (Design
       Failures, section 3.8).
     - Benches control (control_windows) and pattern (read-back at every
       corner).
   * - D3
     - The slice benches drove PHI2B with an ideal edge 0.5 ns earlier than
       the control makes it at ss and left out the other 48 cells' load, so
       they showed 97.6% where the macro reached 83.5% on changed writes.
     - serious
     - Bench slice_changed writes changed data back to back on the full
       column with the control's PHI2B and write-state edges at ss.
     - Bench slice_changed on the extracted slice (row slice_changed_swing).
   * - D4
     - The drawn sense amplifier's wiring is not symmetric (OUTN to SAE
       2.06 fF against OUTP to SAE 0.76 fF, DN to OUTP 2.79 fF against DP to
       OUTN 1.17 fF). Run alone with its extracted wiring, inputs near VDD
       and BL the higher, it resolved the wrong way at 50 mV of differential
       at tt and ss and at 100 mV at ff, and right at 150 mV, where the
       schematic resolves 50 mV right at all three.
     - critical
     - Fixed. The sense amplifier is drawn as a mirrored cell with its
       input and cross-coupled pairs common-centroid and dummies at both
       ends (Design Failures, sections 5.24 to 5.28). Its twin nets matched
       within 0.09 fF in the extraction of the cell alone with its first,
       0.40 um tail, and on the extracted slice it resolves 1.0 mV at
       tt, 1.1 mV at ss and 1.3 mV at ff with no mismatch (sa_offset,
       design runs of the current drawing).
     - Rows sense_offset and bitline_differential and the project row
       read_in_time, whose benches sa_offset and read_margin instantiate the
       extracted slice.
   * - D5
     - The copy's devices and the access devices of the column load kept
       the kit's default pre_layout = 1, so the models' own estimate of gate
       overlap and fringe came on top of the extracted wiring that already
       holds it. The copy's driver took 72.4 fJ of VDDH on a changed write
       where the extracted slice's own driver took 62.9 fJ (tt).
     - serious
     - layout/drawn_wiring.py and layout/column_load.py write pre_layout = 0
       on every MOS, as the extraction does (Design Failures, section 4.5).
     - Unit tests of both generators, bench write_energy.

6 Review of the Drawn Slice
---------------------------

The drawn and extracted slice was run and read at its review, and the
changed plan was then read once more by a reviewer with no part in it. The
findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - A changed write costs 98.4 fJ a column and an unchanged one 24.7 fJ
       (bench write_energy at tt, drawn slice), so a data change costs
       I = 73.7 fJ, and E_ER/E_con at activity 0.5 comes to about 1.05
       against the specification's 0.8.
     - fatal for the main figure
     - Budget of F 25, I 40 and P 25 fJ (Konvel Architecture, section 6),
       reached by a periphery at the column pitch and the driver's energy
       levers.
     - The model bench measures the ratio (rows energy_ratio,
       model_agreement). The periphery is drawn at the column pitch, but its
       driver's nets carry more wiring than the 24 um drawing did, and the
       circuit levers of Design Failures, section 7 were not kept. With the
       conventional references sized again for equal speed (section 6.11)
       the ratio is 0.776 at tt (met), while column_write_energy (114.5 fJ)
       and write_after_idle stay pending (sections 5.22 and 5.29).
   * - R21
     - The drawn sense amplifier with its extracted wiring has a systematic
       offset of 84.8 mV at tt, 61.0 mV at ss and at least 100 mV at ff,
       while the read rows are judged on the schematic amplifier.
     - serious
     - A mirror-symmetric amplifier with matched internal nets, and the read
       rows judged on the extracted slice.
     - Built (see D4): rows sense_offset, bitline_differential and
       read_in_time on the extracted slice.
   * - R22
     - The periphery is 24 um wide against a 2.5 um column pitch, so 64
       columns do not fit under the array, and its long tracks add about
       26 fJ to each changed write.
     - serious
     - Periphery within two column pitches, columns alternating between the
       two ends of the array.
     - Built: the slice is 5.0 um wide, and the slice beside its mirror image
       is a DRC and LVS cell of the slice's sign-off (column_pair). Its
       driver's wiring is larger than at 24 um (Design Failures, sections
       5.22 and 5.29), so the energy rows are pending.
   * - R23
     - M3 is no lever on the isolation-node charge, because every write
       pays its ramp loss and only a change pays C_iso; halving C_iso
       through M3 raises the ratio from about 1.05 to about 1.15.
     - serious
     - M3 is dropped as a lever, every other lever is priced with its
       switch, and the write after a CS = 0 cycle has its own budget line.
     - The model bench's ratio and bench write_energy (row
       write_after_idle). Not built yet: the levers themselves.
   * - R24
     - The plan's CI target of 60 minutes on 2 cores eased the
       specification's aim of 30 minutes, and the pattern's CPU time is set
       by its 100 ps step cap.
     - serious
     - The aim stays at 30 minutes. signoff takes its job count from the
       cores present, every long bench and the whole run print their
       CPU-minutes, and a longer step cap is checked against a 50 ps run.
     - make check's printed wall and CPU minutes, the cpu_minutes of the
       pattern and model benches, and make pattern-step.
   * - R25
     - Two stacked periphery rows would make every far-row column's bit
       lines cross the near row, past the 65 fF limit, and run every
       cross-array track twice.
     - serious
     - Columns alternate between the two ends of the array, and the
       cross-array tracks are carried by the benches and counted in F and P.
     - Row bitline_64_cells on the slice at 5 um, and the tracks' extracted
       load of 63 slots (circuits/track_load.spice, generated by make loads)
       in the macro and in the model's control run.
   * - R26
     - Split into three runs, the pattern would start each part from the DC
       point, so no cell flip would be read back.
     - did not hold
     - None needed. Each part starts its 16 cells from the data that the
       parts before it leave (.ic lines written by the pattern generator),
       so the inverse checkerboard flips every cell it writes and reads it
       back.
     - Pattern bench, and the unit tests of the pattern definition.
   * - R27
     - The toggle limit was 12 fJ in one section of the plan and 8 fJ in
       another, and a 12 fJ toggle with every other line at budget gives a
       ratio of 0.802. The plan gave 0.93 as the bootstrap gain needed from
       V_init = VDD at ss, where (1.94 - 1.08)/1.08 = 0.79.
     - minor
     - The toggle limit is 8 fJ, stated once, and the gain needed is 0.79
       against the measured 0.82.
     - Bench bl_driver (data_toggle_fj), pending level_shifter_toggle.


7 Findings on the Built Macro
-----------------------------

The findings below were made by running the built macro with mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At ss with mismatch, the input latch of boot_driver cannot pass a 1
       against its keeper, so selected word lines never fire (7 of 8 macro
       samples).
     - fatal
     - Keeper cut while the gate is open.
     - Rows latch_capture, mismatch_read_back, mismatch_word_lines.
   * - M2
     - At ss, 85 C with mismatch the data shifter's rising output is at 68%
       to 82% of VDDH when PHI1 starts.
     - minor
     - Stronger shifter pull-downs, shorter series PMOS.
     - Row data_shift_in_time.
