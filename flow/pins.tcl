# ------------------------------------------------------------------
# pins.tcl   Pin order of both sequencers for their top levels
# ------------------------------------------------------------------

# Pins run left to right, as the top level meets them.
set pin_edges {
    coeda_seq {
        top    {D[3] D[2] D[6] D[5] D[7] D[4] D[0] D[1] PDA TEN}
        bottom {DONE CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0]
                CLK RST_N PD TEST}
    }
    coeda12_seq {
        top    {D[11] D[10] D[9] D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] PDA TEN}
        bottom {DONE CODE[11] CODE[10] CODE[9] CODE[8] CODE[7] CODE[6] CODE[5] CODE[4]
                CODE[3] CODE[2] CODE[1] CODE[0] CLK RST_N PD TEST}
    }
}
set layer met2

# ------------------------------------------------------------------
# Tracks and die
# ------------------------------------------------------------------

set block  [ord::get_db_block]
set edges  [dict get $pin_edges [$block getName]]
set micron [$block getDbUnitsPerMicron]
set die    [$block getDieArea]
set tracks [[$block findTrackGrid [[ord::get_db_tech] findLayer $layer]] getGridX]

# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------

# Pins on one edge sit a whole number of tracks apart, as far apart as
# the edge allows, and the row is centred on the edge.
dict for {edge names} $edges {
    set y     [expr {$edge eq "top" ? [$die yMax] : [$die yMin]}]
    set count [llength $names]
    set step  [expr {[llength $tracks] / $count}]
    set first [expr {([llength $tracks] - 1 - $step * ($count - 1)) / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $tracks [expr {$first + $step * $i}]]
        place_pin -pin_name [lindex $names $i] -layer $layer \
            -location [list [expr {double($x) / $micron}] [expr {double($y) / $micron}]] \
            -force_to_die_boundary
    }
}
