v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 4 -100 -100 -80 -100 {}
T {STREN} -75 -105 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {CODE0} -75 -65 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {CODE1} -75 -25 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {CODE2} -75 15 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {CODE3} -75 55 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {CODE4} -75 95 0 0 0.2 0.2 {}
L 4 80 -100 100 -100 {}
T {VREF} 75 -105 0 1 0.2 0.2 {}
L 4 0 -160 0 -140 {}
L 4 0 160 0 140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=STREN dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CODE0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CODE1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CODE2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=CODE3 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=CODE4 dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=VREF dir=out}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 5 0 0 0.25 0.25 {hcenter=true}
