* deliberate failing size: the pull-up of the kit dlygate4sd3_1
.subckt ss_bin A Y VGND VNB VPB VPWR
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
Xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
