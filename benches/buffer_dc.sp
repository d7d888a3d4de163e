Coeda buffer alone, OUT against its input

* ------------------------------------------------------------------
* buffer_dc.sp   Buffer's DC transfer over the output span
* ------------------------------------------------------------------

.include ../cells/coeda_bias.spice
.include ../cells/coeda_opamp.spice

* The buffer's input draws no DC current, so OUT at a code is this curve
* taken at the network's level for that code.
VDD    vdd     0       {vdd}
VREFL  refl    0       0.2
RREFL  refl    vrefl   1
VPDA   pda     0       0
VIN    inp     0       0.48

XBIAS  vdd 0 pda ib                    coeda_bias
XOPAMP vdd 0 inp out out ib pda vrefl  coeda_opamp

.option noopiter
