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
L 4 0 160 160 160 {}
L 4 0 0 0 160 {}
L 4 160 0 160 160 {}
B 5 -22.5 37.5 -17.5 42.5 {name=DN dir=in}
L 4 -20 40 0 40 {}
T {DN} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=W dir=in}
L 4 -20 80 0 80 {}
T {W} 5 74 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=WB dir=in}
L 4 -20 120 0 120 {}
T {WB} 5 114 0 0 0.2 0.2 {}
B 5 57.5 177.5 62.5 182.5 {name=VGND dir=inout}
L 4 60 160 60 180 {}
T {VGND} 64 155 3 0 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=VNB dir=inout}
L 4 100 160 100 180 {}
T {VNB} 104 155 3 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VPB dir=inout}
L 4 100 -20 100 0 {}
T {VPB} 104 5 1 0 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=VPWR dir=inout}
L 4 60 -20 60 0 {}
T {VPWR} 64 5 1 0 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=SH dir=out}
L 4 160 40 180 40 {}
T {SH} 155 34 0 1 0.2 0.2 {}
B 5 177.5 77.5 182.5 82.5 {name=SHB dir=out}
L 4 160 80 180 80 {}
T {SHB} 155 74 0 1 0.2 0.2 {}
T {@symname} 0 -55 0 0 0.25 0.25 {}
T {@name} 0 -75 0 0 0.2 0.2 {}
