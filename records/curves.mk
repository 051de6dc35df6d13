# ==============================================================================
# curves.mk : transistor sweeps behind the datasheet's curves
# ==============================================================================

CURVES       := build/curves
CURVES_TCL   := tclsh records/curves.tcl
CURVES_SIM   := signoff sim signoff/nelba.toml
CURVES_OWN   := signoff sim signoff/curves/nelba_curves.toml
PYTHON_EXE   ?= python3

.PHONY: curves curve-thd curve-iref curve-cm curve-offset curve-figures

# Steps run in sequence inside one recipe, so that make -j never starts more
# than two simulations. signoff sim exits 1 when a sweep point misses a row,
# which many points here are meant to do, so its status is left aside; the
# Tcl step fails on any point that printed no figure.

# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

# THD against amplitude at one unit, from power-down, 1 kHz
define thd_runs
	rm -rf $(CURVES)/thd_tt $(CURVES)/thd_fast
	-$(CURVES_SIM) thd --corner tt --samples 0 -j 2 --out $(CURVES)/thd_tt \
	    --at vin_pk=0.025,0.05,0.1,0.15,0.2,0.3,0.4,0.5
	-$(CURVES_SIM) thd --corner fast --samples 0 -j 2 --out $(CURVES)/thd_fast \
	    --at vin_pk=0.025,0.05,0.1,0.15,0.2,0.25,0.3,0.35
endef

# f0 at one unit against the reference current
define iref_runs
	rm -rf $(CURVES)/iref
	-$(CURVES_SIM) ac --corner tt,slow,fast --samples 0 -j 2 --out $(CURVES)/iref \
	    --at iref=80n,100n,120n
endef

# Gain at 1 kHz and THD at 200 mVpp against the input common mode, in 100 mV
# steps and then once near each corner's edges. The zero shift at tt and
# fast is the thd sweep's 200 mVpp point.
define cm_runs
	rm -rf $(CURVES)/cm $(CURVES)/cm_tt $(CURVES)/cm_slow $(CURVES)/cm_fast
	-$(CURVES_SIM) thd --corner tt,slow,fast --samples 0 -j 2 --out $(CURVES)/cm \
	    --at vin_shift=-0.2,-0.1,0.1,0.2
	-$(CURVES_SIM) thd --corner tt --samples 0 -j 2 --out $(CURVES)/cm_tt \
	    --at vin_shift=-0.18,0.14
	-$(CURVES_SIM) thd --corner fast --samples 0 -j 2 --out $(CURVES)/cm_fast \
	    --at vin_shift=-0.25,0.12
	-$(CURVES_SIM) thd --corner slow --samples 0 -j 2 --out $(CURVES)/cm_slow \
	    --at vin_shift=-0.3,0,0.18
endef

# Output offset over 20 fixed-seed mismatch samples at every corner, and with
# no mismatch
define offset_runs
	rm -rf $(CURVES)/offset $(CURVES)/offset_nominal
	-$(CURVES_OWN) offset --corner tt,slow,fast --samples 20 -j 2 --out $(CURVES)/offset
	-$(CURVES_OWN) offset --corner tt,slow,fast --samples 0 -j 2 --out $(CURVES)/offset_nominal
endef

# matplotlib is installed into PYTHON_EXE when it lacks it.
define thd_plot
	$(PYTHON_EXE) -c "import matplotlib" 2> /dev/null || $(PYTHON_EXE) -m pip install matplotlib
	$(PYTHON_EXE) doc/plots/thd_amplitude.py $(CURVES) doc/plots/thd_amplitude.png
endef

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

curve-thd: build
	$(thd_runs)
	$(RECORDS) thd
	$(CURVES_TCL) model
	$(CURVES_TCL) thd
	$(thd_plot)

curve-iref: build
	$(iref_runs)
	$(CURVES_TCL) iref

curve-cm: build
	$(cm_runs)
	$(CURVES_TCL) cm

curve-offset: build
	$(offset_runs)
	$(CURVES_TCL) offset

curves: build
	$(iref_runs)
	$(offset_runs)
	$(thd_runs)
	$(cm_runs)
	$(RECORDS) thd
	$(MAKE) --no-print-directory curve-figures

# Figures and the plot again from the existing runs, each step run even when
# an earlier one failed
curve-figures:
	@failed=0; \
	for step in model thd iref cm offset; do $(CURVES_TCL) $$step || failed=1; done; \
	$(PYTHON_EXE) doc/plots/thd_amplitude.py $(CURVES) doc/plots/thd_amplitude.png || failed=1; \
	exit $$failed
