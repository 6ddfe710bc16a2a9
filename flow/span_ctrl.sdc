# span_ctrl: clk, clk2x and the 16 lanes' rx_clk

source /opt/signoff/sdc.tcl

set lanes       16
set clk_period  8.0
set fast_period 4.0
set rx_period   8.0
set port_share  0.4

create_clock -name clk   -period $clk_period  [get_ports clk]
create_clock -name clk2x -period $fast_period [get_ports clk2x]
set rx_clocks {}
for {set lane 0} {$lane < $lanes} {incr lane} {
    create_clock -name rx_clk_$lane -period $rx_period [get_ports "rx_clk\[$lane\]"]
    lappend rx_clocks rx_clk_$lane
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# clock crossings
# Each rx_clk is unrelated to clk. Its crossings keep a one-period bound on the
# data path and drop their hold check, which clock groups would not bound at all.
foreach rx_clock $rx_clocks {
    set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks $rx_clock] $rx_period
    set_max_delay -ignore_clock_latency -from [get_clocks $rx_clock] -to [get_clocks clk] $clk_period
    set_false_path -hold -from [get_clocks clk] -to [get_clocks $rx_clock]
    set_false_path -hold -from [get_clocks $rx_clock] -to [get_clocks clk]
}

# gearbox
# A clk2x flop takes word_q only at the clk2x edge in the middle of a word,
# never at the one that coincides with clk, so the hold check from word_q moves
# back by one clk2x period. run_q keeps its same-edge check.
set gearbox_words [get_cells {u_gearbox.word_q*}]
if {![llength $gearbox_words]} {
    error "span_ctrl.sdc: no gearbox word register matches u_gearbox.word_q*"
}
set_multicycle_path -hold -end 1 -from $gearbox_words -to [get_clocks clk2x]

# ports
proc ports_except {ports patterns} {
    set kept {}
    foreach port $ports {
        set name [get_full_name $port]
        if {![llength [lmap pattern $patterns {if {[string match $pattern $name]} {set pattern} continue}]]} {
            lappend kept $port
        }
    }
    return $kept
}

set lane_inputs  [get_ports {rx_data[*]}]
set fast_outputs [get_ports {tx_byte[*]}]
set clk_inputs   [ports_except [all_inputs -no_clocks] {rx_data*}]
set clk_outputs  [ports_except [all_outputs] {rx_word* tx_byte*}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat $clk_inputs $lane_inputs]
set_load 0.010 [all_outputs]

set clk_outside  [at_mean_arrival clk]
set fast_outside [at_mean_arrival clk2x]
set_input_delay  {*}$clk_outside  -max [expr {$port_share * $clk_period}] $clk_inputs
set_input_delay  {*}$clk_outside  -min 0.0 $clk_inputs
set_output_delay {*}$clk_outside  -max [expr {$port_share * $clk_period}] $clk_outputs
set_output_delay {*}$clk_outside  -min 0.0 $clk_outputs
set_output_delay {*}$fast_outside -max [expr {$port_share * $fast_period}] $fast_outputs
set_output_delay {*}$fast_outside -min 0.0 $fast_outputs

# The lanes' registers sit in the macros, so rx_clk has no register of its own
# here and the lane ports count from the clock's edge at the port.
for {set lane 0} {$lane < $lanes} {incr lane} {
    set bits {}
    for {set bit [expr {16 * $lane}]} {$bit < 16 * ($lane + 1)} {incr bit} {
        lappend bits $bit
    }
    set data_in  [get_ports [lmap bit $bits {string cat "rx_data\[$bit\]"}]]
    set data_out [get_ports [lmap bit $bits {string cat "rx_word\[$bit\]"}]]
    set_input_delay  -clock rx_clk_$lane -max [expr {$port_share * $rx_period}] $data_in
    set_input_delay  -clock rx_clk_$lane -min 0.0 $data_in
    set_output_delay -clock rx_clk_$lane -max [expr {$port_share * $rx_period}] $data_out
    set_output_delay -clock rx_clk_$lane -min 0.0 $data_out
}
