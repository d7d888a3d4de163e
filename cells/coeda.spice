* ------------------------------------------------------------------
* coeda.spice   Coeda macro, logic and analog core
* ------------------------------------------------------------------

.include coeda_analog.spice

.subckt coeda VDD VSS VREFH VREFL CLK RST_N PD TEST CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT ATEST DONE
XSEQ    VDD VSS CLK RST_N PD TEST CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+       D7 D6 D5 D4 D3 D2 D1 D0 PDA TEN DONE                      coeda_seq
XANALOG VDD VSS VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 PDA TEN OUT ATEST coeda_analog
.ends coeda
