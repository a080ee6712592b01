v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ULP inverter} -40 -260 0 0 0.3 0.3 {}
T {write access} 360 -260 0 0 0.3 0.3 {}
T {tt, 1.7 V, 105 C, sleep bias, drawn areas: Q 1.684 V (X1 26 mV, X2 1.684 V) or 1.0 mV (X1 1.0 mV, X2 1.363 V); about 40 pA a cell} -40 240 0 0 0.2 0.2 {}
T {areas and perimeters as Magic extracts the drawn cell: the diffusion that MN1 and MN7 share on Q is split between them; MN2 outer drain shared with the next column} -40 270 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -160 0 1 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -120 0 1 {name=p3 lab=BL}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=WWL}
C {devices/iopin.sym} -300 -40 0 1 {name=p5 lab=VDDA}
C {devices/iopin.sym} -300 0 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MN2 L=0.15 W=4 nf=2 mult=1 ad=0.87 as=0.58 pd=6.87 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l2 lab=OUT}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l3 lab=X2}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l4 lab=VSS}
T {two fingers on one X2 source, the outer VDDA drain shared with the next column; wider adds X2 n+ as fast as restoring leak} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP2 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l5 lab=X2}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l8 lab=VDDA}
T {6 um: its p+ on Q and X2 offsets the n+ leakage there; below 5 um the 1 falls under 0.9 VDDA at sf, 25 C} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 0 {name=l9 lab=OUT}
C {devices/lab_pin.sym} -20 40 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 20 70 0 0 {name=l11 lab=X1}
C {devices/lab_pin.sym} 20 40 0 0 {name=l12 lab=VSS}
T {minimum, drain shared with MN7: least n+ on the output} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l13 lab=X1}
C {devices/lab_pin.sym} -20 140 0 0 {name=l14 lab=OUT}
C {devices/lab_pin.sym} 20 170 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 140 0 0 {name=l16 lab=X1}
T {own n-well tied to X1, so its source no longer clamps X1; minimum L holds the 0 near VSS and completes a write at fs, 0 C} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MN7 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l17 lab=BL}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l18 lab=WWL}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l20 lab=VSS}
T {long L: least off leak at VGS -0.2, the largest pull-down on a stored 1 at 25 C} 460 -180 0 0 0.2 0.2 {}
