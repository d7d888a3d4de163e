# ------------------------------------------------------------------
# coeda_bias.tcl   Magic layout of the bias reference
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# The resistor lies along the bottom, the NMOS row above it and the
# PMOS row with the capacitors at the top. Between the rows runs one
# channel of metal3 tracks, one a net, and every terminal climbs to its
# track on its own metal2 riser, so no two wires of a layer cross.
set tracks {VSS nr IB PDA vgn sup run inj pdb vgp VDD}

# Devices in row order: {name model w l nf drain gate source}. A
# dummy is a name that starts with "dummy", tied whole to its rail.
set nmos_row {
    dummy_n1 nfet_01v8     2    2    1  VSS  VSS  VSS
    XMN2A    nfet_01v8     2    2    1  vgp  vgn  nr
    XMO1     nfet_01v8     2    2    1  IB   vgn  VSS
    XMN2B    nfet_01v8     2    2    1  vgp  vgn  nr
    XMN1     nfet_01v8     2    2    1  vgn  vgn  VSS
    XMN2C    nfet_01v8     2    2    1  vgp  vgn  nr
    XMO2     nfet_01v8     2    2    1  IB   vgn  VSS
    XMN2D    nfet_01v8     2    2    1  vgp  vgn  nr
    dummy_n2 nfet_01v8     2    2    1  VSS  VSS  VSS
    XMSC     nfet_01v8     2    1    1  sup  vgn  VSS
    XMSD     nfet_01v8     0.42 8    1  run  sup  VSS
    XMSI     nfet_01v8     0.42 4    1  vgp  sup  inj
    XMSE     nfet_01v8     0.42 0.15 1  inj  pdb  VSS
    XMPN     nfet_01v8     0.42 0.15 1  vgn  PDA  VSS
    XMPR     nfet_01v8     0.42 0.15 1  run  PDA  VSS
    XMNDI    nfet_01v8     0.42 0.15 1  pdb  PDA  VSS
}
set pmos_row {
    dummy_p1 pfet_01v8_lvt 4    2    2  VDD  VDD  VDD
    XMP3     pfet_01v8_lvt 4    2    2  vgp  vgp  VDD
    XMP4     pfet_01v8_lvt 4    2    2  vgn  vgp  VDD
    dummy_p2 pfet_01v8_lvt 4    2    2  VDD  VDD  VDD
    XMSR     pfet_01v8_lvt 0.84 1    1  run  vgp  VDD
    XMSU     pfet_01v8_lvt 0.42 8    1  sup  run  VDD
    XMPDI    pfet_01v8     0.42 0.15 1  pdb  PDA  VDD
    XMPP     pfet_01v8     0.42 0.15 1  vgp  pdb  VDD
    XMPI     pfet_01v8     0.42 0.15 1  inj  pdb  VDD
}

# Capacitors beside the PMOS row: {name w l top bottom}
set capacitors {
    XCSU 7 7 VDD sup
    XCRN 5 5 run VSS
}

# Rows and channel
set nmos_y         5.2
set nmos_ring_low  3.0
set nmos_ring_high 7.4
set first_track    8.4
set track_pitch    0.8
set pmos_ring_low  17.4
set pmos_y         20.6
set pmos_ring_high 23.8
set cap_low        19.1
set island_low     16.9
set island_high    17.9
set tab_low        17.4

# Resistor, drawn upright by the generator and turned on its side
set bar_pitch      1.17
set pad_inner      32.445
set res_ring_x     35.145
set res_riser_x    33.5

# Spacing
set device_gap     0.6
set ring_margin    0.75
set cap_gap        1.2

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

source layout/draw.tcl

# Tap to metal1 on a ring side that runs along x
proc ring_tap {x y} {
    rect viali [expr {$x - 0.3}] [expr {$y - 0.085}] [expr {$x + 0.3}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.36}] [expr {$y - 0.13}] [expr {$x + 0.36}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Every pair of risers, checked once all are recorded
proc clash {} {
    global risers
    set count [llength $risers]
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set one   [lindex $risers $first]
            set other [lindex $risers $second]
            if {[collide $one $other]} {
                return "$one and $other"
            }
        }
    }
    return ""
}

# ------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------

open_cell coeda_bias

# Guard rings are drawn once around each row, not per device.
proc mos_cell {model w l nf} {
    global mos_cells
    set key "$model $w $l $nf"
    if {![info exists mos_cells($key)]} {
        set mos_cells($key) [generate sky130_fd_pr__$model w $w l $l nf $nf guard 0 topc 1 botc 1]
    }
    return $mos_cells($key)
}

set res_cell [generate sky130_fd_pr__res_high_po_0p69 l 65 nx 3]

# ------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------

# Finger geometry of the generators: contact strips every l + 0.29,
# gate contacts 0.16 to 0.435 past the diffusion. A short gate gets its
# via beside the device, where the contact strips leave room.
proc extents {l nf} {
    set pitch [expr {$l + 0.29}]
    set half  [expr {$nf * $pitch / 2.0}]
    set left  [expr {$half + 0.3}]
    set right $left
    if {$l < 0.5} {
        set right [expr {$half + 0.68}]
    }
    return [list $pitch $half $left $right]
}

proc row_width {row} {
    global device_gap
    set width 0
    foreach {name model w l nf drain gate source} $row {
        lassign [extents $l $nf] pitch half left right
        set width [expr {$width + $left + $right + $device_gap}]
    }
    return [expr {$width - $device_gap}]
}

# Draws a row from x and returns its right end. Side is +1 where the
# channel lies above the row, -1 where it lies below.
proc draw_row {row x y side} {
    global device_gap
    foreach {name model w l nf drain gate source} $row {
        lassign [extents $l $nf] pitch half left right
        set x [expr {$x + $left}]
        device [mos_cell $model $w $l $nf] $x $y

        set pad_y [expr {$y + $side * ($w / 2.0 + 0.2975)}]
        if {[string match dummy* $name]} {
            rect metal1 [expr {$x - $half - 0.12}] [expr {$y - $w / 2.0 - 0.39}] \
                [expr {$x + $half + 0.12}] [expr {$y + $w / 2.0 + 0.39}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            riser $drain $x $y
            set x [expr {$x + $right + $device_gap}]
            continue
        }

        # Source and drain strips
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set strip_x [expr {$x + ($strip - $nf / 2.0) * $pitch}]
            via1_pad $strip_x $y y
            riser [expr {$strip % 2 ? $drain : $source}] $strip_x $y
        }

        # Gate contacts joined, on the far side too for metal1 area
        set gate_half [expr {max($l / 2.0 - 0.02, 0.19)}]
        set first_gate [expr {$x - $half + $pitch / 2.0}]
        set last_gate  [expr {$x + $half - $pitch / 2.0}]
        foreach bar_y [list $pad_y [expr {2 * $y - $pad_y}]] {
            rect metal1 [expr {$first_gate - $gate_half}] [expr {$bar_y - 0.1375}] \
                [expr {$last_gate + $gate_half}] [expr {$bar_y + 0.1375}]
        }
        if {$l < 0.5} {
            set gate_x [expr {$x + $half + 0.53}]
            rect metal1 $x [expr {$pad_y - 0.1375}] [expr {$gate_x + 0.13}] [expr {$pad_y + 0.1375}]
        } else {
            set gate_x $first_gate
        }
        via1_pad $gate_x $pad_y x
        riser $gate $gate_x $pad_y

        set x [expr {$x + $right + $device_gap}]
    }
    return [expr {$x - $device_gap}]
}

# The kit's ring helper, with the box on the contacts' centre lines
proc ring {contact diffusion x1 y1 x2 y2} {
    global dry
    if {$dry} {
        return
    }
    place $x1 $y1 $x2 $y2
    sky130::guard_ring_draw $contact $diffusion
}

set risers {}

# NMOS row and its substrate ring
set nmos_left  [expr {-[row_width $nmos_row] / 2.0}]
set nmos_right [draw_row $nmos_row $nmos_left $nmos_y 1]
set nmos_ring_left  [expr {$nmos_left - $ring_margin}]
set nmos_ring_right [expr {$nmos_right + $ring_margin}]
ring psc psd $nmos_ring_left $nmos_ring_low $nmos_ring_right $nmos_ring_high
ring_tap [expr {$nmos_ring_left + 0.6}] $nmos_ring_high
riser VSS [expr {$nmos_ring_left + 0.6}] $nmos_ring_high

# ------------------------------------------------------------------
# Resistor and its dummies
# ------------------------------------------------------------------

# Turned on its side the middle bar runs along y = 0 with the dummies
# above and below. Dummy ends tie to the guard ring, and the far end of
# every bar joins the ring on metal1 as VSS.
device $res_cell 0 0 90
foreach sign {-1 1} {
    set bar_y [expr {$sign * $bar_pitch}]
    rect metal1 [expr {-$res_ring_x - 0.115}] [expr {$bar_y - 0.295}] [expr {-$pad_inner}] [expr {$bar_y + 0.295}]
    rect viali [expr {-$res_ring_x - 0.085}] [expr {$bar_y - 0.2}] [expr {-$res_ring_x + 0.085}] [expr {$bar_y + 0.2}]
}
rect metal1 $pad_inner [expr {-$bar_pitch - 0.295}] [expr {$res_ring_x + 0.115}] [expr {$bar_pitch + 0.295}]
rect viali [expr {$res_ring_x - 0.085}] -1.0 [expr {$res_ring_x + 0.085}] 1.0
via1_pad [expr {-$res_riser_x}] 0 x
riser nr [expr {-$res_riser_x}] 0
via1_pad $res_riser_x 0 x
riser VSS $res_riser_x 0

# ------------------------------------------------------------------
# PMOS row and capacitors
# ------------------------------------------------------------------

# The PMOS row with its n-well and n-tap ring, then the capacitors,
# from the ring's left end
proc upper_half {ring_left} {
    global pmos_row pmos_y pmos_ring_low pmos_ring_high ring_margin
    global capacitors cap_gap cap_low island_low island_high tab_low

    set pmos_right [draw_row $pmos_row [expr {$ring_left + $ring_margin}] $pmos_y -1]
    set ring_right [expr {$pmos_right + $ring_margin}]
    ring nsc nsd $ring_left $pmos_ring_low $ring_right $pmos_ring_high
    rect nwell [expr {$ring_left - 0.4}] [expr {$pmos_ring_low - 0.4}] \
        [expr {$ring_right + 0.4}] [expr {$pmos_ring_high + 0.4}]
    ring_tap [expr {$ring_left + 0.6}] $pmos_ring_low
    riser VDD [expr {$ring_left + 0.6}] $pmos_ring_low

    # Generator geometry: metal3 plate w + 1.86 wide and l + 0.4 high,
    # the top plate 0.395 in from its left and bottom edges. Each plate
    # leaves downwards on a tab, the top one through via3 to a metal3
    # island, which must stay 1.34 um clear of the MIM layer (capm.11).
    set x [expr {$ring_right + 0.4 + $cap_gap}]
    foreach {name w l top bottom} $capacitors {
        set half_w [expr {($w + 1.86) / 2.0}]
        set half_l [expr {($l + 0.4) / 2.0}]
        set cap_x [expr {$x + $half_w}]
        device [cap_cell $w $l] $cap_x [expr {$cap_low + $half_l}]

        set tab_x [expr {$cap_x - $half_w + 0.9}]
        rect metal4 [expr {$tab_x - 0.3}] $tab_low [expr {$tab_x + 0.3}] [expr {$cap_low + 0.6}]
        rect metal3 [expr {$tab_x - 0.3}] $island_low [expr {$tab_x + 0.3}] $island_high
        rect via3 [expr {$tab_x - 0.2}] [expr {$island_high - 0.45}] [expr {$tab_x + 0.2}] [expr {$island_high - 0.05}]
        rect via2 [expr {$tab_x - 0.14}] [expr {$island_low + 0.05}] [expr {$tab_x + 0.14}] [expr {$island_low + 0.33}]
        riser $top $tab_x [expr {$island_low + 0.19}]

        set tab_x [expr {$cap_x + $half_w - 0.6}]
        rect metal3 [expr {$tab_x - 0.3}] $tab_low [expr {$tab_x + 0.3}] $cap_low
        rect via2 [expr {$tab_x - 0.14}] [expr {$tab_low + 0.05}] [expr {$tab_x + 0.14}] [expr {$tab_low + 0.33}]
        riser $bottom $tab_x [expr {$tab_low + 0.19}]

        set x [expr {$x + 2 * $half_w + $cap_gap}]
    }
}

proc cap_cell {w l} {
    global cap_cells
    if {![info exists cap_cells($w,$l)]} {
        set cap_cells($w,$l) [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    }
    return $cap_cells($w,$l)
}

# The row is slid right in 50 nm steps until no riser of its own
# lands on one from below, then drawn.
set caps_width 0
foreach {name w l top bottom} $capacitors {
    set caps_width [expr {$caps_width + $w + 1.86 + $cap_gap}]
}
set upper_width [expr {[row_width $pmos_row] + 2 * $ring_margin + $caps_width}]
set lower_risers $risers
set dry 1
for {set step 0} {$step < 200} {incr step} {
    set risers $lower_risers
    upper_half [expr {-$upper_width / 2.0 + $step * 0.05}]
    if {[clash] eq ""} {
        break
    }
}
set dry 0
set risers $lower_risers
upper_half [expr {-$upper_width / 2.0 + $step * 0.05}]

# ------------------------------------------------------------------
# Risers and tracks
# ------------------------------------------------------------------

set problem [clash]
if {$problem ne ""} {
    error "risers clash: $problem"
}

draw_risers

draw_tracks {VDD VSS PDA IB}

# ------------------------------------------------------------------
# Port order and output
# ------------------------------------------------------------------

finish coeda_bias {VDD VSS PDA IB}
quit -noprompt
