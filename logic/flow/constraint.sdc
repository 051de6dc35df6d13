# ==============================================================================
# constraint.sdc : clock, port and derate constraints of nelba_ctrl
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs [get_ports {rst_n units[*]}]
set io_delay [expr {0.2 * $clk_period}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -clock clk -max $io_delay $inputs
set_input_delay  -clock clk -min 0         $inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0         [all_outputs]

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# rst_n is released at any point of a clk period, and only the first stage,
# whose input is a constant, can see the release near an edge. Its removal
# check is dropped, and recovery keeps a bound through the input delay.
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
