* ------------------------------------------------------------------
* coeda12_tmux.spice   Low-resistance transmission gate to the test pin
* ------------------------------------------------------------------

.subckt coeda12_tmux VDD VSS TEN IN OUT

* ------------------------------------------------------------------
* Enable inverters
* ------------------------------------------------------------------

* The sequencer's flow budgets 20 fF on TEN, and XMN's gate is about ten
* times that, so a second inverter drives XMN and TEN sees XMI1 alone.
XMI1N TENB TEN  VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off in power-down, long for leakage
XMI1P TENB TEN  VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ about 2 fF on TEN, hvt for leakage in test mode
XMI2N TENI TENB VSS VSS sky130_fd_pr__nfet_01v8     W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ XMN's gate in about 1 ns
XMI2P TENI TENB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ off in power-down, hvt for leakage

* ------------------------------------------------------------------
* Pass devices
* ------------------------------------------------------------------

* XMN carries almost the whole on-resistance at the top of the span,
* because XMP's n-well sits at VDD while its source is near 0.76 V.
XMN   IN  TENI OUT VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54  $ 53 ohm at ss, 1.62 V, -40 C and 0.7625 V, so 17 ohm is left for wiring
XMP   IN  TENB OUT VDD sky130_fd_pr__pfet_01v8_lvt W=40  L=0.35 nf=4  ad=5.8  as=8.7   pd=41.16  ps=61.74   $ its drive rises as VDD falls, unlike XMN's

.ends coeda12_tmux
