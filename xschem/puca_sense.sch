v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -160 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -120 0 1 {name=p3 lab=RBL}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=SAE}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=PRE_B}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=CLAMP}
C {devices/opin.sym} -400 80 0 1 {name=p8 lab=Q}
T {bitline} -40 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=PRE_B}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=RBL}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {restores a fully discharged rbl within the low phase} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 lab=RBL}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=CLAMP}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=VSS}
T {minimum: least diffusion on rbl} 60 -220 0 0 0.2 0.2 {}
T {strongarm latch} 560 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l10 lab=SAEI}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l11 lab=OR}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l14 lab=OV}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l15 lab=OR}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l18 lab=OR}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l19 lab=OV}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l22 lab=SAEI}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l23 lab=OV}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.15 pd=2.58 ps=2.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l25 lab=OR}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l26 lab=OV}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l27 lab=DR}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.15 pd=2.58 ps=2.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l29 lab=OV}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l30 lab=OR}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l31 lab=DV}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l34 lab=SAEI}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l35 lab=DR}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l36 lab=VDD}
T {resets the input drains to clear the last decision} 660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l38 lab=SAEI}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l39 lab=DV}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MN3 L=0.3 W=1 nf=1 mult=1 ad=0.15 as=0.29 pd=2.3 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l41 lab=DR}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l42 lab=RBL}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l43 lab=TAIL}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l44 lab=VSS}
T {nmos pair: both inputs sit near vdd. small gate area keeps the kickback on rbl and vref low} 960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MN4 L=0.3 W=1 nf=1 mult=1 ad=0.15 as=0.29 pd=2.3 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l45 lab=DV}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l46 lab=VREF}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l47 lab=TAIL}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -30 0 0 {name=l49 lab=TAIL}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l50 lab=SAEI}
C {devices/lab_pin.sym} 1070 30 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l52 lab=VSS}
T {output latch, set by ov and reset by or} 1860 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -600 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -630 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l54 lab=OV}
C {devices/lab_pin.sym} 1920 -570 0 0 {name=l55 lab=QS}
C {devices/lab_pin.sym} 1920 -600 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -630 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l58 lab=QR}
C {devices/lab_pin.sym} 2220 -570 0 0 {name=l59 lab=QS}
C {devices/lab_pin.sym} 2220 -600 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=MN6 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.126 pd=2.26 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l61 lab=QS}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l62 lab=OV}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l63 lab=NS}
C {devices/lab_pin.sym} 1920 -400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=MN7 L=0.15 W=0.84 nf=1 mult=1 ad=0.126 as=0.244 pd=1.98 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l65 lab=NS}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l66 lab=QR}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -600 0 0 {name=MP9 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -630 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2480 -600 0 0 {name=l70 lab=OR}
C {devices/lab_pin.sym} 2520 -570 0 0 {name=l71 lab=QR}
C {devices/lab_pin.sym} 2520 -600 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -630 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l74 lab=QS}
C {devices/lab_pin.sym} 2820 -570 0 0 {name=l75 lab=QR}
C {devices/lab_pin.sym} 2820 -600 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -400 0 0 {name=MN8 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.126 pd=2.26 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -430 0 0 {name=l77 lab=QR}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l78 lab=OR}
C {devices/lab_pin.sym} 2520 -370 0 0 {name=l79 lab=NR}
C {devices/lab_pin.sym} 2520 -400 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -200 0 0 {name=MN9 L=0.15 W=0.84 nf=1 mult=1 ad=0.126 as=0.244 pd=1.98 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -230 0 0 {name=l81 lab=NR}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l82 lab=QS}
C {devices/lab_pin.sym} 2520 -170 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2520 -200 0 0 {name=l84 lab=VSS}
T {output} 3060 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -600 0 0 {name=MP11 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -630 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 3080 -600 0 0 {name=l86 lab=QR}
C {devices/lab_pin.sym} 3120 -570 0 0 {name=l87 lab=Q}
C {devices/lab_pin.sym} 3120 -600 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -400 0 0 {name=MN10 L=0.15 W=0.65 nf=1 mult=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -430 0 0 {name=l89 lab=Q}
C {devices/lab_pin.sym} 3080 -400 0 0 {name=l90 lab=QR}
C {devices/lab_pin.sym} 3120 -370 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 3120 -400 0 0 {name=l92 lab=VSS}
T {strobe buffer} 3400 -660 0 0 0.3 0.3 {}
T {a sharp local edge: one input pin strobes 16 latches, and under mismatch a slow strobe left a latch stuck at 1} 3460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -600 0 0 {name=MP12 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -630 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l94 lab=SAE}
C {devices/lab_pin.sym} 3420 -570 0 0 {name=l95 lab=SAEB}
C {devices/lab_pin.sym} 3420 -600 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -400 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -430 0 0 {name=l97 lab=SAEB}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l98 lab=SAE}
C {devices/lab_pin.sym} 3420 -370 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 3420 -400 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -600 0 0 {name=MP13 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -630 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 3680 -600 0 0 {name=l102 lab=SAEB}
C {devices/lab_pin.sym} 3720 -570 0 0 {name=l103 lab=SAEI}
C {devices/lab_pin.sym} 3720 -600 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -400 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -430 0 0 {name=l105 lab=SAEI}
C {devices/lab_pin.sym} 3680 -400 0 0 {name=l106 lab=SAEB}
C {devices/lab_pin.sym} 3720 -370 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 3720 -400 0 0 {name=l108 lab=VSS}
