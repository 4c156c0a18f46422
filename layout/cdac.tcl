# cdac of ratio-sar on IHP SG13G2

set out [lindex $argv end]
set pitch_x 4.0
set pitch_y 4.4
set rows 16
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

# Column map of one array, left to right. Every column holds its node's units from
# the bottom row up and dummies above, so that each node's bottom plate is one
# Metal5 strip that leaves the array at the bottom edge.
set columns {}
foreach node {p9 p9 p9 p9 p9 p9 p9 p9 p8 p8 p8 p8 p7 p7 p6 p4 p2 pb v1 pc p5 p1 p3 p6 p7 p7 p8 p8 p8 p8 p9 p9 p9 p9 p9 p9 p9 p9} {
    lappend columns $node
}
array set units {p9 16 p8 16 p7 16 p6 16 p5 16 p4 8 p3 4 p2 2 p1 1 v1 2 pb 1 pc 1}

# Bottom-plate channel below each array, one Metal3 track per node
set tracks {v1 p9 p8 p7 p6 p4 p2 pb pc p5 p1 p3}
set track_pitch 1.6
set track_width 1.0
set y_array 46.0
set v1_plate 6.2

proc track_top {index} {
    global y_array track_pitch
    return [expr {$y_array - 6.0 - $index * $track_pitch}]
}

set y_channel [expr {[track_top [expr {[llength $tracks] - 1}]] - $track_width}]
set y_vss [expr {$y_channel - 3.0}]

# Rows of a column under its dummies; the ring has none
proc rows_below_dummies {column} {
    global columns units
    if {$column < 0 || $column >= [llength $columns]} {
        return 0
    }
    set node [lindex $columns $column]
    return [expr {$units($node) + ($node in {pb pc})}]
}

proc draw_array {x0} {
    global columns units rows pitch_x pitch_y plate y_array widen
    global tracks track_width y_vss v1_plate
    set y0 $y_array
    set count [llength $columns]
    set left [expr {$x0 - $pitch_x}]
    set right [expr {$x0 + $count * $pitch_x}]
    set bottom [expr {$y0 - $pitch_y}]
    set upper [expr {$y0 + $rows * $pitch_y}]

    # Dummy ring, shorted plate to plate. Magic's TopVia1 area includes 0.1 um of
    # border round each 0.42 um cut, so every via5 rectangle is 0.62 um square.
    for {set column -1} {$column <= $count} {incr column} {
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
    for {set column -1} {$column < $count} {incr column} {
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

    for {set column 0} {$column < $count} {incr column} {
        set node [lindex $columns $column]
        set active $units($node)
        set bridge [expr {$node in {pb pc}}]
        set used [expr {$active + $bridge}]
        set x [expr {$x0 + $column * $pitch_x}]
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$y0 + $row * $pitch_y}]
            place unit $x $y
            if {$row + 1 < $active || $row >= $used} {
                rect metal5 $x [expr {$y + $plate}] [expr {$x + $plate}] [expr {$y + $pitch_y}]
            }
        }

        # top plates of the node's units, as wide as the unit's own TopMetal1 to
        # leave room for the widening below
        set y_last [expr {$y0 + ($used - 1) * $pitch_y}]
        rect metal6 [expr {$x + 0.78}] [expr {$y0 + 0.78}] [expr {$x + 2.42}] [expr {$y_last + 2.42}]

        # A bottom plate also takes fringe from the top-plate strips of the columns
        # beside it, and a dummy or the ring gives none. The strip is widened on such
        # a side to make it up, so that every node keeps its unit count in the
        # extracted netlist. B and C strips get no widening beside them, since they
        # are on v1 and a wider top plate would couple to them sideways.
        if {$node ni {pb pc v1}} {
            foreach {side edge} [list -1 [expr {$x + 0.78 - $widen}] 1 [expr {$x + 2.42}]] {
                set first [rows_below_dummies [expr {$column + $side}]]
                if {$first < $used} {
                    rect metal6 $edge [expr {$y0 + $first * $pitch_y + 0.78}] [expr {$edge + $widen}] [expr {$y_last + 2.42}]
                }
            }
        }

        # B and C top plates reach v1 through the unit above them, shorted to v1.
        # TopVia1 cannot go in the gap under a dummy, whose TopMetal1 would be too close.
        if {$bridge} {
            set y [expr {$y0 + $plate + 0.29}]
            rect metal5 $x $y [expr {$x + $plate}] [expr {$y0 + $pitch_y}]
            rect via5 [expr {$x + 1.29}] $y [expr {$x + 1.91}] [expr {$y + 0.62}]
            set y [expr {$y0 + $pitch_y}]
            if {$column < [lsearch $columns v1]} {
                rect metal5 [expr {$x + $plate}] $y [expr {$x + $pitch_x}] [expr {$y + $plate}]
            } else {
                rect metal5 [expr {$x - $pitch_x + $plate}] $y $x [expr {$y + $plate}]
            }
        }

        # dummies above the node, shorted like the ring and joined to it at the top
        if {$used < $rows} {
            set y_first [expr {$y0 + $used * $pitch_y}]
            rect metal6 [expr {$x + 0.78}] [expr {$y_first + 0.78}] [expr {$x + 2.42}] [expr {$upper - $pitch_y + 2.42}]
            for {set row $used} {$row + 1 < $rows} {incr row} {
                set y [expr {$y0 + $row * $pitch_y + $plate + 0.29}]
                rect via5 [expr {$x + 1.29}] $y [expr {$x + 1.91}] [expr {$y + 0.62}]
            }
        }

        # bottom plate out under the dummy row on Metal4, down to the node's track
        set index [lsearch $tracks $node]
        set y_track [track_top $index]
        rect metal5 $x [expr {$y0 - 0.6}] [expr {$x + $plate}] $y0
        rect via4 [expr {$x + 0.2}] [expr {$y0 - 0.5}] [expr {$x + 3.0}] [expr {$y0 - 0.1}]
        rect metal4 $x [expr {$y_track - $track_width}] [expr {$x + $plate}] $y0
        rect via3 [expr {$x + 0.2}] [expr {$y_track - $track_width + 0.2}] [expr {$x + 3.0}] [expr {$y_track - 0.2}]
    }

    # v1 plate under the B and C drops
    set x_b [expr {$x0 + [lsearch $columns pb] * $pitch_x}]
    set x_c [expr {$x0 + [lsearch $columns pc] * $pitch_x}]
    set y_low [expr {[track_top [lsearch $tracks v1]] - $track_width}]
    rect metal3 $x_b $y_low [expr {$x_c + $plate}] [expr {$y_low + $v1_plate}]
    set x_v [expr {$x0 + [lsearch $columns v1] * $pitch_x}]
    rect metal4 [expr {$x_b + $plate + 0.3}] $y_low [expr {$x_c - 0.3}] $y0
    rect metal4 $x_b [expr {$y0 + 0.3}] [expr {$x_c + $plate}] [expr {$y0 + $plate}]
    rect via4 [expr {$x_v + 0.2}] [expr {$y0 + 0.5}] [expr {$x_v + 3.0}] [expr {$y0 + 3.0}]

    # top plate bus over the bottom row, broken at B and C
    set first 0
    for {set column 0} {$column <= $count} {incr column} {
        if {$column == $count || [lindex $columns $column] in {pb pc}} {
            if {$column > $first} {
                rect metal6 [expr {$x0 + $first * $pitch_x + 0.6}] [expr {$y0 + 0.6}] \
                    [expr {$x0 + ($column - 1) * $pitch_x + 2.6}] [expr {$y0 + 2.6}]
            }
            set first [expr {$column + 1}]
        }
    }

    # TopMetal2 across B and C, from the p4 to the p5 column, and down to the v1 column
    set y [expr {$y0 + 3 * $pitch_y + 0.6}]
    set x_a [expr {$x0 + [lsearch $columns p4] * $pitch_x + 0.6}]
    set x_b [expr {$x0 + [lsearch $columns p5] * $pitch_x + 0.6}]
    set x_v [expr {$x0 + [lsearch $columns v1] * $pitch_x + 0.6}]
    rect metal7 $x_a $y [expr {$x_b + 2.0}] [expr {$y + 2.0}]
    rect metal7 $x_v [expr {$y0 + 0.6}] [expr {$x_v + 2.0}] [expr {$y + 2.0}]
    foreach {x_via y_via} [list $x_a $y $x_b $y $x_v [expr {$y0 + 0.6}]] {
        rect via6 [expr {$x_via + 0.05}] [expr {$y_via + 0.05}] [expr {$x_via + 1.95}] [expr {$y_via + 1.95}]
    }
}

set width [expr {([llength $columns] + 2) * $pitch_x}]
set x_left 4.0
set x_right [expr {4.0 + $width + 10.0}]
draw_array $x_left
draw_array $x_right

# VSS bar under both channels, and the shield under the top-plate routes between the arrays
set x_end [expr {$x_right + $width}]
rect metal3 0 [expr {$y_vss - 2.0}] $x_end $y_vss
set x_gap [expr {$x_left + $width - 2 * $pitch_x + $plate}]
rect metal3 [expr {$x_gap + 0.6}] [expr {$y_vss - 2.0}] [expr {$x_right - $pitch_x - 0.6}] [expr {$y_array - 1.2}]
label_at VSS metal3 0 [expr {$y_vss - 2.0}] 2.0 $y_vss

# Driver rows under the channels, P leftwards and N rightwards of the top-plate switches
set y_row [expr {$y_vss - 3.0 - [gate_track [expr {[llength $gate_slots] - 1}]]}]
set x_switch 156.0
set order_p {pc pb gap v1 p1 p2 p3 p4 p5 p6 p7 p8 p9}
set order_n {pc pb v1 p1 p2 p3 p4 p5 p6 p7 p8 p9}
set filler_width 6.4
set fillers {}
set x $x_switch
set placed {}
foreach node $order_p {
    if {$node eq "gap"} {
        set x [expr {$x - $filler_width}]
        lappend fillers $x
        continue
    }
    set cell [dict get $driver_of $node]
    set x [expr {$x - $cell_width($cell)}]
    lappend placed [list P $x_left $node $x $cell]
}
set x_row_left $x
set x [expr {$x_switch + $cell_width(topswitch)}]
foreach node $order_n {
    set cell [dict get $driver_of $node]
    lappend placed [list N $x_right $node $x $cell]
    set x [expr {$x + $cell_width($cell)}]
}
set x_row_right $x
foreach item $placed {
    lassign $item side x0 node x cell
    getcell $cell child 0 0 parent ${x}um ${y_row}um
}
getcell topswitch child 0 0 parent ${x_switch}um ${y_row}um

proc row_y {kind index} {
    global y_row row_track_width
    return [expr {$y_row + [$kind $index] - $row_track_width / 2}]
}

# The filler carries the spanning tracks of the row across its gap
foreach x $fillers {
    foreach {kind slots} [list sd_track $sd_slots gate_track $gate_slots] {
        foreach net {VSS VDD REFP REFN VIN RUN VG RUN_N} {
            set index [lsearch $slots $net]
            if {$index >= 0} {
                set y [row_y $kind $index]
                rect metal4 $x [expr {$y - $row_track_width / 2}] [expr {$x + $filler_width}] [expr {$y + $row_track_width / 2}]
            }
        }
    }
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

# Each node's lane from its driver up to its channel track, clear of the column
# drops that pass that track on Metal4
set lanes_of {}
foreach item $placed {
    lassign $item side x0 node x cell
    set index [lsearch $tracks $node]
    set blocked [list [expr {$x0 - $pitch_x}] [expr {$x0 + [llength $columns] * $pitch_x}]]
    for {set column 0} {$column < [llength $columns]} {incr column} {
        if {[lsearch $tracks [lindex $columns $column]] > $index} {
            lappend blocked [expr {$x0 + $column * $pitch_x}]
        }
    }
    set lane_x ""
    set low [expr {$x + $cell_lanes($cell) + 0.6}]
    set high [expr {$x + $cell_width($cell) - 0.8}]
    set candidates {}
    for {set column 0} {$column < [llength $columns]} {incr column} {
        set centre [expr {$x0 + $column * $pitch_x + $plate / 2}]
        if {[lindex $columns $column] eq $node && $centre > $low && $centre <= $high} {
            lappend candidates $centre
        }
    }
    for {set candidate $high} {$candidate > $low} {set candidate [expr {$candidate - 0.2}]} {
        lappend candidates $candidate
    }
    foreach candidate $candidates {
        set clear 1
        foreach x_column $blocked {
            if {$candidate > $x_column - 0.6 && $candidate < $x_column + $plate + 0.6} {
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
    dict set lanes_of $side $node $lane_x
    set y_node [row_y sd_track [lsearch $sd_slots NODE]]
    set y_track [expr {[track_top $index] - $track_width / 2}]
    lane $lane_x $y_node $y_track
    via_stack $lane_x $y_node metal4 metal5
    via_stack $lane_x $y_track metal3 metal5
}

# node tracks, each from its columns to its lane
foreach {side x0} [list P $x_left N $x_right] {
    foreach node $tracks {
        set index [lsearch $tracks $node]
        set y_track [track_top $index]
        set lane_x [dict get $lanes_of $side $node]
        set x_min [expr {$lane_x - 0.5}]
        set x_max [expr {$lane_x + 0.5}]
        for {set column 0} {$column < [llength $columns]} {incr column} {
            if {[lindex $columns $column] eq $node} {
                set x [expr {$x0 + $column * $pitch_x}]
                set x_min [expr {min($x_min, $x)}]
                set x_max [expr {max($x_max, $x + $plate)}]
            }
        }
        rect metal3 $x_min [expr {$y_track - $track_width}] $x_max $y_track
    }
}

# Bits, and node C held at VSS in P and VDD in N
set bit_of {p9 9 p8 8 p7 7 p6 6 p5 5 p4 4 p3 3 p2 2 p1 1 pb 0}
foreach item $placed {
    lassign $item side x0 node x cell
    set y_bit [row_y gate_track [lsearch $gate_slots BIT]]
    if {[dict exists $bit_of $node]} {
        set bit DAC$side[dict get $bit_of $node]
        rect metal4 [expr {$x + 0.4}] [expr {$y_bit - 0.2}] [expr {$x + 1.0}] [expr {$y_bit + 0.2}]
        label_at $bit metal4 [expr {$x + 0.4}] [expr {$y_bit - 0.2}] [expr {$x + 1.0}] [expr {$y_bit + 0.2}]
    } elseif {$node eq "pc"} {
        set y_tie [row_y sd_track [lsearch $sd_slots [expr {$side eq "P" ? "VSS" : "VDD"}]]]
        lane [expr {$x + 1.4}] [expr {$y_tie - 0.2}] [expr {$y_bit + 0.2}]
        rect via4 [expr {$x + 1.3}] [expr {$y_tie - 0.1}] [expr {$x + 1.5}] [expr {$y_tie + 0.1}]
        rect via4 [expr {$x + 1.3}] [expr {$y_bit - 0.1}] [expr {$x + 1.5}] [expr {$y_bit + 0.1}]
    }
}

# Row ports at the outer ends
foreach {x_end side} [list $x_row_left P [expr {$x_row_right - 1.0}] N] {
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

# Row VSS to the VSS bar
set x [expr {$x_switch + 8.6}]
lane $x [row_y sd_track 0] [expr {$y_vss - 1.0}]
via_stack $x [row_y sd_track 0] metal4 metal5
via_stack $x [expr {$y_vss - 1.0}] metal3 metal5

# Top-plate routes down between the arrays on TopMetal1, over the rings on TopMetal2,
# and on Metal5 into the switch row. Magic's TopVia2 area includes 0.5 um of
# border round each 0.9 um cut.
set count [llength $columns]
set y_bus [expr {$y_array + 0.6}]
set x_bus_p [expr {$x_left + ($count - 1) * $pitch_x + 0.6}]
set x_bus_n [expr {$x_right + 0.6}]
set x_route_p [expr {$x_gap + 1.8}]
set x_route_n [expr {$x_right - $pitch_x - 3.8}]
set y_route [expr {$y_row + [gate_track [expr {[llength $gate_slots] - 1}]] + 0.5}]
foreach {x_bus x_route top slot} [list $x_bus_p $x_route_p TOPP 5 $x_bus_n $x_route_n TOPN 6] {
    rect via6 [expr {$x_bus + 0.05}] [expr {$y_bus + 0.05}] [expr {$x_bus + 1.95}] [expr {$y_bus + 1.95}]
    rect via6 [expr {$x_route + 0.05}] [expr {$y_bus + 0.05}] [expr {$x_route + 1.95}] [expr {$y_bus + 1.95}]
    rect metal7 [expr {min($x_bus, $x_route)}] $y_bus [expr {max($x_bus, $x_route) + 2.0}] [expr {$y_bus + 2.0}]
    rect metal6 $x_route $y_route [expr {$x_route + 2.0}] [expr {$y_bus + 2.0}]
    label_at $top metal6 $x_route [expr {$y_route + 2.0}] [expr {$x_route + 2.0}] [expr {$y_route + 4.0}]
    set x [expr {$x_route + 1.0}]
    set y_track [row_y sd_track $slot]
    lane $x $y_track [expr {$y_route + 1.0}]
    via_stack $x $y_track metal4 metal5
    via_stack $x [expr {$y_route + 1.0}] metal5 metal6
}

# Reference decoupling in one row under the drivers, centred on the switches
set y_decap [expr {[row_y sd_track [expr {[llength $sd_slots] - 1}]] - 3.0 - 27.2}]
set x_decap [expr {$x_switch + $cell_width(topswitch) / 2 - (19 * 32.0 + 27.2) / 2}]
for {set index 0} {$index < 20} {incr index} {
    place decap [expr {$x_decap + $index * 32.0}] $y_decap
}

# decoupling plates joined, REFP on top and REFN below, and lanes up to the rows
set x_end [expr {$x_decap + 19 * 32.0 + 27.2}]
rect metal5 $x_decap $y_decap $x_end [expr {$y_decap + 27.2}]
rect metal6 $x_decap [expr {$y_decap + 12.0}] $x_end [expr {$y_decap + 15.2}]
label_at REFP metal6 $x_decap [expr {$y_decap + 12.0}] [expr {$x_decap + 2.0}] [expr {$y_decap + 15.2}]
label_at REFN metal5 $x_decap $y_decap [expr {$x_decap + 0.4}] [expr {$y_decap + 0.4}]
set x [expr {$x_switch + 1.6}]
set y [row_y sd_track [lsearch $sd_slots REFN]]
lane $x [expr {$y_decap + 27.0}] $y
via_stack $x $y metal4 metal5
set x [expr {$x_switch + 14.0}]
set y [row_y sd_track [lsearch $sd_slots REFP]]
set y_via [expr {$y_decap + 27.2 + 1.5}]
rect metal6 [expr {$x - 1.0}] [expr {$y_decap + 12.0}] [expr {$x + 1.0}] [expr {$y_via + 1.0}]
via_stack $x $y_via metal5 metal6
lane $x $y_via $y
via_stack $x $y metal4 metal5

select top cell
gds write $out
quit -noprompt
