* ------------------------------------------------------------------
* coeda12_cosim.spice   Coeda12 macro with its sequencer in Icarus
* ------------------------------------------------------------------

* The routed 12-bit sequencer's gate-level netlist runs in Icarus behind
* d_cosim (make seq12 compiles it), and the analog core stays on
* transistors. The pins are read at half the supply. Each output leaves
* as a 1 ns edge between the rails and reaches the core through 1 kohm.

.include coeda12_analog.spice

.subckt coeda12_cosim VDD VSS VREFH VREFL CLK RST_N PD TEST
+       CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT ATEST DONE
.model threshold  adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2})
.model rails      dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n)
.model sequencer  d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/seq12/coeda12_seq.vvp"]

* Sequencer
APINS   [CLK RST_N PD TEST CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+       [lclk lrst_n lpd ltest lcode11 lcode10 lcode9 lcode8 lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0] threshold
ASEQ    [lclk lrst_n lpd ltest lcode11 lcode10 lcode9 lcode8 lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0]
+       [ld11 ld10 ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 lpda lten ldone] sequencer
AOUTS   [ld11 ld10 ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 lpda lten ldone]
+       [sd11 sd10 sd9 sd8 sd7 sd6 sd5 sd4 sd3 sd2 sd1 sd0 spda sten sdone] rails

* Outputs through 1 kohm
RD11    sd11   D11   1k
RD10    sd10   D10   1k
RD9     sd9    D9    1k
RD8     sd8    D8    1k
RD7     sd7    D7    1k
RD6     sd6    D6    1k
RD5     sd5    D5    1k
RD4     sd4    D4    1k
RD3     sd3    D3    1k
RD2     sd2    D2    1k
RD1     sd1    D1    1k
RD0     sd0    D0    1k
RPDA    spda   PDA    1k
RTEN    sten   TEN    1k
RDONE   sdone  DONE   1k

XANALOG VDD VSS VREFH VREFL D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 PDA TEN OUT ATEST coeda12_analog
.ends coeda12_cosim
