v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -360 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -320 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -280 0 1 {name=p3 lab=VNEG}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=INB}
C {devices/opin.sym} -400 -200 0 0 {name=p5 lab=WL}
T {VDD to VNEG inverter} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l2 lab=WL}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=INB}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {wide: 100 fF of write wordline rises in about 0.3 ns} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 lab=WL}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l6 lab=VNEG}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=INB}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=VNEG}
T {leaks at VGS 0.2 V while its row is selected} 40 -120 0 0 0.2 0.2 {}
T {MN1 sits in a p-well on VNEG, isolated by deep n-well tied to VDD} 0 -20 0 0 0.2 0.2 {}
