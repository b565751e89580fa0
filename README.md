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

The two DC supplies are VDD (1.08 to 1.32 V, core, array, logic) and VDDH (2.28 to 2.52 V, level-shifting latches and the bootstrap charging devices). Each bootstrapped driver samples its input while its input phase is above VDD/2, holds it in a VDD latch that also drives the clamp, shifts it into VDDH (in bl_driver the rising shifter output is first lifted to VDD - Vth from VDD, so that part of its charge and of the isolation node's comes from the lower supply), and charges the isolation node on the gate of the sg13_hv switch M3 through the sg13_hv device M2. When the output phase rises, the isolation node bootstraps to about twice the phase amplitude and the line follows the phase. wl_driver and addr_driver are one leaf, boot_driver, with M3's width as a parameter. The write state of bl_driver (whether the next PHI1 writes at all) is latched once in control, in PHI2, and reaches the M2 gates of every column as the VDDH line WS, so a CS = 0 cycle or a read toggles one level shifter for the macro rather than one in each column.

## 2 Results

The table below gives the state of every row of the specification and of the project's own rows. The figures come from the sign-off run that .ci/run made on a clean clone with an empty HOME at commit 46cafcd (SIGNOFF PASS for column_slice, SIGNOFF OPEN for konvel with only the rows of signoff/pending open, 47 minutes on 8 cores), whose circuits, layout and benches this revision keeps. The leakage, bl_driver and slice_changed figures and the energy split below come from design runs (`signoff sim`, one bench at one corner) of the same circuits, which printed the same figures as CI wherever both ran. In the macro benches the critical column is the extracted slice (capacitance only), and the copy that stands for the other 63 columns holds the schematic devices of bl_driver and sense_amp with the wiring that the slice extracts on their internal nets, so "extracted" below means the drawn column in a schematic macro.

| Row | Limit | Worst | Where | Kind | State |
|-----|-------|-------|-------|------|-------|
| pattern_typical, read-back errors | 0 | 0 | tt | extracted | met |
| pattern, read-back errors | 0 | 0 | all five corners | extracted | met |
| bitline_swing | at least 95% | 98.43% | ss | extracted | met |
| clamped_rail | at most 10% | 4.17% | ff | extracted | met |
| bootstrap_peak | at most 3.3 V | 2.83 V | ff | extracted | met |
| column_write_energy | at most 100 fJ | 98.4 fJ | tt | extracted | met |
| energy_ratio | at most 0.8 | none | | model | model not built, pending |
| model_agreement | at most 10% | none | | model | model not built, pending |
| sense_offset, 3 sigma of 50 samples | at most 45 mV | 31.5 mV | ff | schematic | met on the schematic column deck, pending on the extracted slice, where the drawn amplifier has a systematic offset (design-review case D4) |
| bitline_differential, 30 samples | at least 120 mV | 986 mV | ss | schematic | met on the schematic column deck through wl_driver, pending on the extracted slice |
| energy_ratio_stretch | at most 0.55 | none | | model | stretch, model not built |
| array_leakage (stretch) | at most 500 pA | 1549 pA | ff | schematic | stretch, not met |
| write_after_idle (own) | at most 100 fJ | 132.4 fJ | tt | extracted | not met, pending |
| idle_cycles_quiet (own) | 0 lines | 0 | all five corners | extracted | met |
| driver_previous_operation (own) | 0 pulses | 0 | all five corners | schematic | met |
| bootstrap_after_idle (own) | at most 3.3 V | 2.83 V | ff | schematic | met |
| decoder_selects (own) | 0 errors | 0 | all five corners | schematic | met |
| control_windows (own) | 0 errors | 0 | all five corners | schematic | met |
| cell_write (own) | 1 | 1 | all five corners | schematic | met |
| bitline_64_cells (slice) | at most 65 fF | 63.9 fF | ss | extracted | met |
| slice_write_read (slice) | 0 errors | 0 | tt, ss, ff | extracted | met |
| slice_changed_swing (slice) | at least 95% | 98.59% | ss | extracted | met |

The pattern bench prints these figures at each corner.

| Corner | Errors | Bit line (%) | Word line (%) | Clamped rail (%) | Bootstrap peak (V) | Lines pulsing in CS = 0 cycles |
|--------|--------|--------------|---------------|------------------|--------------------|--------------------------------|
| tt, 1.20 V, 27 C | 0 | 100.00 | 99.99 | 3.75 | 2.61 | 0 |
| ss, 1.08 V, 0 C | 0 | 98.43 | 99.94 | 3.48 | 2.36 | 0 |
| ff, 1.32 V, 85 C | 0 | 99.96 | 99.97 | 4.17 | 2.83 | 0 |
| sf, 1.08 V, 0 C | 0 | 99.94 | 99.98 | 4.00 | 2.38 | 0 |
| fs, 1.32 V, 85 C | 0 | 99.97 | 99.98 | 3.67 | 2.82 | 0 |

The write_energy bench at tt splits the 98.4 fJ per written column as follows: phases 16.7 fJ (2.8 fJ of it in the 5 ohm source resistance), VDD 33.6 fJ and VDDH 48.1 fJ, or by block, column 86.4 fJ, control 6.1 fJ, row 1.7 fJ, address path 1.7 fJ, latch clocks -0.3 fJ and source resistance 2.8 fJ, with nothing unassigned. Its steady cycle writes a 0 over a 1, the costlier direction, because the latch charges dqb and a clamp node from VDD while dq returns its charge to the data pin (Design Failures, section 1.21). A changed write between two CS = 0 cycles costs 132.4 fJ per column, an unchanged one 95.4 fJ, and an idle cycle 5.2 fJ. Bench slice_changed gives 98.54 fJ for a changed write of 0 of the drawn column alone at tt (phase 17.2, VDD 33.9, VDDH 47.4 fJ) and 88.16 fJ for a write of 1. The leakage bench at ff and 85 C gives a macro standby of 9.4 uA from VDD and 4.7 nA from VDDH with the phases stopped after a CS = 0 cycle (12.5 uW), and 21.8 uA from VDDH with the drivers left armed (67.4 uW, against 18.8 uA at commit 44f5956, before the bleeders were shortened). The nine block benches were run once at each of the 18 crossed corners of the specification's ranges by `make crossings` on these circuits (doc/crossings.rst, schematic): all 162 runs met every row that uses their figures. The open rows, the parts not built yet and the open items of the benches are listed in signoff/pending, which CI prints.

The drawn column slice is shown below (doc/column_slice.png, written by layout/column_slice_png.py from the GDS of `make layout`). It is 3216.5 um2, its 16 cells are 2.5 um by 3.0 um, and its periphery is not yet pitch-matched to the column.

![Column slice](doc/column_slice.png)

## 3 Use

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with OSDI, KLayout with its Python module, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with NumPy and pytest, and GNU Make. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending).

Run the read-back pattern at the typical corner and print its figures. Its three parts (checkerboard, inverse checkerboard, walking one) run side by side, about 13 minutes at tt, and each part's progress is printed while it runs:

    make pattern CORNER=tt

Run the project's tests, then the whole sign-off of every configuration in signoff/ (this is the test command that CI runs):

    make check

The sign-off runs three benches at a time, because each pattern corner starts three ngspice; on 8 cores `make check` takes about 47 minutes.

The other targets are listed below.

| Target | What it does |
|--------|--------------|
| `make test` | the unit tests alone |
| `make bench BENCH=NAME CORNER=ss` | one bench at one corner, while designing |
| `make layout` | draws the column slice into build/layout/column_slice.gds (never committed) |
| `make loads` | writes circuits/column_load.spice (the other 48 cells) and circuits/bl_driver_drawn.spice and circuits/sense_amp_drawn.spice (the other 63 columns' drivers and sense amplifiers with their drawn wiring) from the slice's extraction, after a layout change |
| `make crossings` | runs each block's shortest bench at the crossed corners, outside CI, and writes doc/crossings.rst |

## 4 Files

The files of the project are listed below.

| Path | Contents |
|------|----------|
| circuits/ | one block a file, hand-written SPICE, the hierarchy files column_slice, wl_driver, addr_driver and konvel, the estimated wire and row loads, and the files generated from the slice's extraction: the load of the other 48 cells of the critical column, and bl_driver and sense_amp with their drawn wiring for the other 63 columns |
| benches/ | ngspice decks, one a bench, and the pattern's definition with its generated stimulus |
| layout/ | KLayout Python that draws the column slice from the kit's PCells, its picture, and the generators of the column load and of the blocks with their drawn wiring |
| konvel/ | Python: the pattern generator and runner, the waveform measurements of the pattern and write-energy benches, and the crossed-corner runner |
| tests/ | unit tests of the Python, with their inputs in tests/cases, and the planted layout fault in tests/faults |
| signoff/ | the sign-off configurations of the macro (kind models) and of the drawn slice (kind analog), the copy of the locked limits and the pending list |
| doc/ | the design review table, the design failure notes, the crossed-corner results and the layout picture |
