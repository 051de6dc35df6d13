# ==============================================================================
# Makefile.inc : transconductor layout and its picture
# ==============================================================================

PYTHON_EXE ?= python3

LAYOUT_GDS := build/layout/nelba_gm.gds

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/nelba_gm.py spice/nelba_gm.spice
	@mkdir -p $(dir $@)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/nelba_gm.py

# ------------------------------------------------------------------------------
# Picture for the datasheet, not part of the build
# ------------------------------------------------------------------------------

layout-plot: doc/layout.png

doc/layout.png: $(LAYOUT_GDS) layout/plot.py
	klayout -zz -r layout/plot.py
