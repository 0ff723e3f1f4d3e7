###############################################################################
# Created by write_sdc
###############################################################################
current_design search
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.5000 -clock [get_clocks {clk}] -min -add_delay [get_ports {decision}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {decision}]
set_input_delay 0.5000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rst_n}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rst_n}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {cmp_enable}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {cmp_enable}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[0]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[1]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[2]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[3]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[4]}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {done}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {done}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fast}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fast}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {cmp_enable}]
set_load -pin_load 0.0100 [get_ports {done}]
set_load -pin_load 0.0100 [get_ports {fast}]
set_load -pin_load 0.0100 [get_ports {code[4]}]
set_load -pin_load 0.0100 [get_ports {code[3]}]
set_load -pin_load 0.0100 [get_ports {code[2]}]
set_load -pin_load 0.0100 [get_ports {code[1]}]
set_load -pin_load 0.0100 [get_ports {code[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {decision}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
