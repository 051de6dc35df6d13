# ==============================================================================
# Makefile.inc : model records and datasheet plots, outside the sign-off
# ==============================================================================

RECORDS      := tclsh records/model_records.tcl
RECORDS_SIM  := signoff sim signoff/nelba.toml
PLOTS_SIM    := signoff sim signoff/plots/nelba_plots.toml
PLOT_RUNS    := build/plots/runs

.PHONY: records model-thd model-response model-spectrum records-transistor records-compare
.PHONY: plots plot-runs

# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

model-thd:
	$(RECORDS) thd

model-response:
	$(RECORDS) response

model-spectrum:
	$(RECORDS) spectrum

# The thd bench runs alone beside ac and noise, one simulation a core.
records-transistor: build
	rm -rf build/records/transistor
	$(RECORDS_SIM) ac noise thd --corner tt --samples 0 -j 2 --out build/records/transistor

records-compare:
	$(RECORDS) compare

records: model-thd model-response model-spectrum records-transistor
	$(RECORDS) compare

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# The transistor curves come from the plot decks at tt. The thd deck at two
# and four units runs one count at a time.

plot-runs: build
	rm -rf $(PLOT_RUNS)
	$(PLOTS_SIM) plot_ac plot_noise --corner tt --samples 0 -j 2 --out $(PLOT_RUNS)/ac_noise
	$(PLOTS_SIM) plot_wake --corner tt --samples 0 --at units=1,4 -j 2 --out $(PLOT_RUNS)/wake
	$(PLOTS_SIM) plot_thd --corner tt --samples 0 --at units=2,4 -j 1 --out $(PLOT_RUNS)/thd

plots: records plot-runs
	tclsh doc/plots/make_plots.tcl
