# =============================================================================
#  trim_sar.sdc                 timing constraints of trim_sar
# =============================================================================

current_design trim_sar

# NCLK, 14.28 kHz
set clk_period 70000.0
create_clock -name nclk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks nclk]

# ports
# The neighbours are the comparator, the DAC level shifters and quasi-static
# pins, so a fifth of the period is budgeted outside on each side.  The
# minimum delays are zero, so every input path is held against the tree.
set inputs [all_inputs -no_clocks]
set_input_delay  -max [expr {0.2 * $clk_period}] -clock nclk $inputs
set_input_delay  -min 0.0 -clock nclk $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock nclk [all_outputs]
set_output_delay -min 0.0 -clock nclk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
