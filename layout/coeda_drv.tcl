# ------------------------------------------------------------------
# coeda_drv.tcl   Magic layout of the switch gate drivers
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# Eight equal chains at the switch row's column pitch, bits in the
# switch row's column order. Each chain has its NMOS above the VSS rail
# and its PMOS below the VDD rail, gates joined on li across the channel
# between them and drains on metal2. D climbs from the bottom edge at
# the column centre, G leaves on metal3 to the top edge.
set column_pitch 28.5
set column_bits  {3 2 6 5 7 4 0 1}
set half_width   114.0

# Devices of a chain: {name model w l nf x}, w of one finger and x
# from the column centre
set nmos_row {
    XMN1 nfet_01v8 0.42 0.15 1 0.8
    XMN2 nfet_01v8 2    0.15 1 2.6
    XMN3 nfet_01v8 2    0.15 4 5.0
}
set pmos_row {
    XMP1 pfet_01v8 0.84 0.15 1 0.8
    XMP2 pfet_01v8 6    0.25 1 2.6
    XMP3 pfet_01v8 4    0.15 4 5.0
}

# Rails and rows
set vss_high     1.2
set nmos_top     3.5
set channel_y    4.485
set nwell_low    4.9
set pmos_low     5.6
set track_y      10.6
set vdd_low      12.4
set height       13.6

# Gate of the last stage, and the G line
set spine_x      -1.45
set spine_half   0.17
set g_line_x     1.5
set g_line_half  0.25

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

source layout/draw.tcl

open_cell coeda_drv

# Generator geometry: source and drain strips l + 0.29 apart, or
# l + 0.33 where alternate fingers take their gate contact at opposite
# ends. A gate contact's li lies 0.19 to 0.36 past an NMOS diffusion
# and 0.235 to 0.405 past a PMOS one. A device with one contact is
# centred with it, so its diffusion sits 0.155 (NMOS) or 0.18 (PMOS)
# off the origin.
proc strip_pitch {l nf} {
    return [expr {$nf == 1 ? $l + 0.29 : $l + 0.33}]
}

proc mos_cell {model w l nf} {
    global mos_cells
    set key "$model $w $l $nf"
    if {![info exists mos_cells($key)]} {
        if {$nf > 1} {
            set contacts {topc 1 botc 1}
        } elseif {[string match nfet* $model]} {
            set contacts {topc 1 botc 0}
        } else {
            set contacts {topc 0 botc 1}
        }
        set mos_cells($key) [generate sky130_fd_pr__$model w $w l $l nf $nf \
            guard 0 viagate 0 {*}$contacts]
    }
    return $mos_cells($key)
}

# A tap from a metal2 wire down to a gate's li
proc gate_tap {x y} {
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1_pad $x $y x
}

proc hwire {layer x1 x2 y half} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A tap strip under a rail: diffusion contacts along its lower half,
# li to metal1 contacts along its upper half
proc tap_strip {diffusion contact low high} {
    global half_width
    set left  [expr {-$half_width + 0.3}]
    set right [expr {$half_width - 0.3}]
    rect $diffusion $left $low $right $high
    rect li $left $low $right $high
    rect $contact [expr {$left + 0.12}] [expr {$low + 0.09}] [expr {$right - 0.12}] [expr {$low + 0.26}]
    rect viali [expr {$left + 0.12}] [expr {$high - 0.26}] [expr {$right - 0.12}] [expr {$high - 0.09}]
}

# ------------------------------------------------------------------
# One chain
# ------------------------------------------------------------------

# Source and drain strips of a device at x, left to right
proc strips {x l nf} {
    set pitch [strip_pitch $l $nf]
    set list {}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        lappend list [expr {$x + ($strip - $nf / 2.0) * $pitch}]
    }
    return $list
}

proc chain {column_x} {
    global nmos_row pmos_row vss_high nmos_top channel_y pmos_low
    global track_y vdd_low spine_x spine_half g_line_x g_line_half height

    set drains {}
    foreach {nname nmodel nw nl nnf nx} $nmos_row {pname pmodel pw pl pnf px} $pmos_row {
        set nx [expr {$column_x + $nx}]
        set px [expr {$column_x + $px}]

        # Devices, NMOS by its top edge, PMOS by its bottom edge
        if {$nnf == 1} {
            set ny [expr {$nmos_top - $nw / 2.0 + 0.155}]
            set py [expr {$pmos_low + $pw / 2.0 - 0.18}]
        } else {
            set ny [expr {$nmos_top - $nw / 2.0}]
            set py [expr {$pmos_low + $pw / 2.0}]
        }
        device [mos_cell $nmodel $nw $nl $nnf] $nx $ny
        device [mos_cell $pmodel $pw $pl $pnf] $px $py
        set nmos_low  [expr {$nmos_top - $nw}]
        set pmos_high [expr {$pmos_low + $pw}]

        # Sources to the rails, drains on metal2 across the channel
        set nstrips [strips $nx $nl $nnf]
        set pstrips [strips $px $pl $pnf]
        set stage_drains {}
        for {set strip 0} {$strip <= $nnf} {incr strip} {
            set nstrip [lindex $nstrips $strip]
            set pstrip [lindex $pstrips $strip]
            if {$strip % 2 == 0} {
                vwire metal1 $nstrip $vss_high $nmos_low 0.115
                vwire metal1 $pstrip $pmos_high $vdd_low 0.115
                continue
            }
            set n_via [expr {$nmos_top - 0.21}]
            set p_via [expr {$pmos_low + 0.21}]
            via1_pad $nstrip $n_via y
            via1_pad $pstrip $p_via y
            set left  [expr {min($nstrip, $pstrip) - 0.14}]
            set right [expr {max($nstrip, $pstrip) + 0.14}]
            rect metal2 $left [expr {$n_via - 0.16}] $right [expr {$p_via + 0.16}]
            lappend stage_drains [list $left $right]
        }

        # Gate: one contact a side on a single finger, and on many
        # fingers both ends joined by an li spine on the left. The
        # first stage takes D at the column centre.
        if {$nnf == 1} {
            vwire li $nx [expr {$nmos_top + 0.19}] [expr {$pmos_low - 0.235}] 0.085
            set tap_x [expr {$drains eq "" ? $column_x : $nx - 0.7}]
            hwire li $tap_x $nx $channel_y 0.085
        } else {
            set tap_x [expr {$nx + $spine_x}]
            set outer [expr {$nx + 0.885}]
            set inner [expr {$nx + 0.405}]
            vwire li $tap_x [expr {$nmos_low - 0.36}] [expr {$pmos_high + 0.405}] $spine_half
            rect li $tap_x [expr {$nmos_top + 0.19}] $outer [expr {$nmos_top + 0.36}]
            rect li $tap_x [expr {$nmos_low - 0.36}] $inner [expr {$nmos_low - 0.19}]
            rect li $tap_x [expr {$pmos_low - 0.405}] $inner [expr {$pmos_low - 0.235}]
            rect li $tap_x [expr {$pmos_high + 0.235}] $outer [expr {$pmos_high + 0.405}]
        }
        gate_tap $tap_x $channel_y
        if {$drains ne ""} {
            hwire metal2 [lindex $drains end 0] [expr {$tap_x + 0.16}] $channel_y 0.14
        }
        set drains $stage_drains
    }

    # Output drains up to the G track, then metal3 to the top edge
    foreach drain $drains {
        lassign $drain left right
        rect metal2 $left [expr {$nmos_top - 0.37}] $right [expr {$track_y + 0.14}]
    }
    set g_x [expr {$column_x + $g_line_x}]
    hwire metal2 [expr {$g_x - 0.2}] [lindex $drains end 1] $track_y 0.14
    rect via2 [expr {$g_x - 0.14}] [expr {$track_y - 0.14}] [expr {$g_x + 0.14}] [expr {$track_y + 0.14}]
    vwire metal3 $g_x [expr {$track_y - 0.25}] $height $g_line_half
    return $g_x
}

# ------------------------------------------------------------------
# Rails and taps
# ------------------------------------------------------------------

rect metal1 -$half_width 0 $half_width $vss_high
tap_strip psd psc 0.15 0.75

rect nwell -$half_width $nwell_low $half_width $height
rect metal1 -$half_width $vdd_low $half_width $height
tap_strip nsd nsc 12.65 13.35

# ------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------

for {set column 1} {$column <= 8} {incr column} {
    set bit [lindex $column_bits [expr {$column - 1}]]
    set column_x [expr {($column - 4.5) * $column_pitch}]

    # D riser from the bottom edge to the first gate's tap
    vwire metal2 $column_x 0 [expr {$channel_y + 0.16}] 0.14
    set g_x [chain $column_x]

    pin D$bit metal2 [expr {$column_x - 0.14}] 0 [expr {$column_x + 0.14}] 0.5
    pin G$bit metal3 [expr {$g_x - $g_line_half}] [expr {$height - 0.5}] \
        [expr {$g_x + $g_line_half}] $height
}

pin VSS metal1 -$half_width 0 $half_width $vss_high
pin VDD metal1 -$half_width $vdd_low $half_width $height

# ------------------------------------------------------------------
# Port order and output
# ------------------------------------------------------------------

finish coeda_drv {VDD VSS D7 D6 D5 D4 D3 D2 D1 D0 G7 G6 G5 G4 G3 G2 G1 G0}
quit -noprompt
