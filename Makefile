# ==============================================================================
# Makefile : build, main job and sign-off of the Nelba filter macro
# ==============================================================================

PDK_ROOT ?= /opt/pdk
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES  := ac thd noise cmfb wake power pd device step

.PHONY: all build main check measure test crossings clean

all: build

include logic/Makefile.inc
include layout/Makefile.inc
include records/Makefile.inc

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: logic layout

# ------------------------------------------------------------------------------
# Main job: whole-circuit benches at the typical corner
# ------------------------------------------------------------------------------

main: build
	tclsh scripts/main.tcl $(BENCHES)

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

check: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

# Known-answer tests of the project's own measurements
MEASURE_TESTS := $(wildcard tests/measure/*_test.tcl)

measure:
	@for test in $(MEASURE_TESTS); do tclsh $$test || exit 1; done

test: measure check

# ------------------------------------------------------------------------------
# Crossings of supply, temperature and passives, run outside the sign-off
# ------------------------------------------------------------------------------

CROSSINGS         := hot_slow,cold_fast,hot_fast_low
CROSSING_BENCHES  := ac cmfb device thd wake step pd

crossings: build
	@for bench in $(CROSSING_BENCHES); do \
	    signoff sim signoff/crossings/nelba_crossings.toml $$bench -j 3 --samples 0 \
	        --corner $(CROSSINGS) --out build/crossings/$$bench | grep -v '^row' ; \
	done

clean:
	rm -rf build
