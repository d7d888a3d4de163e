# ------------------------------------------------------------------
# coeda_opamp.tcl   Magic layout of the output buffer
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# The NMOS row lies along the bottom and the PMOS row on top, the input
# pair in its own n-well at TAIL. Between the rows runs one channel of
# metal3 tracks, one a net, and every terminal climbs to its track on a
# metal2 riser. The resistor and the Miller capacitor stand at the right
# end, so STAGE1, ZERO and OUT meet there. Nets of the NMOS row take
# the low tracks and nets of the PMOS row the high ones, so that few
# risers from the two rows cross.
set tracks {
    VSS VREFL POS POG SREP INSEL INHOLD INP INPI CASN FOLD1 FOLD2 STAGE1
    OUT BIASN TAIL MIRROR RDY RDYB WRC PDA PDB IB RSRC INN VDD
}

# Devices in blocks: {name model w l nf drain gate source}, w per
# finger. A dummy is a name that starts with "dummy", tied whole to the
# ring of its row. Neighbours in a block that share a gate share one
# gate bar and one riser.
set nmos_row {
    {
        dummy_n1 nfet_01v8_lvt 10   9    1  VSS    VSS    VSS
        XMN1A    nfet_01v8_lvt 10   9    1  FOLD1  BIASN  VSS
        XMN2A    nfet_01v8_lvt 10   9    1  FOLD2  BIASN  VSS
        XMN2B    nfet_01v8_lvt 10   9    1  FOLD2  BIASN  VSS
        XMN1B    nfet_01v8_lvt 10   9    1  FOLD1  BIASN  VSS
        dummy_n2 nfet_01v8_lvt 10   9    1  VSS    VSS    VSS
    }
    {
        XMND     nfet_01v8_lvt 11   9    2  BIASN  BIASN  VSS
        XMOI     nfet_01v8_lvt 1.5  9    1  POS    BIASN  VSS
    }
    {
        XMC1     nfet_01v8_lvt 10   0.5  1  MIRROR CASN   FOLD1
        XMC2     nfet_01v8_lvt 10   0.5  1  STAGE1 CASN   FOLD2
        XMCD     nfet_01v8     1    2    1  CASN   CASN   VSS
    }
    {
        XMPF1    nfet_01v8     0.42 0.15 1  FOLD1  PDA    VSS
        XMPF2    nfet_01v8     0.42 0.15 1  FOLD2  PDA    VSS
        XMPBN    nfet_01v8     0.42 0.15 1  BIASN  PDA    VSS
        XMPCN    nfet_01v8     0.42 0.15 1  CASN   PDA    VSS
        XMPS     nfet_01v8     1    0.15 1  STAGE1 PDA    VSS
        XMRD     nfet_01v8     0.42 0.15 1  WRC    PDA    VSS
        XMINVN   nfet_01v8     0.42 0.15 1  PDB    PDA    VSS
    }
    {
        XMRN1    nfet_01v8     0.42 0.15 1  RDYB   WRC    VSS
        XMPT     nfet_01v8     0.42 0.15 1  TAIL   RDYB   VSS
        XMRN2    nfet_01v8     0.42 0.15 1  RDY    RDYB   VSS
        XMSP     nfet_01v8     2    0.15 1  STAGE1 RDYB   SREP
        XMOS     nfet_01v8     0.42 0.15 1  POG    RDY    POS
        XMSN     nfet_01v8     2    0.15 1  INSEL  POG    VSS
        XMHN     nfet_01v8     0.42 0.15 1  INHOLD INSEL  VSS
        XMIS     nfet_01v8_lvt 2    0.15 1  INP    INSEL  INPI
        XMIH     nfet_01v8     0.42 0.15 1  INPI   INHOLD VREFL
    }
    {
        XM6R     nfet_01v8_lvt 10.4 0.5  5  SREP   SREP   VSS
        XMPO     nfet_01v8     8    0.15 8  OUT    POG    VREFL
        XM6      nfet_01v8_lvt 10   0.5  20 OUT    STAGE1 VSS
    }
}

# The pair's halves in the order dummy A B B A dummy, every unit with
# its own gate riser, so both halves are wired alike.
set pair_group {
    {
        dummy_p1 pfet_01v8_lvt 20   1    2  TAIL   TAIL   TAIL
        XM1A     pfet_01v8_lvt 20   1    9  FOLD1  INN    TAIL
        XM2A     pfet_01v8_lvt 20   1    9  FOLD2  INPI   TAIL
        XM2B     pfet_01v8_lvt 20   1    9  FOLD2  INPI   TAIL
        XM1B     pfet_01v8_lvt 20   1    9  FOLD1  INN    TAIL
        dummy_p2 pfet_01v8_lvt 20   1    2  TAIL   TAIL   TAIL
    }
}
set separate {XM1A XM2A XM2B XM1B}

set pmos_group {
    {
        XMB      pfet_01v8     6    1    2  IB     IB     VDD
        XMT      pfet_01v8     6    1    5  TAIL   IB     VDD
        XMBN     pfet_01v8     6    1    4  BIASN  IB     VDD
        XMBC     pfet_01v8     3    1    1  CASN   IB     VDD
        XMRC     pfet_01v8     1    1    1  WRC    IB     VDD
    }
    {
        XMPG     pfet_01v8     1    0.15 1  IB     PDB    VDD
        XMPM     pfet_01v8     0.42 0.15 1  MIRROR PDB    VDD
    }
    {
        dummy_p3 pfet_01v8     4.5  3.5  1  VDD    VDD    VDD
        XMP1A    pfet_01v8     4.5  3.5  1  MIRROR MIRROR VDD
        XMP2A    pfet_01v8     4.5  3.5  1  STAGE1 MIRROR VDD
        XMP2B    pfet_01v8     4.5  3.5  1  STAGE1 MIRROR VDD
        XMP1B    pfet_01v8     4.5  3.5  1  MIRROR MIRROR VDD
        dummy_p4 pfet_01v8     4.5  3.5  1  VDD    VDD    VDD
    }
    {
        XMINVP   pfet_01v8     0.84 0.15 1  PDB    PDA    VDD
        XMRP1    pfet_01v8     0.42 0.15 1  RDYB   WRC    VDD
        XMRP2    pfet_01v8     0.84 0.15 1  RDY    RDYB   VDD
    }
    {
        XMOP     pfet_01v8     0.42 0.15 1  POG    RDY    VDD
        XMRSW    pfet_01v8     8    0.15 1  RSRC   RDY    VDD
        XMSP2    pfet_01v8     0.42 1    1  INSEL  POG    VDD
        XMHP     pfet_01v8     0.84 0.15 1  INHOLD INSEL  VDD
        XMISP    pfet_01v8_lvt 2    0.35 1  INP    INHOLD INPI
    }
    {
        XM7R     pfet_01v8     6    1    10 SREP   IB     RSRC
        XM7      pfet_01v8     6    1    24 OUT    IB     VDD
    }
}

# Wake-up capacitor past the NMOS row: {name w l top bottom}
set ready_cap {XCRDY 13 13 WRC VSS}

# Rows and channel, from the NMOS diffusion's top edge. The NMOS far
# ring clears the tallest finger (11 um), and each PMOS ring its own.
set nmos_edge      0.0
set nmos_ring_high 1.2
set nmos_ring_low  -12.0
set first_track    2.2
set track_pitch    0.8
set far_margin     1.0

# Generator geometry: the diffusion shifts away from a one-sided gate
# contact, and the gate contacts sit this far out from the diffusion.
set shift(nfet)    0.155
set shift(pfet)    0.18
set gate_out(nfet) 0.275
set gate_out(pfet) 0.32

# Spacing
set device_gap     0.6
set ring_margin    0.75
set well_gap       2.2
set cap_gap        1.2

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
source layout/draw.tcl



set last_track [track_y [lindex $tracks end]]

proc clash {new old} {
    foreach one $new {
        foreach other $old {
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

open_cell coeda_opamp

# Gate contacts face the channel only, which leaves the far side free
# for the source strips to reach the ring. Rings are drawn per row.
proc mos_cell {model w l nf side} {
    global mos_cells
    set key "$model $w $l $nf $side"
    if {![info exists mos_cells($key)]} {
        set facing [expr {$side > 0 ? "topc 1 botc 0" : "topc 0 botc 1"}]
        set mos_cells($key) [generate sky130_fd_pr__$model w $w l $l nf $nf guard 0 {*}$facing]
    }
    return $mos_cells($key)
}

proc cap_cell {w l args} {
    global cap_cells
    if {![info exists cap_cells($w,$l,$args)]} {
        set cap_cells($w,$l,$args) [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l {*}$args]
    }
    return $cap_cells($w,$l,$args)
}

# The schematic's 42 x 42 um is over the generator's 30 um, so the
# capacitor is two plates of the same area, one above the other.
set cc_cell [cap_cell 29.4 30 nx 1 ny 2]
set rz_cell [generate sky130_fd_pr__res_high_po_0p69 l 22 guard 0]

# ------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------

# Fingers under 0.26 um get their gate contacts at both ends in turn,
# with the contact strips every l + 0.33 instead of l + 0.29.
proc alternate {l nf} {
    return [expr {$nf > 1 && $l < 0.26}]
}

# A device that ends a gate run gets its gate riser beside it, where
# the contact strips leave room.
proc extents {l nf beside} {
    set pitch [expr {$l + ([alternate $l $nf] ? 0.33 : 0.29)}]
    set half  [expr {$nf * $pitch / 2.0}]
    set left  [expr {$half + 0.3}]
    set right [expr {$half + ($beside ? 0.68 : 0.3)}]
    return [list $pitch $half $left $right]
}

proc kind {model} {
    return [string range $model 0 3]
}

# Whether the device at index shares its gate bar with the next one
proc joined {block index} {
    global separate
    set name [lindex $block [expr {8 * $index}]]
    set next [lindex $block [expr {8 * ($index + 1)}]]
    if {$next eq "" || [string match dummy* $name] || [string match dummy* $next]} {
        return 0
    }
    if {$name in $separate} {
        return 0
    }
    return [expr {[lindex $block [expr {8 * $index + 6}]] eq [lindex $block [expr {8 * $index + 14}]]}]
}

# Draws a block from its left end x and returns its right end. The
# diffusions' channel-side edges lie at edge, side is +1 where the
# channel lies above and -1 below, and sources on the ring's net run to
# the ring's far side at rail_y.
proc draw_block {block x edge side rail rail_y} {
    global device_gap shift gate_out
    set count [expr {[llength $block] / 8}]
    set run_start ""
    for {set index 0} {$index < $count} {incr index} {
        lassign [lrange $block [expr {8 * $index}] [expr {8 * $index + 7}]] name model w l nf drain gate source
        set dummy [string match dummy* $name]
        set join [joined $block $index]
        lassign [extents $l $nf [expr {!$dummy && !$join}]] pitch half left right
        set x [expr {$x + $left}]
        set type [kind $model]
        set alternate [alternate $l $nf]
        set offset [expr {$alternate ? 0 : $shift($type)}]
        if {$alternate && $source eq $rail} {
            error "$name: its far gate contacts bar the sources from the ring"
        }
        device [mos_cell $model $w $l $nf $side] $x [expr {$edge - $side * ($w / 2.0 - $offset)}]

        set far   [expr {$edge - $side * $w}]
        set via_y [expr {$edge - $side * min(0.35, $w / 2.0)}]
        set pad_y [expr {$edge + $side * $gate_out($type)}]

        # A dummy is covered whole in metal1 down to the ring
        if {$dummy} {
            rect metal1 [expr {$x - $half - 0.12}] [expr {$pad_y + $side * 0.115}] \
                [expr {$x + $half + 0.12}] $rail_y
            set x [expr {$x + $right + $device_gap}]
            continue
        }

        # Source and drain strips
        set drains {}
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set strip_x [expr {$x + ($strip - $nf / 2.0) * $pitch}]
            if {$strip % 2} {
                lappend drains $strip_x
                via1_pad $strip_x $via_y y
            } elseif {$source eq $rail} {
                rect metal1 [expr {$strip_x - 0.115}] $far [expr {$strip_x + 0.115}] $rail_y
            } else {
                via1_pad $strip_x $via_y y
                riser $source $strip_x $via_y
            }
        }

        # Drains on a strap with one riser where the sources leave by the ring
        if {$source eq $rail} {
            rect metal2 [expr {[lindex $drains 0] - 0.2}] [expr {$via_y - 0.14}] \
                [expr {[lindex $drains end] + 0.2}] [expr {$via_y + 0.14}]
            riser $drain [lindex $drains [expr {[llength $drains] / 2}]] $via_y
        } else {
            foreach strip_x $drains {
                riser $drain $strip_x $via_y
            }
        }

        # Gate contacts joined along the run, with one via beside its last device
        set gate_half [expr {max($l / 2.0 - 0.02, 0.145)}]
        set first_gate [expr {$x - $half + $pitch / 2.0 - $gate_half}]
        if {$run_start eq ""} {
            set run_start $first_gate
        }
        if {!$join} {
            set gate_x [expr {$x + $half + 0.53}]
            rect metal1 $run_start [expr {$pad_y - 0.115}] [expr {$gate_x + 0.13}] [expr {$pad_y + 0.115}]

            # A bar on the far side joins the other half, round the end
            if {$alternate} {
                set far_y [expr {$far - $side * $gate_out($type)}]
                rect metal1 $first_gate [expr {$far_y - 0.115}] [expr {$gate_x + 0.13}] [expr {$far_y + 0.115}]
                rect metal1 [expr {$gate_x - 0.13}] $far_y [expr {$gate_x + 0.13}] $pad_y
            }
            via1_pad $gate_x $pad_y x
            riser $gate $gate_x $pad_y
            set run_start ""
        }
        set x [expr {$x + $right + $device_gap}]
    }
    return [expr {$x - $device_gap}]
}

proc block_width {block} {
    global device_gap
    set width 0
    set count [expr {[llength $block] / 8}]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lrange $block [expr {8 * $index}] [expr {8 * $index + 7}]] name model w l nf
        set beside [expr {![string match dummy* $name] && ![joined $block $index]}]
        lassign [extents $l $nf $beside] pitch half left right
        set width [expr {$width + $left + $right + $device_gap}]
    }
    return [expr {$width - $device_gap}]
}

proc block_height {block} {
    set height 0
    foreach {name model w l nf drain gate source} $block {
        set height [expr {max($height, $w)}]
    }
    return $height
}

# Tries a block from x on, sliding it right in 50 nm steps until none
# of its risers lands on one already placed, then draws it there.
proc place_block {block x edge side rail rail_y} {
    global dry risers
    set placed $risers
    for {set step 0} {$step < 400} {incr step} {
        set dry 1
        set risers {}
        draw_block $block [expr {$x + $step * 0.05}] $edge $side $rail $rail_y
        set dry 0
        if {[clash $risers $placed] eq ""} {
            set risers $placed
            return [draw_block $block [expr {$x + $step * 0.05}] $edge $side $rail $rail_y]
        }
    }
    error "no room for block [lindex $block 0]"
}

# The kit's ring helper, with the box on the contacts' centre lines.
# Metal1 runs on every side, so the sources' current does not flow
# through the ring's local interconnect.
proc ring {contact diffusion x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    sky130::guard_ring_draw $contact $diffusion
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect viali [expr {$a1 + 0.3}] [expr {$b1 - 0.085}] [expr {$a2 - 0.3}] [expr {$b2 + 0.085}]
        rect metal1 [expr {$a1 - 0.13}] [expr {$b1 - 0.13}] [expr {$a2 + 0.13}] [expr {$b2 + 0.13}]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect viali [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] [expr {$a2 + 0.085}] [expr {$b2 - 0.3}]
        rect metal1 [expr {$a1 - 0.13}] [expr {$b1 - 0.13}] [expr {$a2 + 0.13}] [expr {$b2 + 0.13}]
    }
}

# Taps from a ring's near side to its track, at the first free places
# from each end inward
proc ring_taps {net x1 x2 y count} {
    global risers
    set found 0
    foreach {start direction} [list [expr {$x1 + 0.6}] 1 [expr {$x2 - 0.6}] -1] {
        for {set step 0} {$step < 400} {incr step} {
            set x [expr {$start + $direction * $step * 0.05}]
            if {[clash [list [list $net $x $y]] $risers] eq ""} {
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                riser $net $x $y
                break
            }
        }
        if {$step == 400} {
            error "no room for a $net tap"
        }
        if {[incr found] == $count} {
            return
        }
    }
}

set risers {}

# NMOS row
set nmos_width [expr {([llength $nmos_row] - 1) * $device_gap}]
foreach block $nmos_row {
    set nmos_width [expr {$nmos_width + [block_width $block]}]
}
set nmos_left [expr {-$nmos_width / 2.0}]
set x $nmos_left
foreach block $nmos_row {
    set x [expr {[draw_block $block $x $nmos_edge 1 VSS $nmos_ring_low] + $device_gap}]
}
set nmos_right [expr {$x - $device_gap}]
set nmos_ring_left  [expr {$nmos_left - $ring_margin}]
set nmos_ring_right [expr {$nmos_right + $ring_margin}]
ring psc psd $nmos_ring_left $nmos_ring_low $nmos_ring_right $nmos_ring_high

# ------------------------------------------------------------------
# PMOS rows
# ------------------------------------------------------------------

set pmos_ring_low [expr {$last_track + 1.0}]
set pmos_edge     [expr {$pmos_ring_low + 0.9 + $gate_out(pfet)}]

# A group of blocks in its own n-well and n-tap ring; returns the
# ring's right end.
proc pmos_group {group net ring_left} {
    global pmos_edge pmos_ring_low ring_margin device_gap far_margin
    set height 0
    foreach block $group {
        set height [expr {max($height, [block_height $block])}]
    }
    set ring_high [expr {$pmos_edge + $height + $far_margin}]
    set x [expr {$ring_left + $ring_margin}]
    foreach block $group {
        set x [expr {[place_block $block $x $pmos_edge -1 $net $ring_high] + $device_gap}]
    }
    set ring_right [expr {$x - $device_gap + $ring_margin}]
    ring nsc nsd $ring_left $pmos_ring_low $ring_right $ring_high
    rect nwell [expr {$ring_left - 0.4}] [expr {$pmos_ring_low - 0.4}] \
        [expr {$ring_right + 0.4}] [expr {$ring_high + 0.4}]
    ring_taps $net $ring_left $ring_right $pmos_ring_low [expr {$net eq "VDD" ? 2 : 1}]
    return $ring_right
}

set pair_left  [expr {$nmos_ring_left + 0.4}]
set pair_right [pmos_group $pair_group TAIL $pair_left]
set pmos_right [pmos_group $pmos_group VDD [expr {$pair_right + $well_gap}]]
ring_taps VSS $nmos_ring_left $nmos_ring_right $nmos_ring_high 2

# ------------------------------------------------------------------
# Wake-up capacitor
# ------------------------------------------------------------------

# It sits past the NMOS ring's end, below the channel. Generator
# geometry: metal3 plate w + 1.86 wide and l + 0.4 high, the top plate
# 0.395 in from its left and top edges. Each plate leaves upwards on a
# tab, the top one through via3 to a metal3 island, which must stay
# 1.34 um clear of the MIM layer (capm.11).
set cap_high    [expr {$first_track - 2.7}]
set island_low  [expr {$first_track - 1.5}]
set island_high [expr {$first_track - 0.5}]
set tab_high    [expr {$first_track - 1.0}]

proc ready_cap {x} {
    global ready_cap cap_high island_low island_high tab_high
    lassign $ready_cap name w l top bottom
    set half_w [expr {($w + 1.86) / 2.0}]
    set half_l [expr {($l + 0.4) / 2.0}]
    set cap_x [expr {$x + $half_w}]
    device [cap_cell $w $l] $cap_x [expr {$cap_high - $half_l}]

    set tab_x [expr {$cap_x - $half_w + 0.9}]
    rect metal4 [expr {$tab_x - 0.3}] [expr {$cap_high - 0.6}] [expr {$tab_x + 0.3}] $tab_high
    rect metal3 [expr {$tab_x - 0.3}] $island_low [expr {$tab_x + 0.3}] $island_high
    rect via3 [expr {$tab_x - 0.2}] [expr {$island_low + 0.05}] [expr {$tab_x + 0.2}] [expr {$island_low + 0.45}]
    rect via2 [expr {$tab_x - 0.14}] [expr {$island_high - 0.33}] [expr {$tab_x + 0.14}] [expr {$island_high - 0.05}]
    riser $top $tab_x [expr {$island_high - 0.19}]

    set tab_x [expr {$cap_x + $half_w - 0.6}]
    rect metal3 [expr {$tab_x - 0.3}] $cap_high [expr {$tab_x + 0.3}] $tab_high
    rect via2 [expr {$tab_x - 0.14}] [expr {$tab_high - 0.33}] [expr {$tab_x + 0.14}] [expr {$tab_high - 0.05}]
    riser $bottom $tab_x [expr {$tab_high - 0.19}]
    return [expr {$x + 2 * $half_w}]
}

set placed $risers
set x [expr {$nmos_ring_right + 0.13 + $cap_gap}]
for {set step 0} {$step < 400} {incr step} {
    set dry 1
    set risers {}
    ready_cap [expr {$x + $step * 0.05}]
    set dry 0
    if {[clash $risers $placed] eq ""} {
        break
    }
}
if {$step == 400} {
    error "no room for the wake-up capacitor"
}
set risers $placed
set cap_right [ready_cap [expr {$x + $step * 0.05}]]

# ------------------------------------------------------------------
# Risers and tracks
# ------------------------------------------------------------------

draw_risers
set channel_right [tcl::mathfunc::max {*}[lmap one $risers {lindex $one 1}]]

# ------------------------------------------------------------------
# Compensation
# ------------------------------------------------------------------

# The resistor stands upright past the channel's end with its STAGE1
# pad on the STAGE1 track, and the capacitor beyond it. Its ZERO pad
# climbs to metal4 and runs straight onto the capacitor's top plate,
# and the OUT track runs into the bottom plate.
set rz_x     [expr {max($channel_right, $cap_right, $nmos_ring_right, $pmos_right) + 1.5}]
set stage1_y [track_y STAGE1]
set zero_y   [expr {$stage1_y + 23.995}]
device $rz_cell $rz_x [expr {$stage1_y + 11.9975}]

rect metal2 [expr {$rz_x - 0.25}] [expr {$stage1_y - 0.25}] [expr {$rz_x + 0.25}] [expr {$stage1_y + 0.25}]
rect via1 [expr {$rz_x - 0.13}] [expr {$stage1_y - 0.13}] [expr {$rz_x + 0.13}] [expr {$stage1_y + 0.13}]
rect via2 [expr {$rz_x - 0.14}] [expr {$stage1_y - 0.14}] [expr {$rz_x + 0.14}] [expr {$stage1_y + 0.14}]
lappend track_xs(STAGE1) $rz_x

rect metal2 [expr {$rz_x - 0.25}] [expr {$zero_y - 0.6}] [expr {$rz_x + 0.25}] [expr {$zero_y + 0.3}]
rect via1 [expr {$rz_x - 0.13}] [expr {$zero_y - 0.5}] [expr {$rz_x + 0.13}] [expr {$zero_y - 0.24}]
rect metal3 [expr {$rz_x - 0.4}] [expr {$zero_y - 0.6}] [expr {$rz_x + 0.4}] [expr {$zero_y + 0.6}]
rect via2 [expr {$rz_x - 0.14}] [expr {$zero_y - 0.05}] [expr {$rz_x + 0.14}] [expr {$zero_y + 0.23}]
rect via3 [expr {$rz_x - 0.2}] [expr {$zero_y - 0.5}] [expr {$rz_x + 0.2}] [expr {$zero_y - 0.1}]

# Generator geometry of the two plates: metal3 31.26 wide, 0.6 to 31 um
# above and below the centre, top plates 0.395 in from the left edge
set cc_x [expr {$rz_x + 2.2 + 15.63}]
set cc_y [expr {($nmos_ring_low + $pmos_ring_low + 22.0) / 2.0}]
device $cc_cell $cc_x $cc_y
rect metal4 [expr {$rz_x - 0.3}] [expr {$zero_y - 0.6}] [expr {$cc_x - 14.8}] [expr {$zero_y}]
lappend track_xs(OUT) [expr {$cc_x - 15.0}]

draw_tracks {VDD VSS INP INN OUT IB PDA VREFL}

# ------------------------------------------------------------------
# Port order and output
# ------------------------------------------------------------------

finish coeda_opamp {VDD VSS INP INN OUT IB PDA VREFL}
quit -noprompt
