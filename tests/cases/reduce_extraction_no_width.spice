* a device without its width
.subckt cell A B VSS
X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 l=0.15
C1 A VSS 1e-15
.ends cell
