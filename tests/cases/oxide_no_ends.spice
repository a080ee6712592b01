oxide measure test: a subckt with no end
.subckt open_cell A B
XM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
xtop a b open_cell
.end
