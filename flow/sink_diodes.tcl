# An antenna diode beside every top-level cell input on a long net, and on
# every net that a lane output drives, placed before global route.
#
# After detailed routing the nets left over the antenna rule were mostly met2
# to met4 pieces that reach a small gate before they reach their driver, so no
# driver's diffusion counts for them and only a diode at the sink helps. The
# repair after global route guesses those pieces from the guides and the router
# then lays them elsewhere. A diode beside the sink protects the gate on most
# routes. Where the router joins the diode to the net above the sink's own
# piece, the repair after detailed routing takes the net. 400 times the
# smallest input gate (0.126 um2) is about 70 um of met2 side wall, so nets
# shorter than that are left alone.
#
# The lanes carry their own input diodes, and clock nets are left to the tree.

source [file join [file dirname [info script]] padding.tcl]

set block  [ord::get_db_block]
set dbu    [[ord::get_db_tech] getDbUnitsPerMicron]
set master [[ord::get_db] findMaster sky130_fd_sc_hd__diode_2]
if {$master eq "NULL"} {
    error "sink_diodes: sky130_fd_sc_hd__diode_2 is not in the library"
}
set long_um 70.0
set core [$block getCoreArea]

proc clamp {value low high} {
    return [expr {max($low, min($high, $value))}]
}

# half the perimeter of the box round every pin of a net, in um
proc net_span_um {net dbu} {
    set xs {}
    set ys {}
    foreach iterm [$net getITerms] {
        lassign [$iterm getAvgXY] found x y
        if {!$found} {
            set box [[$iterm getInst] getBBox]
            set x [expr {([$box xMin] + [$box xMax]) / 2}]
            set y [expr {([$box yMin] + [$box yMax]) / 2}]
        }
        lappend xs $x
        lappend ys $y
    }
    foreach bterm [$net getBTerms] {
        set box [$bterm getBBox]
        lappend xs [expr {([$box xMin] + [$box xMax]) / 2}]
        lappend ys [expr {([$box yMin] + [$box yMax]) / 2}]
    }
    if {[llength $xs] < 2} {
        return 0.0
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    return [expr {(([lindex $xs end] - [lindex $xs 0]) + ([lindex $ys end] - [lindex $ys 0])) / double($dbu)}]
}

proc fed_by_lane {net} {
    foreach iterm [$net getITerms] {
        if {[[[$iterm getInst] getMaster] isBlock] && [$iterm isOutputSignal]} {
            return 1
        }
    }
    return 0
}

set count 0
set nets 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND CLOCK} || [$net isSpecial]} continue
    if {![fed_by_lane $net] && [net_span_um $net $dbu] <= $long_um} continue
    set placed 0
    foreach iterm [$net getITerms] {
        set inst [$iterm getInst]
        set cell [$inst getMaster]
        if {[$cell isBlock] || ![$iterm isInputSignal]} continue
        if {[[$iterm getMTerm] getSigType] eq "CLOCK" || [$cell getType] eq "CORE_ANTENNACELL"} continue
        set box [$inst getBBox]
        set x [clamp [$box xMax] [$core xMin] [expr {[$core xMax] - [$master getWidth]}]]
        set y [clamp [$box yMin] [$core yMin] [expr {[$core yMax] - [$master getHeight]}]]
        set diode [odb::dbInst_create $block $master "sink_diode_$count"]
        $diode setLocation $x $y
        $diode setPlacementStatus PLACED
        [$diode findITerm DIODE] connect $net
        incr count
        incr placed
    }
    if {$placed} {
        incr nets
    }
}
if {$count == 0} {
    error "sink_diodes: no top-level sink on a long net or a lane output"
}
puts "sink_diodes: $count diodes on $nets nets"

detailed_placement
check_placement -verbose
