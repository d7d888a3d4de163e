Coeda model parameters: bias wake-up, slew rate and pole of the buffer

* ------------------------------------------------------------------
* model_dynamic.sp   Wake-up, full-scale steps and a small step
* ------------------------------------------------------------------

.include ../cells/coeda_bias.spice
.include ../cells/coeda_opamp.spice
.include ../cells/coeda_tmux.spice

* ------------------------------------------------------------------
* Supply, reference and modes
* ------------------------------------------------------------------

VDD    vdd    0      {vdd}
VREFL  refl   0      0.2
RREFL  refl   vrefl  20
VPDA   spda   0      PWL(0 {vdd} 1u {vdd} 1.001u 0)
RPDA   spda   pda    1k
VTEN   sten   0      0
RTEN   sten   ten    1k

* ------------------------------------------------------------------
* Input steps
* ------------------------------------------------------------------

* Release at 1 us at mid-span, down to 0.2 V at 4 us, full-scale rise
* at 5 us and fall at 7 us, back to mid-span at 9 us and a 10 mV step
* at 10 us.
VIN    sin    0      PWL(0 0.48125 4u 0.48125 4.001u 0.2 5u 0.2 5.001u 0.7625
+                        7u 0.7625 7.001u 0.2 9u 0.2 9.001u 0.48125
+                        10u 0.48125 10.001u 0.49125)
RIN    sin    inp    1k

* ------------------------------------------------------------------
* Buffer in unity gain, with its loads
* ------------------------------------------------------------------

XBIAS  vdd 0 pda ibias                coeda_bias
VIB    ib     ibias  0
XOPAMP vdd 0 inp out out ib pda vrefl coeda_opamp
XTMUX  vdd 0 ten out atest            coeda_tmux
CLOAD  out    0      2p
RTEST  atest  0      1meg
CTEST  atest  0      24p

.control
set numdgt=10
save v(out) i(vib)
tran 1n 11u 0 2n
wrdata model_dynamic.txt v(out) i(vib)
.endc
