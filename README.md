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
 SAE, PHI1B, PHI2B
```

The two DC supplies are VDD (1.08 to 1.32 V, core, array, logic) and VDDH (2.28 to 2.52 V, level-shifting latches and the bootstrap charging devices). Each bootstrapped driver samples its input while its input phase is above VDD/2, holds it in a VDD latch that also drives the clamp, shifts it into VDDH, and charges the isolation node on the gate of the sg13_hv switch M3 through the sg13_hv device M2. When the output phase rises, the isolation node bootstraps to about twice the phase amplitude and the line follows the phase.

## 2 Results

The table below gives the state of every row of the specification and of the project's own rows. Each figure names the run that made it and whether it is schematic, extracted or model. No block is drawn yet, so no figure is extracted; the specification's extracted rows are judged on the schematic in the meantime and stay open until the slice is drawn.

RESULTS_TABLE

## 3 Use

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with NumPy and pytest, and GNU Make. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending).

Run the read-back pattern at the typical corner and print its figures:

    make pattern CORNER=tt

Run the project's tests, then the whole sign-off of every configuration in signoff/ (this is the test command that CI runs):

    make check

`make test` runs the unit tests alone, and `make bench BENCH=NAME CORNER=ss` runs one bench at one corner while designing.

## 4 Files

The files of the project are listed below.

| Path | Contents |
|------|----------|
| circuits/ | one block a file, hand-written SPICE, the hierarchy files column_slice and konvel, and the estimated wire and row loads |
| benches/ | ngspice decks, one a bench, and the pattern's definition with its generated stimulus |
| konvel/ | Python: the pattern generator and the waveform measurements of the pattern and write-energy benches |
| tests/ | unit tests of the Python, with their inputs in tests/cases |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | the design review table and the design failure notes |
