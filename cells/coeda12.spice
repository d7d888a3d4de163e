* ------------------------------------------------------------------
* coeda12.spice   Coeda12 macro, logic and analog core
* ------------------------------------------------------------------

.include coeda12_analog.spice

.subckt coeda12 VDD VSS VREFH VREFL CLK RST_N PD TEST CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT ATEST DONE
XSEQ    VDD VSS CLK RST_N PD TEST CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+       D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 PDA TEN DONE coeda12_seq
XANALOG VDD VSS VREFH VREFL D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 PDA TEN OUT ATEST coeda12_analog
.ends coeda12
