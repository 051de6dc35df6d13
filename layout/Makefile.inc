# ==============================================================================
# Makefile.inc : leaf layouts, the whole macro and their pictures
# ==============================================================================

PYTHON_EXE ?= python3

LEAVES     := nelba_gm nelba_bias nelba_pwr nelba_cint
LAYOUT_GDS := $(LEAVES:%=build/layout/%.gds)

.PHONY: layout layout-plot latchup

layout: $(LAYOUT_GDS) build/layout/nelba_top.gds build/layout/nelba_top.lef

build/layout/%.gds: layout/%.py layout/rows.py spice/%.spice
	@mkdir -p $(dir $@)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/$*.py

# ------------------------------------------------------------------------------
# Whole macro over the leaves and the logic's routed block
# ------------------------------------------------------------------------------

build/layout/nelba_top.gds: $(LAYOUT_GDS) build/layout/nelba_ctrl.gds spice/nelba_bpf.spice \
                            spice/nelba_gm.spice

# ------------------------------------------------------------------------------
# Abstract of the whole macro, with its pin table on stdout
# ------------------------------------------------------------------------------

build/layout/nelba_top.lef: build/layout/nelba_top.gds layout/abstract.py spice/nelba_top.spice
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/abstract.py $< nelba_top $@

# ------------------------------------------------------------------------------
# LU.b on every point of N+ Activ, which the kit's deck checks per shape
# ------------------------------------------------------------------------------

LATCHUP_CELLS := $(LEAVES) nelba_ctrl nelba_top

latchup: $(LAYOUT_GDS) build/layout/nelba_ctrl.gds build/layout/nelba_top.gds
	$(PYTHON_EXE) layout/latchup.py $(foreach cell,$(LATCHUP_CELLS),build/layout/$(cell).gds $(cell))

# ------------------------------------------------------------------------------
# Pictures for the datasheet, not part of the build
# ------------------------------------------------------------------------------

PLOTS := doc/layout.png doc/layout_bias.png doc/layout_pwr.png doc/layout_cint.png \
         doc/layout_top.png

layout-plot: $(PLOTS)

doc/layout.png: build/layout/nelba_gm.gds layout/plot.py
	klayout -zz -rd cell=nelba_gm -rd png=$@ -r layout/plot.py

doc/layout_%.png: build/layout/nelba_%.gds layout/plot.py
	klayout -zz -rd cell=nelba_$* -rd png=$@ -r layout/plot.py
