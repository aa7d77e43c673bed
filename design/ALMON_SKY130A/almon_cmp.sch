v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=Q}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=SH}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=SHB}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=WB}
C {opin.sym} -120 -400 0 0 {name=p5 lab=ERR}
C {iopin.sym} -120 -160 0 0 {name=p6 lab=VGND}
C {iopin.sym} -120 -120 0 0 {name=p7 lab=VNB}
C {iopin.sym} -120 -80 0 0 {name=p8 lab=VPB}
C {iopin.sym} -120 -40 0 0 {name=p9 lab=VPWR}
T {qb inverter} 40 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -310 0 0 {name=Mqbp
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 -340 120 -360 {lab=VPWR}
C {lab_pin.sym} 120 -360 3 1 {name=l1 sig_type=std_logic lab=VPWR}
N 120 -280 120 -260 {lab=qb}
C {lab_pin.sym} 120 -260 1 1 {name=l2 sig_type=std_logic lab=qb}
N 80 -310 60 -310 {lab=Q}
C {lab_pin.sym} 60 -310 0 0 {name=l3 sig_type=std_logic lab=Q}
N 120 -310 140 -310 {lab=VPB}
C {lab_pin.sym} 140 -310 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=Mqbn
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -210 120 -230 {lab=qb}
C {lab_pin.sym} 120 -230 3 1 {name=l5 sig_type=std_logic lab=qb}
N 120 -150 120 -130 {lab=VGND}
C {lab_pin.sym} 120 -130 1 1 {name=l6 sig_type=std_logic lab=VGND}
N 80 -180 60 -180 {lab=Q}
C {lab_pin.sym} 60 -180 0 0 {name=l7 sig_type=std_logic lab=Q}
N 120 -180 140 -180 {lab=VNB}
C {lab_pin.sym} 140 -180 0 1 {name=l8 sig_type=std_logic lab=VNB}
T {compare} 280 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 -310 0 0 {name=Mp0
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 360 -340 360 -360 {lab=VPWR}
C {lab_pin.sym} 360 -360 3 1 {name=l9 sig_type=std_logic lab=VPWR}
N 360 -280 360 -260 {lab=f}
C {lab_pin.sym} 360 -260 1 1 {name=l10 sig_type=std_logic lab=f}
N 320 -310 300 -310 {lab=WB}
C {lab_pin.sym} 300 -310 0 0 {name=l11 sig_type=std_logic lab=WB}
N 360 -310 380 -310 {lab=VPB}
C {lab_pin.sym} 380 -310 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 340 -180 0 0 {name=Mn0
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 360 -210 360 -230 {lab=f}
C {lab_pin.sym} 360 -230 3 1 {name=l13 sig_type=std_logic lab=f}
N 360 -150 360 -130 {lab=cx}
C {lab_pin.sym} 360 -130 1 1 {name=l14 sig_type=std_logic lab=cx}
N 320 -180 300 -180 {lab=WB}
C {lab_pin.sym} 300 -180 0 0 {name=l15 sig_type=std_logic lab=WB}
N 360 -180 380 -180 {lab=VNB}
C {lab_pin.sym} 380 -180 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -440 0 0 {name=Mp1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 520 -470 520 -490 {lab=VPWR}
C {lab_pin.sym} 520 -490 3 1 {name=l17 sig_type=std_logic lab=VPWR}
N 520 -410 520 -390 {lab=cu}
C {lab_pin.sym} 520 -390 1 1 {name=l18 sig_type=std_logic lab=cu}
N 480 -440 460 -440 {lab=Q}
C {lab_pin.sym} 460 -440 0 0 {name=l19 sig_type=std_logic lab=Q}
N 520 -440 540 -440 {lab=VPB}
C {lab_pin.sym} 540 -440 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -310 0 0 {name=Mp3
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 520 -340 520 -360 {lab=cu}
C {lab_pin.sym} 520 -360 3 1 {name=l21 sig_type=std_logic lab=cu}
N 520 -280 520 -260 {lab=f}
C {lab_pin.sym} 520 -260 1 1 {name=l22 sig_type=std_logic lab=f}
N 480 -310 460 -310 {lab=qb}
C {lab_pin.sym} 460 -310 0 0 {name=l23 sig_type=std_logic lab=qb}
N 520 -310 540 -310 {lab=VPB}
C {lab_pin.sym} 540 -310 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=Mn1
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 520 -80 520 -100 {lab=cx}
C {lab_pin.sym} 520 -100 3 1 {name=l25 sig_type=std_logic lab=cx}
N 520 -20 520 0 {lab=cy}
C {lab_pin.sym} 520 0 1 1 {name=l26 sig_type=std_logic lab=cy}
N 480 -50 460 -50 {lab=Q}
C {lab_pin.sym} 460 -50 0 0 {name=l27 sig_type=std_logic lab=Q}
N 520 -50 540 -50 {lab=VNB}
C {lab_pin.sym} 540 -50 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=Mn2
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 520 50 520 30 {lab=cy}
C {lab_pin.sym} 520 30 3 1 {name=l29 sig_type=std_logic lab=cy}
N 520 110 520 130 {lab=VGND}
C {lab_pin.sym} 520 130 1 1 {name=l30 sig_type=std_logic lab=VGND}
N 480 80 460 80 {lab=SH}
C {lab_pin.sym} 460 80 0 0 {name=l31 sig_type=std_logic lab=SH}
N 520 80 540 80 {lab=VNB}
C {lab_pin.sym} 540 80 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 -440 0 0 {name=Mp2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 680 -470 680 -490 {lab=VPWR}
C {lab_pin.sym} 680 -490 3 1 {name=l33 sig_type=std_logic lab=VPWR}
N 680 -410 680 -390 {lab=cu}
C {lab_pin.sym} 680 -390 1 1 {name=l34 sig_type=std_logic lab=cu}
N 640 -440 620 -440 {lab=SH}
C {lab_pin.sym} 620 -440 0 0 {name=l35 sig_type=std_logic lab=SH}
N 680 -440 700 -440 {lab=VPB}
C {lab_pin.sym} 700 -440 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 -310 0 0 {name=Mp4
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 680 -340 680 -360 {lab=cu}
C {lab_pin.sym} 680 -360 3 1 {name=l37 sig_type=std_logic lab=cu}
N 680 -280 680 -260 {lab=f}
C {lab_pin.sym} 680 -260 1 1 {name=l38 sig_type=std_logic lab=f}
N 640 -310 620 -310 {lab=SHB}
C {lab_pin.sym} 620 -310 0 0 {name=l39 sig_type=std_logic lab=SHB}
N 680 -310 700 -310 {lab=VPB}
C {lab_pin.sym} 700 -310 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 660 -50 0 0 {name=Mn3
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 680 -80 680 -100 {lab=cx}
C {lab_pin.sym} 680 -100 3 1 {name=l41 sig_type=std_logic lab=cx}
N 680 -20 680 0 {lab=cz}
C {lab_pin.sym} 680 0 1 1 {name=l42 sig_type=std_logic lab=cz}
N 640 -50 620 -50 {lab=qb}
C {lab_pin.sym} 620 -50 0 0 {name=l43 sig_type=std_logic lab=qb}
N 680 -50 700 -50 {lab=VNB}
C {lab_pin.sym} 700 -50 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 660 80 0 0 {name=Mn4
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 680 50 680 30 {lab=cz}
C {lab_pin.sym} 680 30 3 1 {name=l45 sig_type=std_logic lab=cz}
N 680 110 680 130 {lab=VGND}
C {lab_pin.sym} 680 130 1 1 {name=l46 sig_type=std_logic lab=VGND}
N 640 80 620 80 {lab=SHB}
C {lab_pin.sym} 620 80 0 0 {name=l47 sig_type=std_logic lab=SHB}
N 680 80 700 80 {lab=VNB}
C {lab_pin.sym} 700 80 0 1 {name=l48 sig_type=std_logic lab=VNB}
T {err inverter} 840 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -310 0 0 {name=Mep
W=1.0
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 920 -340 920 -360 {lab=VPWR}
C {lab_pin.sym} 920 -360 3 1 {name=l49 sig_type=std_logic lab=VPWR}
N 920 -280 920 -260 {lab=ERR}
C {lab_pin.sym} 920 -260 1 1 {name=l50 sig_type=std_logic lab=ERR}
N 880 -310 860 -310 {lab=f}
C {lab_pin.sym} 860 -310 0 0 {name=l51 sig_type=std_logic lab=f}
N 920 -310 940 -310 {lab=VPB}
C {lab_pin.sym} 940 -310 0 1 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=Men
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -210 920 -230 {lab=ERR}
C {lab_pin.sym} 920 -230 3 1 {name=l53 sig_type=std_logic lab=ERR}
N 920 -150 920 -130 {lab=VGND}
C {lab_pin.sym} 920 -130 1 1 {name=l54 sig_type=std_logic lab=VGND}
N 880 -180 860 -180 {lab=f}
C {lab_pin.sym} 860 -180 0 0 {name=l55 sig_type=std_logic lab=f}
N 920 -180 940 -180 {lab=VNB}
C {lab_pin.sym} 940 -180 0 1 {name=l56 sig_type=std_logic lab=VNB}
