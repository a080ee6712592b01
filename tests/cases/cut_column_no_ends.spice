* the cell is cut short
.subckt arr WWL0 WBL0 WBL1 VDDA VSS
X0 WBL0 WWL0 xcell_0_0_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
