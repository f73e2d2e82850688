# ------------------------------------------------------------------------------
# pa_ctrl.sdc : timing constraints of the PA controller
# ------------------------------------------------------------------------------

current_design pa_ctrl

# ==============================================================================
# Clock
# ==============================================================================

# 24 MHz synthesizer reference, the operating clock
set period 41.667

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ==============================================================================
# Synchronous ports
# ==============================================================================

set baseband_inputs [get_ports {tx_req trim_we trim_wdata[*]}]

# baseband registers and wiring, 30 % of the period at each end
set_input_delay  [expr {0.3 * $period}] -clock clk $baseband_inputs
set_output_delay [expr {0.3 * $period}] -clock clk [all_outputs]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $baseband_inputs
set_load         0.01 [all_outputs]

# ==============================================================================
# Asynchronous inputs
# ==============================================================================

# carrier_valid reaches only the first register of its synchroniser, and
# rst_n only the reset pins of the two release registers, so neither has a
# clock to be timed against. The release itself is timed, from the second
# release register to every other reset pin.
set async_inputs [get_ports {carrier_valid rst_n}]

set_input_delay  0 -clock clk $async_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $async_inputs
set_false_path -from $async_inputs
