# ------------------------------------------------------------------
# draw.tcl   Drawing helpers shared by the layout scripts
# ------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc place {x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
}

# While a placement is only being tried, nothing is painted.
set dry 0

proc rect {layer x1 y1 x2 y2} {
    global dry
    if {$dry} {
        return
    }
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# The generator leaves a prototype at the box, which is deleted so that
# each use can be placed about the cell's centre.
proc generate {device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device prototype {*}$args
    set cell [instance list celldef prototype]
    select cell prototype
    delete
    select clear
    return $cell
}

proc device {cell x y {orientation ""}} {
    global dry
    if {$dry} {
        return
    }
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# Via1 on a metal1 stub, long along the stub
proc via1_pad {x y along} {
    if {$along eq "x"} {
        rect metal1 [expr {$x - 0.23}] [expr {$y - 0.13}] [expr {$x + 0.23}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.21}] [expr {$x + 0.13}] [expr {$y + 0.21}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc track_y {net} {
    global tracks first_track track_pitch
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {
        error "no track for $net"
    }
    return [expr {$first_track + $index * $track_pitch}]
}

# A riser runs on metal2 from y to the net's track, where a via2 lands
# it. Risers are only recorded here and drawn once all are placed.
proc riser {net x y} {
    global risers
    lappend risers [list $net $x $y]
}

proc span {riser} {
    lassign $riser net x y
    set track [track_y $net]
    return [list [expr {min($y, $track) - 0.26}] [expr {max($y, $track) + 0.26}]]
}

# Two risers that share any height must be 0.42 um apart, centre to
# centre, for 0.14 um of metal2 between them, unless they coincide.
proc collide {one other} {
    lassign [span $one] low high
    lassign [span $other] other_low other_high
    set apart [expr {abs([lindex $one 1] - [lindex $other 1])}]
    return [expr {$other_low < $high + 0.14 && $low < $other_high + 0.14 &&
        $apart < 0.419 && ($apart > 0.004 || [lindex $one 0] ne [lindex $other 0])}]
}

# Every recorded riser on metal2, landed on its track by a via2
proc draw_risers {} {
    global risers track_xs
    foreach one $risers {
        lassign $one net x y
        lappend track_xs($net) $x
        lassign [span $one] low high
        rect metal2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $high
        set track [track_y $net]
        rect via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
    }
}

# One metal3 track a net across every place that meets it, labelled
# where the net is a port
proc draw_tracks {ports} {
    global tracks track_xs
    foreach net $tracks {
        set track [track_y $net]
        set left  [expr {[tcl::mathfunc::min {*}$track_xs($net)] - 0.3}]
        set right [expr {[tcl::mathfunc::max {*}$track_xs($net)] + 0.3}]
        rect metal3 $left [expr {$track - 0.2}] $right [expr {$track + 0.2}]
        if {$net in $ports} {
            pin $net metal3 $left [expr {$track - 0.2}] $right [expr {$track + 0.2}]
        }
    }
}

# A saved CELL.mag would be loaded and drawn over, so it goes first.
proc open_cell {cell} {
    file mkdir build/layout
    cd build/layout
    file delete -force $cell.mag
    drc off
    snap internal
    load $cell
}

# Port order, Magic's DRC count and the GDS
proc finish {cell ports} {
    set order 0
    foreach name $ports {
        port $name index [incr order]
    }
    select top cell
    drc on
    drc check
    drc catchup
    puts "$cell: [drc list count total] Magic DRC errors"
    foreach {why boxes} [drc listall why] {
        puts "  [llength $boxes] x $why"
    }
    gds write $cell.gds
}
