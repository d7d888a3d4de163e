Coeda12 analog core, OUT at a few codes

* ------------------------------------------------------------------
* core12.sp   Whole core's DC level, against the composed curve
* ------------------------------------------------------------------

.include ../cells/coeda12_analog.spice

VDD    vdd     0       {vdd}
VREFH  refh    0       0.8
RREFH  refh    vrefh   1
VREFL  refl    0       0.2
RREFL  refl    vrefl   1
VPDA   spda    0       0
RPDA   spda    pda     1k
VTEN   sten    0       0
RTEN   sten    ten     1k

* ------------------------------------------------------------------
* Code inputs through 1 kohm
* ------------------------------------------------------------------

* coeda/dc12.py adds BCODE, as in ladder12.sp.
VINDEX index   0       0
B11  s11   0 V = {vdd} * (floor(v(code) / 2048) - 2 * floor(v(code) / 4096))
B10  s10   0 V = {vdd} * (floor(v(code) / 1024) - 2 * floor(v(code) / 2048))
B9   s9    0 V = {vdd} * (floor(v(code) / 512) - 2 * floor(v(code) / 1024))
B8   s8    0 V = {vdd} * (floor(v(code) / 256) - 2 * floor(v(code) / 512))
B7   s7    0 V = {vdd} * (floor(v(code) / 128) - 2 * floor(v(code) / 256))
B6   s6    0 V = {vdd} * (floor(v(code) / 64) - 2 * floor(v(code) / 128))
B5   s5    0 V = {vdd} * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
B4   s4    0 V = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
B3   s3    0 V = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
B2   s2    0 V = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
B1   s1    0 V = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
B0   s0    0 V = {vdd} * (floor(v(code) / 1) - 2 * floor(v(code) / 2))
R11  s11   d11   1k
R10  s10   d10   1k
R9   s9    d9    1k
R8   s8    d8    1k
R7   s7    d7    1k
R6   s6    d6    1k
R5   s5    d5    1k
R4   s4    d4    1k
R3   s3    d3    1k
R2   s2    d2    1k
R1   s1    d1    1k
R0   s0    d0    1k

XDUT   vdd 0 vrefh vrefl d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pda ten out atest coeda12_analog
CLOAD  out     0       2p
RTEST  atest   0       1meg
CTEST  atest   0       24p

.option noopiter
