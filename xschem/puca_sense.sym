v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 -100 -80 -80 -80 {}
T {RBL} -75 -85 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {VREF} -75 -45 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {SAE} -75 -5 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {PRE_B} -75 35 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {CLAMP} -75 75 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
T {Q} 75 -85 0 1 0.2 0.2 {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=RBL dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VREF dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=SAE dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PRE_B dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=CLAMP dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=Q dir=out}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 5 0 0 0.25 0.25 {hcenter=true}
