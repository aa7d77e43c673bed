* the cell's ports around a device with no model
.subckt almon__shadowff_1 CLK D VGND VNB VPB VPWR Q ERR
XM1 Q D VGND VNB sky130_fd_pr__nfet_nosuch L=0.15 W=0.42
.ends
