# Transistor rows of the cdac, drawn from the kit's device generators

# Row geometry, device centres on y = 0. Every S/D terminal drops on Metal2 to its
# Metal4 track below the row, every gate rises on Metal3 to its track above, and a
# net with terminals of both kinds gets a Metal5 lane between its two tracks.
set row_pad 3.8
set row_track_pitch 0.8
set row_track_width 0.4
set row_lane_pitch 0.8
set row_space 0.4
set row_well_gap 2.4
set row_piece 5.0

proc sd_track {index} {
    global row_pad row_track_pitch
    return [expr {-$row_pad - 0.6 - $index * $row_track_pitch}]
}

proc gate_track {index} {
    global row_pad row_track_pitch row_track_width
    return [expr {$row_pad + 0.6 + $index * $row_track_pitch + $row_track_width}]
}

proc pad_square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One generated device per type and size, with its box and terminals
proc device_cell {type w l} {
    global device_info
    set name "[expr {$type eq "n" ? "nmos" : "pmos"}]_[string map {. p} $w]_[string map {. p} $l]"
    if {[info exists device_info($name)]} {
        return $name
    }
    load $name -silent
    set options [list w $w l $l botc 0 topc 1 viasrc 0 viadrn 0 viagate 0]
    if {$type eq "n"} {
        sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] $options]
    } else {
        sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] $options]
    }
    select top cell
    set info [list [box values]]
    foreach terminal {D G S} {
        findlabel $terminal
        lappend info [lrange [box values] 0 1]
    }
    set device_info($name) $info
    return $name
}

# Widths above row_piece are drawn as equal parallel pieces
proc pieces {w} {
    global row_piece
    set count [expr {int(ceil($w / $row_piece - 1e-9))}]
    return [lrepeat $count [expr {$w / $count}]]
}

# Draw one row cell. Elements are {n|p w l D G S}, {ptap NET}, {ntap NET}, {space W} and gap;
# an ntap opens an NWell that the next gap closes. Nets in spanning run across
# the whole cell, so that abutted cells share them.
proc row_cell {name elements sd_slots gate_slots spanning} {
    global device_info row_pad row_track_width row_lane_pitch row_space row_well_gap cell_width cell_lanes
    load $name -silent
    set x 0.6
    set sd {}
    set extents {}
    set gates {}
    set well ""
    set well_x 0
    set well_low 0
    set well_high 0

    foreach element $elements {
        set kind [lindex $element 0]
        if {$kind eq "gap"} {
            if {$well ne ""} {
                rect nwell $well_x $well_low [expr {$x - $row_space}] $well_high
                set well ""
            }
            set x [expr {$x - $row_space + $row_well_gap}]
            continue
        }
        if {$kind eq "space"} {
            set x [expr {$x + [lindex $element 1]}]
            continue
        }
        # Magic's ptap and ntap are the deep-NWell taps and write nBuLay, so the
        # substrate and the wells are tied with psd and nsd.
        if {$kind in {ptap ntap}} {
            set net [lindex $element 1]
            set centre [expr {$x + 0.3}]
            set diffusion [dict get {ptap psd ntap nsd} $kind]
            rect $diffusion [expr {$centre - 0.3}] -0.3 [expr {$centre + 0.3}] 0.3
            pad_square [string index $diffusion 0]sc $centre 0 0.18
            lappend sd [list $net $centre 0]
            if {$kind eq "ntap"} {
                set well $net
                set well_x [expr {$x - 0.4}]
                set well_low -0.8
                set well_high 0.8
            }
            set x [expr {$x + 0.6 + $row_space}]
            continue
        }
        lassign $element type w l drain gate source
        set cell [device_cell $type $w $l]
        lassign $device_info($cell) bounds d_point g_point s_point
        lassign $bounds left low right high
        load $name -silent
        box ${x}um ${low}um ${x}um ${low}um
        getcell $cell
        set dx [expr {$x - $left}]
        lappend sd [list $drain [expr {$dx + [lindex $d_point 0]}] [lindex $d_point 1]]
        lappend sd [list $source [expr {$dx + [lindex $s_point 0]}] [lindex $s_point 1]]
        lappend gates [list $gate [expr {$dx + [lindex $g_point 0]}] [lindex $g_point 1]]
        if {$well ne ""} {
            set well_low [expr {min($well_low, $low)}]
            set well_high [expr {max($well_high, $high)}]
        }
        set x [expr {$x + $right - $left + $row_space}]
    }
    if {$well ne ""} {
        rect nwell $well_x $well_low [expr {$x - $row_space}] $well_high
    }
    set width [expr {$x - $row_space + 0.6}]
    set cell_width($name) $width

    # lanes for nets with terminals of both kinds
    set sd_nets [lsort -unique [lmap terminal $sd {lindex $terminal 0}]]
    set gate_nets [lsort -unique [lmap terminal $gates {lindex $terminal 0}]]
    set lanes {}
    set lane_x [expr {0.6 + 2 * $row_lane_pitch}]
    foreach net $sd_nets {
        if {$net in $gate_nets && $net ni $spanning} {
            dict set lanes $net $lane_x
            set lane_x [expr {$lane_x + $row_lane_pitch}]
        }
    }
    set cell_lanes($name) $lane_x

    # S/D terminals down to their tracks
    foreach terminal $sd {
        lassign $terminal net tx ty
        set y_track [expr {[sd_track [lsearch $sd_slots $net]] - $row_track_width / 2}]
        set y_pad [expr {-$row_pad}]
        rect metal1 [expr {$tx - 0.13}] [expr {$y_pad - 0.15}] [expr {$tx + 0.13}] $ty
        pad_square via1 $tx $y_pad 0.1
        pad_square metal2 $tx $y_pad 0.15
        rect metal2 [expr {$tx - 0.1}] $y_track [expr {$tx + 0.1}] $y_pad
        pad_square metal2 $tx $y_track 0.15
        pad_square via2 $tx $y_track 0.1
        pad_square metal3 $tx $y_track 0.15
        pad_square via3 $tx $y_track 0.1
        rect metal3 [expr {$tx - 0.15}] [expr {$y_track - 0.25}] [expr {$tx + 0.15}] [expr {$y_track + 0.25}]
        dict lappend extents $net $tx
    }

    # gates up to theirs
    foreach terminal $gates {
        lassign $terminal net tx ty
        set y_track [expr {[gate_track [lsearch $gate_slots $net]] - $row_track_width / 2}]
        set y_pad $row_pad
        rect metal1 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] $y_pad
        pad_square metal1 $tx $y_pad 0.15
        pad_square via1 $tx $y_pad 0.1
        rect metal2 [expr {$tx - 0.15}] [expr {$y_pad - 0.25}] [expr {$tx + 0.15}] [expr {$y_pad + 0.25}]
        pad_square via2 $tx $y_pad 0.1
        pad_square metal3 $tx $y_pad 0.15
        rect metal3 [expr {$tx - 0.1}] $y_pad [expr {$tx + 0.1}] $y_track
        pad_square metal3 $tx $y_track 0.15
        pad_square via3 $tx $y_track 0.1
        dict lappend extents $net $tx
    }

    # lanes
    dict for {net lx} $lanes {
        set y_low [expr {[sd_track [lsearch $sd_slots $net]] - $row_track_width / 2}]
        set y_high [expr {[gate_track [lsearch $gate_slots $net]] - $row_track_width / 2}]
        rect metal5 [expr {$lx - 0.2}] [expr {$y_low - 0.2}] [expr {$lx + 0.2}] [expr {$y_high + 0.2}]
        pad_square via4 $lx $y_low 0.1
        pad_square via4 $lx $y_high 0.1
        dict lappend extents $net $lx
    }

    # tracks
    foreach {slots track} [list $sd_slots sd_track $gate_slots gate_track] {
        for {set index 0} {$index < [llength $slots]} {incr index} {
            set net [lindex $slots $index]
            set y_top [$track $index]
            if {$net in $spanning} {
                rect metal4 0 [expr {$y_top - $row_track_width}] $width $y_top
            } elseif {$net in {NODE BIT TOPP TOPN VCM VGT}} {
                rect metal4 0.2 [expr {$y_top - $row_track_width}] [expr {$width - 0.2}] $y_top
            } elseif {[dict exists $extents $net]} {
                set xs [dict get $extents $net]
                rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y_top - $row_track_width}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y_top
            }
        }
    }
    return $width
}

set sd_slots {VSS VDD REFP REFN VIN NODE pgate pmid ngate nmid RUN_N}
set gate_slots {RUN VG BIT RUN_N pgate ngate}

# One driver and input switch per node size. The cell with run_inverter set also holds
# the array's RUN_N inverter, whose output needs its own lane, since row_cell gives
# none to a spanning net.
proc driver_cell {name wsw wn nlen wp plen {run_inverter 0}} {
    global sd_slots gate_slots row_track_width row_lane_pitch cell_lanes
    set elements [list {ptap VSS}]
    foreach piece [pieces $wsw] {
        lappend elements [list n $piece 0.13 NODE VG VIN]
    }
    if {$wn > 0} {
        foreach piece [pieces $wn] {
            lappend elements [list n $piece $nlen NODE ngate REFN]
        }
        lappend elements {ptap VSS} \
            {n 0.15 0.13 pgate RUN pmid} {n 0.15 0.26 pmid BIT VSS} \
            {n 0.3 0.13 ngate RUN_N VSS} {n 0.5 0.13 ngate BIT VSS} {ptap VSS} gap {ntap VDD} \
            {p 0.3 0.13 pgate RUN VDD} {p 1 0.13 pgate BIT VDD} \
            {p 0.15 0.26 nmid BIT VDD} {p 0.15 0.13 ngate RUN_N nmid} gap {ntap REFP}
        foreach piece [pieces $wp] {
            lappend elements [list p $piece $plen NODE pgate REFP]
        }
        lappend elements gap
    }
    if {$run_inverter} {
        lappend elements {ptap VSS} {n 0.3 0.13 RUN_N RUN VSS} {ptap VSS} gap {ntap VDD} {p 0.6 0.13 RUN_N RUN VDD} gap
    }
    lappend elements {ptap VSS}
    set width [row_cell $name $elements $sd_slots $gate_slots {VSS VDD REFP REFN VIN RUN VG RUN_N}]

    if {$run_inverter} {
        set x $cell_lanes($name)
        set y_low [expr {[sd_track [lsearch $sd_slots RUN_N]] - $row_track_width / 2}]
        set y_high [expr {[gate_track [lsearch $gate_slots RUN_N]] - $row_track_width / 2}]
        rect metal5 [expr {$x - 0.2}] [expr {$y_low - 0.2}] [expr {$x + 0.2}] [expr {$y_high + 0.2}]
        pad_square via4 $x $y_low 0.1
        pad_square via4 $x $y_high 0.1
        set cell_lanes($name) [expr {$x + $row_lane_pitch}]
    }
    return $width
}
