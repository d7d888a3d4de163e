* ------------------------------------------------------------------
* coeda_opamp.spice   Two-stage Miller buffer with power-down
* ------------------------------------------------------------------

.subckt coeda_opamp VDD VSS INP INN OUT IB PDA VREFL

* ------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------

XMINVN  PDB  PDA  VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the clamp gates
XMINVP  PDB  PDA  VDD  VDD  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice the NMOS for equal edges

* ------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------

* IB is one 5 uA unit (W = 12). Every mirror below keeps L = 1 and
* the same current density, so each ratio is a width ratio.
XMB     IB    IB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=12   L=1    nf=2  ad=2.61  as=2.61  pd=18.6 ps=18.6  $ wide, so IB stays at 0.45 V or more at ss for the bias sink
XMT     TAIL  IB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=30   L=1    nf=5  ad=5.22  as=5.22  pd=36.6 ps=36.6  $ 12.5 uA tail for GBW and slew at ss, 0.1 V over Vdsat at the top
XMBN    BIASN IB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=24   L=1    nf=4  ad=5.22  as=6.96  pd=36.6 ps=48.8  $ 10 uA, so the sinks' gate line settles within the wake sequence
XMBC    CASN  IB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=3    L=1    nf=1  ad=0.87  as=0.87  pd=6.58 ps=6.58  $ 1.25 uA into the cascode diode
XMND    BIASN BIASN VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=22   L=9    nf=2  ad=3.19  as=6.38  pd=22.6 ps=45.2  $ each sink takes 20/22 of its 10 uA
XMCD    CASN  CASN VSS  VSS  sky130_fd_pr__nfet_01v8     W=1    L=2    nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ standard Vt, so the lvt cascodes leave 0.19 to 0.24 V on the sinks

* ------------------------------------------------------------------
* Input pair and folded cascode
* ------------------------------------------------------------------

* The pair folds into NMOS sinks because a plain NMOS mirror leaves
* the pair in triode at INP = 0.2 V in the fast corner at 85 C.
XM1     FOLD1 INN  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=360  L=1    nf=18 ad=52.2  as=58.0  pd=383  ps=426   $ 0.81 mV pair offset at one sigma, weak inversion keeps its gate load small
XM2     FOLD2 INPI TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=360  L=1    nf=18 ad=52.2  as=58.0  pd=383  ps=426   $ matches XM1, same n-well at TAIL
XMN1    FOLD1 BIASN VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=20   L=9    nf=2  ad=2.9   as=5.8   pd=20.6 ps=41.2  $ long, so its gm stays under the pair's, 0.45 mV offset share at tt
XMN2    FOLD2 BIASN VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=20   L=9    nf=2  ad=2.9   as=5.8   pd=20.6 ps=41.2  $ matches XMN1
XMC1    MIRROR CASN FOLD1 VSS sky130_fd_pr__nfet_01v8_lvt W=10  L=0.5  nf=1  ad=2.9   as=2.9   pd=20.6 ps=20.6  $ low Vgs so STAGE1 can sit at 0.4 V
XMC2    STAGE1 CASN FOLD2 VSS sky130_fd_pr__nfet_01v8_lvt W=10  L=0.5  nf=1  ad=2.9   as=2.9   pd=20.6 ps=20.6  $ matches XMC1
XMP1    MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8    W=9    L=3.5  nf=2  ad=2.61  as=2.61  pd=19.2 ps=19.2  $ 0.36 mV offset share at tt, pole near 12 MHz
XMP2    STAGE1 MIRROR VDD VDD sky130_fd_pr__pfet_01v8    W=9    L=3.5  nf=2  ad=2.61  as=2.61  pd=19.2 ps=19.2  $ matches XMP1

* ------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------

XM6     OUT  STAGE1 VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=200  L=0.5  nf=20 ad=29    as=31.9  pd=206  ps=227   $ near weak inversion for gm, saturated at OUT = 0.2 V
XM7     OUT  IB    VDD  VDD  sky130_fd_pr__pfet_01v8     W=144  L=1    nf=24 ad=21.8  as=21.8  pd=151  ps=151   $ 60 uA, set by phase margin into the tester load
XRZ     STAGE1 ZERO VSS      sky130_fd_pr__res_high_po_0p69 l=22                                                $ about 11 kohm, zero near the tester-load pole
XCC     ZERO OUT             sky130_fd_pr__cap_mim_m3_1 w=42 l=42                                               $ 3.5 pF against the pair's gm, sets GBW near 8 MHz at tt

* ------------------------------------------------------------------
* Wake-up sequence
* ------------------------------------------------------------------

* After release a small mirror of IB charges CRDY. Until it crosses the
* inverter threshold the input is held at VREFL and OUT is parked there,
* so the buffer wakes into its code-0 state whatever the code, and then
* steps to the code as in normal use.
XMRC    WRC   IB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=1    L=1    nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ 0.4 uA, ready about 0.4 us after the bias at tt
XCRDY   WRC   VSS            sky130_fd_pr__cap_mim_m3_1 w=13 l=13                                               $ about 0.35 pF
XMRD    WRC   PDA  VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ empties CRDY in power-down
XMRN1   RDYB  WRC  VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRP1   RDYB  WRC  VDD  VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ threshold near VDD / 2
XMRN2   RDY   RDYB VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRP2   RDY   RDYB VDD  VDD  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIS    INP   INSEL INPI VSS sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58  $ input switch, lvt, 4.4 kohm with XMISP at the top of the range at ss
XMISP   INP   INHOLD INPI VDD sky130_fd_pr__pfet_01v8_lvt W=2   L=0.35 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58  $ with XMIS a transmission gate, so the switch holds as VDD dips
XMIH    INPI  INHOLD VREFL VSS sky130_fd_pr__nfet_01v8    W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds the input at VREFL until OUT is let go
* While the input is held, a copy of the output stage at 0.42 scale sets
* STAGE1 at the gate voltage that carries XM7's current, so the loop
* starts from its working point when OUT is let go.
XMRSW   RSRC  RDY  VDD  VDD  sky130_fd_pr__pfet_01v8     W=8    L=0.15 nf=1  ad=2.32  as=2.32  pd=16.6 ps=16.6  $ replica supply, off once ready
XM7R    SREP  IB   RSRC VDD  sky130_fd_pr__pfet_01v8     W=60   L=1    nf=10 ad=8.7   as=10.4  pd=63   ps=75.5  $ 0.42 of XM7, 25 uA during the hold
XM6R    SREP  SREP VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=52   L=0.5  nf=5  ad=9.05  as=9.05  pd=64.2 ps=64.2  $ a little under the XM7R share of XM6, so STAGE1 starts high and OUT is let go low
XMSP    STAGE1 RDYB SREP VSS sky130_fd_pr__nfet_01v8     W=2    L=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58  $ joins STAGE1 to the replica until ready
XMPO    OUT   POG  VREFL VSS sky130_fd_pr__nfet_01v8     W=64   L=0.15 nf=8  ad=9.28  as=11.6  pd=66.4 ps=83.0  $ parks OUT at VREFL until ready, 0.5 LSB at 60 uA

* XMPO's gate is let down slowly by a copy of the sink current, so the
* loop takes OUT over gradually and the channel charge goes to VREFL.
XMOP    POG   RDY  VDD  VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOS    POG   RDY  POS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOI    POS   BIASN VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=1.5  L=9    nf=1  ad=0.44  as=0.44  pd=3.58 ps=3.58  $ 0.7 uA, so the tail settles before XMPO lets go at ss with low R

* The input is switched to the code only once XMPO is off. While XMPO
* still clamps OUT, a code step would wind the loop up and OUT would
* overshoot when XMPO lets go.
XMSN    INSEL POG  VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58  $ strong against XMSP2, so INSEL rises only with POG near 0.55 V and XMPO off
XMSP2   INSEL POG  VDD  VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1    nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHN    INHOLD INSEL VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHP    INHOLD INSEL VDD VDD sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------

* Every node is held at a rail in power-down, so a sleep of any length
* leaves the same state. STAGE1 goes to VSS, so XM6 draws nothing from
* VREFL through XMPO.
XMPG    IB    PDB  VDD  VDD  sky130_fd_pr__pfet_01v8     W=1    L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ gate line to VDD turns every mirror off
XMPM    MIRROR PDB VDD  VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
* TAIL stays at VSS until ready, so the pair cannot charge the folds
* while the sinks' gate line is still rising after release.
XMPT    TAIL  RDYB VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPF1   FOLD1 PDA  VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPF2   FOLD2 PDA  VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPBN   BIASN PDA  VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPCN   CASN  PDA  VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPS    STAGE1 PDA VSS  VSS  sky130_fd_pr__nfet_01v8     W=1    L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58

.ends coeda_opamp
