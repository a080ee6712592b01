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
T {edge devices} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l2 lab=WL}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=INB}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {narrow: the wordline crosses the access threshold in about 1.5 ns at ff, so less charge is kicked into the storage nodes} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 lab=WL}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l6 lab=VNEG}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=INB}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=VNEG}
T {narrow: a slow fall lets the channel charge of the access devices leave through the driven bitline} 40 -120 0 0 0.2 0.2 {}
T {hold stacks, switched on by WLB once the wordline has crossed} 300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=0.6 pd=8.58 ps=4.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l10 lab=PS}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l11 lab=INB}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=0.6 pd=8.58 ps=4.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l13 lab=PS}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l14 lab=WL}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l15 lab=WLB}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l16 lab=VDD}
T {wide: holds the open wordline while the data bitlines rise through 16 open access devices} 440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 ad=0.3 as=0.58 pd=2.3 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l17 lab=NS}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l18 lab=VNEG}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l19 lab=INB}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l20 lab=VNEG}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.3 pd=4.58 ps=2.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l21 lab=WL}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l22 lab=NS}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l23 lab=WLB}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l24 lab=VNEG}
T {holds the closed wordline at VNEG while the write bitlines are released} 440 -120 0 0 0.2 0.2 {}
T {wordline sense} 700 -300 0 0 0.3 0.3 {}
T {wide: keeps WLB at VDD while the rising wordline pulls on it through MN4 and MP4} 740 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l26 lab=WLB}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l27 lab=WL}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l29 lab=WLB}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l31 lab=WL}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l32 lab=VSS}
T {MN1, MN2 and MN3 sit in a p-well on VNEG, isolated by deep n-well tied to VDD} 0 -20 0 0 0.2 0.2 {}
T {asleep: INB at VDD, WLB at VDD, both stacks off at the top, so only the narrow MP1 leaks to VDD} 0 10 0 0 0.2 0.2 {}
