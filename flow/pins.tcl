# Each lane's receive pins and analog codes on the die edge beside its column,
# its other outputs on the bottom edge for the lower four rows and on the top
# edge for the upper four, and the transmit words on the bottom edge with the
# gearbox

set per_column 8
set widths {dly_code 8 trim_a 6 trim_b 6 la_gain 2}

proc lane_of {name widths} {
    if {![regexp {^(\w+)\[(\d+)\]$} $name -> bus bit]} { return -1 }
    if {$bus in {rx_clk dly_load tx_en rx_en cal clk_en cal_fail train_fail}} { return $bit }
    if {$bus in {rx_data rx_word}} { return [expr {$bit / 16}] }
    if {[dict exists $widths $bus]} { return [expr {$bit / [dict get $widths $bus]}] }
    return -1
}

set edges {left {} right {} bottom {} top {}}
foreach bterm [[ord::get_db_block] getBTerms] {
    if {[$bterm getSigType] in {POWER GROUND}} continue
    set name [$bterm getName]
    set lane [lane_of $name $widths]
    if {[regexp {^(rx_clk|rx_data|rx_word|dly_code|dly_load|trim_a|trim_b|la_gain)\[} $name]} {
        set edge [expr {$lane < $per_column ? "left" : "right"}]
    } elseif {$lane >= 0} {
        set edge [expr {$lane % $per_column < $per_column / 2 ? "bottom" : "top"}]
    } elseif {[regexp {^(tx_data|tx_byte)\[} $name]} {
        set edge bottom
    } else {
        set edge top
    }
    dict lappend edges $edge $name
}
dict for {edge names} $edges {
    set_io_pin_constraint -pin_names $names -region $edge:*
}
