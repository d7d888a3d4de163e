Coeda model parameters: unit resistance and switch on-resistance

* ------------------------------------------------------------------
* model_ladder.sp   Network and switches at codes 127 and 128
* ------------------------------------------------------------------

.include ../cells/coeda_drv.spice
.include ../cells/coeda_ladder.spice

* ------------------------------------------------------------------
* Supply and ideal references
* ------------------------------------------------------------------

* The references are ideal here, so each switch sees exactly 0.8 V or
* 0.2 V at its source and the measured drops are its own.
VDD    vdd    0      {vdd}
VREFH  vrefh  0      0.8
VREFL  vrefl  0      0.2

* ------------------------------------------------------------------
* Code bits from one swept source
* ------------------------------------------------------------------

VCODE  code   0      0
B7     s7     0      V = {vdd} * (floor(v(code) / 128) - 2 * floor(v(code) / 256))
B6     s6     0      V = {vdd} * (floor(v(code) / 64)  - 2 * floor(v(code) / 128))
B5     s5     0      V = {vdd} * (floor(v(code) / 32)  - 2 * floor(v(code) / 64))
B4     s4     0      V = {vdd} * (floor(v(code) / 16)  - 2 * floor(v(code) / 32))
B3     s3     0      V = {vdd} * (floor(v(code) / 8)   - 2 * floor(v(code) / 16))
B2     s2     0      V = {vdd} * (floor(v(code) / 4)   - 2 * floor(v(code) / 8))
B1     s1     0      V = {vdd} * (floor(v(code) / 2)   - 2 * floor(v(code) / 4))
B0     s0     0      V = {vdd} * (floor(v(code))       - 2 * floor(v(code) / 2))
R7     s7     d7     1k
R6     s6     d6     1k
R5     s5     d5     1k
R4     s4     d4     1k
R3     s3     d3     1k
R2     s2     d2     1k
R1     s1     d1     1k
R0     s0     d0     1k

* ------------------------------------------------------------------
* Drivers and core
* ------------------------------------------------------------------

XDRV    vdd 0 d7 d6 d5 d4 d3 d2 d1 d0 g7 g6 g5 g4 g3 g2 g1 g0 coeda_drv
XLADDER vrefh vrefl g7 g6 g5 g4 g3 g2 g1 g0 vlad vdd 0 coeda_ladder

* At code 128 the whole VREFH current runs through the bit 7 PMOS and
* its leg. At code 127 the bit 7 leg returns through its NMOS.
.control
set numdgt=10
save v(vlad) v(xladder.b7) i(vrefh)
dc VCODE 127.5 128.5 1
wrdata model_ladder.txt v(vlad) v(xladder.b7) i(vrefh)
.endc
