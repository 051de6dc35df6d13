# ==============================================================================
# Makefile : build, main job and sign-off of the Nelba filter macro
# ==============================================================================

PDK_ROOT ?= /opt/pdk
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES  := ac thd noise cmfb wake power pd device step

.PHONY: all build main check check-main check-leaves measure test crossings f0-variance clean

all: build

include logic/Makefile.inc
include layout/Makefile.inc
include records/Makefile.inc
include records/curves.mk
include records/channel.mk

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

# The whole-circuit configuration runs on all NPROC cores, and beside it,
# one after another on LEAF_JOBS more, the drawn leaves, the logic's routed
# block and the whole drawn macro. Each log is printed once its run ends,
# with the run's wall time.
NPROC        ?= $(shell nproc)
LEAF_JOBS    ?= 2
MAIN_CONFIG  := signoff/nelba.toml
LEAF_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
MAIN_JOBS    := $(NPROC)

check: build
	@mkdir -p build/check
	@$(MAKE) --no-print-directory -j 2 check-main check-leaves
	@echo "signoff/pending:"
	@cat signoff/pending

define run_config
	start=$$(date +%s); log=build/check/$$(basename $(1)).log; \
	signoff run $(1) -j $(2) > $$log 2>&1; code=$$?; \
	cat $$log; \
	echo "$(1): $$(( $$(date +%s) - start )) s, exit $$code"; \
	[ $$code -eq 0 ]
endef

check-main:
	@$(call run_config,$(MAIN_CONFIG),$(MAIN_JOBS))

check-leaves:
	@failed=0; for config in $(LEAF_CONFIGS); do \
	    $(call run_config,$$config,$(LEAF_JOBS)) || failed=1; \
	done; exit $$failed

# Known-answer tests of the project's own measurements
MEASURE_TESTS := $(wildcard tests/measure/*_test.tcl)

measure:
	@for test in $(MEASURE_TESTS); do tclsh $$test || exit 1; done

test: measure latchup check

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

# ------------------------------------------------------------------------------
# f0 mismatch by device group, run outside the sign-off
# ------------------------------------------------------------------------------

f0-variance: build
	signoff sim signoff/variance/nelba_variance.toml f0_groups --corner tt,slow,fast \
	    --schematic --samples 20 -j $(NPROC) --out build/f0_variance | grep -v '^row'

clean:
	rm -rf build
