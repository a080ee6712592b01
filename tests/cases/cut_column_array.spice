* two rows of two columns, flat, with a device of the wires and a shared load
.subckt arr WWL0 WWL1 RWL0 RWL1 WBL0 WBL1 WBLB0 WBLB1 RBL0 RBL1
+ VDDA VSS
X0 WBL0 WWL0 xcell_0_0_q VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=1 nf=1
X1 WBL1 WWL0 xcell_0_1_q VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=1 nf=1
X2 WBLB1 WWL1 xcell_1_1_qb VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=1 nf=1
X3 VDDA xcell_1_1_q xcell_1_1_xa_x2 VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.87 as=0.58 ps=4.58 w=4 l=0.15 nf=2
X4 RBL0 RWL1 xcell_1_0_rs VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.84 l=0.15 nf=1
cg0 RBL1 VSS 3e-14
cg1 WWL0 VSS 4e-14
cg2 xcell_1_0_q VSS 1e-15
cg3 VDDA VSS 2e-12
rwire RWL0 RWL1 10
.ends arr
