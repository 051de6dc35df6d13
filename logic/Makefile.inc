# =============================================================================
# Makefile.inc : synthesis of the control logic
# =============================================================================

LOGIC_BUILD   := build/logic
LOGIC_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_SOURCES := logic/nelba_ctrl.sv logic/synth.tcl logic/spice_netlist.tcl \
                 $(LOGIC_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
                 $(LOGIC_CELLS)/spice/sg13g2_stdcell.spice

.PHONY: logic
logic: $(LOGIC_BUILD)/nelba_ctrl.v $(LOGIC_BUILD)/nelba_ctrl.spice

# Yosys's abc hangs when TERM is unset and TMPDIR is long.
$(LOGIC_BUILD)/nelba_ctrl.v $(LOGIC_BUILD)/nelba_ctrl.spice &: $(LOGIC_SOURCES)
	@mkdir -p $(LOGIC_BUILD)
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl

# ------------------------------------------------------------------------------
# Wake-up cases, outside the sign-off run
# ------------------------------------------------------------------------------

.PHONY: wake-cases
wake-cases: logic
	@status=0; \
	signoff sim logic/wake_cases.toml wake_cases -j 2 --corner tt,slow,fast --samples 0 \
	    --at state=0,1,2,3 --out build/signoff/wake_cases || status=1; \
	signoff sim logic/wake_cases.toml wake_cases_pulse wake_cases_stop -j 2 \
	    --corner tt,slow,fast --samples 0 --out build/signoff/wake_cases_other || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Place and route, outside the sign-off run
# ------------------------------------------------------------------------------

.PHONY: ctrl-flow
ctrl-flow:
	env -u SIGNOFF_DIR PDK_ROOT=$(PDK_ROOT) tclsh scripts/ctrl_flow.tcl
