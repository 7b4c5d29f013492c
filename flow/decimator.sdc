current_design decimator

# CLOCK
create_clock -name clk0 -period 5.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set inputs [get_ports {rst_n weighted bits[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs

# PORT BUDGETS
# Every port counts from the mean clock arrival at the registers (only the plain clock before the
# tree is built). The retimer's second rank is open from instant 11 to 12, so the bits change
# 2.01 to 2.25 ns after a clk0 rising edge (bits_delay_min_ps and bits_delay_max_ps of
# benches/sampler.sp on the schematic with 5 fF a bit, the earliest at fast_cold and the latest at
# slow_cold) and are taken at the next one, after the decimator's input register. The maximum adds
# 0.25 ns for the route to the decimator; the minimum stays at 0.1 ns, earlier than the bits ever
# change, so hold is checked with margin to spare.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk0]
set_input_delay {*}$outside -max 2.5 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 1.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
