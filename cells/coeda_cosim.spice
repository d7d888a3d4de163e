* ------------------------------------------------------------------
* coeda_cosim.spice   Coeda macro with its sequencer in Icarus
* ------------------------------------------------------------------

* The routed sequencer's gate-level netlist runs in Icarus behind
* d_cosim (make seq compiles it), and the analog core stays on
* transistors. The pins are read at half the supply. Each output leaves
* as a 1 ns edge between the rails and reaches the core through 1 kohm,
* as the benches drive every digital input.

.include coeda_analog.spice

.subckt coeda_cosim VDD VSS VREFH VREFL CLK RST_N PD TEST CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT ATEST DONE
.model threshold  adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2})
.model rails      dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n)
.model sequencer  d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/seq/coeda_seq.vvp"]

* Sequencer
APINS   [CLK RST_N PD TEST CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+       [lclk lrst_n lpd ltest lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0] threshold
ASEQ    [lclk lrst_n lpd ltest lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0]
+       [ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 lpda lten ldone] sequencer
AOUTS   [ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 lpda lten ldone]
+       [sd7 sd6 sd5 sd4 sd3 sd2 sd1 sd0 spda sten sdone] rails

* Outputs through 1 kohm
RD7     sd7    D7     1k
RD6     sd6    D6     1k
RD5     sd5    D5     1k
RD4     sd4    D4     1k
RD3     sd3    D3     1k
RD2     sd2    D2     1k
RD1     sd1    D1     1k
RD0     sd0    D0     1k
RPDA    spda   PDA    1k
RTEN    sten   TEN    1k
RDONE   sdone  DONE   1k

XANALOG VDD VSS VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 PDA TEN OUT ATEST coeda_analog
.ends coeda_cosim
