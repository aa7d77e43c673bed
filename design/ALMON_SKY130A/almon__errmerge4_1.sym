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
L 4 0 200 160 200 {}
L 4 0 0 0 200 {}
L 4 160 0 160 200 {}
B 5 -22.5 37.5 -17.5 42.5 {name=A dir=in}
L 4 -20 40 0 40 {}
T {A} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=B dir=in}
L 4 -20 80 0 80 {}
T {B} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=C dir=in}
L 4 -20 120 0 120 {}
T {C} 5 114 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=D dir=in}
L 4 -20 160 0 160 {}
T {D} 5 154 0 0 0.2 0.2 {}
B 5 57.5 217.5 62.5 222.5 {name=VGND dir=inout}
L 4 60 200 60 220 {}
T {VGND} 64 195 3 0 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=VNB dir=inout}
L 4 100 200 100 220 {}
T {VNB} 104 195 3 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VPB dir=inout}
L 4 100 -20 100 0 {}
T {VPB} 104 5 1 0 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=VPWR dir=inout}
L 4 60 -20 60 0 {}
T {VPWR} 64 5 1 0 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=X dir=out}
L 4 160 40 180 40 {}
T {X} 155 34 0 1 0.2 0.2 {}
T {@symname} 0 -55 0 0 0.25 0.25 {}
T {@name} 0 -75 0 0 0.2 0.2 {}
