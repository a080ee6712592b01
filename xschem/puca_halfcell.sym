v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=BL dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=WWL dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IN} -55 -45 0 0 0.2 0.2 {}
T {OUT} 55 -45 0 1 0.2 0.2 {}
T {BL} -55 -5 0 0 0.2 0.2 {}
T {WWL} -55 35 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 5 0 0 0.25 0.25 {hcenter=true}
