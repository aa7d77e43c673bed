v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=C}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=D}
C {opin.sym} -120 -400 0 0 {name=p5 lab=X}
C {iopin.sym} -120 -160 0 0 {name=p6 lab=VGND}
C {iopin.sym} -120 -120 0 0 {name=p7 lab=VNB}
C {iopin.sym} -120 -80 0 0 {name=p8 lab=VPB}
C {iopin.sym} -120 -40 0 0 {name=p9 lab=VPWR}
T {y1 = A nor B} 40 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -500 0 0 {name=Mbp
W=1.0
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 -530 120 -550 {lab=VPWR}
C {lab_pin.sym} 120 -550 3 1 {name=l1 sig_type=std_logic lab=VPWR}
N 120 -470 120 -450 {lab=m1}
C {lab_pin.sym} 120 -450 1 1 {name=l2 sig_type=std_logic lab=m1}
N 80 -500 60 -500 {lab=B}
C {lab_pin.sym} 60 -500 0 0 {name=l3 sig_type=std_logic lab=B}
N 120 -500 140 -500 {lab=VPB}
C {lab_pin.sym} 140 -500 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -380 0 0 {name=Map
W=1.0
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 -410 120 -430 {lab=m1}
C {lab_pin.sym} 120 -430 3 1 {name=l5 sig_type=std_logic lab=m1}
N 120 -350 120 -330 {lab=y1}
C {lab_pin.sym} 120 -330 1 1 {name=l6 sig_type=std_logic lab=y1}
N 80 -380 60 -380 {lab=A}
C {lab_pin.sym} 60 -380 0 0 {name=l7 sig_type=std_logic lab=A}
N 120 -380 140 -380 {lab=VPB}
C {lab_pin.sym} 140 -380 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=Man
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -210 120 -230 {lab=y1}
C {lab_pin.sym} 120 -230 3 1 {name=l9 sig_type=std_logic lab=y1}
N 120 -150 120 -130 {lab=VGND}
C {lab_pin.sym} 120 -130 1 1 {name=l10 sig_type=std_logic lab=VGND}
N 80 -180 60 -180 {lab=A}
C {lab_pin.sym} 60 -180 0 0 {name=l11 sig_type=std_logic lab=A}
N 120 -180 140 -180 {lab=VNB}
C {lab_pin.sym} 140 -180 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 260 -180 0 0 {name=Mbn
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 280 -210 280 -230 {lab=y1}
C {lab_pin.sym} 280 -230 3 1 {name=l13 sig_type=std_logic lab=y1}
N 280 -150 280 -130 {lab=VGND}
C {lab_pin.sym} 280 -130 1 1 {name=l14 sig_type=std_logic lab=VGND}
N 240 -180 220 -180 {lab=B}
C {lab_pin.sym} 220 -180 0 0 {name=l15 sig_type=std_logic lab=B}
N 280 -180 300 -180 {lab=VNB}
C {lab_pin.sym} 300 -180 0 1 {name=l16 sig_type=std_logic lab=VNB}
T {y2 = C nor D} 400 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -500 0 0 {name=Mdp
W=1.0
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 480 -530 480 -550 {lab=VPWR}
C {lab_pin.sym} 480 -550 3 1 {name=l17 sig_type=std_logic lab=VPWR}
N 480 -470 480 -450 {lab=m2}
C {lab_pin.sym} 480 -450 1 1 {name=l18 sig_type=std_logic lab=m2}
N 440 -500 420 -500 {lab=D}
C {lab_pin.sym} 420 -500 0 0 {name=l19 sig_type=std_logic lab=D}
N 480 -500 500 -500 {lab=VPB}
C {lab_pin.sym} 500 -500 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -380 0 0 {name=Mcp
W=1.0
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 480 -410 480 -430 {lab=m2}
C {lab_pin.sym} 480 -430 3 1 {name=l21 sig_type=std_logic lab=m2}
N 480 -350 480 -330 {lab=y2}
C {lab_pin.sym} 480 -330 1 1 {name=l22 sig_type=std_logic lab=y2}
N 440 -380 420 -380 {lab=C}
C {lab_pin.sym} 420 -380 0 0 {name=l23 sig_type=std_logic lab=C}
N 480 -380 500 -380 {lab=VPB}
C {lab_pin.sym} 500 -380 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 460 -180 0 0 {name=Mcn
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 480 -210 480 -230 {lab=y2}
C {lab_pin.sym} 480 -230 3 1 {name=l25 sig_type=std_logic lab=y2}
N 480 -150 480 -130 {lab=VGND}
C {lab_pin.sym} 480 -130 1 1 {name=l26 sig_type=std_logic lab=VGND}
N 440 -180 420 -180 {lab=C}
C {lab_pin.sym} 420 -180 0 0 {name=l27 sig_type=std_logic lab=C}
N 480 -180 500 -180 {lab=VNB}
C {lab_pin.sym} 500 -180 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 620 -180 0 0 {name=Mdn
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 640 -210 640 -230 {lab=y2}
C {lab_pin.sym} 640 -230 3 1 {name=l29 sig_type=std_logic lab=y2}
N 640 -150 640 -130 {lab=VGND}
C {lab_pin.sym} 640 -130 1 1 {name=l30 sig_type=std_logic lab=VGND}
N 600 -180 580 -180 {lab=D}
C {lab_pin.sym} 580 -180 0 0 {name=l31 sig_type=std_logic lab=D}
N 640 -180 660 -180 {lab=VNB}
C {lab_pin.sym} 660 -180 0 1 {name=l32 sig_type=std_logic lab=VNB}
T {X = y1 nand y2} 760 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 -440 0 0 {name=Mp1
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 840 -470 840 -490 {lab=VPWR}
C {lab_pin.sym} 840 -490 3 1 {name=l33 sig_type=std_logic lab=VPWR}
N 840 -410 840 -390 {lab=X}
C {lab_pin.sym} 840 -390 1 1 {name=l34 sig_type=std_logic lab=X}
N 800 -440 780 -440 {lab=y1}
C {lab_pin.sym} 780 -440 0 0 {name=l35 sig_type=std_logic lab=y1}
N 840 -440 860 -440 {lab=VPB}
C {lab_pin.sym} 860 -440 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 -440 0 0 {name=Mp2
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1000 -470 1000 -490 {lab=VPWR}
C {lab_pin.sym} 1000 -490 3 1 {name=l37 sig_type=std_logic lab=VPWR}
N 1000 -410 1000 -390 {lab=X}
C {lab_pin.sym} 1000 -390 1 1 {name=l38 sig_type=std_logic lab=X}
N 960 -440 940 -440 {lab=y2}
C {lab_pin.sym} 940 -440 0 0 {name=l39 sig_type=std_logic lab=y2}
N 1000 -440 1020 -440 {lab=VPB}
C {lab_pin.sym} 1020 -440 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 820 -260 0 0 {name=Mn1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 840 -290 840 -310 {lab=X}
C {lab_pin.sym} 840 -310 3 1 {name=l41 sig_type=std_logic lab=X}
N 840 -230 840 -210 {lab=n}
C {lab_pin.sym} 840 -210 1 1 {name=l42 sig_type=std_logic lab=n}
N 800 -260 780 -260 {lab=y1}
C {lab_pin.sym} 780 -260 0 0 {name=l43 sig_type=std_logic lab=y1}
N 840 -260 860 -260 {lab=VNB}
C {lab_pin.sym} 860 -260 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 820 -140 0 0 {name=Mn2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 840 -170 840 -190 {lab=n}
C {lab_pin.sym} 840 -190 3 1 {name=l45 sig_type=std_logic lab=n}
N 840 -110 840 -90 {lab=VGND}
C {lab_pin.sym} 840 -90 1 1 {name=l46 sig_type=std_logic lab=VGND}
N 800 -140 780 -140 {lab=y2}
C {lab_pin.sym} 780 -140 0 0 {name=l47 sig_type=std_logic lab=y2}
N 840 -140 860 -140 {lab=VNB}
C {lab_pin.sym} 860 -140 0 1 {name=l48 sig_type=std_logic lab=VNB}
