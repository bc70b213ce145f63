* ------------------------------------------------------------------------------
* extracted_fingers.spice  Fingers and dummies as ext2spice writes them
* ------------------------------------------------------------------------------
* pair_cell, extracted by Magic
.subckt pair_cell o1 o2 ga gb ib vdd vss
X0 t t t vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=6 ps=30 w=2 l=0.15
X1 o1 ga t vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=2 l=0.15
X2 t ga o1 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=2 l=0.15
X3 o2 gb t vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=2 l=0.15
X4 t gb o2 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=2 l=0.15
X5 t t t vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0 ps=0 w=2 l=0.15
X6 t ib vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=1 ps=5 w=2 l=0.5
X7 vss ib t vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=0.5 ps=2.5 w=2 l=0.5
X8 vdd o1 vss sky130_fd_pr__res_high_po_0p69 l=4
Cw0 o1 o2 1.5e-15
.ends pair_cell
