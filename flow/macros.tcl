# The 16 lanes in two columns of 8, lanes 0 to 7 on the left from the bottom
# and 8 to 15 on the right. The right column is mirrored, so every lane's
# receive pins face the die edge and its controller pins the top's logic
# in the middle column.

set per_column 8
set border 20.0
set gap 10.0
set middle_least 250.0

set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]

set lanes {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] isBlock]} {
        if {![regexp {gen_lane\D*(\d+)} [$inst getName] -> lane]} {
            error "macro [$inst getName] is no lane of gen_lane"
        }
        lappend lanes [list $lane $inst]
    }
}
if {[llength $lanes] != 2 * $per_column} {
    error "expected [expr {2 * $per_column}] lane macros, found [llength $lanes]"
}
set lanes [lsort -integer -index 0 $lanes]

set master [[lindex $lanes 0 1] getMaster]
set width  [expr {[$master getWidth] / double($dbu)}]
set height [expr {[$master getHeight] / double($dbu)}]

set core [$block getCoreArea]
set core_x [expr {[$core xMin] / double($dbu)}]
set core_y [expr {[$core yMin] / double($dbu)}]
set core_width  [expr {[$core dx] / double($dbu)}]
set core_height [expr {[$core dy] / double($dbu)}]

set middle [expr {$core_width - 2 * ($border + $width)}]
set column_height [expr {$per_column * $height + ($per_column - 1) * $gap}]
if {$middle < $middle_least || $column_height > $core_height} {
    error "lanes of $width by $height um leave a middle of $middle um and a column of $column_height um in the core"
}

# origins on the site and row grid
set site_width 0.46
set row_height 2.72
set step_y [expr {ceil(($height + $gap) / $row_height) * $row_height}]
set bottom [expr {$core_y + floor(($core_height - $column_height) / 2 / $row_height) * $row_height}]
set left_x [expr {$core_x + ceil($border / $site_width) * $site_width}]
set right_x [expr {$core_x + floor(($core_width - $border - $width) / $site_width) * $site_width}]

foreach entry $lanes {
    lassign $entry lane inst
    set row [expr {$lane % $per_column}]
    set y [expr {$bottom + $row * $step_y}]
    if {$lane < $per_column} {
        set x $left_x
        $inst setOrient R0
    } else {
        set x $right_x
        $inst setOrient MY
    }
    # the origin is the lower left corner of the placed outline in either orientation
    $inst setLocation [expr {round($x * $dbu)}] [expr {round($y * $dbu)}]
    $inst setPlacementStatus FIRM
    puts "lane $lane at ([format %.2f $x], [format %.2f $y]) [$inst getOrient]"
}
