* ------------------------------------------------------------------
* coeda_tmux.spice   Transmission gate to the test pin
* ------------------------------------------------------------------

.subckt coeda_tmux VDD VSS TEN IN OUT

* ------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------

XMIN  TENB TEN VSS VSS sky130_fd_pr__nfet_01v8     W=1  L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives 20 um of PMOS gate in under 1 ns
XMIP  TENB TEN VDD VDD sky130_fd_pr__pfet_01v8     W=2  L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS for equal edges

* ------------------------------------------------------------------
* Pass devices
* ------------------------------------------------------------------

* Ron is 0.61 kohm extracted at ss, 1.62 V, -40 C and 0.7625 V, where
* the NMOS carries almost all of it. Wider devices would cut the drop but let
* the 24 pF tester load sit closer to OUT at ff (about 80 ohm there).
XMN   IN  TEN  OUT VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 $ 0.7 kohm limit at ss top of range
XMP   IN  TENB OUT VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9  as=5.8 pd=20.58 ps=41.16 $ helps below mid-scale, lvt for 0.8 V drive

.ends coeda_tmux
