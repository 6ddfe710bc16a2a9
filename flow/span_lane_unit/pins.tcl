# Receive pins and the codes for the analog lane on the left edge, which faces
# the die edge in the top, and the controller's pins on the right edge, which
# faces the top's logic
set receive {}
set controller {}
foreach bterm [[ord::get_db_block] getBTerms] {
    if {[$bterm getSigType] in {POWER GROUND}} continue
    set name [$bterm getName]
    if {[regexp {^(rx_clk|rx_data|rx_word|dly_code|dly_load|trim_a|trim_b|la_gain)} $name]} {
        lappend receive $name
    } else {
        lappend controller $name
    }
}
set_io_pin_constraint -pin_names $receive -region left:*
set_io_pin_constraint -pin_names $controller -region right:*
