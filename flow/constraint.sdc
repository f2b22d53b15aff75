# Sequencer constraints

current_design seq

# Clock from the link
# The clock is the masked comparator of the NMOS channel, one rising edge a cycle of the
# 6.78 MHz link. Its edge moves by up to the comparator and buffer delay (15 ns at ss_cold)
# when acq releases the offset sources from their preset, so 15 ns of setup uncertainty
# covers that step. Noise jitter is far smaller (0.1 ns in the budget).
set period 147.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 15.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Derate both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the ports
# rst_n is asynchronous and its release passes two flip-flops. It gets the same budget as the
# outputs, so the recovery and removal checks on every register stay timed.
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports rst_n]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {act acq ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {clk rst_n}]
set_load 0.01 [get_ports {act acq ready}]
