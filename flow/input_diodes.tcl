# An antenna diode on every data input of the block, beside its pin.
#
# The top routes the sequencer's broadcasts the length of a lane column, and
# each lane input drives one small port buffer, so the wire's ratio to the
# gate behind the pin passes the rule's 400 and the top's repair stacks diodes
# against the lane edge, where detailed routing could not close. A diode
# inside the block (0.43 um2 of diffusion) lifts the ratio that the rule
# allows on that pin to about 2 800, and the abstract's pin says so
# (ANTENNADIFFAREA, written by flow/pin_antenna.py).
#
# Run after global placement, when the port buffers exist, so the diode sits on
# the net of the pin itself; detailed placement legalises it. The clock inputs
# are left to the top's clock tree.

set block  [ord::get_db_block]
set dbu    [[ord::get_db_tech] getDbUnitsPerMicron]
set master [[ord::get_db] findMaster sky130_fd_sc_hd__diode_2]
if {$master eq "NULL"} {
    error "input_diodes: sky130_fd_sc_hd__diode_2 is not in the library"
}
set core  [$block getCoreArea]
set clock_ports {clk rx_clk}

proc clamp {value low high} {
    return [expr {max($low, min($high, $value))}]
}

set count 0
foreach bterm [$block getBTerms] {
    if {[$bterm getIoType] ne "INPUT" || [$bterm getSigType] in {POWER GROUND CLOCK}} continue
    set name [$bterm getName]
    if {$name in $clock_ports} continue
    set net [$bterm getNet]
    if {$net eq "NULL" || [llength [$net getITerms]] == 0} continue
    set box [$bterm getBBox]
    set x [clamp [expr {([$box xMin] + [$box xMax]) / 2}] [$core xMin] [expr {[$core xMax] - [$master getWidth]}]]
    set y [clamp [expr {([$box yMin] + [$box yMax]) / 2}] [$core yMin] [expr {[$core yMax] - [$master getHeight]}]]
    set inst [odb::dbInst_create $block $master "input_diode_$count"]
    $inst setLocation $x $y
    $inst setPlacementStatus PLACED
    [$inst findITerm DIODE] connect $net
    incr count
}
if {$count == 0} {
    error "input_diodes: no data input found"
}
puts "input_diodes: $count diodes on the block's data inputs"
