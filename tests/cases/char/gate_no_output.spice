* the gate without its output
.subckt almon__errmerge4_1 A B C D VGND VNB VPB VPWR
XM1 VGND A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
