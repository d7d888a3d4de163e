# ------------------------------------------------------------------
# coeda.tcl   Magic layout of the Coeda macro's top level
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# From the bottom: the digital pins, the routed sequencer, the D lines'
# tracks, the drivers, the ladder with its switch row at the bottom,
# the buffer, and above the buffer the bias and the test mux. OUT and
# ATEST leave at the top, VREFH and VREFL at the left beside the switch
# row. PDA and TEN climb the channel right of the ladder.
set width          340.0
set ring_vss       {1.0 5.0}
set ring_vdd       {7.0 11.0}
set ladder_left    20.0
set seq_bottom     16.0
set track_bottom   2.0
set track_pitch    1.2
set drv_gap        4.0
set ladder_gap     4.0
set buffer_gap     6.0
set upper_gap      7.0
set top_margin     13.0
set pda_x          318.0
set ten_x          322.0
set vrefl_x        15.0

# Offsets into the buffer's own frame, from its track extents and the
# metal4 of its capacitor
set buffer_inp     57.01
set buffer_vrefl   52.0
set buffer_pda     40.0
set buffer_ib      10.0
set buffer_vdd     70.0
set buffer_vss     -70.0
set buffer_inn     -30.0
set buffer_out     105.0
set bias_shift     20.0
set bias_vdd       -25.0
set bias_vss       -21.0

source layout/draw.tcl
source build/layout/coeda_pins.tcl

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc block {cell x y} {
    global origin
    set origin($cell) [list [grid $x] [grid $y]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# A pin's label point, its pin shape, the drawn shape under it and the
# block's outline in the macro's frame
proc at {cell name} {
    global origin pin
    lassign $origin($cell) x y
    lassign $pin($cell,$name) layer px py
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc shape {cell name} {
    global origin pin
    lassign $origin($cell) x y
    lassign $pin($cell,$name) layer px py x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc drawn {cell name} {
    global origin under
    lassign $origin($cell) x y
    lassign $under($cell,$name) layer px py x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc edge {cell side} {
    global origin outline
    lassign $origin($cell) x y
    lassign $outline($cell) x1 y1 x2 y2
    switch $side {
        left   { return [expr {$x + $x1}] }
        right  { return [expr {$x + $x2}] }
        bottom { return [expr {$y + $y1}] }
        top    { return [expr {$y + $y2}] }
    }
}

# Straight wire of a width along one axis
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

# Vias from metal low to metal high at one point. Each metal gets a pad
# that encloses its vias and meets its minimum area; the lowest is left
# out with "land", where a block's own metal is already there.
set via_size {0 0.26 0.28 0.32 1.18}
set pad_min  {0 0.38 0.38 0.5 0.5 2.0}

proc stack {x y low high {land 0}} {
    global via_size pad_min
    for {set level $low} {$level <= $high} {incr level} {
        if {$level == $low && $land} {
            continue
        }
        set size [lindex $pad_min $level]
        foreach via [list [expr {$level - 1}] $level] {
            if {$via >= $low && $via < $high && $via > 0} {
                set size [expr {max($size, [lindex $via_size $via] + ($level == 5 ? 0.24 : 0.12))}]
            }
        }
        set half [expr {$size / 2.0}]
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set half [expr {[lindex $via_size $level] / 2.0}]
        set name [expr {$level == 1 ? "via1" : "via$level"}]
        rect $name [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------

open_cell coeda
foreach cell {coeda_ladder coeda_opamp coeda_bias coeda_drv coeda_tmux} {
    gds read $cell.gds
}

# The routed sequencer is written out as it was read, because Magic would
# otherwise redraw the standard cells' implants across their abutments.
gds readonly true
gds read coeda_seq.gds
gds readonly false
load coeda

lassign $outline(coeda_ladder) ladder_x1 ladder_y1
lassign $outline(coeda_seq) seq_x1 seq_y1 seq_x2
lassign $outline(coeda_drv) drv_x1 drv_y1
lassign $outline(coeda_opamp) buffer_x1 buffer_y1 buffer_x2
lassign $outline(coeda_bias) bias_x1 bias_y1
lassign $outline(coeda_tmux) mux_x1 mux_y1

set centre [expr {$ladder_left - $ladder_x1}]
set seq_x  [expr {$centre - ($seq_x2 + $seq_x1) / 2.0}]
block coeda_seq [grid $seq_x] [expr {$seq_bottom - $seq_y1}]

set tracks_low  [expr {[edge coeda_seq top] + $track_bottom}]
set tracks_high [expr {$tracks_low + 9 * $track_pitch}]
block coeda_drv $centre [expr {$tracks_high + $drv_gap - $drv_y1}]
block coeda_ladder $centre [expr {[edge coeda_drv top] + $ladder_gap - $ladder_y1}]

set buffer_x [expr {[edge coeda_ladder right] - $buffer_x2}]
block coeda_opamp $buffer_x [expr {[edge coeda_ladder top] + $buffer_gap - $buffer_y1}]
block coeda_bias [expr {$buffer_x + $bias_shift}] [expr {[edge coeda_opamp top] + $upper_gap - $bias_y1}]
set mux_x [expr {$buffer_x + $buffer_out + 3.0 - $mux_x1}]
block coeda_tmux $mux_x [expr {[edge coeda_opamp top] + $upper_gap - $mux_y1}]

set height [expr {max([edge coeda_bias top], [edge coeda_tmux top]) + $top_margin}]

# Landing points in the macro's frame
proc landing {cell name dx} {
    global origin pin
    lassign $origin($cell) x y
    lassign $pin($cell,$name) layer px py
    return [list [expr {$x + $dx}] [expr {$y + $py}]]
}

# ------------------------------------------------------------------
# Supply ring
# ------------------------------------------------------------------

# Each ring has metal4 sides and metal5 across the top and bottom, so
# signal wires leave under it on metal2 to metal4.
proc ring {band} {
    global width height
    lassign $band inner outer
    set low  $inner
    set high $outer
    rect metal4 $low $low $high [expr {$height - $low}]
    rect metal4 [expr {$width - $high}] $low [expr {$width - $low}] [expr {$height - $low}]
    rect metal5 $low $low [expr {$width - $low}] $high
    rect metal5 $low [expr {$height - $high}] [expr {$width - $low}] [expr {$height - $low}]
    set middle [expr {($low + $high) / 2.0}]
    foreach x [list $middle [expr {$width - $middle}]] {
        foreach y [list $middle [expr {$height - $middle}]] {
            stack $x $y 4 5
        }
    }
}

proc ring_x {net side} {
    global ring_vss ring_vdd width
    set band [expr {$net eq "VSS" ? $ring_vss : $ring_vdd}]
    set middle [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
    return [expr {$side eq "left" ? $middle : $width - $middle}]
}

proc ring_y {net} {
    global ring_vss ring_vdd height
    set band [expr {$net eq "VSS" ? $ring_vss : $ring_vdd}]
    return [expr {$height - ([lindex $band 0] + [lindex $band 1]) / 2.0}]
}

ring $ring_vss
ring $ring_vdd

# A metal1 rail of a block, carried out to both sides of the ring
proc rail_to_ring {cell net sides} {
    lassign [shape $cell $net] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set thick [expr {min($y2 - $y1, 2.0)}]
    foreach side $sides {
        set x [ring_x $net $side]
        wire metal1 $x $y [expr {$side eq "left" ? $x1 + 0.5 : $x2 - 0.5}] $y $thick
        stack $x $y 1 4
    }
}

# A metal3 track of a block, strapped on metal4 up to the ring's top
proc track_to_ring {cell net dx} {
    lassign [landing $cell $net $dx] x y
    set top [ring_y $net]
    wire metal4 $x $y $x $top 1.4
    stack $x $y 3 4 1
    stack $x $top 4 5
}

# ------------------------------------------------------------------
# Supplies of the blocks
# ------------------------------------------------------------------

# The sequencer's own metal5 straps end 2.3 um inside its outline; each
# is met there from both sides of the ring.
foreach net {VDD VSS} {
    lassign [shape coeda_seq $net] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal5 [expr {[ring_x $net left] - 1.0}] $y1 [expr {$x1 + 2.0}] $y2
    rect metal5 [expr {$x2 - 2.0}] $y1 [expr {[ring_x $net right] + 1.0}] $y2
    stack [ring_x $net left] $y 4 5
    stack [ring_x $net right] $y 4 5
}

rail_to_ring coeda_drv VDD {left right}
rail_to_ring coeda_drv VSS {left right}
rail_to_ring coeda_ladder VSS {left right}

# The bias sits left of the mux, so the mux's rails go right only.
rail_to_ring coeda_tmux VDD right
rail_to_ring coeda_tmux VSS right

# The ladder's VDD holds only the termination gates, so one metal4
# strap from the middle of the switch row reaches the ring.
lassign [at coeda_ladder VDD] x y
stack $centre $y 2 4 1
wire metal4 [ring_x VDD left] $y $centre $y 1.0

track_to_ring coeda_opamp VDD $buffer_vdd
track_to_ring coeda_opamp VSS $buffer_vss
track_to_ring coeda_bias VDD $bias_vdd
track_to_ring coeda_bias VSS $bias_vss

# ------------------------------------------------------------------
# Gate lines
# ------------------------------------------------------------------

# Every gate line climbs on metal3 from its driver to the bottom gate
# bar of its PMOS switch, so the eight have one length. The bar is
# 0.23 um tall, so the via's metal1 pad widens it along the bar only,
# clear of the source strips above.
foreach bit {7 6 5 4 3 2 1 0} {
    lassign [at coeda_drv G$bit] x y
    lassign [drawn coeda_ladder G$bit] x1 y1 x2 bar_top
    set bar [expr {$bar_top - 0.115}]
    wire metal3 $x $y $x $bar 0.5
    rect metal1 [expr {$x - 0.19}] [expr {$bar - 0.13}] [expr {$x + 0.19}] [expr {$bar + 0.13}]
    stack $x $bar 1 3 1
}

# ------------------------------------------------------------------
# Sequencer outputs
# ------------------------------------------------------------------

# Each D line rises on metal2 to its own metal3 track, runs across,
# and climbs on metal4 to its driver's input. PDA and TEN take the two
# top tracks out to the channel right of the ladder.
set track_nets {D3 D2 D6 D5 D7 D4 D0 D1 PDA TEN}
proc track_of {net} {
    global track_nets tracks_low track_pitch
    return [expr {$tracks_low + [lsearch -exact $track_nets $net] * $track_pitch}]
}

proc seq_out {net} {
    lassign [at coeda_seq $net] x y
    lassign [shape coeda_seq $net] x1 y1 x2 y2
    set track [track_of $net]
    rect metal2 $x1 $y1 $x2 $track
    stack [expr {($x1 + $x2) / 2.0}] $track 2 3
    return [list [expr {($x1 + $x2) / 2.0}] $track]
}

foreach bit {7 6 5 4 3 2 1 0} {
    lassign [seq_out D$bit] x track
    lassign [at coeda_drv D$bit] drv_x drv_y
    wire metal3 $x $track $drv_x $track 0.5
    stack $drv_x $track 3 4
    wire metal4 $drv_x $track $drv_x $drv_y 0.5
    stack $drv_x $drv_y 2 4
}

# ------------------------------------------------------------------
# Network output, references and bias
# ------------------------------------------------------------------

set gap_low  [expr {[edge coeda_ladder top] + 1.5}]
set gap_high [expr {[edge coeda_ladder top] + 3.5}]

lassign [at coeda_ladder VLAD] vlad_x vlad_y
lassign [landing coeda_opamp INP $buffer_inp] inp_x inp_y
stack $inp_x $vlad_y 2 4 1
wire metal4 $inp_x $vlad_y $inp_x $inp_y 0.5
stack $inp_x $inp_y 3 4 1

# VREFH and VREFL enter at the left edge on metal2 as wide as the
# switch row's rails. The buffer's pull-down takes its own wire from
# the VREFL pin, so the network's reference carries only its own
# current.
foreach net {VREFH VREFL} {
    lassign [shape coeda_ladder $net] x1 y1 x2 y2
    rect metal2 0 $y1 [expr {$x1 + 1.0}] $y2
    pin $net metal2 0 $y1 2.0 $y2
}
lassign [shape coeda_ladder VREFL] x1 y1 x2 y2
set refl_y [expr {($y1 + $y2) / 2.0}]
stack $vrefl_x $refl_y 2 3
wire metal3 $vrefl_x $refl_y $vrefl_x $gap_low 1.0
lassign [landing coeda_opamp VREFL $buffer_vrefl] refl_x refl_top
wire metal3 $vrefl_x $gap_low $refl_x $gap_low 1.0
stack $refl_x $gap_low 3 4
wire metal4 $refl_x $gap_low $refl_x $refl_top 0.5
stack $refl_x $refl_top 3 4 1

# PDA reaches the buffer, then the bias above it, on one metal4 line.
lassign [seq_out PDA] x track
wire metal3 $x $track $pda_x $track 0.5
stack $pda_x $track 3 4
wire metal4 $pda_x $track $pda_x $gap_high 0.6
stack $pda_x $gap_high 3 4
lassign [landing coeda_opamp PDA $buffer_pda] pda_buffer_x pda_buffer_y
lassign [landing coeda_bias PDA [expr {$buffer_pda - $bias_shift}]] pda_bias_x pda_bias_y
wire metal3 $pda_x $gap_high $pda_buffer_x $gap_high 0.6
stack $pda_buffer_x $gap_high 3 4
wire metal4 $pda_buffer_x $gap_high $pda_buffer_x $pda_bias_y 0.5
stack $pda_buffer_x $pda_buffer_y 3 4 1
stack $pda_bias_x $pda_bias_y 3 4 1

lassign [landing coeda_opamp IB $buffer_ib] ib_x ib_buffer_y
lassign [landing coeda_bias IB [expr {$buffer_ib - $bias_shift}]] ib_bias_x ib_bias_y
wire metal4 $ib_x $ib_buffer_y $ib_x $ib_bias_y 0.5
stack $ib_x $ib_buffer_y 3 4 1
stack $ib_x $ib_bias_y 3 4 1

# ------------------------------------------------------------------
# Output, feedback and test mux
# ------------------------------------------------------------------

set feedback_y [expr {[edge coeda_opamp top] + 2.5}]
set enable_y   [expr {[edge coeda_opamp top] + 4.5}]

lassign [landing coeda_opamp OUT $buffer_out] out_x out_y
rect metal4 [expr {$out_x - 0.5}] $out_y [expr {$out_x + 0.5}] $height
stack $out_x $out_y 3 4 1
pin OUT metal4 [expr {$out_x - 0.5}] [expr {$height - 2.0}] [expr {$out_x + 0.5}] $height

lassign [landing coeda_opamp INN $buffer_inn] inn_x inn_y
wire metal4 $inn_x $inn_y $inn_x $feedback_y 0.5
stack $inn_x $inn_y 3 4 1
stack $inn_x $feedback_y 3 4
wire metal3 $inn_x $feedback_y $out_x $feedback_y 0.5
stack $out_x $feedback_y 3 4

lassign [shape coeda_tmux IN] x1 y1 x2 y2
set mux_in_y [expr {($y1 + $y2) / 2.0}]
wire metal3 $out_x $mux_in_y [expr {$x1 + 0.5}] $mux_in_y 0.5
stack $out_x $mux_in_y 3 4

lassign [shape coeda_tmux OUT] x1 y1 x2 y2
set atest_x [expr {$x2 + 1.5}]
set atest_y [expr {($y1 + $y2) / 2.0}]
wire metal3 [expr {$x2 - 0.5}] $atest_y $atest_x $atest_y 0.5
stack $atest_x $atest_y 3 4
rect metal4 [expr {$atest_x - 0.5}] $atest_y [expr {$atest_x + 0.5}] $height
pin ATEST metal4 [expr {$atest_x - 0.5}] [expr {$height - 2.0}] [expr {$atest_x + 0.5}] $height

lassign [seq_out TEN] x track
wire metal3 $x $track $ten_x $track 0.5
stack $ten_x $track 3 4
wire metal4 $ten_x $track $ten_x $enable_y 0.6
stack $ten_x $enable_y 3 4
lassign [shape coeda_tmux TEN] x1 y1 x2 y2
set ten_pin_x [expr {($x1 + $x2) / 2.0}]
wire metal3 $ten_x $enable_y $ten_pin_x $enable_y 0.6
stack $ten_pin_x $enable_y 2 3
rect metal2 $x1 $enable_y $x2 [expr {$y1 + 0.3}]

# ------------------------------------------------------------------
# Digital pins
# ------------------------------------------------------------------

foreach net {DONE CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CLK RST_N PD TEST} {
    lassign [shape coeda_seq $net] x1 y1 x2 y2
    rect metal2 $x1 0 $x2 $y2
    pin $net metal2 $x1 0 $x2 1.0
}

# ------------------------------------------------------------------
# Supply pins, outline, GDS and LEF
# ------------------------------------------------------------------

lassign $ring_vss low high
pin VSS metal4 $low $low $high [expr {$height - $low}]
lassign $ring_vdd low high
pin VDD metal4 $low $low $high [expr {$height - $low}]
port VDD use power
port VSS use ground

place 0 0 $width $height
property FIXED_BBOX [box values]
finish coeda {VDD VSS VREFH VREFL CLK RST_N PD TEST CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT ATEST DONE}
lef write coeda.lef -hide
puts "coeda: [format %.1f $width] x [format %.1f $height] um"
quit -noprompt
