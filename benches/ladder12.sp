Coeda12 network alone, VLAD at each code

* ------------------------------------------------------------------
* ladder12.sp   Network's DC level at a list of codes
* ------------------------------------------------------------------

.include ../cells/coeda12_ladder.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

* The 12-bit's references are stiff, 1 ohm each.
VDD    vdd     0       {vdd}
VREFH  refh    0       0.8
RREFH  refh    vrefh   1
VREFL  refl    0       0.2
RREFL  refl    vrefl   1

* ------------------------------------------------------------------
* Gates from the code
* ------------------------------------------------------------------

* coeda/dc12.py adds BCODE, which maps the sweep index to the code plus
* one half, so that the floors below never sit on a step.
VINDEX index   0       0
B11  g11   0 V = {vdd} * (1 - floor(v(code) / 2048) + 2 * floor(v(code) / 4096))
B10  g10   0 V = {vdd} * (1 - floor(v(code) / 1024) + 2 * floor(v(code) / 2048))
B9   g9    0 V = {vdd} * (1 - floor(v(code) / 512) + 2 * floor(v(code) / 1024))
B8   g8    0 V = {vdd} * (1 - floor(v(code) / 256) + 2 * floor(v(code) / 512))
B7   g7    0 V = {vdd} * (1 - floor(v(code) / 128) + 2 * floor(v(code) / 256))
B6   g6    0 V = {vdd} * (1 - floor(v(code) / 64) + 2 * floor(v(code) / 128))
B5   g5    0 V = {vdd} * (1 - floor(v(code) / 32) + 2 * floor(v(code) / 64))
B4   g4    0 V = {vdd} * (1 - floor(v(code) / 16) + 2 * floor(v(code) / 32))
B3   g3    0 V = {vdd} * (1 - floor(v(code) / 8) + 2 * floor(v(code) / 16))
B2   g2    0 V = {vdd} * (1 - floor(v(code) / 4) + 2 * floor(v(code) / 8))
B1   g1    0 V = {vdd} * (1 - floor(v(code) / 2) + 2 * floor(v(code) / 4))
B0   g0    0 V = {vdd} * (1 - floor(v(code) / 1) + 2 * floor(v(code) / 2))

XLADDER vrefh vrefl g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 vlad vdd 0 coeda12_ladder

.option noopiter
