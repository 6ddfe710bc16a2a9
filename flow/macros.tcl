# The 16 lanes in a 4 by 4 array, centred in the core, lane 0 at the lower left

set columns 4
set channel 30.0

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
if {[llength $lanes] != 16} {
    error "expected 16 lane macros, found [llength $lanes]"
}
set lanes [lsort -integer -index 0 $lanes]

set master [[lindex $lanes 0 1] getMaster]
set width  [expr {[$master getWidth] / double($dbu)}]
set height [expr {[$master getHeight] / double($dbu)}]
set rows   [expr {[llength $lanes] / $columns}]

set core [$block getCoreArea]
set core_x [expr {[$core xMin] / double($dbu)}]
set core_y [expr {[$core yMin] / double($dbu)}]
set core_width  [expr {[$core dx] / double($dbu)}]
set core_height [expr {[$core dy] / double($dbu)}]
set array_width  [expr {$columns * $width + ($columns - 1) * $channel}]
set array_height [expr {$rows * $height + ($rows - 1) * $channel}]
if {$array_width > $core_width || $array_height > $core_height} {
    error "a $array_width by $array_height um array does not fit the core"
}

# origins on the site and row grid
set site_width 0.46
set row_height 2.72
set left   [expr {$core_x + floor(($core_width - $array_width) / 2 / $site_width) * $site_width}]
set bottom [expr {$core_y + floor(($core_height - $array_height) / 2 / $row_height) * $row_height}]
set step_x [expr {ceil(($width + $channel) / $site_width) * $site_width}]
set step_y [expr {ceil(($height + $channel) / $row_height) * $row_height}]

foreach entry $lanes {
    lassign $entry lane inst
    set x [expr {$left + ($lane % $columns) * $step_x}]
    set y [expr {$bottom + ($lane / $columns) * $step_y}]
    $inst setOrient R0
    $inst setOrigin [expr {round($x * $dbu)}] [expr {round($y * $dbu)}]
    $inst setPlacementStatus FIRM
    puts "lane $lane at ([format %.2f $x], [format %.2f $y])"
}
