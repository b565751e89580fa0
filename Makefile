# ============================================================================
# Makefile   Konvel build, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))

# signoff runs as many simulations at once as the machine has cores. Each
# pattern corner and the model bench start up to three ngspice of their own,
# which only queue on the cores. Runs are bounded by their cycle counts and
# step caps, and signoff's time-outs guard against a hung run.
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: all stimulus layout loads test signoff check pattern pattern-step bench crossings datasheet-runs datasheet clean

all: stimulus layout

# Generated pattern stimulus, the read-back pattern's and the short sequences'
stimulus: benches/pattern_stimulus.sp benches/mismatch_pattern_stimulus.sp benches/write_sequence_stimulus.sp

benches/%_stimulus.sp: benches/%.toml konvel/pattern.py
	$(PYTHON) -m konvel.pattern $< $@

# Drawn column slice, its sense amplifier and the pair, written into build/ and never committed
layout: build/layout/column_slice.gds build/layout/column_pair.gds

build/layout/sense_amp.gds: layout/sense_amp.py circuits/sense_amp.spice
	$(PYTHON) layout/sense_amp.py $@

build/layout/column_slice.gds: layout/column_slice.py build/layout/sense_amp.gds circuits/bitcell.spice \
                               circuits/precharge.spice circuits/bl_driver.spice
	$(PYTHON) layout/column_slice.py $@

# The slice beside its mirror image, which signoff checks for tiling
build/layout/column_pair.gds: layout/column_pair.py build/layout/column_slice.gds
	$(PYTHON) layout/column_pair.py build/layout/column_slice.gds $@

# Loads from the slice's extraction, after a layout change: the other 48
# cells, the drawn wiring of the other 63 columns' drivers and sense
# amplifiers, and the cross-array tracks of their slots
loads: layout
	$(SIGNOFF) extract signoff/column_slice.toml column_array column_slice
	$(PYTHON) layout/column_load.py build/extracted/column_array.spice circuits/column_load.spice
	$(PYTHON) layout/drawn_wiring.py build/extracted/column_slice.spice bl_driver xdriver circuits/bl_driver_drawn.spice
	$(PYTHON) layout/drawn_wiring.py build/extracted/column_slice.spice sense_amp xsense circuits/sense_amp_drawn.spice
	$(PYTHON) layout/track_load.py build/extracted/column_slice.spice circuits/track_load.spice

# Unit tests of the measurements and the pattern
test: stimulus
	$(PYTHON) -m pytest -q tests

# Whole sign-off of every configuration
signoff: stimulus layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(PYTHON) -m konvel.cpu_time --label "signoff run $$config" -- $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; \
	  name=$$(basename $$config .toml); \
	  test -f build/signoff/$$name/report.json || { echo "no report for $$config"; status=1; }; \
	done; exit $$status

# Wall and CPU minutes of the whole check, because machines differ up to ten times
check:
	$(PYTHON) -m konvel.cpu_time --label "make check" -- $(MAKE) --no-print-directory test signoff

# One bench at one corner while designing, e.g. make bench BENCH=pattern CORNER=tt
bench: stimulus layout
	$(SIGNOFF) sim signoff/konvel.toml $(BENCH) --corner $(CORNER)

# The pattern's parts run side by side, and their progress is followed in the command's log
PATTERN_OUT = build/pattern/$(CORNER)

pattern: stimulus layout
	@rm -rf $(PATTERN_OUT); \
	$(SIGNOFF) sim signoff/konvel.toml pattern --corner $(CORNER) --out $(PATTERN_OUT) & sim=$$!; \
	tail -F -n +1 --pid=$$sim $(PATTERN_OUT)/spec/pattern/$(CORNER)/command.log 2>/dev/null | grep --line-buffered '^pattern:'; \
	wait $$sim

# The pattern at tt with its internal step capped at 50 ps, against the cap of
# benches/pattern.toml; every figure must agree within its resolution
STEP_OUT = build/pattern_step

pattern-step: stimulus layout
	@rm -rf $(STEP_OUT); mkdir -p $(STEP_OUT)/fine
	sed 's/^step_cap_ps *=.*/step_cap_ps = 50/' benches/pattern.toml > $(STEP_OUT)/fine/pattern.toml
	$(PYTHON) -m konvel.pattern $(STEP_OUT)/fine/pattern.toml $(STEP_OUT)/fine/pattern_stimulus.sp
	$(PYTHON) -m konvel.cpu_time --label "pattern at the sign-off's cap" -- \
	  $(SIGNOFF) sim signoff/konvel.toml pattern --corner tt --out $(STEP_OUT)/coarse
	KONVEL_PATTERN_DEFINITION=$(STEP_OUT)/fine/pattern.toml KONVEL_PATTERN_STIMULUS=$(STEP_OUT)/fine/pattern_stimulus.sp \
	  $(PYTHON) -m konvel.cpu_time --label "pattern at a 50 ps cap" -- \
	  $(SIGNOFF) sim signoff/konvel.toml pattern --corner tt --out $(STEP_OUT)/fine/run
	$(PYTHON) -m konvel.step_check $(STEP_OUT)/coarse/spec/pattern/tt/command.log \
	  $(STEP_OUT)/fine/run/spec/pattern/tt/command.log

# Design runs that fill the datasheet, one folder a group of benches. A run
# whose row misses still leaves its figures, so make carries on, and the
# generator fails on any figure that a run did not print.
DATASHEET_OUT  = build/datasheet
DATASHEET_RUNS = pattern energy leakage waves offset

datasheet-runs: stimulus layout
	-$(SIGNOFF) sim -j $(SIGNOFF_JOBS) signoff/konvel.toml pattern --corner tt,ss,ff,sf,fs --out $(DATASHEET_OUT)/pattern
	-$(SIGNOFF) sim -j $(SIGNOFF_JOBS) signoff/konvel.toml write_energy model --corner tt --out $(DATASHEET_OUT)/energy
	-$(SIGNOFF) sim -j $(SIGNOFF_JOBS) signoff/konvel.toml leakage --corner tt,ff --out $(DATASHEET_OUT)/leakage
	-$(SIGNOFF) sim -j $(SIGNOFF_JOBS) signoff/konvel.toml datasheet_waves --corner tt,ss --out $(DATASHEET_OUT)/waves
	-$(SIGNOFF) sim -j $(SIGNOFF_JOBS) signoff/konvel.toml sa_offset --corner ss,ff --samples 50 --out $(DATASHEET_OUT)/offset

# Tables and plots of the datasheet from those runs
datasheet:
	$(PYTHON) -m konvel.plots waves doc/datasheet_waves.png --waves $(DATASHEET_OUT)/waves/spec/datasheet_waves/tt/waves.dat
	$(PYTHON) -m konvel.plots activity doc/datasheet_activity.png --run $(DATASHEET_OUT)/energy
	$(PYTHON) -m konvel.plots burst doc/datasheet_burst.png --run $(DATASHEET_OUT)/energy
	$(PYTHON) -m konvel.datasheet doc/datasheet.rst $(addprefix --run $(DATASHEET_OUT)/,$(DATASHEET_RUNS))

# Block benches at the crossed corners, run by hand outside CI
crossings: stimulus layout
	$(PYTHON) -m konvel.crossings

clean:
	rm -rf build
