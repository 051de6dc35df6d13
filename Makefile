# ==============================================================================
# Makefile : build, main job and sign-off of the Nelba filter macro
# ==============================================================================

PDK_ROOT ?= /opt/pdk
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES  := ac thd noise cmfb wake power pd device step

.PHONY: all build main check test clean

all: build

include logic/Makefile.inc

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: logic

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

test: check

clean:
	rm -rf build
