* two fingers of one device, one single device, two nets coupled to each other and to ground
.subckt cell A B G VSS
X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X2 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X3 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=0.15
C1 A VSS 2e-15
C2 A B 1e-15
C3 B
+ VSS 3e-15
C4 B A 0.5e-15
.ends cell
