Coeda ladder core transfer curve over all 256 codes

* ------------------------------------------------------------------
* ladder.sp   DC transfer curve of the ladders, Rs and switches
* ------------------------------------------------------------------

.include ../cells/coeda_ladder.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

VDD    vdd    0      {vdd}
VREFH  refh   0      0.8
RREFH  refh   vrefh  20
VREFL  refl   0      0.2
RREFL  refl   vrefl  20

* ------------------------------------------------------------------
* Gates from one swept code
* ------------------------------------------------------------------

* A set bit drives its gate low, which connects the leg to VREFH.
* The sweep runs through code + 0.5, so floor() never sits on an edge.
VCODE  code   0      0
B7     s7     0      V = {vdd} * (1 - floor(v(code) / 128) + 2 * floor(v(code) / 256))
B6     s6     0      V = {vdd} * (1 - floor(v(code) / 64)  + 2 * floor(v(code) / 128))
B5     s5     0      V = {vdd} * (1 - floor(v(code) / 32)  + 2 * floor(v(code) / 64))
B4     s4     0      V = {vdd} * (1 - floor(v(code) / 16)  + 2 * floor(v(code) / 32))
B3     s3     0      V = {vdd} * (1 - floor(v(code) / 8)   + 2 * floor(v(code) / 16))
B2     s2     0      V = {vdd} * (1 - floor(v(code) / 4)   + 2 * floor(v(code) / 8))
B1     s1     0      V = {vdd} * (1 - floor(v(code) / 2)   + 2 * floor(v(code) / 4))
B0     s0     0      V = {vdd} * (1 - floor(v(code))       + 2 * floor(v(code) / 2))
R7     s7     g7     1k
R6     s6     g6     1k
R5     s5     g5     1k
R4     s4     g4     1k
R3     s3     g3     1k
R2     s2     g2     1k
R1     s1     g1     1k
R0     s0     g0     1k

* ------------------------------------------------------------------
* Core and the buffer's input
* ------------------------------------------------------------------

XDUT   vrefh vrefl g7 g6 g5 g4 g3 g2 g1 g0 vlad vdd 0 coeda_ladder
CINP   vlad   0      0.1p

.control
set num_threads=1
set numdgt=10
save v(vlad) v(code)
dc VCODE 0.5 255.5 1
let index = 0
let count = length(v(vlad))
echo "code,out_v" > ladder.csv
while index < count
  let codeval = floor(v(code)[index])
  let outval = v(vlad)[index]
  echo "$&codeval,$&outval" >> ladder.csv
  let index = index + 1
end
let vzero = v(vlad)[0]
let vfull = v(vlad)[count - 1]
print vzero vfull
.endc
