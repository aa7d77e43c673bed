v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 160 0 {}
L 4 0 80 160 80 {}
L 4 0 0 0 80 {}
L 4 160 0 160 80 {}
B 5 -22.5 37.5 -17.5 42.5 {name=A dir=in}
L 4 -20 40 0 40 {}
T {A} 5 34 0 0 0.2 0.2 {}
B 5 57.5 97.5 62.5 102.5 {name=VGND dir=inout}
L 4 60 80 60 100 {}
T {VGND} 64 75 3 0 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VNB dir=inout}
L 4 100 80 100 100 {}
T {VNB} 104 75 3 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VPB dir=inout}
L 4 100 -20 100 0 {}
T {VPB} 104 5 1 0 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=VPWR dir=inout}
L 4 60 -20 60 0 {}
T {VPWR} 64 5 1 0 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=Y dir=out}
L 4 160 40 180 40 {}
T {Y} 155 34 0 1 0.2 0.2 {}
T {@symname} 0 -55 0 0 0.25 0.25 {}
T {@name} 0 -75 0 0 0.2 0.2 {}
