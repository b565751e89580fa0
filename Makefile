# ============================================================================
# Makefile   Konvel build, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))

# Each pattern run starts three ngspice, so three benches at a time keep the
# eight cores busy without slowing the pattern's parts past their time limit.
SIGNOFF_JOBS ?= 3

.PHONY: all stimulus layout loads test signoff check pattern bench crossings clean

all: stimulus layout

# Generated pattern stimulus
stimulus: benches/pattern_stimulus.sp

benches/pattern_stimulus.sp: benches/pattern.toml konvel/pattern.py
	$(PYTHON) -m konvel.pattern $< $@

# Drawn column slice, written into build/ and never committed
layout: build/layout/column_slice.gds

build/layout/column_slice.gds: layout/column_slice.py circuits/bitcell.spice circuits/precharge.spice \
                               circuits/sense_amp.spice circuits/bl_driver.spice
	$(PYTHON) layout/column_slice.py $@

# Loads from the slice's extraction, after a layout change: the other 48
# cells, and the drawn wiring of the other 63 columns' drivers and sense amplifiers
loads: layout
	$(SIGNOFF) extract signoff/column_slice.toml column_array column_slice
	$(PYTHON) layout/column_load.py build/extracted/column_array.spice circuits/column_load.spice
	$(PYTHON) layout/drawn_wiring.py build/extracted/column_slice.spice bl_driver xdriver circuits/bl_driver_drawn.spice
	$(PYTHON) layout/drawn_wiring.py build/extracted/column_slice.spice sense_amp xsense circuits/sense_amp_drawn.spice

# Unit tests of the measurements and the pattern
test: stimulus
	$(PYTHON) -m pytest -q tests

# Whole sign-off of every configuration
signoff: stimulus layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; \
	  name=$$(basename $$config .toml); \
	  test -f build/signoff/$$name/report.json || { echo "no report for $$config"; status=1; }; \
	done; exit $$status

check: test signoff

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

# Block benches at the crossed corners, run by hand outside CI
crossings: stimulus
	$(PYTHON) -m konvel.crossings

clean:
	rm -rf build
