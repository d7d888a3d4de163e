Coeda model: coherently sampled sine through all eight bits

* ------------------------------------------------------------------
* model_sine.sp   Quantised sine on the Verilog-A model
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
* Code bits
* ------------------------------------------------------------------

* The PWL sources V7 to V0 that drive s7 to s0 come after this deck,
* one sample of the sine per period, written by the model bench.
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

* The model's output resistance and the 2 pF form a pole of a few ps,
* which trapezoidal integration would ring on.
.option method=gear
