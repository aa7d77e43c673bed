* almon__shadowff_1 with a line that ngspice would comment out
.subckt almon__shadowff_1 CLK D VGND VNB VPB VPWR Q ERR
Xwn1 wx CLK wb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xwp1 wb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
Xwn2 VGND d3 wx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xwp2 VPWR d3 wb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
Xd3n0 d3 d2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xd3p d3 d2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
Xd2n0 VGND d1 d2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xd2p VPWR d1 d2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.55
Xd1n0 d1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xd1p d1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
Xc2n VGND clkn clkp VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2p VPWR clkn clkp VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xc1n clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1p clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xdp1 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
Xdn VGND D dn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdp0 VPWR D dn VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
%$# ~~ {{ ::
Xk1p1 k1p mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xt1n m clkn dn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk1p2 m clkn k1p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xk1n2 k1n clkp m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt1p dn clkp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xk1n1 VGND mb k1n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmn mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmp mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
Xk2p1 k2p sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xt2n s clkp mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2p2 s clkp k2p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xk2n2 k2n clkn s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2p mb clkn s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xk2n1 VGND sb k2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xqn0 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xqp Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xqn1 VGND sb Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsn sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsp sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xna mux shb Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xnb qb sh mux VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xpa mux sh Q VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
Xpb qb shb mux VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
Xqbn VGND Q qb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xqbp VPWR Q qb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xnx VGND mux ERR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xpx pm mux ERR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
Xnw ERR w VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xpw VPWR w pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xhn VGND sh shb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhp VPWR sh shb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
Xk3p1 k3p shb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
Xt3n sh w dn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xk3p2 sh w k3p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xk3n2 k3n wb sh VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xt3p dn wb sh VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xk3n1 VGND shb k3n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xw2n w wb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xw2p w wb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18
.ends
