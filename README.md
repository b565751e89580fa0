# Konvel

Konvel is an energy-recovery write path for a 4-kbit (64 x 64) 6T SRAM macro on IHP SG13G2, the sample buffer of a wearable ECG and motion chip. Every high-capacitance line of a write (predecoded address lines, word lines and bit lines) is charged from one of two clock-power phases through a bootstrapped latch/driver and gives its charge back to the same phase as it falls. The phases also sequence the pipeline, so the macro holds no synthesized logic. The bootstrapped driver is ported from the 0.8 um, 5 V design of Tzartzanis and Athas (Energy Recovery for the Design of High-Speed, Low-Power Static RAMs, sections 2 and 3). Its main figure is write energy against a conventional driver of equal speed.

## 1 Block Diagram

```
 A5..A0, CS, WE        PHI1 / PHI2: 100 MHz clock-power phases, 1.5 ns ramps, via 5 ohm
      |                       |
      v                       v
 predecoder x3 --> addr_driver x12 ------> 12 predecoded lines (pulse in PHI2)
 (static, CS-gated)  bootstrapped,                 |
                     input PHI1, output PHI2        v
                                  row_decoder x64 (precharged NAND3, PRE in PHI1)
                                                    | SEL
                                                    v
                                  wl_driver x64 --> word line (pulses in PHI1)
                                  bootstrapped,             |
                                  input PHI2, output PHI1   |
 D ----------------> bl_driver x64 --> BL / BLB ---- 6T array (sg13_lv) 64 x 64
 control: op latch,  dual-rail bootstrapped,   |
 WR, RD, PRE, PCB,   input PHI2, output PHI1   +--> precharge (PCB) + StrongARM sense_amp --> Q
 SAE, PHI1B, PHI2B,
 write state WS (VDDH) and WQB for all 64 bl_driver
```

The two DC supplies are VDD (1.08 to 1.32 V, core, array, logic) and VDDH (2.28 to 2.52 V, level-shifting latches and the bootstrap charging devices). Each bootstrapped driver samples its input while its input phase is above VDD/2, holds it in a VDD latch whose keepers are cut while the gate is open and which also drives the clamp, shifts it into VDDH (in bl_driver the rising shifter output is first lifted to VDD - Vth from VDD, so that part of its charge and of the isolation node's comes from the lower supply), and charges the isolation node on the gate of the sg13_hv switch M3 through the sg13_hv device M2. When the output phase rises, the isolation node bootstraps to about twice the phase amplitude and the line follows the phase. wl_driver and addr_driver are one leaf, boot_driver, with M3's width as a parameter. The write state of bl_driver (whether the next PHI1 writes at all) is latched once in control, in PHI2, and reaches the M2 gates of every column as the VDDH line WS, so a CS = 0 cycle or a read toggles one level shifter for the macro rather than one in each column.

## 2 Results

The table below gives the state of every row of the specification and of the project's own rows. The figures come from design runs of commit 39b42b1 (`make datasheet-runs`, which runs `signoff sim` on the pattern at all five corners and on the energy, model, leakage, waveform and offset benches, and bench write_sequence at ss with 85 C), and the read, block, slice and mismatch rows from the clean-clone .ci/run with an empty HOME at commit 83ba8f3, which holds the same circuits and gave the same figures wherever both ran (447 tests passed, column_slice SIGNOFF PASS, konvel SIGNOFF OPEN with column_write_energy, write_after_idle and the listed miss of the word-line fault open; 25.8 minutes of wall time and 181.2 CPU-minutes on 8 cores). The column slice is drawn at two column pitches. In the macro benches the critical column is the extracted slice (capacitance only), and the copy that stands for the other 63 columns holds the schematic devices of bl_driver and sense_amp with the wiring that the slice extracts on their internal nets, and the cross-array tracks of their 63 slots, so "extracted" below means the drawn column in a schematic macro. The read rows are judged on the extracted slice. The model's figures come from its own block runs of the same netlists at tt.

| Row | Limit | Worst | Where | Kind | State |
|-----|-------|-------|-------|------|-------|
| pattern_typical, read-back errors | 0 | 0 | tt | extracted | met |
| pattern, read-back errors | 0 | 0 | all five corners | extracted | met |
| bitline_swing | at least 95% | 99.92% | ss | extracted | met |
| clamped_rail | at most 10% | 4.19% | ff | extracted | met |
| bootstrap_peak | at most 3.3 V | 2.83 V | ff | extracted | met |
| column_write_energy | at most 100 fJ | 117.1 fJ | tt | extracted | not met, pending |
| energy_ratio | at most 0.8 | 0.791 | tt | model | met |
| model_agreement | at most 10% | 1.45% | tt | model | met |
| sense_offset, 3 sigma of 50 samples | at most 45 mV | 28.3 mV | ff | extracted | met |
| bitline_differential, 30 samples | at least 120 mV | 746 mV | ss | extracted | met |
| energy_ratio_stretch | at most 0.55 | 0.791 | tt | model | stretch, not met |
| array_leakage (stretch) | at most 500 pA | 1549 pA | ff | schematic | stretch, not met |
| write_after_idle (own) | at most 100 fJ | 171.2 fJ | tt | extracted | not met, pending |
| energy_ratio_after_idle (own, stretch) | at most 0.8 | 1.36 | tt | model | stretch, not met |
| read_in_time (own), 30 samples | Q valid 1 ns after the sense edge | 1 | all five corners | extracted | met |
| idle_cycles_quiet (own) | 0 lines | 0 | all five corners | extracted | met |
| driver_previous_operation (own) | 0 pulses | 0 | all five corners | schematic | met |
| bootstrap_after_idle (own) | at most 3.3 V | 2.83 V | ff | schematic | met |
| decoder_selects (own) | 0 errors | 0 | all five corners | schematic | met |
| control_windows (own) | 0 errors | 0 | all five corners | schematic | met |
| cell_write (own) | 1 | 1 | all five corners | schematic | met |
| latch_capture (own), 20 samples | 0 errors | 0 | ss | schematic | met |
| mismatch_read_back (own), 4 samples | 0 errors | 0 | ss | extracted | met |
| mismatch_word_lines (own), 4 samples | at least 95% | 99.966% | ss | extracted | met |
| changed_writes_read_back (own), 8 samples | 0 errors | 0 | ss, 85 C | extracted | met |
| changed_writes_swing (own), 8 samples | at least 95% | 99.54% | ss, 85 C | extracted | met |
| data_shift_in_time (own), 8 samples | at least 90% of VDDH | 92.65% | ss, 85 C | extracted | met |
| bitline_64_cells (slice) | at most 65 fF | 64.93 fF | ss | extracted | met |
| slice_write_read (slice) | 0 errors | 0 | tt, ss, ff | extracted | met |
| slice_changed_swing (slice) | at least 95% | 99.95% | ss | extracted | met |

The model bench runs the energy-recovery column, row and address path and the control on their own, each driven by copies of the waveforms that the other blocks make in the macro, so that its block runs partition the sources of the macro bench, and the same control, predecoders and latch clocks with the conventional drivers bl_driver_conv, wl_driver_conv and addr_driver_conv on the same loads. Each conventional driver is the lowest-energy static CMOS driver found that reaches 95% of VDD no later after its phase starts than the energy-recovery driver does at tt. Its figures at tt are listed below (fJ per written column, changed writes averaged over both directions).

| Figure | Energy recovery | Conventional |
|--------|-----------------|--------------|
| every write (F, S) | 27.1 | 26.0 |
| more for a data change (I, B) | 76.2 | 112.8 |
| more after a CS = 0 cycle (P) | 47.3 | none |
| bit line to 95% after PHI1 starts | 1.615 ns | 1.608 ns |
| word line to 95% | 1.575 ns | 1.553 ns |
| predecoded line to 95% | 1.541 ns | 1.506 ns |
| write-to-read turn | 479.4 | -9.6 |

E_ER/E_con is 0.791 at activity 0.5 and 1.36 for writes that follow a CS = 0 cycle, the two paths cost the same at an activity of 0.030, and after a CS = 0 cycle the energy-recovery path breaks even in a burst of 3 writes. With a phase generator of efficiency 0.8 the ratio is 0.839. The transistor write run of the macro gives 104.8 fJ for a changed write against the block runs' 103.3 fJ, and 27.6 fJ for an unchanged one. Eight fixed-seed mismatch samples of the extracted column give a sense-offset sigma of 8.2 mV and a bit-line differential of 1047 mV at tt, a read error rate far below 1e-300. The write-to-read turn is high because the precharge fights the clamps in a read after a write (design-review case C2, pending). The conventional references were sized again for this slice, because its bit line is faster and the tracks' load slows PHI2B (Design Failures, section 6.11).

The pattern bench prints these figures at each corner (design runs of 39b42b1, made beside other design runs on 8 cores).

| Corner | Errors | Bit line (%) | Word line (%) | Clamped rail (%) | Bootstrap peak (V) | Lines pulsing in CS = 0 cycles | CPU minutes |
|--------|--------|--------------|---------------|------------------|--------------------|--------------------------------|-------------|
| tt, 1.20 V, 27 C | 0 | 100.00 | 99.99 | 3.77 | 2.61 | 0 | 12.8 |
| ss, 1.08 V, 0 C | 0 | 99.92 | 99.97 | 3.70 | 2.36 | 0 | 29.6 |
| ff, 1.32 V, 85 C | 0 | 99.97 | 99.97 | 4.19 | 2.83 | 0 | 13.2 |
| sf, 1.08 V, 0 C | 0 | 100.00 | 99.98 | 4.14 | 2.38 | 0 | 13.2 |
| fs, 1.32 V, 85 C | 0 | 99.98 | 99.98 | 3.79 | 2.82 | 0 | 12.7 |

The write_energy bench at tt splits the 117.1 fJ of a changed write of 0 per column as follows: phases 16.8 fJ (3.1 fJ of it in the 5 ohm source resistance), VDD 43.4 fJ and VDDH 56.8 fJ, or by block, column 101.9 fJ, control 8.5 fJ, row 1.5 fJ, address path 1.5 fJ, latch clocks 0.6 fJ and source resistance 3.1 fJ, with nothing unassigned. A changed write between two CS = 0 cycles costs 171.2 fJ per column, an unchanged one 116.5 fJ, and an idle cycle 8.9 fJ. The first drawing of the slice, 24 um wide, gave 98.4 fJ for the changed write but did not tile into 64 columns. At two column pitches the driver's nets carry more wiring (Design Failures, sections 5.22 and 5.29), so column_write_energy and write_after_idle miss and are pending; the data level shifter, made stronger so that it settles before PHI1 at ss and 85 C, adds 2.6 fJ (Design Failures, section 1.24). The leakage bench at ff and 85 C gives a macro standby of 9.4 uA from VDD and 5.2 nA from VDDH with the phases stopped after a CS = 0 cycle (12.5 uW), and 21.8 uA from VDDH with the drivers left armed (67.3 uW). The nine block benches were run once at each of the 18 crossed corners of the specification's ranges by `make crossings` on commit 03948f8 (doc/crossings.rst, 162 runs, schematic except read_margin and sa_offset, which instantiate the extracted slice): signoff judged every row on their figures met at every crossing. The keeper cut of boot_driver's input latch and the larger PHI1B and PHI2B stages of control came after that run, and the crossings have not been run again, so those of addr_driver, wl_driver, boot_idle, control and read_margin stand for the circuits before that change. The sizes of bl_driver's data level shifter and input latch came later still, so the crossings of bl_driver, read_margin and sa_offset stand for the driver before that change; bench write_sequence covers ss with 85 C, VDD 1.08 V and VDDH 2.28 V for it (rows changed_writes_read_back, changed_writes_swing and data_shift_in_time). Bench row_path was run with the change at fs with 1.08 V, 2.28 V and 0 C, a crossing where the old latch missed every pulse without mismatch, and gave no capture error in 8 mismatch samples (design run, with the keeper cut and the earlier control stages). Three planted circuit faults (a WS buffer whose pull-up is 0.75 um in place of 7.5 um, which moves the model's P and fails control_windows, a decoder that takes the wrong predecoded group, which fails decoder_selects, and a word-line M3 of 25 um in place of 2.5 um, aimed at column_write_energy, which the slice now misses without it, so it is a listed miss) and the planted layout fault are [[fault]] entries of the sign-off. The open rows, the parts not built yet and the open items of the benches are listed in signoff/pending, which CI prints.

The datasheet (doc/datasheet.rst) gives the macro's pins, timing and energy with every figure tagged and its run named, and the porting note (doc/porting.rst) derives M3 from the reference's equations (1) and (2) against the original.

The drawn column slice is shown below (doc/column_slice.png, written by layout/column_slice_png.py from the GDS of `make layout`). It is 5.0 um wide, two column pitches, and 129.31 um tall, of which the 16 cells at 2.5 um by 3.0 um take 48 um. The columns alternate between the two ends of the array, and the slice beside its mirror image is signed off for DRC and LVS (cell column_pair). The sense amplifier is drawn mirror-symmetric about the column's centre line with its pairs common-centroid (layout/sense_amp.py) and resolves 1.0 mV at tt with no mismatch on the extracted slice (design run of 39b42b1).

![Column slice](doc/column_slice.png)

## 3 Use

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with OSDI, KLayout with its Python module, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with NumPy, Matplotlib and pytest, and GNU Make. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending).

Run the read-back pattern at the typical corner and print its figures. Its three parts (checkerboard, inverse checkerboard, walking one) run side by side, and each part's progress is printed while it runs:

    make pattern CORNER=tt

Run the project's tests, then the whole sign-off of every configuration in signoff/ (this is the test command that CI runs). It prints the wall and CPU minutes of each sign-off and of the whole check:

    make check

signoff runs as many simulations at once as the machine has cores. The pattern and the model bench print their own CPU minutes.

The other targets are listed below.

| Target | What it does |
|--------|--------------|
| `make test` | the unit tests alone |
| `make bench BENCH=NAME CORNER=ss` | one bench at one corner, while designing |
| `make layout` | draws the sense-amplifier cell, the column slice and the slice beside its mirror image into build/layout/ (never committed) |
| `make loads` | writes circuits/column_load.spice (the other 48 cells), circuits/bl_driver_drawn.spice and circuits/sense_amp_drawn.spice (the other 63 columns' drivers and sense amplifiers with their drawn wiring) and circuits/track_load.spice (the cross-array tracks of the other 63 slots) from the slice's extraction, after a layout change |
| `make crossings` | runs each block's shortest bench at the crossed corners through `signoff sim`, outside CI, and writes doc/crossings.rst with signoff's verdicts |
| `make pattern-step` | runs the pattern at tt at its step cap and at a 50 ps cap and shows that every figure agrees within its resolution |
| `make datasheet-runs` | the design runs that fill the datasheet, into build/datasheet |
| `make datasheet` | fills the datasheet's generated tables and draws its plots from those runs |

## 4 Files

The files of the project are listed below.

| Path | Contents |
|------|----------|
| circuits/ | one block a file, hand-written SPICE, the hierarchy files column_slice, wl_driver, addr_driver and konvel, the conventional reference drivers of the model, the estimated wire and row loads, and the files generated from the slice's extraction: the load of the other 48 cells of the critical column, bl_driver and sense_amp with their drawn wiring for the other 63 columns, and the cross-array tracks of the other 63 slots |
| benches/ | ngspice decks, one a bench, the model bench's block decks, and the pattern's definition with its generated stimulus |
| layout/ | KLayout Python that draws the sense-amplifier cell, the column slice and the slice beside its mirror image from the kit's PCells, the slice's picture, and the generators of the column load, the track load and the blocks with their drawn wiring |
| konvel/ | Python: the energy model (model.py) and its bench runner, the measurement of every bench's figures from its waveforms (one check module a bench), the pattern generator and runner, the crossed-corner runner, the datasheet generator and plots, and the CPU-time and step-cap helpers |
| tests/ | unit tests of the Python, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations of the macro (kind models) and of the drawn slice (kind analog), the copy of the locked limits and the pending list |
| doc/ | the datasheet with its plots, the porting note, the design review table, the design failure notes, the crossed-corner results and the layout picture |
