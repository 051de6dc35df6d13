# ==============================================================================
# channel.mk : channel transients, outside the sign-off
# ==============================================================================

CHANNEL_SIM  := signoff sim signoff/channel/nelba_ch4_long.toml
CHANNEL_RUNS := build/channel

.PHONY: channel-long channel-thd channel-wake channel-power channel-cmfb

# Each target runs one bench at the corners of its rows on two jobs and
# prints its wall time. channel-long runs them one after the other, so that
# make -j never starts more than two simulations, and fails if any row
# misses.
define channel_run
	@mkdir -p $(CHANNEL_RUNS)
	@start=$$(date +%s); \
	$(CHANNEL_SIM) $(1) --corner tt,slow,fast --samples 0 -j 2 --out $(CHANNEL_RUNS)/$(1) \
	    > $(CHANNEL_RUNS)/$(1).log 2>&1; code=$$?; \
	cat $(CHANNEL_RUNS)/$(1).log; \
	echo "$(1): $$(( $$(date +%s) - start )) s, exit $$code"; \
	[ $$code -eq 0 ]
endef

channel-thd: build
	$(call channel_run,ch4_thd)

channel-wake: build
	$(call channel_run,ch4_wake)

channel-power: build
	$(call channel_run,ch4_power)

channel-cmfb: build
	$(call channel_run,ch4_cmfb)

channel-long: build
	@failed=0; \
	for target in channel-thd channel-wake channel-power channel-cmfb; do \
	    $(MAKE) --no-print-directory $$target || failed=1; \
	done; exit $$failed
