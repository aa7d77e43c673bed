* garbled netlist
.subckt garbled A Y VGND VNB VPB VPWR
Xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42
R1 A Y 1k
Xq Y A VPWR VPB w=0.55 l=0.15
.ends
