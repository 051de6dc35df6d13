# =============================================================================
# Makefile.inc : routed block of the control logic and its netlists
# =============================================================================
# The logic's OpenROAD flow (scripts/ctrl_flow.tcl) synthesises, places and
# routes logic/nelba_ctrl.sv. Its final netlist gives the gate view that
# Icarus runs and the SPICE netlist that LVS compares, and its GDS, with the
# pins named as in that netlist, is the block that the macro places and that
# the sign-off extracts for every transistor bench.

PYTHON_EXE    ?= python3
LOGIC_BUILD   := build/logic
LOGIC_GDS     := build/layout/nelba_ctrl.gds
LOGIC_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_FLOW     := build/ctrl_flow
CTRL_RESULTS  := $(CTRL_FLOW)/orfs/results/ihp-sg13g2/nelba_ctrl/base
CTRL_FIGURES  := $(CTRL_FLOW)/figures.txt
CTRL_SOURCES  := logic/nelba_ctrl.sv $(wildcard logic/flow/*) scripts/ctrl_flow.tcl \
                 $(LOGIC_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
                 $(LOGIC_CELLS)/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
                 $(LOGIC_CELLS)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
NETLIST_SOURCES := $(CTRL_FIGURES) logic/nelba_ctrl.sv logic/netlist.tcl logic/spice_netlist.tcl \
                 $(LOGIC_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
                 $(LOGIC_CELLS)/spice/sg13g2_stdcell.spice

.PHONY: logic ctrl-flow
logic: $(LOGIC_BUILD)/nelba_ctrl.v $(LOGIC_BUILD)/nelba_ctrl.spice $(LOGIC_GDS)

# ------------------------------------------------------------------------------
# Place and route
# ------------------------------------------------------------------------------
# The script empties its work area and runs the whole flow, about a minute on
# its two cores. figures.txt holds its figures and is written only when the
# flow and its timing report succeeded, so a failed run is remade.

$(CTRL_FIGURES): $(CTRL_SOURCES)
	@mkdir -p $(CTRL_FLOW)
	@rm -f $@
	env -u SIGNOFF_DIR PDK_ROOT=$(PDK_ROOT) tclsh scripts/ctrl_flow.tcl > $@.tmp
	@cat $@.tmp
	@mv $@.tmp $@

ctrl-flow: $(CTRL_FIGURES)
	@cat $(CTRL_FIGURES)

# ------------------------------------------------------------------------------
# Netlists and GDS from the routed block
# ------------------------------------------------------------------------------

# Yosys's abc hangs when TERM is unset and TMPDIR is long.
$(LOGIC_BUILD)/nelba_ctrl.v $(LOGIC_BUILD)/nelba_ctrl.spice &: $(NETLIST_SOURCES)
	@mkdir -p $(LOGIC_BUILD)
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/netlist.log -c logic/netlist.tcl

$(LOGIC_GDS): $(CTRL_FIGURES) $(LOGIC_BUILD)/nelba_ctrl.spice logic/pin_labels.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) logic/pin_labels.py $(CTRL_RESULTS)/6_final.gds $(LOGIC_BUILD)/nelba_ctrl.spice $@

# ------------------------------------------------------------------------------
# Drawn checks of the routed block, outside the sign-off run
# ------------------------------------------------------------------------------
# Wake-up cases, outside the sign-off run
# ------------------------------------------------------------------------------
# signoff extracts the drawn power switch and the routed logic for them.

.PHONY: wake-cases
wake-cases: build
	@status=0; \
	signoff sim logic/wake_cases.toml wake_cases -j 2 --corner tt,slow,fast --samples 0 \
	    --at state=0,1,2,3 --out build/signoff/wake_cases || status=1; \
	signoff sim logic/wake_cases.toml wake_cases_pulse wake_cases_stop -j 2 \
	    --corner tt,slow,fast --samples 0 --out build/signoff/wake_cases_other || status=1; \
	exit $$status
