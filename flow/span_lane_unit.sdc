# span_lane_unit: clk from the controller and the lane's own rx_clk

source /opt/signoff/sdc.tcl

set clk_period 8.0
set rx_period  8.0
set port_share 0.4

create_clock -name clk    -period $clk_period [get_ports clk]
create_clock -name rx_clk -period $rx_period  [get_ports rx_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# clock crossings
# clk and rx_clk are unrelated. The counts (count_a, count_b) are read on clk
# and the job mode on rx_clk without a synchroniser, and the req and ack
# synchronisers take their first stage in the other domain, so every crossing
# keeps a one-period bound on its data path and drops its hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks rx_clk] $rx_period
set_max_delay -ignore_clock_latency -from [get_clocks rx_clk] -to [get_clocks clk] $clk_period
set_false_path -hold -from [get_clocks clk] -to [get_clocks rx_clk]
set_false_path -hold -from [get_clocks rx_clk] -to [get_clocks clk]

# ports
proc ports_except {ports pattern} {
    set kept {}
    foreach port $ports {
        if {![string match $pattern [get_full_name $port]]} { lappend kept $port }
    }
    return $kept
}

set rx_inputs   [get_ports {rx_data[*]}]
set rx_outputs  [get_ports {rx_word[*]}]
set clk_inputs  [ports_except [all_inputs -no_clocks] {rx_data*}]
set clk_outputs [ports_except [all_outputs] {rx_word*}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $clk_inputs $rx_inputs]
set_load 0.005 [all_outputs]

set clk_outside [at_mean_arrival clk]
set rx_outside  [at_mean_arrival rx_clk]
set_input_delay  {*}$clk_outside -max [expr {$port_share * $clk_period}] $clk_inputs
set_input_delay  {*}$clk_outside -min 0.0 $clk_inputs
set_input_delay  {*}$rx_outside  -max [expr {$port_share * $rx_period}] $rx_inputs
set_input_delay  {*}$rx_outside  -min 0.0 $rx_inputs
set_output_delay {*}$clk_outside -max [expr {$port_share * $clk_period}] $clk_outputs
set_output_delay {*}$clk_outside -min 0.0 $clk_outputs
set_output_delay {*}$rx_outside  -max [expr {$port_share * $rx_period}] $rx_outputs
set_output_delay {*}$rx_outside  -min 0.0 $rx_outputs
