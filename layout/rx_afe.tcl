# rx_afe layout: rx_rgc, rx_rgc_rep and rx_sdc1 from the kit's device generators

set out_dir build/layout
file mkdir $out_dir
drc off
snap internal

# Geometry helpers, all in um

proc grid {value} {
    return [expr {round($value * 200.0 + 1e-6) / 200.0}]
}

proc u {value} {
    return [format %.3fum [grid $value]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# The cut's extra met1 enclosure goes along `along` (x or y), its met2 enclosure along x
proc via1 {x y {width 0.26} {height 0.26} {along x}} {
    set x [grid $x]
    set y [grid $y]
    set hw [expr {ceil($width * 100 - 1e-6) / 200.0}]
    set hh [expr {ceil($height * 100 - 1e-6) / 200.0}]
    if {$along eq "x"} {
        rect m1 [expr {$x - $hw - 0.04}] [expr {$y - $hh}] [expr {$x + $hw + 0.04}] [expr {$y + $hh}]
    } else {
        rect m1 [expr {$x - $hw}] [expr {$y - $hh - 0.04}] [expr {$x + $hw}] [expr {$y + $hh + 0.04}]
    }
    rect m2 [expr {$x - $hw - 0.04}] [expr {$y - $hh}] [expr {$x + $hw + 0.04}] [expr {$y + $hh}]
    rect via1 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc via2 {x y {height 0.28}} {
    set x [grid $x]
    set y [grid $y]
    set height [expr {ceil($height * 100 - 1e-6) / 100.0}]
    rect via2 [expr {$x - 0.14}] [expr {$y - $height / 2}] [expr {$x + 0.14}] [expr {$y + $height / 2}]
}

proc via3 {x y {height 0.32}} {
    set x [grid $x]
    set y [grid $y]
    set height [expr {ceil($height * 100 - 1e-6) / 100.0}]
    rect via3 [expr {$x - 0.16}] [expr {$y - $height / 2}] [expr {$x + 0.16}] [expr {$y + $height / 2}]
}

proc place {generator name cx cy args} {
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $cx] [u $cy]
    identify $name
    select clear
    return $cell
}

proc label_port {name layer x y index} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

# Spines and stubs
#
# Rows sit in two columns with a channel of vertical met3 spines between them, one spine a
# net. Rows left of the channel reach it on met2. Rows right of it climb to met4 at their own
# edge and cross on met4, so that stubs from the two columns never meet on one layer.

array set spine {}
array set spine_span {}

proc spine_width {net} {
    global supply_nets
    return [expr {[lsearch $supply_nets $net] >= 0 ? 1.6 : 0.6}]
}

proc set_spines {nets x0} {
    global spine spine_span
    array unset spine
    array unset spine_span
    set x $x0
    foreach net $nets {
        set width [spine_width $net]
        set spine($net) [expr {$x + $width / 2}]
        set x [expr {$x + $width + 0.5}]
    }
    return $x
}

proc touch_spine {net y} {
    global spine_span
    if {[info exists spine_span($net)]} {
        lassign $spine_span($net) low high
        set spine_span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set spine_span($net) [list $y $y]
    }
}

# An m2 stub that ends at xe, the edge of its row, carried on to the net's spine
proc to_spine {net y xe {height 0.4}} {
    global spine
    set xs $spine($net)
    set half [expr {$height / 2}]
    if {$xe < $xs} {
        rect m2 $xe [expr {$y - $half}] [expr {$xs + 0.3}] [expr {$y + $half}]
        via2 $xs $y [expr {$height - 0.1}]
    } else {
        set xv [expr {$xe - 0.3}]
        rect m2 [expr {$xv - 0.25}] [expr {$y - $half}] $xe [expr {$y + $half}]
        via2 $xv $y [expr {$height - 0.1}]
        rect m3 [expr {$xv - 0.4}] [expr {$y - $half}] [expr {$xv + 0.3}] [expr {$y + $half}]
        via3 $xv $y [expr {$height - 0.08}]
        rect m4 [expr {$xs - 0.3}] [expr {$y - $half}] [expr {$xv + 0.25}] [expr {$y + $half}]
        via3 $xs $y [expr {$height - 0.08}]
    }
    touch_spine $net $y
}

proc draw_spines {top {ports {}}} {
    global spine spine_span
    foreach net [array names spine_span] {
        lassign $spine_span($net) low high
        if {[lsearch $ports $net] >= 0} {set high $top}
        set half [expr {[spine_width $net] / 2}]
        rect m3 [expr {$spine($net) - $half}] [expr {$low - 0.6}] [expr {$spine($net) + $half}] [expr {$high + 0.6}]
    }
}

proc strip_x {j} {
    return [grid [expr {$::row_x0 + $j * $::row_dx}]]
}

proc finger_x {k} {
    return [grid [expr {$::row_x0 + ($k + 0.5) * $::row_dx}]]
}

# MOS rows
#
# A row is one generator device with a guard ring. strips gives the net of each source or
# drain strip and gates the net of each finger. The end fingers are dummies on the net of
# their outer strip, which LVS drops. With two gate nets (l >= 0.26) the first takes the top
# pads and the second the bottom ones, on met2. The row returns its outer box.

proc mos_row {name model w l strips gates bulk cx cy exit {deep 0}} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set nf [llength $gates]
    set pfet [string match pfet* $model]

    # The finger pitch, pad offset and ring size repeat the generator's own arithmetic
    # (sky130::mos_draw), so that straps and bars land on its strips and contacts.
    set gate_to_contact [expr {$pfet ? 0.32 : 0.275}]
    set half_gate [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
    set dx [expr {2 * ($half_gate + 0.145)}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set finger_width [expr {$dx + 0.29}]
    set core_width [expr {($nf - 1) * $dx + $finger_width}]
    set ring_width [expr {$core_width + 0.85}]
    set core_height [expr {$w + 2 * ($gate_to_contact + 0.165)}]
    set ring_height [expr {$core_height + 0.69}]
    set side [expr {$exit eq "right" ? 1 : -1}]

    # The generator leaves the source and drain strips on li alone. Met1 goes only where a
    # strap lands, because full-length met1 strips add tens of fF between neighbouring nets.
    place sky130_fd_pr__${model} $name $cx $cy w $w l $l nf $nf guard 1 \
        topc 1 botc 1 viagl 100 viagr 100 viasrc 0 viadrn 0

    set ring_x [expr {$cx + $side * $ring_width / 2}]
    set xe [expr {$cx + $side * ($ring_width / 2 + 0.6)}]
    set pad_dy [expr {$w / 2 + $gate_to_contact}]
    set pad_w [expr {max($l - 0.16, 0.17) + 0.12}]
    set pad_w [expr {max($pad_w, 0.34)}]

    set ::row_x0 [expr {$cx - $nf * $dx / 2.0}]
    set ::row_dx $dx

    # straps
    set nets {}
    foreach net $strips {
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    set count [llength $nets]
    set pitch [expr {($w - 0.2) / $count}]
    set stubs {}
    set index 0
    foreach net $nets {
        set strap [expr {min($pitch - 0.3, [lsearch $::narrow_nets $net] >= 0 ? 0.4 : 1.2)}]
        set y [expr {$cy - $w / 2 + 0.1 + ($index + 0.5) * $pitch}]
        set first [lsearch $strips $net]
        set last [lsearch -all $strips $net]
        set last [lindex $last end]
        set x_far [expr {$side > 0 ? [strip_x $first] - 0.2 : [strip_x $last] + 0.2}]
        rect m2 $x_far [expr {$y - $strap / 2}] $xe [expr {$y + $strap / 2}]
        set strap_y($net) $y
        for {set j 0} {$j <= $nf} {incr j} {
            if {[lindex $strips $j] ne $net} continue
            set sx [strip_x $j]
            rect mcon [expr {$sx - 0.085}] [expr {$y - $strap / 2 + 0.07}] [expr {$sx + 0.085}] [expr {$y + $strap / 2 - 0.07}]
            via1 $sx $y 0.26 [expr {$strap - 0.1}] y
        }
        if {$net eq $bulk} {via1 $ring_x $y 0.26 [expr {$strap - 0.1}] y}
        lappend stubs [list $net $y $xe [expr {min($strap, 1.0)}]]
        incr index
    }

    # pads
    set dummies [list 0 [expr {$nf - 1}]]
    if {$nf == 1} {set dummies {}}
    for {set k 0} {$k < $nf} {incr k} {
        foreach dir {1 -1} {
            if {$alternate && (($k % 2 == 1) != ($dir == 1))} continue
            set py [expr {$cy + $dir * $pad_dy}]
            rect m1 [expr {[finger_x $k] - $pad_w / 2}] [expr {$py - 0.13}] \
                [expr {[finger_x $k] + $pad_w / 2}] [expr {$py + 0.13}]
        }
    }

    # dummy gates tied to their outer strip's strap
    foreach k $dummies {
        set j [expr {$k == 0 ? 0 : $nf}]
        set dir [expr {(!$alternate || $k % 2 == 1) ? 1 : -1}]
        set py [expr {$cy + $dir * $pad_dy}]
        set sx [strip_x $j]
        rect m1 [expr {$sx - 0.13}] $strap_y([lindex $strips $j]) [expr {$sx + 0.13}] $py
        rect m1 $sx [expr {$py - 0.13}] [finger_x $k] [expr {$py + 0.13}]
    }

    # gate bars
    set inner {}
    for {set k 0} {$k < $nf} {incr k} {
        if {[lsearch $dummies $k] < 0} {lappend inner $k}
    }
    set gate_nets {}
    foreach k $inner {
        set net [lindex $gates $k]
        if {[lsearch $gate_nets $net] < 0} {lappend gate_nets $net}
    }
    if {[llength $gate_nets] == 1} {
        set tied 0
        foreach dir {1 -1} {
            set on_side {}
            foreach k $inner {
                if {!$alternate || (($k % 2 == 1) == ($dir == 1))} {lappend on_side $k}
            }
            if {[llength $on_side] == 0} continue
            set py [expr {$cy + $dir * $pad_dy}]
            set x_a [finger_x [lindex $on_side 0]]
            set x_b [finger_x [lindex $on_side end]]
            rect m1 [expr {$x_a - $pad_w / 2}] [expr {$py - 0.13}] [expr {$x_b + $pad_w / 2}] [expr {$py + 0.13}]
            if {$tied && !$alternate} continue
            set x_via [expr {$side > 0 ? $x_b : $x_a}]
            via1 $x_via $py
            rect m2 [expr {$x_via - $side * 0.2}] [expr {$py - 0.2}] $xe [expr {$py + 0.2}]
            lappend stubs [list [lindex $gate_nets 0] $py $xe 0.4]
            set tied 1
        }
    } else {
        foreach net $gate_nets dir {1 -1} {
            set py [expr {$cy + $dir * $pad_dy}]
            set x_a {}
            foreach k $inner {
                if {[lindex $gates $k] ne $net} continue
                via1 [finger_x $k] $py
                if {$x_a eq {}} {set x_a [finger_x $k]}
                set x_b [finger_x $k]
            }
            set x_far [expr {$side > 0 ? $x_a - 0.2 : $x_b + 0.2}]
            rect m2 $x_far [expr {$py - 0.2}] $xe [expr {$py + 0.2}]
            lappend stubs [list $net $py $xe 0.4]
        }
    }

    # Bulk through the ring, between the two lowest straps, when it is no strap's net. A
    # narrow row has no room there, and its ring then reaches vss through the substrate
    # and the rings of its neighbours.
    if {[lsearch $nets $bulk] < 0 && $pitch >= 1.95} {
        set ty [expr {$cy - $w / 2 + 0.1 + $pitch}]
        via1 $ring_x $ty 0.26 0.3 y
        rect m2 $ring_x [expr {$ty - 0.2}] $xe [expr {$ty + 0.2}]
        lappend stubs [list $bulk $ty $xe 0.4]
    }

    set half_x [expr {$ring_width / 2 + 0.1}]
    set half_y [expr {$ring_height / 2 + 0.1}]
    if {$pfet} {
        set half_x [expr {$half_x + 0.2}]
        set half_y [expr {$half_y + 0.2}]
    }
    set box [list [expr {$cx - $half_x}] [expr {$cy - $half_y}] [expr {$cx + $half_x}] [expr {$cy + $half_y}]]

    # The input device sits in its own deep n-well, so that its bulk can sit on its source.
    # The n-well ring is tied to vdd.
    if {$deep} {
        set margin 1.8
        lassign $box x0 y0 x1 y1
        box values [u [expr {$x0 - $margin}]] [u [expr {$y0 - $margin}]] [u [expr {$x1 + $margin}]] [u [expr {$y1 + $margin}]]
        sky130::deep_nwell_draw
        set rx [expr {$side > 0 ? $x1 + $margin + 0.03 : $x0 - $margin - 0.03}]
        set ry0 [expr {$y0 - $margin + 0.6}]
        set ry1 [expr {$y1 + $margin - 0.6}]
        rect mcon [expr {$rx - 0.085}] $ry0 [expr {$rx + 0.085}] $ry1
        rect m1 [expr {$rx - 0.115}] [expr {$ry0 - 0.06}] [expr {$rx + 0.115}] [expr {$ry1 + 0.06}]
        set ty [expr {$ry0 + 0.3}]
        via1 $rx $ty
        set xe [expr {$rx + $side * 0.6}]
        rect m2 $rx [expr {$ty - 0.2}] $xe [expr {$ty + 0.2}]
        lappend stubs [list vdd $ty $xe 0.4]
        foreach stub $stubs {
            lassign $stub net y x height
            if {$x ne $xe} {
                rect m2 $x [expr {$y - $height / 2}] $xe [expr {$y + $height / 2}]
            }
        }
        set stubs [lmap stub $stubs {lreplace $stub 2 2 $xe}]
        set box [list [expr {$x0 - $margin - 0.5}] [expr {$y0 - $margin - 0.5}] \
            [expr {$x1 + $margin + 0.5}] [expr {$y1 + $margin + 0.5}]]
    }

    foreach stub $stubs {
        lassign $stub net y x height
        to_spine $net $y $x $height
    }
    return $box
}

proc res_x {i} {
    return [grid [expr {$::res_x0 + $i * $::res_dx}]]
}

# Poly resistor rows
#
# ends gives the {top bottom} nets of each resistor, left to right. Neighbouring heads on one
# net are joined on met1, and each other net leaves on a met2 line of its own. Nets in away
# leave towards the cell's far edge instead of the spines.

proc res_row {name width l ends cx cy exit {away {}} {far_x 0} {local {}}} {
    set width [expr {double($width)}]
    set l [expr {double($l)}]
    set count [llength $ends]
    set dx [expr {$width + 0.48}]
    set head [expr {($l - 0.16) / 2 + 1.985}]
    set side [expr {$exit eq "right" ? 1 : -1}]
    set code [string map {. p} [format %.2f $width]]
    place sky130_fd_pr__res_high_po_$code $name $cx $cy w $width l $l nx $count guard 0
    set ::res_x0 [expr {$cx - ($count - 1) * $dx / 2.0}]
    set ::res_dx $dx
    set x_left [expr {[res_x 0] - $width / 2}]
    set x_right [expr {[res_x [expr {$count - 1}]] + $width / 2}]
    set xe [expr {$side > 0 ? $x_right + 0.8 : $x_left - 0.8}]

    set stubs {}
    foreach dir {1 -1} position {0 1} {
        set py [expr {$cy + $dir * $head}]

        # links
        for {set i 0} {$i < $count - 1} {incr i} {
            if {[lindex $ends $i $position] eq [lindex $ends [expr {$i + 1}] $position]} {
                rect m1 [res_x $i] [expr {$py + $dir * 0.115}] [res_x [expr {$i + 1}]] [expr {$py - $dir * 0.6}]
            }
        }

        # exits
        set nets {}
        foreach pair $ends {
            set net [lindex $pair $position]
            if {[lsearch $nets $net] < 0 && [lsearch $local $net] < 0} {lappend nets $net}
        }
        set slot 0
        set line [expr {[llength $nets] == 1 ? 1.4 : 0.4}]
        foreach net $nets {
            set y [expr {$py - $dir * (0.05 + $line / 2 + 0.7 * $slot)}]
            set outward [expr {[lsearch $away $net] >= 0 ? -$side : $side}]
            set target [expr {[lsearch $away $net] >= 0 ? $far_x : $xe}]
            set xs {}
            for {set i 0} {$i < $count} {incr i} {
                if {[lindex $ends $i $position] ne $net} continue
                set x [res_x $i]
                via1 $x $y [expr {$width - 0.6}] [expr {$line - 0.1}]
                lappend xs $x
            }
            set x_from [expr {$outward > 0 ? [lindex [lsort -real $xs] 0] : [lindex [lsort -real $xs] end]}]
            rect m2 [expr {$x_from - $outward * ($width / 2 - 0.2)}] [expr {$y - $line / 2}] $target [expr {$y + $line / 2}]
            if {[lsearch $away $net] < 0} {
                lappend stubs [list $net $y $xe [expr {min($line, 1.0)}]]
            } else {
                set ::away_y($net) $y
            }
            incr slot
        }
    }
    foreach stub $stubs {
        lassign $stub net y x height
        to_spine $net $y $x $height
    }
    set half_y [expr {$head + 0.5}]
    return [list [expr {$x_left - 0.6}] [expr {$cy - $half_y}] [expr {$x_right + 0.6}] [expr {$cy + $half_y}]]
}

# Column stacking

proc row_height {kind args} {
    switch $kind {
        mos {
            lassign $args model w
            set w [expr {double($w)}]
            set gate_to_contact [expr {[string match pfet* $model] ? 0.32 : 0.275}]
            return [expr {$w + 2 * ($gate_to_contact + 0.165) + 0.69 + 0.2 + ([string match pfet* $model] ? 0.4 : 0)}]
        }
        res {
            lassign $args l
            return [expr {$l - 0.16 + 2 * 1.985 + 1.0}]
        }
    }
}

proc mos_width {model l nf} {
    set l [expr {double($l)}]
    set half_gate [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
    set dx [expr {2 * ($half_gate + 0.145)}]
    return [expr {($nf - 1) * $dx + $dx + 0.29 + 0.85 + 0.2 + ([string match pfet* $model] ? 0.4 : 0)}]
}

# A device row of `fingers` working fingers, one drain net, between two dummies
proc simple_strips {fingers source drain} {
    set strips [list $source $source]
    for {set k 1} {$k <= $fingers} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    lappend strips [lindex $strips end]
    return $strips
}

proc simple_gates {fingers gate strips} {
    set gates [list [lindex $strips 0]]
    for {set k 1} {$k <= $fingers} {incr k} {lappend gates $gate}
    lappend gates [lindex $strips end]
    return $gates
}

set supply_nets {vdd vss}

# The booster's output and its twin carry little current, and every femtofarad on gate
# lifts Rin near 1 GHz at the positive peak, so their straps are narrow.
set narrow_nets {gate side}

# Stacks rows upward from y; each entry is {kind name args...}. Left column rows are
# right-aligned to edge, right column rows left-aligned.
proc stack {entries column edge y gap} {
    set previous {}
    foreach entry $entries {
        lassign $entry kind name
        set rest [lrange $entry 2 end]
        if {$kind eq "space"} {
            set y [expr {$y + $name}]
            set previous {}
            continue
        }
        if {$kind eq "mos"} {
            lassign $rest model w l strips gates bulk deep
            if {$deep eq {}} {set deep 0}
            set height [row_height mos $model $w]
            set width [mos_width $model $l [llength $gates]]
            if {$deep} {
                set height [expr {$height + 2 * 2.3}]
                set width [expr {$width + 2 * 2.3}]
            }
            set cy [expr {$y + $height / 2}]
            set cx [expr {$column eq "left" ? $edge - $width / 2 : $edge + $width / 2}]
            set exit [expr {$column eq "left" ? "right" : "left"}]
            set box [mos_row $name $model $w $l $strips $gates $bulk $cx $cy $exit $deep]

            # one n-well for neighbouring p rows on the same bulk
            set well [expr {[string match pfet* $model] ? $bulk : {}}]
            if {$well ne {} && [llength $previous] == 2 && [lindex $previous 0] eq $well} {
                lassign [lindex $previous 1] px0 py0 px1 py1
                lassign $box x0 y0 x1 y1
                rect nwell [expr {max($x0, $px0) + 0.035}] [expr {$py1 - 0.3}] [expr {min($x1, $px1) - 0.035}] [expr {$y0 + 0.3}]
            }
            set previous [list $well $box]
        } else {
            set previous {}
            lassign $rest width l ends away far_x local
            set count [llength $ends]
            set height [row_height res $l]
            set span [expr {$count * ($width + 0.48) - 0.48 + 1.2}]
            set cy [expr {$y + $height / 2}]
            set cx [expr {$column eq "left" ? $edge - $span / 2 - 0.2 : $edge + $span / 2 + 0.2}]
            set exit [expr {$column eq "left" ? "right" : "left"}]
            res_row $name $width $l $ends $cx $cy $exit $away $far_x $local
        }
        set y [expr {$y + $height + $gap}]
    }
    return $y
}

# Interleaved pair of devices sharing a source: pattern names the device of each finger pair
proc paired_strips {pattern source drains} {
    set strips [list $source $source]
    foreach device $pattern {lappend strips [dict get $drains $device] $source}
    lappend strips $source
    return $strips
}

proc paired_gates {pattern source gates} {
    set list [list $source]
    foreach device $pattern {lappend list [dict get $gates $device] [dict get $gates $device]}
    lappend list $source
    return $list
}

array set port_x {}
array set cell_top {}

proc finish_cell {cell top ports} {
    global spine port_x cell_top
    draw_spines $top $ports
    set index 1
    foreach net $ports {
        if {[info exists spine($net)]} {
            set port_x($cell,$net) $spine($net)
            label_port $net m3 $spine($net) [expr {$top - 0.2}] $index
        }
        incr index
    }
    set cell_top($cell) $top
}

proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# rx_sdc1
#
# The input pair shares one tail strip, so its two devices see the same stress and the same
# tail wiring. Its end dummies sit on the output net beside them, and LVS drops them. Both
# outputs carry the same dummy load.

new_cell rx_sdc1
set left_edge 27.0
set channel [expr {$left_edge + 1.0}]
set right_edge [expr {[set_spines {vss vdd tail nbias in ref outn outp} $channel] + 2.5}]
set y 0.5
set left_top [stack [list \
    [list mos XMT nfet_01v8 2 0.5 [simple_strips 16 vss tail] [simple_gates 16 nbias [simple_strips 16 vss tail]] vss] \
    [list space 0.4] \
    [list mos XMP nfet_01v8 3 0.15 {outn outn tail outp outp} {outn in ref outp} vss] \
] left $left_edge $y 0.6]
set right_top [stack [list \
    [list res XRL 1.41 7.5 {{vdd vdd} {vdd outn} {vdd outp} {vdd vdd}}] \
] right $right_edge $y 1.0]
finish_cell rx_sdc1 [expr {max($left_top, $right_top) + 0.5}] {in ref outp outn nbias vdd vss}

# rx_rgc_rep
#
# Same rows as rx_rgc at a quarter of the fingers, so that its output follows rx_rgc's over
# corners. The series drain load keeps four heads, as in rx_rgc's one load times four.

proc rgc_rows {scale} {
    set xms [simple_strips 30 vss x]
    set xmt [simple_strips 24 vdd tail]
    set rows_left {}
    set rows_right {}
    # The termination resistors sit right under the input device, so that x runs only a few
    # microns of spine between them. The in heads leave on one wide met2 strap to the cell
    # edge, since every ohm of wire adds to Rin.
    #
    # The booster pair shares one row per half, in finger pairs ABBA, so that each row is
    # common-centroid and a gradient across it gives no offset between x and vref. Its
    # loads sit side by side between dummies.
    if {$scale == 1} {
        lappend rows_left [list mos XCN nfet_01v8 10 10 {vss vss} {nbias} vss] [list space 0.6]
        foreach index {1 2 3 4} {
            lappend rows_left [list mos XMS$index nfet_01v8 2 0.5 $xms [simple_gates 30 nbias $xms] vss]
        }
        lappend rows_left [list space 1.5] \
            [list res XRS 5.73 1.45 {{x in} {x in} {x in} {x in}} {in} 0.0] [list space 1.5]
        set xm1 [simple_strips 28 x drain]
        lappend rows_left [list mos XM1 nfet_01v8_lvt 5 0.15 $xm1 [simple_gates 28 gate $xm1] x 1] [list space 0.6]
        set xmc [simple_strips 36 drain out]
        foreach index {1 2} {
            lappend rows_left [list mos XMC$index nfet_01v8_lvt 5 0.15 $xmc [simple_gates 36 vdd $xmc] vss]
        }
        lappend rows_left [list space 1.5] [list res XRD 5.73 1.85 {{vss vss} {out vdd} {vss vss}}]

        foreach index {1 2 3 4} {
            lappend rows_right [list mos XMT$index pfet_01v8 4 0.5 $xmt [simple_gates 24 pbias $xmt] vdd]
        }
        lappend rows_right [list mos XCP pfet_01v8 10 10 {vdd vdd} {pbias} vdd] [list space 2.0] \
            [list res XRL 1.41 4.0 {{vss vss} {side vss} {gate vss} {vss vss}}] [list space 1.5]
        set pattern {A B B A A B B A A B B A A B B A}
        set strips [paired_strips $pattern tail {A gate B side}]
        set gates [paired_gates $pattern tail {A x B vref}]
        foreach index {1 2} {
            lappend rows_right [list mos XMAR$index pfet_01v8 4 0.35 $strips $gates tail]
        }
        lappend rows_right [list space 2.0]
        set xmb [simple_strips 20 vdd drain]
        foreach index {1 2} {
            lappend rows_right [list mos XMB$index pfet_01v8 4 0.5 $xmb [simple_gates 20 pbias $xmb] vdd]
        }
    } else {
        lappend rows_left [list mos XMS nfet_01v8 2 0.5 $xms [simple_gates 30 nbias $xms] vss] \
            [list space 1.5] \
            [list res XRS 5.73 1.45 {{vss vss} {x in} {vss vss}} {in} 0.0] [list space 1.5]
        set xm1 [simple_strips 7 x drain]
        lappend rows_left [list mos XM1 nfet_01v8_lvt 5 0.15 $xm1 [simple_gates 7 gate $xm1] x 1] [list space 0.6]
        set xmc [simple_strips 18 drain out]
        lappend rows_left [list mos XMC nfet_01v8_lvt 5 0.15 $xmc [simple_gates 18 vdd $xmc] vss] \
            [list space 1.5] \
            [list res XRD 5.73 1.85 {{rd1 vdd} {rd1 rd2} {rd3 rd2} {rd3 out}} {} 0.0 {rd1 rd2 rd3}]

        lappend rows_right [list mos XMT pfet_01v8 4 0.5 $xmt [simple_gates 24 pbias $xmt] vdd] [list space 2.0] \
            [list res XRL 1.41 19.6 {{vss vss} {side vss} {gate vss} {vss vss}}] [list space 1.5]
        set pattern {A B B A A B B A}
        lappend rows_right [list mos XMAR pfet_01v8 4 0.35 [paired_strips $pattern tail {A gate B side}] \
            [paired_gates $pattern tail {A x B vref}] tail] [list space 2.0]
        set xmb [simple_strips 10 vdd drain]
        lappend rows_right [list mos XMB pfet_01v8 4 0.5 $xmb [simple_gates 10 pbias $xmb] vdd]
    }
    return [list $rows_left $rows_right]
}

proc column_width {rows} {
    set widest 0
    foreach entry $rows {
        lassign $entry kind name
        set rest [lrange $entry 2 end]
        switch $kind {
            mos {
                lassign $rest model w l strips gates bulk deep
                set width [mos_width $model $l [llength $gates]]
                if {$deep eq 1} {set width [expr {$width + 2 * 2.3}]}
            }
            res {
                lassign $rest width l ends
                set width [expr {[llength $ends] * ($width + 0.48) - 0.48 + 1.6}]
            }
            default {set width 0}
        }
        set widest [expr {max($widest, $width)}]
    }
    return $widest
}

proc rgc_cell {name scale} {
    new_cell $name
    lassign [rgc_rows $scale] rows_left rows_right
    set left_edge [expr {[column_width $rows_left] + 1.0}]
    set right_edge [expr {[set_spines {vss vdd x drain out gate side tail nbias pbias vref} [expr {$left_edge + 1.0}]] + 2.5}]
    set left_top [stack $rows_left left $left_edge 0.5 0.6]
    set right_top [stack $rows_right right $right_edge 0.5 0.6]
    set top [expr {max($left_top, $right_top) + 0.5}]
    finish_cell $name $top {in out vref nbias pbias vdd vss}
    set y $::away_y(in)
    rect m2 0 [expr {$y - 0.7}] 1.0 [expr {$y + 0.7}]
    label_port in m2 0.5 $y 1
    set ::in_y($name) $y
}

rgc_cell rx_rgc_rep 4
rgc_cell rx_rgc 1

# rx_afe
#
# rx_rgc_rep sits beside rx_rgc in the same orientation, so that the two see the same
# gradients. rx_sdc1 sits above the replica with its spines just right of the replica's,
# whose port spines climb on met3 over its left column. A bus of met4 lines, one a net,
# runs over all three.

proc cell_bbox {cell} {
    load $cell
    select top cell
    set box [box values]
    select clear
    return [lmap value $box {expr {[magic::i2u $value]}}]
}

proc put {cell x y} {
    global offset lift
    lassign [cell_bbox $cell] x0 y0 x1 y1
    load rx_afe
    set offset($cell) [expr {$x - $x0}]
    set lift($cell) [expr {$y - $y0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $offset($cell)] [u $lift($cell)]
    identify I$cell
    select clear
    return [list [expr {$x + $x1 - $x0}] [expr {$y + $y1 - $y0}]]
}

new_cell rx_afe
lassign [put rx_rgc 0.0 0.0] rgc_right rgc_top
lassign [put rx_rgc_rep [expr {$rgc_right + 3.0}] 0.0] rep_right rep_top
set sdc1_x0 [lindex [cell_bbox rx_sdc1] 0]
set sdc1_reach [expr {$port_x(rx_sdc1,vss) - 0.8 - $sdc1_x0}]
put rx_sdc1 [expr {$offset(rx_rgc_rep) + $port_x(rx_rgc_rep,vref) + 2.3 - $sdc1_reach}] [expr {$rep_top + 2.0}]
foreach cell {rx_rgc rx_rgc_rep rx_sdc1} {
    set cell_top($cell) [expr {$cell_top($cell) + $lift($cell)}]
}

set bus_y [expr {max($cell_top(rx_rgc), $cell_top(rx_rgc_rep), $cell_top(rx_sdc1)) + 2.0}]
set buses {
    rgc_out {{rx_rgc out} {rx_sdc1 in}}
    rep_out {{rx_rgc_rep out} {rx_sdc1 ref}}
    vref {{rx_rgc vref} {rx_rgc_rep vref}}
    pbias {{rx_rgc pbias} {rx_rgc_rep pbias}}
    nbias {{rx_rgc nbias} {rx_rgc_rep nbias} {rx_sdc1 nbias}}
    vdd {{rx_rgc vdd} {rx_rgc_rep vdd} {rx_sdc1 vdd}}
    vss {{rx_rgc vss} {rx_rgc_rep vss} {rx_sdc1 vss}}
}
set ports {in outp outn vref nbias pbias vdd vss}
foreach {net taps} $buses {
    set width [expr {[lsearch $supply_nets $net] >= 0 ? 2.0 : 0.6}]
    set y [expr {$bus_y + $width / 2}]
    set xs {}
    foreach tap $taps {
        lassign $tap cell port
        set sx [expr {$offset($cell) + $port_x($cell,$port)}]
        set half [expr {[spine_width $port] / 2}]
        rect m3 [expr {$sx - $half}] [expr {$cell_top($cell) - 0.5}] [expr {$sx + $half}] [expr {$y + $width / 2}]
        via3 $sx $y [expr {$width - 0.1}]
        lappend xs $sx
    }
    set xs [lsort -real $xs]
    rect m4 [expr {[lindex $xs 0] - 0.8}] [expr {$y - $width / 2}] [expr {[lindex $xs end] + 0.8}] [expr {$y + $width / 2}]
    if {[lsearch $ports $net] >= 0} {
        label_port $net m4 [expr {[lindex $xs 0] - 0.4}] $y [expr {[lsearch $ports $net] + 1}]
    }
    set bus_y [expr {$bus_y + $width + 0.8}]
}

foreach net {outp outn} {
    set sx [expr {$offset(rx_sdc1) + $port_x(rx_sdc1,$net)}]
    rect m3 [expr {$sx - 0.3}] [expr {$cell_top(rx_sdc1) - 0.5}] [expr {$sx + 0.3}] [expr {$bus_y + 0.5}]
    label_port $net m3 $sx [expr {$bus_y + 0.2}] [expr {[lsearch $ports $net] + 1}]
}

# The input wire reaches the block's edge at the termination resistors on a 1.4 um met2 strap
set y [expr {$in_y(rx_rgc) + $lift(rx_rgc)}]
rect m2 [expr {$offset(rx_rgc)}] [expr {$y - 0.7}] [expr {$offset(rx_rgc) + 1.0}] [expr {$y + 0.7}]
label_port in m2 [expr {$offset(rx_rgc) + 0.5}] $y 1

# One GDS holds all four cells. Magic drops the resistors' RPM layer from every GDS
# written after the first in one session, so there is exactly one write.
load rx_afe
gds write $out_dir/rx_afe.gds

if {![info exists keep_open]} {quit -noprompt}
