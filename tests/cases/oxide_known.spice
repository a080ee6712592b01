oxide measure test: terminal waveforms with a known largest voltage
* stand-ins for the kit's devices, so that ngspice has something to simulate; the measure takes
* them by name as the kit's devices
.subckt sky130_fd_pr__nfet_01v8 d g s b
rds d s 1g
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b
rds d s 1g
.ends
.subckt puca_wldrv VDD VSS VNEG INB WL
XMN1 WL INB VNEG VNEG sky130_fd_pr__nfet_01v8
.ends

* M1: gate to drain 2.05 V at 2 ns; M2: gate to source 2.1 V at 6 ns; the driver's p-well to its
* deep n-well 2.15 V at 8 ns, its gate to source 2.05 V there; the highest net over the lowest 2.15 V
vp vp 0 1.8
vin inb 0 1.7
vn vn 0 pwl(0 -0.2 7n -0.2 8n -0.35 9n -0.2)
vg1 g1 0 pwl(0 0 1n 0 2n 1.9 3n 0)
vd1 d1 0 pwl(0 0 1n 0 2n -0.15 3n 0)
vg2 g2 0 pwl(0 1.8 5n 1.8 6n -0.3 7n 1.8)
vd2 d2 0 1.75
rwl wl 0 1k
xm1 d1 g1 0 0 sky130_fd_pr__nfet_01v8
xm2 d2 g2 vp vp sky130_fd_pr__pfet_01v8
xdrv vp 0 vn inb wl puca_wldrv
.end
