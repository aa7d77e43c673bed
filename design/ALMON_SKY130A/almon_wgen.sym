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
L 4 0 120 160 120 {}
L 4 0 0 0 120 {}
L 4 160 0 160 120 {}
B 5 -22.5 37.5 -17.5 42.5 {name=CLK dir=in}
L 4 -20 40 0 40 {}
T {CLK} 5 34 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=CLKD dir=in}
L 4 -20 80 0 80 {}
T {CLKD} 5 74 0 0 0.2 0.2 {}
B 5 57.5 137.5 62.5 142.5 {name=VGND dir=inout}
L 4 60 120 60 140 {}
T {VGND} 64 115 3 0 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=VNB dir=inout}
L 4 100 120 100 140 {}
T {VNB} 104 115 3 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VPB dir=inout}
L 4 100 -20 100 0 {}
T {VPB} 104 5 1 0 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=VPWR dir=inout}
L 4 60 -20 60 0 {}
T {VPWR} 64 5 1 0 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=WB dir=out}
L 4 160 40 180 40 {}
T {WB} 155 34 0 1 0.2 0.2 {}
B 5 177.5 77.5 182.5 82.5 {name=W dir=out}
L 4 160 80 180 80 {}
T {W} 155 74 0 1 0.2 0.2 {}
T {@symname} 0 -55 0 0 0.25 0.25 {}
T {@name} 0 -75 0 0 0.2 0.2 {}
