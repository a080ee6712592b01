v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two alike ULP halves, Q and QB cross-coupled} -120 -260 0 0 0.3 0.3 {}
T {read port} 560 -260 0 0 0.3 0.3 {}
T {two fingers of 1.5 um: a fresh 1 of 0.82 V at fs, 0 C, 1.62 V leaves N9 in weak inversion, and at this width rbl falls to 0.05 V by the strobe (0.12 V under fifteen 0s)} 660 -60 0 0 0.2 0.2 {}
T {drain on rbl: kept narrow, it is one of 16 on the bitline; the drain contact is shared with the next row} 660 -180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -200 0 1 {name=p1 lab=WWL}
C {devices/iopin.sym} -400 -160 0 1 {name=p2 lab=RWL}
C {devices/iopin.sym} -400 -120 0 1 {name=p3 lab=WBL}
C {devices/iopin.sym} -400 -80 0 1 {name=p4 lab=WBLB}
C {devices/iopin.sym} -400 -40 0 1 {name=p5 lab=RBL}
C {devices/iopin.sym} -400 0 0 1 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 40 0 1 {name=p7 lab=VSS}
C {puca_halfcell.sym} 0 -120 0 0 {name=xa}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l1 lab=QB}
C {devices/lab_pin.sym} 80 -160 0 1 {name=l2 lab=Q}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l3 lab=WBL}
C {devices/lab_pin.sym} -80 -80 0 0 {name=l4 lab=WWL}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l6 lab=VSS}
C {puca_halfcell.sym} 0 120 0 0 {name=xb}
C {devices/lab_pin.sym} -80 80 0 0 {name=l7 lab=Q}
C {devices/lab_pin.sym} 80 80 0 1 {name=l8 lab=QB}
C {devices/lab_pin.sym} -80 120 0 0 {name=l9 lab=WBLB}
C {devices/lab_pin.sym} -80 160 0 0 {name=l10 lab=WWL}
C {devices/lab_pin.sym} 0 40 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 0 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MN10 L=0.15 W=0.84 nf=1 mult=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l13 lab=RBL}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l14 lab=RWL}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l15 lab=RS}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MN9 L=0.15 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l17 lab=RS}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l20 lab=VSS}
