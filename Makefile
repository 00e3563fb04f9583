PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/adafuse.toml
BENCH   ?= macro
CORNER  ?= tt

include rtl/rtl.mk

.PHONY: all deps test pytest levels main sim signoff clean

all: rtl levels

levels:
	$(PYTHON) scripts/gen_levels.py

# the packages the tests and scripts import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

pytest: deps
	$(PYTHON) -m pytest -q tests

test: pytest rtl-test

# the macro bench's own time limit cuts the job in CI; here it may run four hours
main: rtl
	mkdir -p build
	awk '/^name = "macro"$$/ { bench = 1 } bench && /^minutes = / { print "minutes = 240"; bench = 0; next } { print }' $(CONFIG) > build/main.toml
	$(SIGNOFF) sim build/main.toml macro --corner tt

sim: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every configuration in signoff/ except the included limits files
signoff: rtl
	@set -e; for c in $(filter-out %.limits.toml,$(CONFIGS)); do $(SIGNOFF) run $$c; done

clean:
	rm -rf build
