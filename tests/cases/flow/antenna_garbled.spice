* a made-up cell: A drives two gates, Y one gate and two drains
.subckt almon__probe_1 A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=1.3 w=0.42 l=0.15x
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3
+ pd=2.6 as=0.25 ps=2.5 w=1 l=0.25
X2 z Y VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
C0 Y VGND 0.5f
.ends
