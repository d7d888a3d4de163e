* ------------------------------------------------------------------
* coeda_analog.spice   Coeda analog core without the logic
* ------------------------------------------------------------------

.include coeda_drv.spice
.include coeda_ladder.spice
.include coeda_bias.spice
.include coeda_opamp.spice
.include coeda_tmux.spice

.subckt coeda_analog VDD VSS VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 PDA TEN OUT ATEST
XDRV    VDD VSS D7 D6 D5 D4 D3 D2 D1 D0 G7 G6 G5 G4 G3 G2 G1 G0 coeda_drv
XLADDER VREFH VREFL G7 G6 G5 G4 G3 G2 G1 G0 VLAD VDD VSS         coeda_ladder
XBIAS   VDD VSS PDA IB                                           coeda_bias
XOPAMP  VDD VSS VLAD OUT OUT IB PDA VREFL                        coeda_opamp
XTMUX   VDD VSS TEN OUT ATEST                                    coeda_tmux
.ends coeda_analog
