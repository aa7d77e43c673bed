v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=D}
C {opin.sym} -120 -400 0 0 {name=p3 lab=Q}
C {opin.sym} -120 -360 0 0 {name=p4 lab=DN}
C {opin.sym} -120 -320 0 0 {name=p9 lab=S}
C {iopin.sym} -120 -160 0 0 {name=p5 lab=VGND}
C {iopin.sym} -120 -120 0 0 {name=p6 lab=VNB}
C {iopin.sym} -120 -80 0 0 {name=p7 lab=VPB}
C {iopin.sym} -120 -40 0 0 {name=p8 lab=VPWR}
T {clock inverters} 40 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -310 0 0 {name=Mc1p
W=0.64
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 -340 120 -360 {lab=VPWR}
C {lab_pin.sym} 120 -360 3 1 {name=l1 sig_type=std_logic lab=VPWR}
N 120 -280 120 -260 {lab=clkn}
C {lab_pin.sym} 120 -260 1 1 {name=l2 sig_type=std_logic lab=clkn}
N 80 -310 60 -310 {lab=CLK}
C {lab_pin.sym} 60 -310 0 0 {name=l3 sig_type=std_logic lab=CLK}
N 120 -310 140 -310 {lab=VPB}
C {lab_pin.sym} 140 -310 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=Mc1n
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -210 120 -230 {lab=clkn}
C {lab_pin.sym} 120 -230 3 1 {name=l5 sig_type=std_logic lab=clkn}
N 120 -150 120 -130 {lab=VGND}
C {lab_pin.sym} 120 -130 1 1 {name=l6 sig_type=std_logic lab=VGND}
N 80 -180 60 -180 {lab=CLK}
C {lab_pin.sym} 60 -180 0 0 {name=l7 sig_type=std_logic lab=CLK}
N 120 -180 140 -180 {lab=VNB}
C {lab_pin.sym} 140 -180 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -310 0 0 {name=Mc2p
W=0.64
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 280 -340 280 -360 {lab=VPWR}
C {lab_pin.sym} 280 -360 3 1 {name=l9 sig_type=std_logic lab=VPWR}
N 280 -280 280 -260 {lab=clkp}
C {lab_pin.sym} 280 -260 1 1 {name=l10 sig_type=std_logic lab=clkp}
N 240 -310 220 -310 {lab=clkn}
C {lab_pin.sym} 220 -310 0 0 {name=l11 sig_type=std_logic lab=clkn}
N 280 -310 300 -310 {lab=VPB}
C {lab_pin.sym} 300 -310 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 260 -180 0 0 {name=Mc2n
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 280 -210 280 -230 {lab=clkp}
C {lab_pin.sym} 280 -230 3 1 {name=l13 sig_type=std_logic lab=clkp}
N 280 -150 280 -130 {lab=VGND}
C {lab_pin.sym} 280 -130 1 1 {name=l14 sig_type=std_logic lab=VGND}
N 240 -180 220 -180 {lab=clkn}
C {lab_pin.sym} 220 -180 0 0 {name=l15 sig_type=std_logic lab=clkn}
N 280 -180 300 -180 {lab=VNB}
C {lab_pin.sym} 300 -180 0 1 {name=l16 sig_type=std_logic lab=VNB}
T {input inverter} 440 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -310 0 0 {name=Mdp
W=1.0
L=0.2
nf=1
mult=2
model=pfet_01v8_hvt
spiceprefix=X
}
N 520 -340 520 -360 {lab=VPWR}
C {lab_pin.sym} 520 -360 3 1 {name=l17 sig_type=std_logic lab=VPWR}
N 520 -280 520 -260 {lab=DN}
C {lab_pin.sym} 520 -260 1 1 {name=l18 sig_type=std_logic lab=DN}
N 480 -310 460 -310 {lab=D}
C {lab_pin.sym} 460 -310 0 0 {name=l19 sig_type=std_logic lab=D}
N 520 -310 540 -310 {lab=VPB}
C {lab_pin.sym} 540 -310 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -180 0 0 {name=Mdn
W=0.42
L=0.15
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 520 -210 520 -230 {lab=DN}
C {lab_pin.sym} 520 -230 3 1 {name=l21 sig_type=std_logic lab=DN}
N 520 -150 520 -130 {lab=VGND}
C {lab_pin.sym} 520 -130 1 1 {name=l22 sig_type=std_logic lab=VGND}
N 480 -180 460 -180 {lab=D}
C {lab_pin.sym} 460 -180 0 0 {name=l23 sig_type=std_logic lab=D}
N 520 -180 540 -180 {lab=VNB}
C {lab_pin.sym} 540 -180 0 1 {name=l24 sig_type=std_logic lab=VNB}
T {master latch} 680 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 740 -310 0 0 {name=Mt1p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 760 -340 760 -360 {lab=m}
C {lab_pin.sym} 760 -360 3 1 {name=l25 sig_type=std_logic lab=m}
N 760 -280 760 -260 {lab=DN}
C {lab_pin.sym} 760 -260 1 1 {name=l26 sig_type=std_logic lab=DN}
N 720 -310 700 -310 {lab=clkp}
C {lab_pin.sym} 700 -310 0 0 {name=l27 sig_type=std_logic lab=clkp}
N 760 -310 780 -310 {lab=VPB}
C {lab_pin.sym} 780 -310 0 1 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 740 -180 0 0 {name=Mt1n
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 760 -210 760 -230 {lab=DN}
C {lab_pin.sym} 760 -230 3 1 {name=l29 sig_type=std_logic lab=DN}
N 760 -150 760 -130 {lab=m}
C {lab_pin.sym} 760 -130 1 1 {name=l30 sig_type=std_logic lab=m}
N 720 -180 700 -180 {lab=clkn}
C {lab_pin.sym} 700 -180 0 0 {name=l31 sig_type=std_logic lab=clkn}
N 760 -180 780 -180 {lab=VNB}
C {lab_pin.sym} 780 -180 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -310 0 0 {name=Mmp
W=0.75
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 920 -340 920 -360 {lab=VPWR}
C {lab_pin.sym} 920 -360 3 1 {name=l33 sig_type=std_logic lab=VPWR}
N 920 -280 920 -260 {lab=mb}
C {lab_pin.sym} 920 -260 1 1 {name=l34 sig_type=std_logic lab=mb}
N 880 -310 860 -310 {lab=m}
C {lab_pin.sym} 860 -310 0 0 {name=l35 sig_type=std_logic lab=m}
N 920 -310 940 -310 {lab=VPB}
C {lab_pin.sym} 940 -310 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=Mmn
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -210 920 -230 {lab=mb}
C {lab_pin.sym} 920 -230 3 1 {name=l37 sig_type=std_logic lab=mb}
N 920 -150 920 -130 {lab=VGND}
C {lab_pin.sym} 920 -130 1 1 {name=l38 sig_type=std_logic lab=VGND}
N 880 -180 860 -180 {lab=m}
C {lab_pin.sym} 860 -180 0 0 {name=l39 sig_type=std_logic lab=m}
N 920 -180 940 -180 {lab=VNB}
C {lab_pin.sym} 940 -180 0 1 {name=l40 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -440 0 0 {name=Mmk1p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1080 -470 1080 -490 {lab=VPWR}
C {lab_pin.sym} 1080 -490 3 1 {name=l41 sig_type=std_logic lab=VPWR}
N 1080 -410 1080 -390 {lab=mkp}
C {lab_pin.sym} 1080 -390 1 1 {name=l42 sig_type=std_logic lab=mkp}
N 1040 -440 1020 -440 {lab=mb}
C {lab_pin.sym} 1020 -440 0 0 {name=l43 sig_type=std_logic lab=mb}
N 1080 -440 1100 -440 {lab=VPB}
C {lab_pin.sym} 1100 -440 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -310 0 0 {name=Mmk2p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1080 -340 1080 -360 {lab=mkp}
C {lab_pin.sym} 1080 -360 3 1 {name=l45 sig_type=std_logic lab=mkp}
N 1080 -280 1080 -260 {lab=m}
C {lab_pin.sym} 1080 -260 1 1 {name=l46 sig_type=std_logic lab=m}
N 1040 -310 1020 -310 {lab=clkn}
C {lab_pin.sym} 1020 -310 0 0 {name=l47 sig_type=std_logic lab=clkn}
N 1080 -310 1100 -310 {lab=VPB}
C {lab_pin.sym} 1100 -310 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -180 0 0 {name=Mmk2n
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1080 -210 1080 -230 {lab=m}
C {lab_pin.sym} 1080 -230 3 1 {name=l49 sig_type=std_logic lab=m}
N 1080 -150 1080 -130 {lab=mkn}
C {lab_pin.sym} 1080 -130 1 1 {name=l50 sig_type=std_logic lab=mkn}
N 1040 -180 1020 -180 {lab=clkp}
C {lab_pin.sym} 1020 -180 0 0 {name=l51 sig_type=std_logic lab=clkp}
N 1080 -180 1100 -180 {lab=VNB}
C {lab_pin.sym} 1100 -180 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -50 0 0 {name=Mmk1n
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1080 -80 1080 -100 {lab=mkn}
C {lab_pin.sym} 1080 -100 3 1 {name=l53 sig_type=std_logic lab=mkn}
N 1080 -20 1080 0 {lab=VGND}
C {lab_pin.sym} 1080 0 1 1 {name=l54 sig_type=std_logic lab=VGND}
N 1040 -50 1020 -50 {lab=mb}
C {lab_pin.sym} 1020 -50 0 0 {name=l55 sig_type=std_logic lab=mb}
N 1080 -50 1100 -50 {lab=VNB}
C {lab_pin.sym} 1100 -50 0 1 {name=l56 sig_type=std_logic lab=VNB}
T {slave latch} 1240 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -310 0 0 {name=Mt2p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1320 -340 1320 -360 {lab=S}
C {lab_pin.sym} 1320 -360 3 1 {name=l57 sig_type=std_logic lab=S}
N 1320 -280 1320 -260 {lab=mb}
C {lab_pin.sym} 1320 -260 1 1 {name=l58 sig_type=std_logic lab=mb}
N 1280 -310 1260 -310 {lab=clkn}
C {lab_pin.sym} 1260 -310 0 0 {name=l59 sig_type=std_logic lab=clkn}
N 1320 -310 1340 -310 {lab=VPB}
C {lab_pin.sym} 1340 -310 0 1 {name=l60 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -180 0 0 {name=Mt2n
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1320 -210 1320 -230 {lab=mb}
C {lab_pin.sym} 1320 -230 3 1 {name=l61 sig_type=std_logic lab=mb}
N 1320 -150 1320 -130 {lab=S}
C {lab_pin.sym} 1320 -130 1 1 {name=l62 sig_type=std_logic lab=S}
N 1280 -180 1260 -180 {lab=clkp}
C {lab_pin.sym} 1260 -180 0 0 {name=l63 sig_type=std_logic lab=clkp}
N 1320 -180 1340 -180 {lab=VNB}
C {lab_pin.sym} 1340 -180 0 1 {name=l64 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 -310 0 0 {name=Msp
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1480 -340 1480 -360 {lab=VPWR}
C {lab_pin.sym} 1480 -360 3 1 {name=l65 sig_type=std_logic lab=VPWR}
N 1480 -280 1480 -260 {lab=sb}
C {lab_pin.sym} 1480 -260 1 1 {name=l66 sig_type=std_logic lab=sb}
N 1440 -310 1420 -310 {lab=S}
C {lab_pin.sym} 1420 -310 0 0 {name=l67 sig_type=std_logic lab=S}
N 1480 -310 1500 -310 {lab=VPB}
C {lab_pin.sym} 1500 -310 0 1 {name=l68 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -180 0 0 {name=Msn
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1480 -210 1480 -230 {lab=sb}
C {lab_pin.sym} 1480 -230 3 1 {name=l69 sig_type=std_logic lab=sb}
N 1480 -150 1480 -130 {lab=VGND}
C {lab_pin.sym} 1480 -130 1 1 {name=l70 sig_type=std_logic lab=VGND}
N 1440 -180 1420 -180 {lab=S}
C {lab_pin.sym} 1420 -180 0 0 {name=l71 sig_type=std_logic lab=S}
N 1480 -180 1500 -180 {lab=VNB}
C {lab_pin.sym} 1500 -180 0 1 {name=l72 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1620 -440 0 0 {name=Msk1p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1640 -470 1640 -490 {lab=VPWR}
C {lab_pin.sym} 1640 -490 3 1 {name=l73 sig_type=std_logic lab=VPWR}
N 1640 -410 1640 -390 {lab=skp}
C {lab_pin.sym} 1640 -390 1 1 {name=l74 sig_type=std_logic lab=skp}
N 1600 -440 1580 -440 {lab=sb}
C {lab_pin.sym} 1580 -440 0 0 {name=l75 sig_type=std_logic lab=sb}
N 1640 -440 1660 -440 {lab=VPB}
C {lab_pin.sym} 1660 -440 0 1 {name=l76 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1620 -310 0 0 {name=Msk2p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1640 -340 1640 -360 {lab=skp}
C {lab_pin.sym} 1640 -360 3 1 {name=l77 sig_type=std_logic lab=skp}
N 1640 -280 1640 -260 {lab=S}
C {lab_pin.sym} 1640 -260 1 1 {name=l78 sig_type=std_logic lab=S}
N 1600 -310 1580 -310 {lab=clkp}
C {lab_pin.sym} 1580 -310 0 0 {name=l79 sig_type=std_logic lab=clkp}
N 1640 -310 1660 -310 {lab=VPB}
C {lab_pin.sym} 1660 -310 0 1 {name=l80 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -180 0 0 {name=Msk2n
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1640 -210 1640 -230 {lab=S}
C {lab_pin.sym} 1640 -230 3 1 {name=l81 sig_type=std_logic lab=S}
N 1640 -150 1640 -130 {lab=skn}
C {lab_pin.sym} 1640 -130 1 1 {name=l82 sig_type=std_logic lab=skn}
N 1600 -180 1580 -180 {lab=clkn}
C {lab_pin.sym} 1580 -180 0 0 {name=l83 sig_type=std_logic lab=clkn}
N 1640 -180 1660 -180 {lab=VNB}
C {lab_pin.sym} 1660 -180 0 1 {name=l84 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -50 0 0 {name=Msk1n
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1640 -80 1640 -100 {lab=skn}
C {lab_pin.sym} 1640 -100 3 1 {name=l85 sig_type=std_logic lab=skn}
N 1640 -20 1640 0 {lab=VGND}
C {lab_pin.sym} 1640 0 1 1 {name=l86 sig_type=std_logic lab=VGND}
N 1600 -50 1580 -50 {lab=sb}
C {lab_pin.sym} 1580 -50 0 0 {name=l87 sig_type=std_logic lab=sb}
N 1640 -50 1660 -50 {lab=VNB}
C {lab_pin.sym} 1660 -50 0 1 {name=l88 sig_type=std_logic lab=VNB}
T {output inverter} 1800 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1860 -310 0 0 {name=Mqp
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1880 -340 1880 -360 {lab=VPWR}
C {lab_pin.sym} 1880 -360 3 1 {name=l89 sig_type=std_logic lab=VPWR}
N 1880 -280 1880 -260 {lab=Q}
C {lab_pin.sym} 1880 -260 1 1 {name=l90 sig_type=std_logic lab=Q}
N 1840 -310 1820 -310 {lab=sb}
C {lab_pin.sym} 1820 -310 0 0 {name=l91 sig_type=std_logic lab=sb}
N 1880 -310 1900 -310 {lab=VPB}
C {lab_pin.sym} 1900 -310 0 1 {name=l92 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -180 0 0 {name=Mqn
W=0.42
L=0.15
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 1880 -210 1880 -230 {lab=Q}
C {lab_pin.sym} 1880 -230 3 1 {name=l93 sig_type=std_logic lab=Q}
N 1880 -150 1880 -130 {lab=VGND}
C {lab_pin.sym} 1880 -130 1 1 {name=l94 sig_type=std_logic lab=VGND}
N 1840 -180 1820 -180 {lab=sb}
C {lab_pin.sym} 1820 -180 0 0 {name=l95 sig_type=std_logic lab=sb}
N 1880 -180 1900 -180 {lab=VNB}
C {lab_pin.sym} 1900 -180 0 1 {name=l96 sig_type=std_logic lab=VNB}
