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

The two DC supplies are VDD (1.08 to 1.32 V, core, array, logic) and VDDH (2.28 to 2.52 V, level-shifting latches and the bootstrap charging devices). Each bootstrapped driver samples its input while its input phase is above VDD/2, holds it in a VDD latch that also drives the clamp, shifts it into VDDH, and charges the isolation node on the gate of the sg13_hv switch M3 through the sg13_hv device M2. When the output phase rises, the isolation node bootstraps to about twice the phase amplitude and the line follows the phase. wl_driver and addr_driver are one leaf, boot_driver, with M3's width as a parameter. The write state of bl_driver (whether the next PHI1 writes at all) is latched once in control, in PHI2, and reaches the M2 gates of every column as the VDDH line WS, so a CS = 0 cycle or a read toggles one level shifter for the macro rather than one in each column.

## 2 Results

The table below gives the state of every row of the specification and of the project's own rows. All figures below come from the sign-off run of signoff/konvel.toml made by .ci/run on a clean clone (SIGNOFF OPEN, 25 minutes on 8 cores). Every figure is schematic: no block is drawn yet, so the rows that the specification asks after extraction are held on the schematic until the column slice is drawn.

| Row | Limit | Worst | Where | Kind | State |
|-----|-------|-------|-------|------|-------|
| pattern_typical, read-back errors | 0 | 0 | tt | schematic | met |
| pattern, read-back errors | 0 | 0 | all five corners | schematic | met |
| bitline_swing | at least 95% | 99.81% | ss | schematic | met, extraction open |
| clamped_rail | at most 10% | 3.13% | ff | schematic | met, extraction open |
| bootstrap_peak | at most 3.3 V | 2.84 V | ff | schematic | met, extraction open |
| column_write_energy | at most 100 fJ | 108.8 fJ | tt | schematic | not met, pending |
| energy_ratio | at most 0.8 | none | | model | model not built, pending |
| model_agreement | at most 10% | none | | model | model not built, pending |
| sense_offset, 3 sigma of 50 samples | at most 45 mV | 31.5 mV | ff | schematic | met, extraction open |
| bitline_differential, 30 samples | at least 120 mV | 967 mV | ss | schematic | met, extraction open |
| energy_ratio_stretch | at most 0.55 | none | | model | stretch, model not built |
| array_leakage (stretch) | at most 500 pA | 1549 pA | ff | schematic | stretch, not met |
| idle_cycles_quiet (own) | 0 lines | 0 | all five corners | schematic | met |
| driver_previous_operation (own) | 0 pulses | 0 | all five corners | schematic | met |
| bootstrap_after_idle (own) | at most 3.3 V | 2.85 V | ff | schematic | met |
| decoder_selects (own) | 0 errors | 0 | all five corners | schematic | met |
| control_windows (own) | 0 errors | 0 | all five corners | schematic | met |
| cell_write (own) | 1 | 1 | all five corners | schematic | met |

The pattern bench prints these figures at each corner in the same run.

| Corner | Errors | Bit line (%) | Word line (%) | Clamped rail (%) | Bootstrap peak (V) | Lines pulsing in CS = 0 cycles |
|--------|--------|--------------|---------------|------------------|--------------------|--------------------------------|
| tt, 1.20 V, 27 C | 0 | 99.996 | 99.997 | 2.63 | 2.62 | 0 |
| ss, 1.08 V, 0 C | 0 | 99.815 | 99.983 | 2.39 | 2.37 | 0 |
| ff, 1.32 V, 85 C | 0 | 99.954 | 99.976 | 3.13 | 2.84 | 0 |
| sf, 1.08 V, 0 C | 0 | 99.991 | 99.990 | 2.79 | 2.41 | 0 |
| fs, 1.32 V, 85 C | 0 | 99.970 | 99.983 | 2.64 | 2.84 | 0 |

The write_energy bench at tt in the same run splits the 108.8 fJ per written column as follows: phases 14.7 fJ (1.8 fJ of it in the 5 ohm source resistance), VDD 30.6 fJ and VDDH 63.5 fJ, or by block, column 90.5 fJ, address path and control 13.8 fJ, rows 2.4 fJ and latch clocks 0.3 fJ. A write after a CS = 0 cycle costs 175 fJ per column with its data unchanged and 226 fJ with it changed, and an idle cycle 9.1 fJ. The open rows, the parts not built yet and the open items of the benches are listed in signoff/pending, which CI prints.

## 3 Use

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with OSDI, KLayout with its Python module, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with NumPy and pytest, and GNU Make. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending).

Run the read-back pattern at the typical corner and print its figures. Its three parts (checkerboard, inverse checkerboard, walking one) run side by side, about 11 minutes at tt, and each part's progress is printed while it runs:

    make pattern CORNER=tt

Run the project's tests, then the whole sign-off of every configuration in signoff/ (this is the test command that CI runs):

    make check

The other targets are listed below.

| Target | What it does |
|--------|--------------|
| `make test` | the unit tests alone |
| `make bench BENCH=NAME CORNER=ss` | one bench at one corner, while designing |
| `make layout` | draws the column slice into build/layout/column_slice.gds (never committed) |
| `make column_load` | writes circuits/column_load.spice, the load of the other 48 cells, from the slice's extraction, after a layout change |
| `make crossings` | runs each block's shortest bench at the crossed corners, outside CI, and writes doc/crossings.rst |

## 4 Files

The files of the project are listed below.

| Path | Contents |
|------|----------|
| circuits/ | one block a file, hand-written SPICE, the hierarchy files column_slice, wl_driver, addr_driver and konvel, the estimated wire and row loads, and the generated load of the other 48 cells of the critical column |
| benches/ | ngspice decks, one a bench, and the pattern's definition with its generated stimulus |
| layout/ | KLayout Python that draws the column slice from the kit's PCells, its picture, and the generator of the column load |
| konvel/ | Python: the pattern generator and runner, the waveform measurements of the pattern and write-energy benches, and the crossed-corner runner |
| tests/ | unit tests of the Python, with their inputs in tests/cases, and the planted layout fault in tests/faults |
| signoff/ | the sign-off configurations of the macro (kind models) and of the drawn slice (kind analog), the copy of the locked limits and the pending list |
| doc/ | the design review table, the design failure notes, the crossed-corner results and the layout picture |
