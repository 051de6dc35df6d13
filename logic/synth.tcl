# =============================================================================
# synth.tcl : Yosys synthesis of nelba_ctrl to sg13g2 cells
# =============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build   $root/build/logic

file mkdir $build

# -----------------------------------------------------------------------------
# Read
# -----------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang $root/logic/nelba_ctrl.sv
yosys hierarchy -check -top nelba_ctrl

# -----------------------------------------------------------------------------
# Synthesise and map
# -----------------------------------------------------------------------------

yosys synth -top nelba_ctrl -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# Tie cells for constants, and a buffer where an output would alias an input
# (u34 is units[1]), since a subcircuit cannot join two of its ports.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys rename -enumerate

# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

yosys check -assert -noinit
yosys tee -o $build/nelba_ctrl.stat stat -liberty $liberty

yosys select -assert-count 2 t:sg13g2_dfrbpq_1 t:sg13g2_dfrbp_1
yosys select -assert-none t:sg13g2_lgcp_1 t:sg13g2_slgcp_1
yosys select -assert-none t:\$*

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

yosys write_verilog -noattr $build/nelba_ctrl.v
yosys write_json $build/nelba_ctrl.json

source $root/logic/spice_netlist.tcl
spice_netlist::write $build/nelba_ctrl.json $cells/spice/sg13g2_stdcell.spice \
    nelba_ctrl $build/nelba_ctrl.spice
