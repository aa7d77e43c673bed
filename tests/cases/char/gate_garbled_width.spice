* the gate with one device width that numparam cannot read
.subckt almon__errmerge4_1 A B C D VGND VNB VPB VPWR X
Xan y1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xap m1 A y1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
Xbn VGND B y1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbp VPWR B m1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0x2 l=0.25
Xn1 n y1 X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp1 X y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xn2 VGND y2 n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp2 VPWR y2 X VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xdn y2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdp m2 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
Xcn VGND C y2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcp y2 C m2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
.ends
