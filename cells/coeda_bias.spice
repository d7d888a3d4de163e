* ------------------------------------------------------------------
* coeda_bias.spice   Beta-multiplier bias with start-up
* ------------------------------------------------------------------

.subckt coeda_bias VDD VSS PDA IB

* ------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------

XMPDI  pdb   PDA   VDD   VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum, two small gates
XMNDI  pdb   PDA   VSS   VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum, two small gates

* ------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------

XMN1   vgn   vgn   VSS   VSS  sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ unit, moderate inversion at 2.5 uA
XMN2A  vgp   vgn   nr    VSS  sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ K = 4, one of four units
XMN2B  vgp   vgn   nr    VSS  sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ K = 4, one of four units
XMN2C  vgp   vgn   nr    VSS  sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ K = 4, one of four units
XMN2D  vgp   vgn   nr    VSS  sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ K = 4, one of four units
XMP3   vgp   vgp   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=8    L=2    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ lvt keeps XMN2 saturated at 1.62 V, -40 C
XMP4   vgn   vgp   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=8    L=2    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ matches XMP3
XR1    nr    VSS   VSS        sky130_fd_pr__res_high_po_0p69 l=65                                             $ about 30 kohm, 2.4 uA a branch at tt

* ------------------------------------------------------------------
* Output sink
* ------------------------------------------------------------------

XMO1   IB    vgn   VSS   VSS  sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ two units, IB twice the branch
XMO2   IB    vgn   VSS   VSS  sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ two units, IB twice the branch

* ------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------

* run and sup form a latch that only the reference current can clear,
* so the start-up carries no current once the reference runs. Power-down
* and a rising supply both leave run low and sup high, which arms it.
XMSR   run   vgp   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1    ad=0.244 as=0.244 pd=2.26  ps=2.26   $ a fifth of the branch, raises run in 50 ns
XMSD   run   sup   VSS   VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=8    ad=0.122 as=0.122 pd=1.42  ps=1.42   $ long, so XMSR overrides it
XMSU   sup   run   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8    ad=0.122 as=0.122 pd=1.42  ps=1.42   $ long, so XMSC overrides it
XMSC   sup   vgn   VSS   VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ twice the XMN1 current clears sup
XMSI   vgp   sup   inj   VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=4    ad=0.122 as=0.122 pd=1.42  ps=1.42   $ injection, long to limit the overshoot
XMSE   inj   pdb   VSS   VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ opens the injection path in power-down

* The two capacitors set the latch at power-up. Without them leakage can
* power it up cleared, and the reference then stays dead after a slow ramp.
XCSU   VDD   sup        sky130_fd_pr__cap_mim_m3_1 W=7 L=7                                                 $ about 100 fF, lifts sup with VDD
XCRN   run   VSS        sky130_fd_pr__cap_mim_m3_1 W=5 L=5                                                 $ about 50 fF, holds run low

* ------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------

XMPN   vgn   PDA   VSS   VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ grounds vgn, core and IB off
XMPP   vgp   pdb   VDD   VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ lifts vgp, PMOS mirror off
XMPR   run   PDA   VSS   VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ arms the start-up for release
XMPI   inj   pdb   VDD   VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ injection node to VDD, so XMSI carries nothing

.ends coeda_bias
