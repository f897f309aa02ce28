# moswlvm build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/moswlvm.toml

.PHONY: all netlists macro bench test signoff clean

all: netlists rtl

include rtl/rtl.mk

# generated netlists, committed beside their scripts
netlists:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_decoder.py
	$(PYTHON) scripts/gen_top.py

# main job, the macro bench at the typical corner without mismatch
macro: all
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --samples 0

# one bench at one corner, as in make bench BENCH=reg_step CORNER=ff_hot
BENCH ?= reg_step
CORNER ?= tt
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
