v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -360 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -320 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=WEN}
C {devices/opin.sym} -400 -200 0 0 {name=p5 lab=WBL}
C {devices/opin.sym} -400 -160 0 0 {name=p6 lab=WBLB}
T {data inverter} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l2 lab=DB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=D}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 lab=DB}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=D}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
T {WBL gate and final inverter} 300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.063 as=0.122 pd=0.72 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l10 lab=WBL_N}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l11 lab=D}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad=0.063 as=0.122 pd=0.72 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l14 lab=WBL_N}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l15 lab=WEN}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN2 L=0.15 W=0.65 nf=1 mult=1 ad=0.189 as=0.0975 pd=1.88 ps=0.95 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l17 lab=WBL_N}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l18 lab=WBL_S}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l19 lab=D}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN3 L=0.15 W=0.65 nf=1 mult=1 ad=0.0975 as=0.189 pd=0.95 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l21 lab=WBL_S}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l23 lab=WEN}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP4 L=0.5 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l26 lab=WBL}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l27 lab=WBL_N}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l29 lab=WBL}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l31 lab=WBL_N}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l32 lab=VSS}
T {long: a slow release edge couples less into the wordlines and VNEG} 540 -120 0 0 0.2 0.2 {}
T {long: the data edge takes about 3 ns, so the open wordline is pushed less above VDD} 540 -220 0 0 0.2 0.2 {}
T {WBLB gate and final inverter} 800 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad=0.063 as=0.122 pd=0.72 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l34 lab=WBLB_N}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l35 lab=DB}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 ad=0.063 as=0.122 pd=0.72 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l38 lab=WBLB_N}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l39 lab=WEN}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN5 L=0.15 W=0.65 nf=1 mult=1 ad=0.189 as=0.0975 pd=1.88 ps=0.95 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l41 lab=WBLB_N}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l42 lab=WBLB_S}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l43 lab=DB}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MN6 L=0.15 W=0.65 nf=1 mult=1 ad=0.0975 as=0.189 pd=0.95 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l45 lab=WBLB_S}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l47 lab=WEN}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP7 L=0.5 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l50 lab=WBLB}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l51 lab=WBLB_N}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN7 L=0.5 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l53 lab=WBLB}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l55 lab=WBLB_N}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l56 lab=VSS}
T {long: as MN4} 1040 -120 0 0 0.2 0.2 {}
T {long: as MP4} 1040 -220 0 0 0.2 0.2 {}
