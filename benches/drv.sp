Coeda extracted switch drivers, gate-line edge into one bit's branch switches

* ------------------------------------------------------------------
* drv.sp   Edge at G7 of the extracted drivers
* ------------------------------------------------------------------

* The drawn ladder with its fingers joined is the load, so each gate
* line carries its switch pair and the switch row's own gate wiring.
.include ../build/layout/coeda_ladder_joined.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

VDD    vdd    0      {vdd}
VREFH  refh   0      0.8
RREFH  refh   vrefh  20
VREFL  refl   0      0.2
RREFL  refl   vrefl  20

* ------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------

* Every bit loads alike, so D7 alone moves: up at 10 ns, down at 60 ns.
VD7    d7     0      PULSE(0 {vdd} 10n 1n 1n 49n 200n)
VD6    d6     0      0
VD5    d5     0      {vdd}
VD4    d4     0      0
VD3    d3     0      {vdd}
VD2    d2     0      0
VD1    d1     0      {vdd}
VD0    d0     0      0

* ------------------------------------------------------------------
* Drivers and their switches
* ------------------------------------------------------------------

XDRV   vdd 0 d7 d6 d5 d4 d3 d2 d1 d0 g7 g6 g5 g4 g3 g2 g1 g0   coeda_drv
XLAD   vrefh vrefl g7 g6 g5 g4 g3 g2 g1 g0 vlad vdd 0        coeda_ladder
CINP   vlad   0      0.1p

.control
set num_threads=1
save v(vdd) v(g7)
tran 5p 100n 0 10p

* A failed measure keeps the value set here, so it prints a second
* where the edge should be.
let low       = 0.1 * v(vdd)[0]
let high      = 0.9 * v(vdd)[0]
let fall_time = 1
let rise_time = 1
meas tran fall_time trig v(g7) val=$&high fall=1 targ v(g7) val=$&low fall=1
meas tran rise_time trig v(g7) val=$&low rise=1 targ v(g7) val=$&high rise=1

* Figures
let rise_ns = rise_time * 1e9
let fall_ns = fall_time * 1e9
let edge_ns = rise_ns
if fall_ns > rise_ns
  let edge_ns = fall_ns
end
print edge_ns rise_ns fall_ns
.endc

.end
