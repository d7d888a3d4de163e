Coeda model parameters: static curve of the buffer and the test mux

* ------------------------------------------------------------------
* model_buffer.sp   Buffer DC transfer and mux resistance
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
VPDA   spda   0      0
RPDA   spda   pda    1k
VTEN   sten   0      0
RTEN   sten   ten    1k
VTON   ston   0      {vdd}
RTON   ston   ton    1k

* ------------------------------------------------------------------
* Input, swept over the output span
* ------------------------------------------------------------------

VIN    sin    0      0.48125
RIN    sin    inp    1k

* ------------------------------------------------------------------
* Buffer in unity gain, with its loads
* ------------------------------------------------------------------

XBIAS  vdd 0 pda ib                  coeda_bias
XOPAMP vdd 0 inp out out ib pda vrefl coeda_opamp
XTMUX  vdd 0 ten out atest           coeda_tmux
CLOAD  out    0      2p
RTEST  atest  0      1meg
CTEST  atest  0      24p

* ------------------------------------------------------------------
* Second mux, switched on, from the swept source into the tester load
* ------------------------------------------------------------------

XMUX   vdd 0 ton sin mux             coeda_tmux
RMUX   mux    0      1meg
CMUX   mux    0      24p

* Every point is a new operating point with the input held by the
* wake-up logic, so noopiter goes straight to gmin stepping.
.option noopiter

.control
set numdgt=10
save v(sin) v(inp) v(out) v(mux)
dc VIN 0.2 0.7625 0.0125
wrdata model_buffer.txt v(inp) v(out) v(sin) v(mux)
.endc
