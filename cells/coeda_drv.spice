* ------------------------------------------------------------------
* coeda_drv.spice   Branch switch gate drivers
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* One tapered chain of three inverters
* ------------------------------------------------------------------

.subckt coeda_drv_chain VDD VSS D G
XMN1  A  D  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, light load on the logic
XMP1  A  D  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the NMOS for equal edges
XMN2  B  A  VSS VSS sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ taper of about 4.5
XMP2  B  A  VDD VDD sky130_fd_pr__pfet_01v8 W=6    L=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ off in power-down, and the 0.15 um bin leaks 37 nA/um at ff and 85 C
XMN3  G  B  VSS VSS sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=4 ad=1.32 as=1.9  pd=9.32  ps=13.9   $ 2.8 pF of switch gates in about 1 ns
XMP3  G  B  VDD VDD sky130_fd_pr__pfet_01v8 W=16   L=0.15 nf=4 ad=2.64 as=3.8  pd=17.32 ps=25.9
.ends coeda_drv_chain

* ------------------------------------------------------------------
* Eight bits, G low connects the leg to VREFH
* ------------------------------------------------------------------

.subckt coeda_drv VDD VSS D7 D6 D5 D4 D3 D2 D1 D0 G7 G6 G5 G4 G3 G2 G1 G0
X7  VDD VSS D7 G7 coeda_drv_chain
X6  VDD VSS D6 G6 coeda_drv_chain
X5  VDD VSS D5 G5 coeda_drv_chain
X4  VDD VSS D4 G4 coeda_drv_chain
X3  VDD VSS D3 G3 coeda_drv_chain
X2  VDD VSS D2 G2 coeda_drv_chain
X1  VDD VSS D1 G1 coeda_drv_chain
X0  VDD VSS D0 G0 coeda_drv_chain
.ends coeda_drv
