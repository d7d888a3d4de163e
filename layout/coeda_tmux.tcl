# ------------------------------------------------------------------
# coeda_tmux.tcl   Magic layout of the test mux
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# VSS runs along the bottom over its substrate tap and VDD along the
# top over its n-tap. The enable inverter stands in the left column,
# the pass pair in the right one, NMOS below and PMOS in one n-well
# above. IN leaves to the left and OUT to the right on metal3; TEN
# drops to the bottom edge on metal2.
set width        4.2
set height       19.5
set rail         1.0

# Columns and rows, device centres
set inverter_x   0.8
set pass_x       2.8
set nmos_y       4.1
set pmos_y       12.9
set inverter_n_y 6.1
set inverter_p_y 8.9
set well_low     7.4

# Generator geometry, measured: finger pitch of the pass NMOS and
# PMOS and of the inverter, and the centre of a gate pad past the
# diffusion edge, which differs between NMOS and PMOS.
set pass_n_pitch 0.48
set pass_p_pitch 0.64
set inv_pitch    0.44
set n_gate_pad   0.275
set p_gate_pad   0.32

# A device with one gate pad is centred on its bounding box, so the
# inverter's diffusion lies off its origin by half a pad's reach.
set inv_n_shift  -0.155
set inv_p_shift  0.18

# Metal3 tracks, each a pin's height
set out_y        7.25
set in_y         8.55
set track_half   0.5

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

source layout/draw.tcl

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Metal2 from via to via, 0.2 um past each along its length, for
# the via enclosures at its ends
proc metal2_line {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        rect metal2 [expr {$x1 - 0.14}] [expr {min($y1, $y2) - 0.2}] \
            [expr {$x1 + 0.14}] [expr {max($y1, $y2) + 0.2}]
    } else {
        rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y1 - 0.14}] \
            [expr {max($x1, $x2) + 0.2}] [expr {$y1 + 0.14}]
    }
}

# Gate bar on metal1, as tall as the generator's pad
proc gate_bar {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Tap strip under a rail: diffusion, contacts, local interconnect and
# mcon, all on the rail's centre line
proc tap_strip {contact diffusion y} {
    global width
    rect $diffusion 0.3 [expr {$y - 0.25}] [expr {$width - 0.3}] [expr {$y + 0.25}]
    rect locali 0.36 [expr {$y - 0.17}] [expr {$width - 0.36}] [expr {$y + 0.17}]
    rect $contact 0.42 [expr {$y - 0.085}] [expr {$width - 0.42}] [expr {$y + 0.085}]
    rect viali 0.42 [expr {$y - 0.085}] [expr {$width - 0.42}] [expr {$y + 0.085}]
}

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

open_cell coeda_tmux

# The inverter's pad on the rail side is left out, so that its source
# strip can run straight to the rail.
set pass_n [generate sky130_fd_pr__nfet_01v8_lvt w 5  l 0.15 nf 2 guard 0 topc 1 botc 1]
set pass_p [generate sky130_fd_pr__pfet_01v8_lvt w 10 l 0.35 nf 2 guard 0 topc 1 botc 1]
set inv_n  [generate sky130_fd_pr__nfet_01v8     w 1  l 0.15 nf 1 guard 0 topc 1 botc 0]
set inv_p  [generate sky130_fd_pr__pfet_01v8     w 2  l 0.15 nf 1 guard 0 topc 0 botc 1]

device $pass_n $pass_x     $nmos_y
device $pass_p $pass_x     $pmos_y
device $inv_n  $inverter_x [expr {$inverter_n_y - $inv_n_shift}]
device $inv_p  $inverter_x [expr {$inverter_p_y - $inv_p_shift}]

# ------------------------------------------------------------------
# Rails, taps and well
# ------------------------------------------------------------------

set vss_y [expr {$rail / 2.0}]
set vdd_y [expr {$height - $rail / 2.0}]
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height
tap_strip psc psd $vss_y
tap_strip nsc nsd $vdd_y
rect nwell 0 $well_low $width $height

# Inverter sources, left strips, straight to their rails
set source_x [expr {$inverter_x - $inv_pitch / 2.0}]
rect metal1 [expr {$source_x - 0.115}] $rail [expr {$source_x + 0.115}] $inverter_n_y
rect metal1 [expr {$source_x - 0.115}] $inverter_p_y [expr {$source_x + 0.115}] [expr {$height - $rail}]

# ------------------------------------------------------------------
# TEN
# ------------------------------------------------------------------

# At 0.15 um the pass NMOS has one gate pad a finger, the left one
# below and the right one above, so the two are joined around the
# device's left side, where TEN drops to the bottom edge.
set n_top    [expr {$nmos_y + 2.5 + $n_gate_pad}]
set n_bottom [expr {$nmos_y - 2.5 - $n_gate_pad}]
set ten_x    [expr {$pass_x - $pass_n_pitch - 0.53}]
set inverter_gate_n [expr {$inverter_n_y + 0.5 + $n_gate_pad}]
set inverter_gate_p [expr {$inverter_p_y - 1.0 - $p_gate_pad}]

gate_bar [expr {$inverter_x - 0.145}] [expr {$pass_x + 0.385}] $n_top
gate_bar [expr {$ten_x - 0.13}] [expr {$pass_x - 0.095}] $n_bottom
rect metal1 [expr {$ten_x - 0.13}] $n_bottom [expr {$ten_x + 0.13}] $n_top
rect metal1 [expr {$inverter_x - 0.145}] $inverter_gate_n [expr {$inverter_x + 0.145}] $inverter_gate_p

via1_pad $ten_x $n_bottom x
rect metal2 [expr {$ten_x - 0.2}] 0 [expr {$ten_x + 0.2}] [expr {$n_bottom + 0.13}]

# ------------------------------------------------------------------
# TENB
# ------------------------------------------------------------------

# Inverter drains, right strips, up on metal2, then across to a via
# beside the pass PMOS on its joined lower gate pads
set drain_x  [expr {$inverter_x + $inv_pitch / 2.0}]
set p_bottom [expr {$pmos_y - 5.0 - $p_gate_pad}]
set p_top    [expr {$pmos_y + 5.0 + $p_gate_pad}]
set tenb_x   [expr {$pass_x - $pass_p_pitch - 0.53}]

via1_pad $drain_x $inverter_n_y y
via1_pad $drain_x $inverter_p_y y
metal2_line $drain_x $inverter_n_y $drain_x $inverter_p_y
metal2_line $drain_x $p_bottom $tenb_x $p_bottom
gate_bar [expr {$tenb_x - 0.23}] [expr {$pass_x + 0.475}] $p_bottom
via1_pad $tenb_x $p_bottom x
gate_bar [expr {$pass_x - 0.475}] [expr {$pass_x + 0.475}] $p_top

# ------------------------------------------------------------------
# IN and OUT
# ------------------------------------------------------------------

# IN is the middle strip of both pass devices, one metal2 line between
# them; OUT is their outer strips, each on its own riser to the track.
via1_pad $pass_x $nmos_y y
via1_pad $pass_x $pmos_y y
metal2_line $pass_x $nmos_y $pass_x $pmos_y
via2_at $pass_x $in_y

foreach {pitch y} [list $pass_n_pitch $nmos_y $pass_p_pitch $pmos_y] {
    foreach side {-1 1} {
        set strip_x [expr {$pass_x + $side * $pitch}]
        via1_pad $strip_x $y y
        metal2_line $strip_x $y $strip_x $out_y
        via2_at $strip_x $out_y
    }
}

set in_right [expr {$pass_x + 0.3}]
set out_left [expr {$pass_x - $pass_p_pitch - 0.3}]
rect metal3 0 [expr {$in_y - $track_half}] $in_right [expr {$in_y + $track_half}]
rect metal3 $out_left [expr {$out_y - $track_half}] $width [expr {$out_y + $track_half}]

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------

pin VSS metal1 0 0 $width $rail
pin VDD metal1 0 [expr {$height - $rail}] $width $height
pin TEN metal2 [expr {$ten_x - 0.2}] 0 [expr {$ten_x + 0.2}] $rail
pin IN  metal3 0 [expr {$in_y - $track_half}] 1.0 [expr {$in_y + $track_half}]
pin OUT metal3 [expr {$width - 1.0}] [expr {$out_y - $track_half}] $width [expr {$out_y + $track_half}]

# ------------------------------------------------------------------
# Port order and output
# ------------------------------------------------------------------

finish coeda_tmux {VDD VSS TEN IN OUT}
quit -noprompt
