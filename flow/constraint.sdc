# ----------------------------------------------------------------------------
# constraint.sdc : clock, ports and derates of the search logic
# ----------------------------------------------------------------------------

current_design search

set period    1000.0
set io_max    [expr {0.2 * $period}]
set io_min    0.5
set inputs    [get_ports {rst_n decision overload}]
set outputs   [get_ports {code[*] fast cmp_enable done hold}]

create_clock -name clk -period $period [get_ports clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

set_input_delay  -clock clk -max $io_max $inputs
set_input_delay  -clock clk -min $io_min $inputs
set_output_delay -clock clk -max $io_max $outputs
set_output_delay -clock clk -min 0.0     $outputs

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
