* ------------------------------------------------------------------
* coeda_analog.spice   Coeda analog core without the logic
* ------------------------------------------------------------------

* Leaf cells come from the sign-off configuration, which supplies
* their netlists to every deck that includes this level.

.subckt coeda_analog VDD VSS VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 PDA TEN OUT ATEST
XDRV    VDD VSS D7 D6 D5 D4 D3 D2 D1 D0 G7 G6 G5 G4 G3 G2 G1 G0 coeda_drv
XLADDER VREFH VREFL G7 G6 G5 G4 G3 G2 G1 G0 VLAD VDD VSS         coeda_ladder
XBIAS   VDD VSS PDA IB                                           coeda_bias
XOPAMP  VDD VSS VLAD OUT OUT IB PDA VREFL                        coeda_opamp
XTMUX   VDD VSS TEN OUT ATEST                                    coeda_tmux
.ends coeda_analog
