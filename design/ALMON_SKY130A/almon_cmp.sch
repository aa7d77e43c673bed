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
C {ipin.sym} -200 -280 0 0 {name=p4 lab=W}
C {opin.sym} -120 -400 0 0 {name=p5 lab=ERR}
C {iopin.sym} -120 -160 0 0 {name=p6 lab=VGND}
C {iopin.sym} -120 -120 0 0 {name=p7 lab=VNB}
C {iopin.sym} -120 -80 0 0 {name=p8 lab=VPB}
C {iopin.sym} -120 -40 0 0 {name=p9 lab=VPWR}
T {Q complement} 40 -560 0 0 0.4 0.4 {}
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
T {mux, x = Q when SHB is high, else qb} 280 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 -310 0 0 {name=Mpa
W=1.0
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 360 -340 360 -360 {lab=Q}
C {lab_pin.sym} 360 -360 3 1 {name=l9 sig_type=std_logic lab=Q}
N 360 -280 360 -260 {lab=x}
C {lab_pin.sym} 360 -260 1 1 {name=l10 sig_type=std_logic lab=x}
N 320 -310 300 -310 {lab=SH}
C {lab_pin.sym} 300 -310 0 0 {name=l11 sig_type=std_logic lab=SH}
N 360 -310 380 -310 {lab=VPB}
C {lab_pin.sym} 380 -310 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 340 -180 0 0 {name=Mna
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 360 -210 360 -230 {lab=x}
C {lab_pin.sym} 360 -230 3 1 {name=l13 sig_type=std_logic lab=x}
N 360 -150 360 -130 {lab=Q}
C {lab_pin.sym} 360 -130 1 1 {name=l14 sig_type=std_logic lab=Q}
N 320 -180 300 -180 {lab=SHB}
C {lab_pin.sym} 300 -180 0 0 {name=l15 sig_type=std_logic lab=SHB}
N 360 -180 380 -180 {lab=VNB}
C {lab_pin.sym} 380 -180 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 580 -310 0 0 {name=Mpb
W=1.0
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 600 -340 600 -360 {lab=qb}
C {lab_pin.sym} 600 -360 3 1 {name=l17 sig_type=std_logic lab=qb}
N 600 -280 600 -260 {lab=x}
C {lab_pin.sym} 600 -260 1 1 {name=l18 sig_type=std_logic lab=x}
N 560 -310 540 -310 {lab=SHB}
C {lab_pin.sym} 540 -310 0 0 {name=l19 sig_type=std_logic lab=SHB}
N 600 -310 620 -310 {lab=VPB}
C {lab_pin.sym} 620 -310 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 580 -180 0 0 {name=Mnb
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 600 -210 600 -230 {lab=x}
C {lab_pin.sym} 600 -230 3 1 {name=l21 sig_type=std_logic lab=x}
N 600 -150 600 -130 {lab=qb}
C {lab_pin.sym} 600 -130 1 1 {name=l22 sig_type=std_logic lab=qb}
N 560 -180 540 -180 {lab=SH}
C {lab_pin.sym} 540 -180 0 0 {name=l23 sig_type=std_logic lab=SH}
N 600 -180 620 -180 {lab=VNB}
C {lab_pin.sym} 620 -180 0 1 {name=l24 sig_type=std_logic lab=VNB}
T {ERR = not (x or W)} 760 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 -440 0 0 {name=Mpw
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 840 -470 840 -490 {lab=VPWR}
C {lab_pin.sym} 840 -490 3 1 {name=l25 sig_type=std_logic lab=VPWR}
N 840 -410 840 -390 {lab=pm}
C {lab_pin.sym} 840 -390 1 1 {name=l26 sig_type=std_logic lab=pm}
N 800 -440 780 -440 {lab=W}
C {lab_pin.sym} 780 -440 0 0 {name=l27 sig_type=std_logic lab=W}
N 840 -440 860 -440 {lab=VPB}
C {lab_pin.sym} 860 -440 0 1 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 -310 0 0 {name=Mpx
W=1.0
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 840 -340 840 -360 {lab=pm}
C {lab_pin.sym} 840 -360 3 1 {name=l29 sig_type=std_logic lab=pm}
N 840 -280 840 -260 {lab=ERR}
C {lab_pin.sym} 840 -260 1 1 {name=l30 sig_type=std_logic lab=ERR}
N 800 -310 780 -310 {lab=x}
C {lab_pin.sym} 780 -310 0 0 {name=l31 sig_type=std_logic lab=x}
N 840 -310 860 -310 {lab=VPB}
C {lab_pin.sym} 860 -310 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 820 -180 0 0 {name=Mnx
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 840 -210 840 -230 {lab=ERR}
C {lab_pin.sym} 840 -230 3 1 {name=l33 sig_type=std_logic lab=ERR}
N 840 -150 840 -130 {lab=VGND}
C {lab_pin.sym} 840 -130 1 1 {name=l34 sig_type=std_logic lab=VGND}
N 800 -180 780 -180 {lab=x}
C {lab_pin.sym} 780 -180 0 0 {name=l35 sig_type=std_logic lab=x}
N 840 -180 860 -180 {lab=VNB}
C {lab_pin.sym} 860 -180 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -180 0 0 {name=Mnw
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1080 -210 1080 -230 {lab=ERR}
C {lab_pin.sym} 1080 -230 3 1 {name=l37 sig_type=std_logic lab=ERR}
N 1080 -150 1080 -130 {lab=VGND}
C {lab_pin.sym} 1080 -130 1 1 {name=l38 sig_type=std_logic lab=VGND}
N 1040 -180 1020 -180 {lab=W}
C {lab_pin.sym} 1020 -180 0 0 {name=l39 sig_type=std_logic lab=W}
N 1080 -180 1100 -180 {lab=VNB}
C {lab_pin.sym} 1100 -180 0 1 {name=l40 sig_type=std_logic lab=VNB}
