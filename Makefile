# moswlvm build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/moswlvm.toml

.PHONY: all netlists clock layout rules macro bench crossings flow maps plots test signoff clean

all: netlists clock rtl layout

include rtl/rtl.mk

# generated netlists, committed beside their scripts
netlists:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_decoder.py
	$(PYTHON) scripts/gen_top.py

# bench clock with every corner written out, in build/
clock: build/bench/clock.spice

build/bench/clock.spice: scripts/gen_clock.py
	$(PYTHON) scripts/gen_clock.py

# drawn core, one script a cell
LAYOUT_SCRIPTS := layout/layers.py layout/sram_cell.py layout/precharge.py
layout: build/gds/sram_cell.gds build/gds/precharge.gds build/gds/sram_array.gds

build/gds/sram_cell.gds: $(LAYOUT_SCRIPTS)
	$(PYTHON) layout/sram_cell.py

build/gds/precharge.gds: $(LAYOUT_SCRIPTS)
	$(PYTHON) layout/precharge.py

build/gds/sram_array.gds: $(LAYOUT_SCRIPTS) layout/sram_array.py
	$(PYTHON) layout/sram_array.py

# kit rules that the deck leaves to the project, on every drawn layout
rules: layout
	$(PYTHON) layout/kit_rules.py

# main job, the macro bench at the typical corner without mismatch
macro: all
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --samples 0

# one bench at one corner, as in make bench BENCH=reg_step CORNER=ff_hot
BENCH ?= reg_step
CORNER ?= tt
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# each block's shortest bench at the crossings of the ranges, run once outside CI
CROSSINGS := ss_cold_high,ff_hot_low,ss_passive_bcs,ff_passive_wcs
CROSSING_BENCHES := reg_loop reg_step reg_start rsnm sa_offset leakage macro
JOBS ?= 4
crossings: all
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/crossings -j $(JOBS)

# controller through the kit's stock OpenROAD flow, two threads, work area build/flow
flow:
	$(PYTHON) flow/run_flow.py

# threshold maps of the logic bench, drawn by the model from the committed tt fit
maps:
	$(PYTHON) model/make_maps.py

# datasheet plots from a signoff run's outputs, outside CI
OUT ?= build/signoff/moswlvm
plots:
	$(PYTHON) doc/plots.py $(OUT)

test: all rules
	$(PYTHON) -m pytest -v tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
