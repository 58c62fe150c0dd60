# Rapdual conversion control (rtl/rapdual_ctrl.sv): constraints for the OpenROAD flow
# (flow/run.sh). Read before the clock tree with ideal clocks, and again after it with
# ::clock_tree_built set (flow/post_cts.tcl), when the port budgets count from the mean
# clock arrival at the registers.

current_design rapdual_ctrl

# 1 MHz bench clock
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: driven by a small buffer, loaded by the analog switch cells' inverters and the
# chip's digital (10 fF with wiring)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_transition 1.5 [current_design]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# cmp: the comparator's latch output, which changes on the falling clock edge (500 ns)
# within its 100 ns decision delay (the cmp_delay row), and is sampled on the rising edge.
set_input_delay {*}$outside -max 600.0 [get_ports cmp]
set_input_delay {*}$outside -min 500.0 [get_ports cmp]

# start, test_mode, cal and rst_n come from the chip's digital in the same clock domain (rst_n
# asserts asynchronously and is released by that logic's reset synchroniser, so its release
# is timed here as recovery and removal): half the period for their logic and wiring.
set chip_inputs [get_ports {start test_mode cal rst_n}]
set_input_delay {*}$outside -max 500.0 $chip_inputs
set_input_delay {*}$outside -min 0.0 $chip_inputs

# Select lines and the reset switch drive the analog cells beside the logic; they must be
# steady within 100 ns of the rising edge (0.1 count of integration time).
set analog_outputs [get_ports {sel_in sel_gnd sel_ref rst_int}]
set_output_delay {*}$outside -max 900.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# Results and status are read by the chip's digital on the next rising edge: half a period.
set chip_outputs [get_ports {code[*] code_trim[*] count[*] done busy overrange error}]
set_output_delay {*}$outside -max 500.0 $chip_outputs
set_output_delay {*}$outside -min 0.0 $chip_outputs
