# ------------------------------------------------------------------
# coeda_ladder.tcl   Magic layout of ladders, Rs and switches
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# Array slot p runs from -22 to 22 about the array centre. Every
# unit is {slot top-net bottom-net}. A 2R leg is a pair of slots at
# -k and +k, so its centroid is the array centre, and the MSB ladder
# takes the 13 middle slots. Every node sits on one side of the array
# only, so each net is one horizontal track.
set units {
    -1  M1   M0     0  M1   M2     1  VLAD M2
    -2  VLAD M3H    2  B7   M3H
     3  M2H  M2    -3  M2H  B6
     4  M1   M1H   -4  B5   M1H
    -5  M0H  M0     5  M0H  B4
     6  MT   M0    -6  MT   TM
     7  L3H  L3    -7  L3H  B3
    -8  L0   LT     8  TL   LT
    -9  L1H  L1     9  L1H  B1
   -10  L0   L0H   10  B0   L0H
    11  L2   L2H  -11  B2   L2H
   -12  L0   L1    12  L2   L1    13  L2   L3
   -13  S1   L3   -14  S1   S2   -15  S3   S2   -16  S3   S4
   -17  S5   S4   -18  S5   S6   -19  S7   S6   -20  S7   S8
    20  S9   S8    19  S9   S10   18  S11  S10   17  S11  S12
    16  S13  S12   15  S13  S14   14  VLAD S14
}

# Switch columns: {net gate column riser}. Column 0 and 9 hold the
# dummy PMOS, "-" is a termination NMOS with no PMOS. A riser at
# "unit" climbs straight to its unit, "column" meets a bottom track.
set switches {
    B3 G3 1 column   B2 G2 2 unit     B6 G6 3 column   B5 G5 4 unit
    B7 G7 5 unit     B4 G4 6 column   B0 G0 7 unit     B1 G1 8 column
    TM VDD - unit    TL VDD - unit
}

# Unit resistor array, slots 21 and 22 on each side are dummies
set array_units    45
set inner_dummy    21
set unit_pitch     6.21
set pad_half_width 2.845
set pad_inner      119.975
set pad_outer      122.02
set ring_m1_inner  139.935

# Switch rows, with the generators' finger and ring geometry
set column_pitch   28.5
set row_gap        23.09
set pmos_half      13.635
set pmos_well_half 11.095
set pmos_pitch     0.64
set pmos_ring      13.37
set pmos_gate      10.205
set nmos_half      5.995
set nmos_pitch     0.48

# Wiring
set track_pitch    3.0
set track_width    2.0
set first_track    124.5
set stub_half      1.5
set riser_half     0.8
set trunk_inner    144.0
set trunk_outer    147.0

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

source layout/draw.tcl

# A cut's metals must reach past it, so vias sit 0.1 um inside the box.
proc via {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] \
        [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
}

# Via strip on a 0.23 um wide metal1 column, which is too narrow to
# enclose the cut, so the column is widened a little past the strip.
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.1}] [expr {$x + 0.13}] [expr {$y2 + 0.1}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Contact strips on every diffusion of a device centred at x, y with
# fingers gates: odd strips up to the drain bus, even ones down to the
# source rail, each from inner to outer um off the device's centre line.
proc finger_strips {x y fingers pitch inner outer} {
    for {set contact 0} {$contact <= $fingers} {incr contact} {
        set contact_x [expr {$x + ($contact - $fingers / 2) * $pitch}]
        if {$contact % 2} {
            strip $contact_x [expr {$y + $inner}] [expr {$y + $outer}]
        } else {
            strip $contact_x [expr {$y - $outer}] [expr {$y - $inner}]
        }
    }
}

proc device {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

proc slot_x {slot} {
    global unit_pitch
    return [expr {$slot * $unit_pitch}]
}

proc column_x {column} {
    global column_pitch
    return [expr {($column - 4.5) * $column_pitch}]
}

# ------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------

file mkdir build/layout
cd build/layout
drc off
snap internal
load coeda_ladder

# The generator's w is one finger: 40 fingers of 20 um and 4 of 10 um.
set array_cell [generate sky130_fd_pr__res_high_po_5p73 l 240 nx $array_units viagl 100 viagr 100]
set pmos_cell  [generate sky130_fd_pr__pfet_01v8_lvt w 20 l 0.35 nf 40 viagl 100 viagr 100]
set nmos_cell  [generate sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 4 viagb 100]

# ------------------------------------------------------------------
# Nets and tracks
# ------------------------------------------------------------------

foreach {slot top bottom} $units {
    lappend terminals(top,$top) $slot
    lappend terminals(bottom,$bottom) $slot
}

proc unit_slot {net} {
    global terminals
    foreach side {top bottom} {
        if {[info exists terminals($side,$net)]} {
            return [list $side [lindex $terminals($side,$net) 0]]
        }
    }
    error "no unit on net $net"
}

# Two neighbouring ends share a metal1 jumper. Longer nets get a metal2
# track each, with the shortest span nearest the array.
set jumpers {}
foreach side {top bottom} {
    set spans {}
    foreach key [array names terminals $side,*] {
        set net [lindex [split $key ,] 1]
        set slots [lsort -integer $terminals($key)]
        if {[llength $slots] == 2 && [lindex $slots 1] - [lindex $slots 0] == 1} {
            lappend jumpers [list $side {*}$slots]
        } elseif {[llength $slots] >= 2} {
            lappend spans [list [expr {[lindex $slots end] - [lindex $slots 0]}] $net]
        }
    }
    set levels($side) 0
    foreach span [lsort -integer -index 0 $spans] {
        set track($side,[lindex $span 1]) $levels($side)
        incr levels($side)
    }
}
foreach {net gate column riser} $switches {
    if {$riser eq "column"} {
        set track(bottom,$net) $levels(bottom)
        incr levels(bottom)
    }
}

proc track_y {side index} {
    global first_track track_pitch track_width
    set near [expr {$first_track + $index * $track_pitch}]
    if {$side eq "top"} {
        return [list $near [expr {$near + $track_width}]]
    }
    return [list [expr {-$near - $track_width}] [expr {-$near}]]
}

proc pad_y {side} {
    global pad_inner pad_outer
    if {$side eq "top"} {
        return [list $pad_inner $pad_outer]
    }
    return [list [expr {-$pad_outer}] [expr {-$pad_inner}]]
}

set lowest [lindex [track_y bottom [expr {$levels(bottom) - 1}]] 0]
set pmos_y [grid [expr {$lowest - 3.0 - $pmos_half}]]
set nmos_y [grid [expr {$pmos_y - $row_gap}]]

# ------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------

device $array_cell 0 0

# Dummies tie to the guard ring's side metal
foreach side {top bottom} {
    lassign [pad_y $side] low high
    foreach sign {-1 1} {
        rect metal1 [expr {$sign * ($ring_m1_inner + 0.23)}] $low \
            [expr {$sign * ([slot_x $inner_dummy] - $pad_half_width)}] $high
    }
}

foreach jumper $jumpers {
    lassign $jumper side first second
    lassign [pad_y $side] low high
    rect metal1 [expr {[slot_x $first] - $pad_half_width}] $low \
        [expr {[slot_x $second] + $pad_half_width}] $high
}

# Tracks and the stubs that meet them
foreach key [array names track] {
    lassign [split $key ,] side net
    lassign [track_y $side $track($key)] low high
    lassign [pad_y $side] pad_low pad_high
    set xs {}
    foreach slot $terminals($key) {
        set x [slot_x $slot]
        lappend xs [expr {$x - $stub_half}] [expr {$x + $stub_half}]
        if {$side eq "top"} {
            rect metal1 [expr {$x - $stub_half}] [expr {$pad_low + 0.5}] [expr {$x + $stub_half}] $high
        } else {
            rect metal1 [expr {$x - $stub_half}] $low [expr {$x + $stub_half}] [expr {$pad_high - 0.5}]
        }
        via via1 [expr {$x - $stub_half}] $low [expr {$x + $stub_half}] $high
    }
    foreach {name gate column riser} $switches {
        if {$name eq $net} {
            set x [column_x $column]
            lappend xs [expr {$x - $riser_half}] [expr {$x + $riser_half}]
        }
    }
    rect metal2 [tcl::mathfunc::min {*}$xs] $low [tcl::mathfunc::max {*}$xs] $high
    if {$net eq "VLAD"} {
        pin VLAD metal2 [tcl::mathfunc::min {*}$xs] $low [tcl::mathfunc::max {*}$xs] $high
    }
}

# ------------------------------------------------------------------
# PMOS row in one VREFH n-well
# ------------------------------------------------------------------

set left_pmos  [expr {[column_x 0] - $pmos_half}]
set right_pmos [expr {[column_x 9] + $pmos_half}]
rect nwell $left_pmos [expr {$pmos_y - $pmos_well_half}] $right_pmos [expr {$pmos_y + $pmos_well_half}]
rect metal2 [expr {$left_pmos + 0.1}] [expr {$pmos_y - 9.2}] [expr {$right_pmos - 0.1}] [expr {$pmos_y - 0.8}]
pin VREFH metal2 [expr {$left_pmos + 0.1}] [expr {$pmos_y - 9.2}] [expr {$right_pmos - 0.1}] [expr {$pmos_y - 0.8}]

for {set column 0} {$column <= 9} {incr column} {
    set x [column_x $column]
    device $pmos_cell $x $pmos_y
    foreach sign {-1 1} {
        set ring [expr {$x + $sign * $pmos_ring}]
        strip $ring [expr {$pmos_y - 9.0}] [expr {$pmos_y - 1.0}]
    }
    if {$column == 0 || $column == 9} {
        rect metal1 [expr {$x - $pmos_ring - 0.115}] [expr {$pmos_y - $pmos_gate - 0.245}] \
            [expr {$x + $pmos_ring + 0.115}] [expr {$pmos_y + $pmos_gate + 0.245}]
        continue
    }

    # Drains up to the drain bus, sources down to the VREFH rail
    finger_strips $x $pmos_y 40 $pmos_pitch 1.0 9.0
    rect metal2 [expr {$x - 12.95}] [expr {$pmos_y + 0.8}] [expr {$x + 12.95}] [expr {$pmos_y + 9.2}]

    # Gate contacts at both ends, joined on each so none is left small
    foreach sign {-1 1} {
        rect metal1 [expr {$x - 12.635}] [expr {$pmos_y + $sign * ($pmos_gate + 0.23)}] \
            [expr {$x + 12.635}] [expr {$pmos_y + $sign * $pmos_gate}]
    }
}

# ------------------------------------------------------------------
# NMOS row
# ------------------------------------------------------------------

set band_y [expr {($nmos_y + $nmos_half + $pmos_y - $pmos_well_half) / 2.0}]
set xs {}
set vdd_xs {}
foreach {net gate column riser} $switches {
    if {$riser eq "unit"} {
        lassign [unit_slot $net] side slot
        set x [slot_x $slot]
    } else {
        set x [column_x $column]
    }
    lappend xs [expr {$x - 1.3}] [expr {$x + 1.3}]
    device $nmos_cell $x $nmos_y

    finger_strips $x $nmos_y 4 $nmos_pitch 0.8 4.4
    rect metal2 [expr {$x - 1.2}] [expr {$nmos_y + 0.6}] [expr {$x + 1.2}] [expr {$nmos_y + 4.6}]

    # Gate contacts alternate ends, so a loop inside the ring joins them
    rect metal1 [expr {$x - 0.865}] [expr {$nmos_y - 5.39}] [expr {$x + 1.39}] [expr {$nmos_y - 5.16}]
    rect metal1 [expr {$x - 0.385}] [expr {$nmos_y + 5.16}] [expr {$x + 1.39}] [expr {$nmos_y + 5.39}]
    rect metal1 [expr {$x + 1.25}] [expr {$nmos_y - 5.39}] [expr {$x + 1.39}] [expr {$nmos_y + 6.3}]
    if {$gate eq "VDD"} {
        set gate_top [expr {$band_y + 1.0}]
        rect via1 [expr {$x + 1.25}] [expr {$band_y - 0.9}] [expr {$x + 1.75}] [expr {$band_y + 0.9}]
        lappend vdd_xs [expr {$x + 1.0}] [expr {$x + 2.0}]
    } else {
        set gate_top [expr {$pmos_y - 10.3}]
        pin $gate metal1 [expr {$x + 1.25}] [expr {$band_y - 1.0}] [expr {$x + 1.75}] [expr {$band_y + 1.0}]
    }
    rect metal1 [expr {$x + 1.25}] [expr {$nmos_y + 6.3}] [expr {$x + 1.75}] $gate_top

    # Drain riser on metal3
    set bottom [expr {$nmos_y + 0.8}]
    via via2 [expr {$x - $riser_half}] $bottom [expr {$x + $riser_half}] [expr {$nmos_y + 4.4}]
    if {$gate ne "VDD"} {
        via via2 [expr {$x - $riser_half}] [expr {$pmos_y + 1.0}] [expr {$x + $riser_half}] [expr {$pmos_y + 9.0}]
    }
    if {$riser eq "unit"} {
        lassign [pad_y $side] low high
        set low  [expr {$low + 0.1}]
        set high [expr {$high - 0.1}]
        rect metal2 [expr {$x - $riser_half}] $low [expr {$x + $riser_half}] $high
        via via1 [expr {$x - $riser_half}] $low [expr {$x + $riser_half}] $high
        via via2 [expr {$x - $riser_half}] $low [expr {$x + $riser_half}] $high
    } else {
        lassign [track_y bottom $track(bottom,$net)] low high
        via via2 [expr {$x - $riser_half}] $low [expr {$x + $riser_half}] $high
    }
    rect metal3 [expr {$x - $riser_half}] $bottom [expr {$x + $riser_half}] $high
}

set left_rail  [tcl::mathfunc::min {*}$xs]
set right_rail [tcl::mathfunc::max {*}$xs]
rect metal2 $left_rail [expr {$nmos_y - 4.6}] $right_rail [expr {$nmos_y - 0.6}]
pin VREFL metal2 $left_rail [expr {$nmos_y - 4.6}] $right_rail [expr {$nmos_y - 0.6}]

set left_vdd  [tcl::mathfunc::min {*}$vdd_xs]
set right_vdd [tcl::mathfunc::max {*}$vdd_xs]
rect metal2 $left_vdd [expr {$band_y - 1.0}] $right_vdd [expr {$band_y + 1.0}]
pin VDD metal2 $left_vdd [expr {$band_y - 1.0}] $right_vdd [expr {$band_y + 1.0}]

# Dummy NMOS under the dummy PMOS
foreach column {0 9} {
    set x [column_x $column]
    device $nmos_cell $x $nmos_y
    rect metal1 [expr {$x - 1.3}] [expr {$nmos_y - 5.9}] [expr {$x + 1.3}] [expr {$nmos_y + 5.39}]
}

# ------------------------------------------------------------------
# VSS rail, trunks and guard ring
# ------------------------------------------------------------------

set rail_low [expr {$nmos_y - 7.9}]
rect metal1 [expr {-$trunk_outer}] $rail_low $trunk_outer [expr {$nmos_y - 5.67}]
pin VSS metal1 [expr {-$trunk_outer}] $rail_low $trunk_outer [expr {$nmos_y - 5.67}]
foreach sign {-1 1} {
    rect metal1 [expr {$sign * $trunk_inner}] $rail_low [expr {$sign * $trunk_outer}] 118
    rect metal1 [expr {$sign * $ring_m1_inner}] -118 [expr {$sign * $trunk_outer}] 118
}

# ------------------------------------------------------------------
# Port order and output
# ------------------------------------------------------------------

finish coeda_ladder {VREFH VREFL G7 G6 G5 G4 G3 G2 G1 G0 VLAD VDD VSS}
quit -noprompt
