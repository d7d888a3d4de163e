* ------------------------------------------------------------------
* coeda12_analog.spice   Coeda12 analog core without the logic
* ------------------------------------------------------------------

* Leaf cells come from the sign-off configuration, which supplies
* their netlists to every deck that includes this level.

.subckt coeda12_analog VDD VSS VREFH VREFL D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 PDA TEN OUT ATEST
XDRV    VDD VSS D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+       G11 G10 G9 G8 G7 G6 G5 G4 G3 G2 G1 G0 coeda12_drv
XLADDER VREFH VREFL G11 G10 G9 G8 G7 G6 G5 G4 G3 G2 G1 G0 VLAD VDD VSS
+       coeda12_ladder
XBIAS   VDD VSS PDA IB                   coeda_bias
XOPAMP  VDD VSS VLAD OUT OUT IB PDA VREFL coeda_opamp
XTMUX   VDD VSS TEN OUT ATEST            coeda12_tmux

* Wiring until the core is drawn: about 1 mm of metal 2 from the network's
* output to the buffer, and as much from OUT to the mux and the pin
CWLAD   VLAD VSS 0.1p
CWOUT   OUT  VSS 0.1p
.ends coeda12_analog
