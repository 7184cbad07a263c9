# ==========================================================================
# constraint.sdc    rx_sequencer timing at 50 MHz
# ==========================================================================

current_design rx_sequencer

set period    20.0
set io_delay  4.0

create_clock -name clk -period $period [get_ports clk]

# --------------------------------------------------------------------------
# Ports
# --------------------------------------------------------------------------

set inputs  [get_ports {rst_n test_start dout}]
set outputs [get_ports {test_en step_pol threshold test_pass}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.01 [all_outputs]

# dout is launched by the comparator on the rising edge of clk_cmp and read
# on the falling edge of clk, so its input delay counts from the rising edge.
set_input_delay  $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk $outputs

# clk_cmp leaves as a clock and takes no output delay. Its enable is timed
# by the gate cell's own clock-gating check.

# --------------------------------------------------------------------------
# Derates
# --------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
