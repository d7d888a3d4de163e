* ------------------------------------------------------------------
* coeda_opamp.spice   Two-stage Miller buffer with power-down
* ------------------------------------------------------------------

.subckt coeda_opamp VDD VSS INP INN OUT IB PDA VREFL

* ------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------

XMINVN  PDB  PDA  VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives two small switch gates
XMINVP  PDB  PDA  VDD  VDD  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice the NMOS for equal edges

* ------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------

* IB is one 5 uA unit (W = 12). Every mirror below keeps L = 1 and
* the same current density, so each ratio is a width ratio.
XMB     IB    IB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=12   L=1    nf=2  ad=2.61  as=2.61  pd=18.6 ps=18.6  $ wide, so IB stays at 0.45 V or more at ss for the bias sink
XMT     TAIL  IB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=30   L=1    nf=5  ad=5.22  as=5.22  pd=36.6 ps=36.6  $ 12.5 uA tail for GBW and slew at ss, 0.1 V over Vdsat at the top
XMBN    BIASN IB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=6    L=1    nf=1  ad=1.74  as=1.74  pd=12.6 ps=12.6  $ 2.5 uA into the sink diode
XMBC    CASN  IB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=3    L=1    nf=1  ad=0.87  as=0.87  pd=6.58 ps=6.58  $ 1.25 uA into the cascode diode
XMND    BIASN BIASN VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=5    L=2    nf=1  ad=1.45  as=1.45  pd=10.6 ps=10.6  $ quarter of a sink
XMCD    CASN  CASN VSS  VSS  sky130_fd_pr__nfet_01v8     W=1    L=1    nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ standard Vt, so the lvt cascodes leave 0.15 V on the sinks

* ------------------------------------------------------------------
* Input pair and folded cascode
* ------------------------------------------------------------------

* The pair folds into NMOS sinks because a plain NMOS mirror leaves
* the pair in triode at INP = 0.2 V in the fast corner at 85 C.
XM1     FOLD1 INN  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=30   L=1    nf=2  ad=6.52  as=6.52  pd=45.6 ps=45.6  $ moderate inversion, gm/Id 17 at ss for GBW and slew
XM2     FOLD2 INP  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=30   L=1    nf=2  ad=6.52  as=6.52  pd=45.6 ps=45.6  $ matches XM1, own n-well at TAIL
XMN1    FOLD1 BIASN VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=20   L=2    nf=2  ad=4.35  as=4.35  pd=30.6 ps=30.6  $ 10 uA, close to the tail, so nearly all of it slews Cc
XMN2    FOLD2 BIASN VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=20   L=2    nf=2  ad=4.35  as=4.35  pd=30.6 ps=30.6  $ matches XMN1
XMC1    MIRROR CASN FOLD1 VSS sky130_fd_pr__nfet_01v8_lvt W=10  L=0.5  nf=1  ad=2.9   as=2.9   pd=20.6 ps=20.6  $ low Vgs so STAGE1 can sit at 0.4 V
XMC2    STAGE1 CASN FOLD2 VSS sky130_fd_pr__nfet_01v8_lvt W=10  L=0.5  nf=1  ad=2.9   as=2.9   pd=20.6 ps=20.6  $ matches XMC1
XMP1    MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8    W=10   L=2    nf=1  ad=2.9   as=2.9   pd=20.6 ps=20.6  $ long for output resistance, sets first-stage gain
XMP2    STAGE1 MIRROR VDD VDD sky130_fd_pr__pfet_01v8    W=10   L=2    nf=1  ad=2.9   as=2.9   pd=20.6 ps=20.6  $ matches XMP1

* ------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------

XM6     OUT  STAGE1 VSS VSS  sky130_fd_pr__nfet_01v8_lvt W=200  L=0.5  nf=10 ad=31.9  as=31.9  pd=221  ps=221   $ near weak inversion for gm, saturated at OUT = 0.2 V
XM7     OUT  IB    VDD  VDD  sky130_fd_pr__pfet_01v8     W=144  L=1    nf=24 ad=21.8  as=21.8  pd=151  ps=151   $ 60 uA, set by phase margin into the tester load
XRZ     STAGE1 ZERO VSS      sky130_fd_pr__res_high_po_0p69 l=18                                                $ about 9 kohm, zero near the tester-load pole
XCC     ZERO OUT             sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                               $ 1.9 pF, 2 V/us slew from the ss tail

* ------------------------------------------------------------------
* Power-down switches
* ------------------------------------------------------------------

XMPG    IB    PDB  VDD  VDD  sky130_fd_pr__pfet_01v8     W=1    L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ gate line to VDD turns every mirror off
XMPS    STAGE1 PDA VREFL VSS sky130_fd_pr__nfet_01v8     W=1    L=0.15 nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ parks XM6's gate at VREFL, nearer its working Vgs than VSS, so OUT races less far ahead at wake-up
XMPO    OUT   PDA  VREFL VSS sky130_fd_pr__nfet_01v8     W=2    L=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58  $ parks OUT at VREFL

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------

CWIB    IB     VSS  5f   $ gate line across six mirror devices
CWST    STAGE1 VSS  3f   $ first-stage output to the XM6 array
CWTL    TAIL   VSS  2f   $ tail to the pair well
CWBN    BIASN  VSS  2f   $ sink gate line
CWCN    CASN   VSS  2f   $ cascode gate line

.ends coeda_opamp
