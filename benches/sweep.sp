Coeda static transfer curve over all 256 codes

* ------------------------------------------------------------------
* sweep.sp   DC transfer curve of the analog core
* ------------------------------------------------------------------

.include ../cells/coeda_analog.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

VDD    vdd    0      {vdd}
VREFH  refh   0      0.8
RREFH  refh   vrefh  20
VREFL  refl   0      0.2
RREFL  refl   vrefl  20

* ------------------------------------------------------------------
* Code bits from one swept source
* ------------------------------------------------------------------

* The sweep runs through code + 0.5, so floor() never sits on an edge.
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
* Modes: awake, test pin open
* ------------------------------------------------------------------

VPDA   spda   0      0
RPDA   spda   pda    1k
VTEN   sten   0      0
RTEN   sten   ten    1k

* ------------------------------------------------------------------
* Core and loads
* ------------------------------------------------------------------

XDUT   vdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pda ten out atest coeda_analog
CLOAD  out    0      2p
RTEST  atest  0      1meg
CTEST  atest  0      24p

* In the kit's compatibility mode every .dc point is solved as a new
* operating point, so noopiter skips the plain Newton that always fails
* there and goes straight to gmin stepping, at half the time and with the
* same values.
.option noopiter

.control
set numdgt=10
save v(out) v(code)
dc VCODE 0.5 255.5 1
let index = 0
let count = length(v(out))
echo "code,out_v" > sweep.csv
while index < count
  let codeval = floor(v(code)[index])
  let outval = v(out)[index]
  echo "$&codeval,$&outval" >> sweep.csv
  let index = index + 1
end
let vzero = v(out)[0]
let vfull = v(out)[count - 1]
print vzero vfull
.endc
