* the gate with a port that its cell data does not name
.subckt almon__errmerge4_1 A B C D E VGND VNB VPB VPWR X
XM1 X A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
