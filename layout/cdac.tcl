# cdac of ratio-sar on IHP SG13G2

set out [lindex $argv end]
set pitch_x 4.0
set pitch_y 4.4
set columns 39
set rows 17
set plate 3.2
set widen 0.6

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Every placement sets the whole box, because box position leaves the box in the
# cell where findlabel last put it and the getcell that follows then fails.
proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
}

proc label_at {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

# Unit and decoupling capacitors
load unit -silent
sg13g2::cap_cmim_draw [sg13g2::cap_cmim_defaults]
load decap -silent
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 26 l 26}]

# Every unit of a group is placed through a cell named after the group, so that
# layout/checks.py can find the groups in the GDS. Dummies, the ring and the B and
# C landing units are placed as the bare unit.
set group_cell {p9 unit_p9 p8 unit_p8 p7 unit_p7 p6 unit_p6 p5 unit_p5 p4 unit_p4
    p3 unit_p3 p2 unit_p2 p1 unit_p1 pb unit_b pc unit_c v1 unit_v1}
dict for {node cell} $group_cell {
    load $cell -silent
    box 0um 0um 0um 0um
    getcell unit
}

source [file join [file dirname [info script]] row_cells.tcl]

# Driver cells: input switch width, NMOS width and length, PMOS width and length, and
# at v1 the array's RUN_N inverter
set driver_sizes {
    p9 {20 1.4 0.13 5 0.13}
    p8 {10 0.85 0.13 2.8 0.13}
    p7 {5 0.45 0.13 1.4 0.13}
    p6 {2.5 0.17 0.15 0.6 0.13}
    p5 {1.25 0.15 0.35 0.5 0.13}
    p4 {0.62 0.15 0.5 0.25 0.13}
    p3 {0.31 0.15 0.75 0.15 0.15}
    p2 {0.16 0.15 1 0.15 0.25}
    p1 {0.15 0.15 1 0.15 0.25}
    pb {0.15 0.15 1 0.15 0.25}
    v1 {0.15 0 0 0 0 1}
}
dict for {node size} $driver_sizes {
    driver_cell driver_$node {*}$size
}
set driver_of [dict create pc driver_pb]
foreach node [dict keys $driver_sizes] {
    dict set driver_of $node driver_$node
}

# Top-plate switches, with room for the lanes that come down between the arrays
row_cell topswitch {{ptap VSS} {space 1.0} {n 1.2 0.13 TOPP VGT VCM} {n 1.2 0.13 TOPN VGT VCM} {space 9.8} {ptap VSS}} \
    {VSS VDD REFP REFN - TOPP TOPN VCM} {RUN - VGT} {VSS VDD REFP REFN RUN}

load cdac -silent

# Slot map of one array, 39 columns of 17 rows, every group point-symmetric about
# the centre slot (column 19, row 8). The 30 outer columns hold 16 units of p9 to p6
# each, from the bottom on the left and from the top on the right. The middle nine
# hold the small groups about the bridge, whose units are
#   lb, lc   landing units of B and C, both plates on v1
# and every other slot is a dummy. Each entry is node, column, first and last row,
# and the Metal4 lane that takes the node's bottom plate down under its column. B and
# C take theirs under the v1 column instead, one on each side of the v1 lane, so that
# the v1 lane faces them rather than VSS and they keep the coupling to v1 that sets
# the weight of bit 0.
set outer {p9 p9 p9 p9 p9 p9 p9 p9 p8 p8 p8 p8 p7 p7 p6}
set middle {
    p5 15 4 11 centre    p5 23 5 12 centre
    p4 16 6 9 centre     p4 22 7 10 centre
    p3 17 7 8 left       p3 21 8 9 right
    p2 17 9 9 right      p2 21 7 7 left
    p1 18 7 7 centre
    pb 18 8 8 next       lb 18 9 9 -
    v1 19 8 9 narrow
    pc 20 8 8 previous   lc 20 9 9 -
}
array set units {p9 256 p8 128 p7 64 p6 32 p5 16 p4 8 p3 4 p2 2 p1 1 v1 2 pb 1 pc 1}

set exits {}
for {set column 0} {$column < [llength $outer]} {incr column} {
    set node [lindex $outer $column]
    set mirror [expr {$columns - 1 - $column}]
    for {set row 0} {$row < $rows - 1} {incr row} {
        set slot($column,$row) $node
        set slot($mirror,[expr {$row + 1}]) $node
    }
    lappend exits [list $node $column 0 full] [list $node $mirror 1 full]
}
foreach {node column first last lane} $middle {
    for {set row $first} {$row <= $last} {incr row} {
        set slot($column,$row) $node
    }
    if {$lane ne "-"} {
        lappend exits [list $node $column $first $lane]
    }
}
foreach node [array names units] {
    set found [llength [lmap key [array names slot] {expr {$slot($key) eq $node ? 1 : [continue]}}]]
    if {$found != $units($node)} {
        error "slot map holds $found units of $node, not $units($node)"
    }
}

proc slot_of {column row} {
    global slot columns rows
    if {$column < 0 || $column >= $columns || $row < 0 || $row >= $rows} {
        return ring
    }
    if {[info exists slot($column,$row)]} {
        return $slot($column,$row)
    }
    return dummy
}

proc bottom_net {node} {
    set nets {lb v1 lc v1 dummy VSS ring VSS}
    return [expr {[dict exists $nets $node] ? [dict get $nets $node] : $node}]
}

proc top_net {node} {
    set nets {pb v1 pc v1 lb v1 lc v1 dummy VSS ring VSS}
    return [expr {[dict exists $nets $node] ? [dict get $nets $node] : "TOP"}]
}

# Bottom-plate channel below each array, one Metal3 track per node
set tracks {v1 p9 p8 p7 p6 p4 p2 pb pc p5 p1 p3}
set track_pitch 1.6
set track_width 1.0
set y_array 46.0
set v1_plate 6.2
set bus_row 7

proc track_top {index} {
    global y_array track_pitch
    return [expr {$y_array - 6.0 - $index * $track_pitch}]
}

set y_channel [expr {[track_top [expr {[llength $tracks] - 1}]] - $track_width}]
set y_vss [expr {$y_channel - 3.0}]

proc lane_span {lane x} {
    global plate
    set offsets {full {0 3.2} left {0.3 1.3} centre {1.1 2.1} right {1.9 2.9} narrow {1.4 1.8}
        next {4.25 4.8} previous {-1.6 -1.05}}
    lassign [dict get $offsets $lane] low high
    return [list [expr {$x + $low}] [expr {$x + $high}]]
}

# Runs of rows in one column on which test gives the same answer, as {value first last}
proc runs {column test} {
    global rows
    set found {}
    set first 0
    for {set row 1} {$row <= $rows} {incr row} {
        set value [$test [slot_of $column $first]]
        if {$row == $rows || [$test [slot_of $column $row]] ne $value} {
            lappend found [list $value $first [expr {$row - 1}]]
            set first $row
        }
    }
    return $found
}

proc draw_array {x0} {
    global columns rows pitch_x pitch_y plate y_array widen group_cell
    global tracks track_width y_vss v1_plate exits bus_row
    set y0 $y_array
    set left [expr {$x0 - $pitch_x}]
    set right [expr {$x0 + $columns * $pitch_x}]
    set bottom [expr {$y0 - $pitch_y}]
    set upper [expr {$y0 + $rows * $pitch_y}]

    # Dummy ring, shorted plate to plate. Magic's TopVia1 area includes 0.1 um of
    # border round each 0.42 um cut, so every via5 rectangle is 0.62 um square.
    for {set column -1} {$column <= $columns} {incr column} {
        place unit [expr {$x0 + $column * $pitch_x}] $bottom
        place unit [expr {$x0 + $column * $pitch_x}] $upper
    }
    for {set row 0} {$row < $rows} {incr row} {
        place unit $left [expr {$y0 + $row * $pitch_y}]
        place unit $right [expr {$y0 + $row * $pitch_y}]
    }
    foreach {x_a y_a x_b y_b} [list $left $bottom [expr {$right + $plate}] [expr {$bottom + $plate}] \
                                  $left $upper [expr {$right + $plate}] [expr {$upper + $plate}] \
                                  $left $bottom [expr {$left + $plate}] [expr {$upper + $plate}] \
                                  $right $bottom [expr {$right + $plate}] [expr {$upper + $plate}]] {
        rect metal5 $x_a $y_a $x_b $y_b
        rect metal6 [expr {$x_a + 0.78}] [expr {$y_a + 0.78}] [expr {$x_b - 0.78}] [expr {$y_b - 0.78}]
    }
    for {set row -1} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $pitch_y + $plate + 0.29}]
        rect via5 [expr {$left + 1.29}] $y [expr {$left + 1.91}] [expr {$y + 0.62}]
        rect via5 [expr {$right + 1.29}] $y [expr {$right + 1.91}] [expr {$y + 0.62}]
    }
    for {set column -1} {$column < $columns} {incr column} {
        set x [expr {$x0 + $column * $pitch_x + $plate + 0.09}]
        rect via5 $x [expr {$bottom + 1.29}] [expr {$x + 0.62}] [expr {$bottom + 1.91}]
        rect via5 $x [expr {$upper + 1.29}] [expr {$x + 0.62}] [expr {$upper + 1.91}]
    }

    # ring to VSS at both bottom corners
    foreach x [list $left $right] {
        rect via4 [expr {$x + 0.2}] [expr {$bottom + 0.2}] [expr {$x + 3.0}] [expr {$bottom + 0.8}]
        rect metal4 $x [expr {$y_vss - 2.0}] [expr {$x + $plate}] [expr {$bottom + 1.0}]
        rect via3 [expr {$x + 0.2}] [expr {$y_vss - 1.8}] [expr {$x + 3.0}] [expr {$y_vss - 0.2}]
    }

    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x0 + $column * $pitch_x}]

        # units, and Metal5 between vertical neighbours on the same bottom net
        for {set row 0} {$row < $rows} {incr row} {
            set node [slot_of $column $row]
            place [expr {[dict exists $group_cell $node] ? [dict get $group_cell $node] : "unit"}] \
                $x [expr {$y0 + $row * $pitch_y}]
        }
        for {set row -1} {$row < $rows} {incr row} {
            if {[bottom_net [slot_of $column $row]] eq [bottom_net [slot_of $column [expr {$row + 1}]]]} {
                set y [expr {$y0 + $row * $pitch_y}]
                rect metal5 $x [expr {$y + $plate}] [expr {$x + $plate}] [expr {$y + $pitch_y}]
            }
        }

        # TopMetal1 strips, one a run of units on the same top net, as wide as the
        # unit's own TopMetal1 to leave room for the widening below
        foreach run [runs $column top_net] {
            lassign $run net first last
            set y_low [expr {$y0 + $first * $pitch_y + 0.78}]
            set y_high [expr {$y0 + $last * $pitch_y + 2.42}]

            # dummies shorted like the ring, and their strip joined to the ring's
            if {$net eq "VSS"} {
                if {$first == 0} {
                    set y_low [expr {$bottom + 2.0}]
                }
                if {$last == $rows - 1} {
                    set y_high [expr {$upper + 1.0}]
                }
                for {set row $first} {$row < $last} {incr row} {
                    set y [expr {$y0 + $row * $pitch_y + $plate + 0.29}]
                    rect via5 [expr {$x + 1.29}] $y [expr {$x + 1.91}] [expr {$y + 0.62}]
                }
            }

            # B and C top plates reach v1 through the landing unit above them, shorted
            # to v1. TopVia1 cannot go in the gap under a dummy, whose TopMetal1 would
            # be too close.
            if {$net eq "v1"} {
                set y [expr {$y0 + $first * $pitch_y + $plate + 0.29}]
                rect metal5 $x $y [expr {$x + $plate}] [expr {$y0 + ($first + 1) * $pitch_y}]
                rect via5 [expr {$x + 1.29}] $y [expr {$x + 1.91}] [expr {$y + 0.62}]
                set y [expr {$y0 + $last * $pitch_y}]
                if {[slot_of [expr {$column + 1}] $last] eq "v1"} {
                    rect metal5 [expr {$x + $plate}] $y [expr {$x + $pitch_x}] [expr {$y + $plate}]
                } else {
                    rect metal5 [expr {$x - $pitch_x + $plate}] $y $x [expr {$y + $plate}]
                }
            }
            rect metal6 [expr {$x + 0.78}] $y_low [expr {$x + 2.42}] $y_high
        }

        # A bottom plate also takes fringe from the top-plate strips of the columns
        # beside it, and a dummy or the ring gives none. The strip is widened on such
        # a side to make it up, so that every node keeps its unit count in the
        # extracted netlist. Nothing is widened towards B, C and their landing units,
        # since they are on v1 and a wider top plate would couple to them sideways,
        # and V1's own strip is not widened either.
        foreach {side edge} [list -1 [expr {$x + 0.78 - $widen}] 1 [expr {$x + 2.42}]] {
            set first ""
            for {set row 0} {$row <= $rows} {incr row} {
                set node [slot_of $column $row]
                set wide [expr {$row < $rows && $node ne "v1" && [top_net $node] eq "TOP"
                                && [top_net [slot_of [expr {$column + $side}] $row]] eq "VSS"}]
                if {$wide && $first eq ""} {
                    set first $row
                } elseif {!$wide && $first ne ""} {
                    rect metal6 $edge [expr {$y0 + $first * $pitch_y + 0.78}] \
                        [expr {$edge + $widen}] [expr {$y0 + ($row - 1) * $pitch_y + 2.42}]
                    set first ""
                }
            }
        }

        # TopMetal2 bus across the array, on each column's top plates at the bus row or
        # at the nearest row with a top plate
        set top_rows {}
        for {set row 0} {$row < $rows} {incr row} {
            if {[top_net [slot_of $column $row]] eq "TOP"} {
                lappend top_rows [list [expr {abs($row - $bus_row)}] $row]
            }
        }
        if {[llength $top_rows] > 0} {
            set row [lindex [lsort -integer -index 0 $top_rows] 0 1]
            set y [expr {$y0 + $row * $pitch_y + 0.6}]
            set y_bus [expr {$y0 + $bus_row * $pitch_y + 0.6}]
            rect metal6 [expr {$x + 0.6}] $y [expr {$x + 2.6}] [expr {$y + 2.0}]
            rect via6 [expr {$x + 0.65}] [expr {$y + 0.05}] [expr {$x + 2.55}] [expr {$y + 1.95}]
            rect metal7 [expr {$x + 0.6}] [expr {min($y, $y_bus)}] [expr {$x + 2.6}] [expr {max($y, $y_bus) + 2.0}]
        }
    }
    set y_bus [expr {$y0 + $bus_row * $pitch_y + 0.6}]
    rect metal7 [expr {$x0 + 0.6}] $y_bus [expr {$x0 + ($columns - 1) * $pitch_x + 2.6}] [expr {$y_bus + 2.0}]

    # Bottom plates down under the column on Metal4 to each node's track, from the
    # gap under the node's lowest unit. The lane passes under the dummies below, whose
    # bottom plates shield it from the top plates.
    foreach exit $exits {
        lassign $exit node column first lane
        lassign [lane_span $lane [expr {$x0 + $column * $pitch_x}]] x_a x_b
        set y [expr {$y0 + $first * $pitch_y}]
        set y_track [track_top [lsearch $tracks $node]]
        set x [expr {$x0 + $column * $pitch_x}]
        set inset [expr {min(0.2, ($x_b - $x_a - 0.2) / 2)}]
        if {$x_a >= $x && $x_b <= $x + $plate} {
            rect metal5 $x_a [expr {$y - 0.6}] $x_b $y
            rect via4 [expr {$x_a + $inset}] [expr {$y - 0.5}] [expr {$x_b - $inset}] [expr {$y - 0.1}]
        } else {
            # a lane under the next column: the stub turns along the gap, clear of
            # that column's own plate
            if {$x_a > $x} {
                rect metal5 [expr {$x + 1.9}] [expr {$y - 0.9}] [expr {$x + $plate}] $y
                rect metal5 $x [expr {$y - 0.9}] $x_b [expr {$y - 0.52}]
            } else {
                rect metal5 $x [expr {$y - 0.9}] [expr {$x + 1.3}] $y
                rect metal5 $x_a [expr {$y - 0.9}] $x [expr {$y - 0.52}]
            }
            rect via4 [expr {$x_a + $inset}] [expr {$y - 0.81}] [expr {$x_b - $inset}] [expr {$y - 0.61}]
            set y [expr {$y - 0.52}]
        }
        rect metal4 $x_a [expr {$y_track - $track_width}] $x_b $y
        rect via3 [expr {$x_a + $inset}] [expr {$y_track - $track_width + 0.2}] [expr {$x_b - $inset}] [expr {$y_track - 0.2}]
    }

    # v1 plate under the B and C lanes in the channel
    foreach exit $exits {
        lassign $exit node column first lane
        set span($node) [lane_span $lane [expr {$x0 + $column * $pitch_x}]]
    }
    set x_b [tcl::mathfunc::min {*}$span(pb) {*}$span(pc)]
    set x_c [tcl::mathfunc::max {*}$span(pb) {*}$span(pc)]
    set y_low [expr {[track_top [lsearch $tracks v1]] - $track_width}]
    rect metal3 [expr {$x_b - 0.3}] $y_low [expr {$x_c + 0.3}] [expr {$y_low + $v1_plate}]
}

set width [expr {($columns + 2) * $pitch_x}]
set x_left 4.0
set x_right [expr {4.0 + $width + 10.0}]
draw_array $x_left
draw_array $x_right

# Driver rows under each array, three of them, with the top-plate switches between
# the arrays in the first. Rows are stacked downwards from the channel, and the small
# nodes take the first row to keep their lanes short.
set row_sets {{pc pb gap v1 p1} {p2 p3 p4 p5} {p6 p7 p8 p9}}
set row_pitch [expr {[gate_track [expr {[llength $gate_slots] - 1}]] - [sd_track [expr {[llength $sd_slots] - 1}]] + $row_track_width + 3.0}]
set y_row0 [expr {$y_vss - 3.0 - [gate_track [expr {[llength $gate_slots] - 1}]]}]
set x_switch [expr {$x_left + $width - $pitch_x + $plate + 5.0 - $cell_width(topswitch) / 2}]
set x_switch_end [expr {$x_switch + $cell_width(topswitch)}]

proc row_y {kind index {row 0}} {
    global y_row0 row_pitch row_track_width
    return [expr {$y_row0 - $row * $row_pitch + [$kind $index] - $row_track_width / 2}]
}

# v1's lane rises at its own column, the one place under the array that no other
# column's lane crosses at the v1 track, so the gap before the v1 cell is sized to
# put that column inside the cell's lane range.
proc v1_cell_x {x0} {
    global slot pitch_x plate cell_lanes
    foreach key [array names slot] {
        if {$slot($key) eq "v1"} {
            set column [lindex [split $key ,] 0]
        }
    }
    return [expr {$x0 + $column * $pitch_x + $plate / 2 - $cell_lanes(driver_v1) - 1.0}]
}

set placed {}
set fillers {}
foreach {side x0 direction} [list P $x_left -1 N $x_right 1] {
    for {set row 0} {$row < [llength $row_sets]} {incr row} {
        set x [expr {$direction < 0 ? $x_switch : $x_switch_end}]
        foreach node [lindex $row_sets $row] {
            if {$node eq "gap"} {
                set v1_x [v1_cell_x $x0]
                if {$direction < 0} {
                    set gap [expr {$x - $v1_x - $cell_width(driver_v1)}]
                    set start [expr {$x - $gap}]
                } else {
                    set gap [expr {$v1_x - $x}]
                    set start $x
                }
                if {$gap < 0} {
                    error "no room for the v1 cell under its column on side $side"
                }
                lappend fillers [list $row $start $gap {VSS VDD REFP REFN VIN RUN VG RUN_N}]
                set x [expr {$x + $direction * $gap}]
                continue
            }
            set cell [dict get $driver_of $node]
            if {$direction < 0} {
                set x [expr {$x - $cell_width($cell)}]
                lappend placed [list $side $x0 $node $x $cell $row]
            } else {
                lappend placed [list $side $x0 $node $x $cell $row]
                set x [expr {$x + $cell_width($cell)}]
            }
        }
        set row_end($side,$row) $x
    }
}
foreach item $placed {
    lassign $item side x0 node x cell row
    getcell $cell child 0 0 parent ${x}um [expr {$y_row0 - $row * $row_pitch}]um
}
getcell topswitch child 0 0 parent ${x_switch}um ${y_row0}um
for {set row 1} {$row < [llength $row_sets]} {incr row} {
    lappend fillers [list $row $x_switch $cell_width(topswitch) {VSS VDD REFP REFN RUN}]
}

# Fillers carry the row's tracks across their gap
proc row_tracks {row x0 x1 nets} {
    global sd_slots gate_slots row_track_width
    foreach {kind slots} [list sd_track $sd_slots gate_track $gate_slots] {
        foreach net $nets {
            set index [lsearch $slots $net]
            if {$index >= 0} {
                set y [row_y $kind $index $row]
                rect metal4 $x0 [expr {$y - $row_track_width / 2}] $x1 [expr {$y + $row_track_width / 2}]
            }
        }
    }
}
foreach filler $fillers {
    lassign $filler row x gap nets
    row_tracks $row $x [expr {$x + $gap}] $nets
}

proc via_stack {x y low high} {
    set layers {metal3 via3 metal4 via4 metal5 via5 metal6}
    for {set index [lsearch $layers $low]} {$index <= [lsearch $layers $high]} {incr index} {
        set layer [lindex $layers $index]
        if {$layer eq "via5"} {
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        } elseif {[string match via* $layer]} {
            rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        } elseif {$layer eq "metal6"} {
            rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        } else {
            rect $layer [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
        }
    }
}

proc lane {x y_low y_high} {
    rect metal5 [expr {$x - 0.2}] $y_low [expr {$x + 0.2}] $y_high
}

# Rows joined at their outer ends, one Metal5 strap a net
set strap_nets {VSS VDD REFP REFN VIN RUN VG RUN_N}
set strap_pitch 1.2
foreach {side direction} {P -1 N 1} {
    set ends [lmap row {0 1 2} {set row_end($side,$row)}]
    set outer [expr {$direction < 0 ? [tcl::mathfunc::min {*}$ends] : [tcl::mathfunc::max {*}$ends]}]
    set x_strap [expr {$outer + $direction * (1.0 + ([llength $strap_nets] - 1) * $strap_pitch)}]
    set strap_end($side) [expr {$x_strap + $direction * 1.0}]
    for {set row 0} {$row < [llength $row_sets]} {incr row} {
        set x_a [expr {min($strap_end($side), $row_end($side,$row))}]
        set x_b [expr {max($strap_end($side), $row_end($side,$row))}]
        row_tracks $row $x_a $x_b $strap_nets
    }
    foreach net $strap_nets {
        set kind [expr {$net in {RUN VG RUN_N} ? "gate_track" : "sd_track"}]
        set slots [expr {$kind eq "gate_track" ? $gate_slots : $sd_slots}]
        set y_top [row_y $kind [lsearch $slots $net] 0]
        set y_bottom [row_y $kind [lsearch $slots $net] [expr {[llength $row_sets] - 1}]]
        lane $x_strap [expr {$y_bottom - 0.2}] [expr {$y_top + 0.2}]
        for {set row 0} {$row < [llength $row_sets]} {incr row} {
            pad_square via4 $x_strap [row_y $kind [lsearch $slots $net] $row] 0.1
        }
        set x_strap [expr {$x_strap - $direction * $strap_pitch}]
    }
}

# Each node's lane from its driver up to its channel track, clear of the column
# lanes that pass that track on Metal4 and of the Metal5 in the rows it crosses
proc blocked_by_rows {x row} {
    global placed cell_lanes chosen
    foreach item $placed {
        lassign $item side x0 node x_cell cell cell_row
        if {$cell_row < $row && $x > $x_cell - 0.8 && $x < $x_cell + $cell_lanes($cell) + 0.6} {
            return 1
        }
    }
    foreach other $chosen {
        if {abs($x - $other) < 1.2} {
            return 1
        }
    }
    return 0
}

set chosen {}
set lanes_of {}
foreach item $placed {
    lassign $item side x0 node x cell row
    set index [lsearch $tracks $node]
    set blocked [list [expr {$x0 - $pitch_x}] [expr {$x0 + $columns * $pitch_x}]]
    set own {}
    foreach exit $exits {
        lassign $exit other column
        lassign [lane_span [lindex $exit 3] [expr {$x0 + $column * $pitch_x}]] x_a x_b
        if {[lsearch $tracks $other] > $index} {
            lappend blocked [list $x_a $x_b]
        } elseif {$other eq $node} {
            lappend own [expr {($x_a + $x_b) / 2}]
        }
    }
    set low [expr {$x + $cell_lanes($cell) + 0.6}]
    set high [expr {$x + $cell_width($cell) - 0.8}]
    set candidates {}
    foreach centre $own {
        if {$centre > $low && $centre <= $high} {
            lappend candidates $centre
        }
    }
    for {set candidate $high} {$candidate > $low} {set candidate [expr {$candidate - 0.2}]} {
        lappend candidates $candidate
    }
    set lane_x ""
    foreach candidate $candidates {
        set clear [expr {![blocked_by_rows $candidate $row]}]
        foreach span $blocked {
            set x_a [lindex $span 0]
            set x_b [expr {[llength $span] > 1 ? [lindex $span 1] : $x_a + $plate}]
            if {$candidate > $x_a - 0.6 && $candidate < $x_b + 0.6} {
                set clear 0
                break
            }
        }
        if {$clear} {
            set lane_x $candidate
            break
        }
    }
    if {$lane_x eq ""} {
        error "no lane for $side $node"
    }
    lappend chosen $lane_x
    dict set lanes_of $side $node $lane_x
    set y_node [row_y sd_track [lsearch $sd_slots NODE] $row]
    set y_track [expr {[track_top $index] - $track_width / 2}]
    lane $lane_x $y_node $y_track
    via_stack $lane_x $y_node metal4 metal5
    via_stack $lane_x $y_track metal3 metal5
}

# node tracks, each from its lanes to its driver's and inside its array
foreach {side x0} [list P $x_left N $x_right] {
    foreach node $tracks {
        set y_track [track_top [lsearch $tracks $node]]
        set lane_x [dict get $lanes_of $side $node]
        set x_min [expr {$lane_x - 0.5}]
        set x_max [expr {$lane_x + 0.5}]
        foreach exit $exits {
            lassign $exit other column first lane
            if {$other eq $node} {
                lassign [lane_span $lane [expr {$x0 + $column * $pitch_x}]] x_a x_b
                set x_min [expr {min($x_min, $x_a)}]
                set x_max [expr {max($x_max, $x_b)}]
            }
        }
        if {$x_min < $x0 - $pitch_x || $x_max > $x0 + $columns * $pitch_x + $plate} {
            error "the $node track of side $side runs past its array's edge"
        }
        rect metal3 $x_min [expr {$y_track - $track_width}] $x_max $y_track
    }
}

# Bits, and node C held at VSS in P and VDD in N
set bit_of {p9 9 p8 8 p7 7 p6 6 p5 5 p4 4 p3 3 p2 2 p1 1 pb 0}
foreach item $placed {
    lassign $item side x0 node x cell row
    set y_bit [row_y gate_track [lsearch $gate_slots BIT] $row]
    if {[dict exists $bit_of $node]} {
        set bit DAC$side[dict get $bit_of $node]
        rect metal4 [expr {$x + 0.4}] [expr {$y_bit - 0.2}] [expr {$x + 1.0}] [expr {$y_bit + 0.2}]
        label_at $bit metal4 [expr {$x + 0.4}] [expr {$y_bit - 0.2}] [expr {$x + 1.0}] [expr {$y_bit + 0.2}]
    } elseif {$node eq "pc"} {
        set y_tie [row_y sd_track [lsearch $sd_slots [expr {$side eq "P" ? "VSS" : "VDD"}]] $row]
        lane [expr {$x + 1.4}] [expr {$y_tie - 0.2}] [expr {$y_bit + 0.2}]
        rect via4 [expr {$x + 1.3}] [expr {$y_tie - 0.1}] [expr {$x + 1.5}] [expr {$y_tie + 0.1}]
        rect via4 [expr {$x + 1.3}] [expr {$y_bit - 0.1}] [expr {$x + 1.5}] [expr {$y_bit + 0.1}]
    }
}

# Row ports at the outer ends of the first row
foreach {side x_end} [list P $strap_end(P) N [expr {$strap_end(N) - 1.0}]] {
    foreach {name kind slots net} [list VIN$side sd_track $sd_slots VIN VG$side gate_track $gate_slots VG \
                                       VDD sd_track $sd_slots VDD RUN gate_track $gate_slots RUN] {
        set y [row_y $kind [lsearch $slots $net]]
        if {$side eq "N" && $net in {VDD RUN}} {
            continue
        }
        rect metal4 [expr {$x_end + 0.2}] [expr {$y - 0.2}] [expr {$x_end + 0.8}] [expr {$y + 0.2}]
        label_at $name metal4 [expr {$x_end + 0.2}] [expr {$y - 0.2}] [expr {$x_end + 0.8}] [expr {$y + 0.2}]
    }
}
foreach {name kind slots} [list VCM sd_track {VSS VDD REFP REFN - TOPP TOPN VCM} VGT gate_track {RUN - VGT}] {
    set y [row_y $kind [lsearch $slots $name]]
    set x [expr {$x_switch + 7.4}]
    rect metal4 $x [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]
    label_at $name metal4 $x [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]
}

# VSS bar under both channels, and the shield under the top-plate routes between the arrays
set x_end [expr {$x_right + $width}]
set x_gap [expr {$x_left + $width - 2 * $pitch_x + $plate}]
set y_bus [expr {$y_array + $bus_row * $pitch_y + 0.6}]
rect metal3 [expr {$x_left - $pitch_x}] [expr {$y_vss - 2.0}] [expr {$x_end - $pitch_x + $plate}] $y_vss
rect metal3 [expr {$x_gap + 0.6}] [expr {$y_vss - 2.0}] [expr {$x_right - $pitch_x - 0.6}] [expr {$y_bus + 2.0}]
label_at VSS metal3 [expr {$x_left - $pitch_x}] [expr {$y_vss - 2.0}] [expr {$x_left - $pitch_x + 2.0}] $y_vss

# Row VSS to the VSS bar
set x [expr {$x_switch + 8.6}]
lane $x [row_y sd_track 0] [expr {$y_vss - 1.0}]
via_stack $x [row_y sd_track 0] metal4 metal5
via_stack $x [expr {$y_vss - 1.0}] metal3 metal5

# Top-plate routes from the buses over the rings on TopMetal2, down between the
# arrays on TopMetal1, and on Metal5 into the switch row. Magic's TopVia2 area
# includes 0.5 um of border round each 0.9 um cut.
set x_bus_p [expr {$x_left + ($columns - 1) * $pitch_x + 0.6}]
set x_bus_n [expr {$x_right + 0.6}]
set x_route_p [expr {$x_gap + 1.8}]
set x_route_n [expr {$x_right - $pitch_x - 3.8}]
set y_route [expr {$y_row0 + [gate_track [expr {[llength $gate_slots] - 1}]] + 0.5}]
foreach {x_bus x_route top index} [list $x_bus_p $x_route_p TOPP 5 $x_bus_n $x_route_n TOPN 6] {
    rect via6 [expr {$x_route + 0.05}] [expr {$y_bus + 0.05}] [expr {$x_route + 1.95}] [expr {$y_bus + 1.95}]
    rect metal7 [expr {min($x_bus, $x_route)}] $y_bus [expr {max($x_bus, $x_route) + 2.0}] [expr {$y_bus + 2.0}]
    rect metal6 $x_route $y_route [expr {$x_route + 2.0}] [expr {$y_bus + 2.0}]
    label_at $top metal6 $x_route [expr {$y_route + 2.0}] [expr {$x_route + 2.0}] [expr {$y_route + 4.0}]
    set x [expr {$x_route + 1.0}]
    set y_track [row_y sd_track $index]
    lane $x $y_track [expr {$y_route + 1.0}]
    via_stack $x $y_track metal4 metal5
    via_stack $x [expr {$y_route + 1.0}] metal5 metal6
}

# Reference decoupling in two rows of ten under the drivers, centred on the switches,
# REFN on the joined bottom plates and REFP on a TopMetal1 strip across each row
set decap_pitch 32.0
set decap_size 27.2
set y_decap [expr {[row_y sd_track [expr {[llength $sd_slots] - 1}] [expr {[llength $row_sets] - 1}]] - 3.0 - $decap_size}]
set y_decap_low [expr {$y_decap - $decap_pitch}]
set x_decap [expr {$x_switch + $cell_width(topswitch) / 2 - (9 * $decap_pitch + $decap_size) / 2}]
set x_decap_end [expr {$x_decap + 9 * $decap_pitch + $decap_size}]
foreach y [list $y_decap $y_decap_low] {
    for {set index 0} {$index < 10} {incr index} {
        place decap [expr {$x_decap + $index * $decap_pitch}] $y
    }
    rect metal6 $x_decap [expr {$y + 12.0}] $x_decap_end [expr {$y + 15.2}]
}
rect metal5 $x_decap $y_decap_low $x_decap_end [expr {$y_decap + $decap_size}]
label_at REFP metal6 $x_decap [expr {$y_decap + 12.0}] [expr {$x_decap + 2.0}] [expr {$y_decap + 15.2}]
label_at REFN metal5 $x_decap $y_decap [expr {$x_decap + 0.4}] [expr {$y_decap + 0.4}]

# lanes up to the last row, whose REFP and REFN the straps carry to the others
set row_last [expr {[llength $row_sets] - 1}]
set x [expr {$x_switch + 1.6}]
set y [row_y sd_track [lsearch $sd_slots REFN] $row_last]
lane $x [expr {$y_decap + $decap_size - 0.2}] $y
via_stack $x $y metal4 metal5
set x [expr {$x_switch + 14.0}]
set y [row_y sd_track [lsearch $sd_slots REFP] $row_last]
set y_via [expr {$y_decap + $decap_size + 1.5}]
rect metal6 [expr {$x - 1.0}] [expr {$y_decap_low + 12.0}] [expr {$x + 1.0}] [expr {$y_via + 1.0}]
via_stack $x $y_via metal5 metal6
lane $x $y_via $y
via_stack $x $y metal4 metal5

select top cell
gds write $out
quit -noprompt
