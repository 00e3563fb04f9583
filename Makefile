# adafuse: builds, tests and the sign-off runs.
#   make test                      the project's own tests (stress script, sequencer bench)
#   make main                      the main job: whole macro at tt, programs 16 bits, reads 128, prints the bit map
#   make sim BENCH=read1 CORNER=tt one bench at one corner while working
#   make signoff                   the whole check (signoff run on each configuration)
#   make levels                    regenerates cells/af_array.spice and cells/af_macro.spice
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/adafuse.toml
BENCH   ?= macro
CORNER  ?= tt

include rtl/rtl.mk

.PHONY: all test pytest levels main sim signoff clean

all: rtl levels

levels:
	$(PYTHON) scripts/gen_levels.py

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest rtl-test

main: rtl
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

sim: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every configuration in signoff/ except the included limits files
signoff: rtl
	@set -e; for c in $(filter-out %.limits.toml,$(CONFIGS)); do $(SIGNOFF) run $$c; done

clean:
	rm -rf build
