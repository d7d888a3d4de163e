* A cut-down extraction in Magic's form for the tests of scripts/join_fingers.py:
* one PMOS switch in four fingers whose drain alternates, one NMOS switch in two,
* a dummy, a unit resistor and a wiring capacitor.
.subckt coeda_ladder VREFH VREFL G7 B7 VSS
X0 b7 G7 VREFH VREFH sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.35
X1 VREFH G7 b7 VREFH sky130_fd_pr__pfet_01v8_lvt ad=3.1 pd=21.29 as=2.9 ps=20.29 w=20 l=0.35
X2 b7 G7 VREFH VREFH sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.35
X3 VREFH G7 b7 VREFH sky130_fd_pr__pfet_01v8_lvt ad=1.45k pd=10.145k as=2.9 ps=20.29 w=20 l=0.35
X4 VREFL G7 b7 VSS sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X5 b7 G7 VREFL VSS sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=3.1 ps=20.62 w=10 l=0.15
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X7 l0 b7 VSS sky130_fd_pr__res_high_po_5p73 l=240
Cw0 b7 VSS 1.5e-15
.ends coeda_ladder
