# ==============================================================================
# Makefile.inc : model records and datasheet plots, outside the sign-off
# ==============================================================================

RECORDS      := tclsh records/model_records.tcl
RECORDS_SIM  := signoff sim signoff/nelba.toml
PLOTS_SIM    := signoff sim signoff/plots/nelba_plots.toml
PLOT_RUNS    := build/plots/runs

.PHONY: records model-thd model-response model-spectrum records-transistor records-compare
.PHONY: plots plot-runs

# Steps run in sequence inside one recipe, so that make -j never starts more
# than two simulations, nor a second thd run.

# The thd bench runs alone beside ac and noise.
define transistor_runs
	rm -rf build/records/transistor
	$(RECORDS_SIM) ac noise thd --corner tt --samples 0 -j 2 --out build/records/transistor
endef

define all_records
	$(RECORDS) thd
	$(RECORDS) response
	$(RECORDS) spectrum
	$(transistor_runs)
	$(RECORDS) compare
endef

# The thd deck at two and four units runs one count at a time.
define plot_runs
	rm -rf $(PLOT_RUNS)
	$(PLOTS_SIM) plot_ac plot_noise --corner tt --samples 0 -j 2 --out $(PLOT_RUNS)/ac_noise
	$(PLOTS_SIM) plot_wake --corner tt --samples 0 --at units=1,4 -j 2 --out $(PLOT_RUNS)/wake
	$(PLOTS_SIM) plot_thd --corner tt --samples 0 --at units=2,4 -j 1 --out $(PLOT_RUNS)/thd
endef

# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

model-thd:
	$(RECORDS) thd

model-response:
	$(RECORDS) response

model-spectrum:
	$(RECORDS) spectrum

records-transistor: build
	$(transistor_runs)

records-compare:
	$(RECORDS) compare

records: build
	$(all_records)

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------

plot-runs: build
	$(plot_runs)

plots: build
	$(all_records)
	$(plot_runs)
	tclsh doc/plots/make_plots.tcl
