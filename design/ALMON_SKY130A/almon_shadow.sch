v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=DN}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=W}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=WB}
C {opin.sym} -120 -400 0 0 {name=p4 lab=SH}
C {opin.sym} -120 -360 0 0 {name=p5 lab=SHB}
C {iopin.sym} -120 -160 0 0 {name=p6 lab=VGND}
C {iopin.sym} -120 -120 0 0 {name=p7 lab=VNB}
C {iopin.sym} -120 -80 0 0 {name=p8 lab=VPB}
C {iopin.sym} -120 -40 0 0 {name=p9 lab=VPWR}
T {transmission gate} 40 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -310 0 0 {name=Mtp
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 -340 120 -360 {lab=SH}
C {lab_pin.sym} 120 -360 3 1 {name=l1 sig_type=std_logic lab=SH}
N 120 -280 120 -260 {lab=DN}
C {lab_pin.sym} 120 -260 1 1 {name=l2 sig_type=std_logic lab=DN}
N 80 -310 60 -310 {lab=WB}
C {lab_pin.sym} 60 -310 0 0 {name=l3 sig_type=std_logic lab=WB}
N 120 -310 140 -310 {lab=VPB}
C {lab_pin.sym} 140 -310 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=Mtn
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -210 120 -230 {lab=DN}
C {lab_pin.sym} 120 -230 3 1 {name=l5 sig_type=std_logic lab=DN}
N 120 -150 120 -130 {lab=SH}
C {lab_pin.sym} 120 -130 1 1 {name=l6 sig_type=std_logic lab=SH}
N 80 -180 60 -180 {lab=W}
C {lab_pin.sym} 60 -180 0 0 {name=l7 sig_type=std_logic lab=W}
N 120 -180 140 -180 {lab=VNB}
C {lab_pin.sym} 140 -180 0 1 {name=l8 sig_type=std_logic lab=VNB}
T {latch} 280 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 -310 0 0 {name=Mhp
W=1.0
L=0.2
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 360 -340 360 -360 {lab=VPWR}
C {lab_pin.sym} 360 -360 3 1 {name=l9 sig_type=std_logic lab=VPWR}
N 360 -280 360 -260 {lab=SHB}
C {lab_pin.sym} 360 -260 1 1 {name=l10 sig_type=std_logic lab=SHB}
N 320 -310 300 -310 {lab=SH}
C {lab_pin.sym} 300 -310 0 0 {name=l11 sig_type=std_logic lab=SH}
N 360 -310 380 -310 {lab=VPB}
C {lab_pin.sym} 380 -310 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 340 -180 0 0 {name=Mhn
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 360 -210 360 -230 {lab=SHB}
C {lab_pin.sym} 360 -230 3 1 {name=l13 sig_type=std_logic lab=SHB}
N 360 -150 360 -130 {lab=VGND}
C {lab_pin.sym} 360 -130 1 1 {name=l14 sig_type=std_logic lab=VGND}
N 320 -180 300 -180 {lab=SH}
C {lab_pin.sym} 300 -180 0 0 {name=l15 sig_type=std_logic lab=SH}
N 360 -180 380 -180 {lab=VNB}
C {lab_pin.sym} 380 -180 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -440 0 0 {name=Mk1p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 520 -470 520 -490 {lab=VPWR}
C {lab_pin.sym} 520 -490 3 1 {name=l17 sig_type=std_logic lab=VPWR}
N 520 -410 520 -390 {lab=kp}
C {lab_pin.sym} 520 -390 1 1 {name=l18 sig_type=std_logic lab=kp}
N 480 -440 460 -440 {lab=SHB}
C {lab_pin.sym} 460 -440 0 0 {name=l19 sig_type=std_logic lab=SHB}
N 520 -440 540 -440 {lab=VPB}
C {lab_pin.sym} 540 -440 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -310 0 0 {name=Mk2p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 520 -340 520 -360 {lab=kp}
C {lab_pin.sym} 520 -360 3 1 {name=l21 sig_type=std_logic lab=kp}
N 520 -280 520 -260 {lab=SH}
C {lab_pin.sym} 520 -260 1 1 {name=l22 sig_type=std_logic lab=SH}
N 480 -310 460 -310 {lab=W}
C {lab_pin.sym} 460 -310 0 0 {name=l23 sig_type=std_logic lab=W}
N 520 -310 540 -310 {lab=VPB}
C {lab_pin.sym} 540 -310 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -180 0 0 {name=Mk2n
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 520 -210 520 -230 {lab=SH}
C {lab_pin.sym} 520 -230 3 1 {name=l25 sig_type=std_logic lab=SH}
N 520 -150 520 -130 {lab=kn}
C {lab_pin.sym} 520 -130 1 1 {name=l26 sig_type=std_logic lab=kn}
N 480 -180 460 -180 {lab=WB}
C {lab_pin.sym} 460 -180 0 0 {name=l27 sig_type=std_logic lab=WB}
N 520 -180 540 -180 {lab=VNB}
C {lab_pin.sym} 540 -180 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=Mk1n
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 520 -80 520 -100 {lab=kn}
C {lab_pin.sym} 520 -100 3 1 {name=l29 sig_type=std_logic lab=kn}
N 520 -20 520 0 {lab=VGND}
C {lab_pin.sym} 520 0 1 1 {name=l30 sig_type=std_logic lab=VGND}
N 480 -50 460 -50 {lab=SHB}
C {lab_pin.sym} 460 -50 0 0 {name=l31 sig_type=std_logic lab=SHB}
N 520 -50 540 -50 {lab=VNB}
C {lab_pin.sym} 540 -50 0 1 {name=l32 sig_type=std_logic lab=VNB}
