# cdac of ratio-sar: both capacitor arrays and the reference decoupling on IHP SG13G2

set out [lindex $argv end]
set pitch_x 4.0
set pitch_y 4.4
set rows 16
set plate 3.2

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc place {cell x y} {
    box position ${x}um ${y}um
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

load cdac -silent

# Column map of one array, left to right. Every column holds its node's units from
# the bottom row up and dummies above, so that each node's bottom plate is one
# Metal5 strip that leaves the array at the bottom edge.
set columns {}
foreach node {p9 p9 p9 p9 p9 p9 p9 p9 p8 p8 p8 p8 p7 p7 p6 p4 p2 pb v1 p5 pc p1 p3 p6 p7 p7 p8 p8 p8 p8 p9 p9 p9 p9 p9 p9 p9 p9} {
    lappend columns $node
}
array set units {p9 16 p8 16 p7 16 p6 16 p5 16 p4 8 p3 4 p2 2 p1 1 v1 2 pb 1 pc 1}

proc draw_array {x0 y0 top} {
    global columns units rows pitch_x pitch_y plate
    set count [llength $columns]
    set left [expr {$x0 - $pitch_x}]
    set right [expr {$x0 + $count * $pitch_x}]
    set bottom [expr {$y0 - $pitch_y}]
    set upper [expr {$y0 + $rows * $pitch_y}]

    # Dummy ring, shorted plate to plate and left floating. Its plates are
    # joined all round and TopVia1 sits in the gaps. Magic's TopVia1 area includes 0.1 um of border round each 0.42 um cut. between units.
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
        rect metal6 [expr {$x_a + 0.6}] [expr {$y_a + 0.6}] [expr {$x_b - 0.6}] [expr {$y_b - 0.6}]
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

    for {set column 0} {$column < $count} {incr column} {
        set node [lindex $columns $column]
        set active $units($node)
        set x [expr {$x0 + $column * $pitch_x}]
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$y0 + $row * $pitch_y}]
            place unit $x $y
            if {$row + 1 < $active || ($row >= $active && $row + 1 < $rows)} {
                rect metal5 $x [expr {$y + $plate}] [expr {$x + $plate}] [expr {$y + $pitch_y}]
            }
        }

        # top plates of the node's units
        set y_last [expr {$y0 + ($active - 1) * $pitch_y}]
        rect metal6 [expr {$x + 0.6}] [expr {$y0 + 0.6}] [expr {$x + 2.6}] [expr {$y_last + 2.6}]

        # dummies above the node, shorted like the ring
        if {$active < $rows} {
            set y_first [expr {$y0 + $active * $pitch_y}]
            rect metal6 [expr {$x + 0.6}] [expr {$y_first + 0.6}] [expr {$x + 2.6}] [expr {$upper - $pitch_y + 2.6}]
            for {set row $active} {$row + 1 < $rows} {incr row} {
                set y [expr {$y0 + $row * $pitch_y + $plate + 0.29}]
                rect via5 [expr {$x + 1.29}] $y [expr {$x + 1.91}] [expr {$y + 0.62}]
            }
        }

        # bottom plate out under the dummy row on Metal4
        rect metal5 $x [expr {$y0 - 0.6}] [expr {$x + $plate}] $y0
        rect via4 [expr {$x + 0.2}] [expr {$y0 - 0.5}] [expr {$x + 3.0}] [expr {$y0 - 0.1}]
        rect metal4 $x [expr {$y0 - 12.0}] [expr {$x + $plate}] $y0
    }

    # top plate bus over the bottom row
    rect metal6 [expr {$x0 + 0.6}] [expr {$y0 + 0.6}] [expr {$x0 + ($count - 1) * $pitch_x + 2.6}] [expr {$y0 + 2.6}]
    label_at $top metal6 [expr {$x0 + 0.6}] [expr {$y0 + 0.6}] [expr {$x0 + 2.6}] [expr {$y0 + 2.6}]
}

set width [expr {([llength $columns] + 2) * $pitch_x}]
draw_array 4.0 16.0 TOPP
draw_array [expr {4.0 + $width + 10.0}] 16.0 TOPN

# Reference decoupling in one row above the arrays
set y_decap [expr {16.0 + ($rows + 1) * $pitch_y + 10.0}]
for {set index 0} {$index < 20} {incr index} {
    place decap [expr {$index * 32.0}] $y_decap
}

# decoupling plates joined, REFP on top and REFN below
rect metal5 0 $y_decap [expr {19 * 32.0 + 27.2}] [expr {$y_decap + 27.2}]
rect metal6 0 [expr {$y_decap + 12.0}] [expr {19 * 32.0 + 27.2}] [expr {$y_decap + 15.2}]
label_at REFP metal6 0 [expr {$y_decap + 12.0}] 2.0 [expr {$y_decap + 15.2}]
label_at REFN metal5 0 $y_decap 0.4 [expr {$y_decap + 0.4}]

select top cell
gds write $out
quit -noprompt
