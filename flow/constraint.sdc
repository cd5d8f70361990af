# Timing constraints of the trim controller (rtl/trim_ctrl.sv), read by the
# ORFS flow and by flow/sta.tcl on the routed result.

current_design trim_ctrl

# CLK: the channel's 512 kHz clock (1953.125 ns)
set period 1953.125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# 5 % derate on every delay: late paths 5 % slower, early paths 5 % faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# BS changes once after each CLK edge, when the channel's comparator has
# decided in the non-overlap gap (design/clkgen.spice: LATCH rises once the
# old phase is off), then holds until after the next edge. Between the edge
# and BS's change lie at least CLK's two-gate input buffer, the phase NOR,
# four inverters to the late phase, LATCH's NOR4, the comparator, its SR
# latch and BS's two inverters: taken as 1 ns at least (a floor under ten
# gate delays at the fast corner). BS has settled within 40 ns of the edge
# (the gap is 16.4 ns at ss_cold and the comparator 0.81 ns there, in
# clkgen_tim of the clean-clone CI run; 40 ns keeps more than 2x).
# Both edges launch BS; rtl/trim_ctrl.sv samples it on both.
set_input_delay -clock clk -max 40.0 [get_ports bs]
set_input_delay -clock clk -max 40.0 -clock_fall -add_delay [get_ports bs]
set_input_delay -clock clk -min 1.0 -add_delay [get_ports bs]
set_input_delay -clock clk -min 1.0 -clock_fall -add_delay [get_ports bs]

# RST_N is asynchronous: it clears the logic at once, and its release is
# taken by a two-flip-flop synchroniser (rst_q), whose own release into the
# other registers is timed (recovery and removal): no timing path from the pin
set_false_path -from [get_ports rst_n]

# TMODE (into its synchroniser tm_q) and the user's TRIM, G, SHORT and RSTN
# (static settings of the macro's user, passed straight through outside
# tester mode): a fifth of the period each side of the block
set user_in [get_ports {tmode trim_u[*] g_u[*] short_u rstn_u}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $user_in
set_input_delay -clock clk -min 0.0 $user_in

# Outputs to the channel (TRIM, G, SHORT, RSTN) and to the tester (DONE,
# CODE): a fifth of the period for the wires and the channel's input gates
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Inputs driven as by a small inverter; each output loads about 20 fF (the
# channel's switch gates and the wire)
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]
