# ==============================================================================
# Makefile.inc : model records and datasheet plots, outside the sign-off
# ==============================================================================

RECORDS      := tclsh records/model_records.tcl
RECORDS_SIM  := signoff sim signoff/nelba.toml
PLOTS_SIM    := signoff sim signoff/plots/nelba_plots.toml
PLOT_RUNS    := build/plots/runs

.PHONY: records model-thd model-response model-spectrum records-transistor records-compare
.PHONY: records-corners records-channel
.PHONY: plots plot-runs

# Steps run in sequence inside one recipe, so that make -j never starts more
# than two simulations, nor a second thd run.

# The thd bench runs alone beside ac and noise, then the thd_nodes deck.
define transistor_runs
	rm -rf build/records/transistor build/records/nodes
	$(RECORDS_SIM) ac noise thd --corner tt --samples 0 -j 2 --out build/records/transistor
	$(PLOTS_SIM) thd_nodes --corner tt --samples 0 -j 1 --out build/records/nodes
endef

# The model bench and the thd bench at every corner, for the model's
# distortion with each corner's fit. signoff sim exits 1 when a row misses at
# a corner that is not its own (gain_tt at slow), so its status is left aside
# here; the corners step fails on any run that printed no figures.
define corner_runs
	rm -rf build/records/corners
	-$(RECORDS_SIM) model thd --corner tt,slow,fast --samples 0 -j 3 --out build/records/corners
endef

define all_records
	$(RECORDS) thd
	$(RECORDS) response
	$(RECORDS) spectrum
	$(transistor_runs)
	$(RECORDS) compare
	$(corner_runs)
	$(RECORDS) corners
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

records-corners: build
	$(corner_runs)
	$(RECORDS) corners

records: build
	$(all_records)

# The channel's ac bench at tt, then the channel model against it
records-channel: build
	rm -rf build/records/channel
	signoff sim signoff/nelba_ch4.toml ch4_ac --corner tt --samples 0 -j 1 --out build/records/channel
	$(RECORDS) channel

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------

plot-runs: build
	$(plot_runs)

plots: build
	$(all_records)
	$(plot_runs)
	tclsh doc/plots/make_plots.tcl
