v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {opin.sym} -120 -400 0 0 {name=p2 lab=Y}
C {iopin.sym} -120 -160 0 0 {name=p3 lab=VGND}
C {iopin.sym} -120 -120 0 0 {name=p4 lab=VNB}
C {iopin.sym} -120 -80 0 0 {name=p5 lab=VPB}
C {iopin.sym} -120 -40 0 0 {name=p6 lab=VPWR}
T {stage 1} 40 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -310 0 0 {name=Mp1
W=1.0
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 -340 120 -360 {lab=VPWR}
C {lab_pin.sym} 120 -360 3 1 {name=l1 sig_type=std_logic lab=VPWR}
N 120 -280 120 -260 {lab=n1}
C {lab_pin.sym} 120 -260 1 1 {name=l2 sig_type=std_logic lab=n1}
N 80 -310 60 -310 {lab=A}
C {lab_pin.sym} 60 -310 0 0 {name=l3 sig_type=std_logic lab=A}
N 120 -310 140 -310 {lab=VPB}
C {lab_pin.sym} 140 -310 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=Mn1
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -210 120 -230 {lab=n1}
C {lab_pin.sym} 120 -230 3 1 {name=l5 sig_type=std_logic lab=n1}
N 120 -150 120 -130 {lab=VGND}
C {lab_pin.sym} 120 -130 1 1 {name=l6 sig_type=std_logic lab=VGND}
N 80 -180 60 -180 {lab=A}
C {lab_pin.sym} 60 -180 0 0 {name=l7 sig_type=std_logic lab=A}
N 120 -180 140 -180 {lab=VNB}
C {lab_pin.sym} 140 -180 0 1 {name=l8 sig_type=std_logic lab=VNB}
T {stage 2} 280 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 -310 0 0 {name=Mp2
W=0.5
L=0.92
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 360 -340 360 -360 {lab=VPWR}
C {lab_pin.sym} 360 -360 3 1 {name=l9 sig_type=std_logic lab=VPWR}
N 360 -280 360 -260 {lab=n2}
C {lab_pin.sym} 360 -260 1 1 {name=l10 sig_type=std_logic lab=n2}
N 320 -310 300 -310 {lab=n1}
C {lab_pin.sym} 300 -310 0 0 {name=l11 sig_type=std_logic lab=n1}
N 360 -310 380 -310 {lab=VPB}
C {lab_pin.sym} 380 -310 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 340 -180 0 0 {name=Mn2
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 360 -210 360 -230 {lab=n2}
C {lab_pin.sym} 360 -230 3 1 {name=l13 sig_type=std_logic lab=n2}
N 360 -150 360 -130 {lab=VGND}
C {lab_pin.sym} 360 -130 1 1 {name=l14 sig_type=std_logic lab=VGND}
N 320 -180 300 -180 {lab=n1}
C {lab_pin.sym} 300 -180 0 0 {name=l15 sig_type=std_logic lab=n1}
N 360 -180 380 -180 {lab=VNB}
C {lab_pin.sym} 380 -180 0 1 {name=l16 sig_type=std_logic lab=VNB}
T {stage 3} 520 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 580 -310 0 0 {name=Mp3
W=1.0
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 600 -340 600 -360 {lab=VPWR}
C {lab_pin.sym} 600 -360 3 1 {name=l17 sig_type=std_logic lab=VPWR}
N 600 -280 600 -260 {lab=Y}
C {lab_pin.sym} 600 -260 1 1 {name=l18 sig_type=std_logic lab=Y}
N 560 -310 540 -310 {lab=n2}
C {lab_pin.sym} 540 -310 0 0 {name=l19 sig_type=std_logic lab=n2}
N 600 -310 620 -310 {lab=VPB}
C {lab_pin.sym} 620 -310 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 580 -180 0 0 {name=Mn3
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 600 -210 600 -230 {lab=Y}
C {lab_pin.sym} 600 -230 3 1 {name=l21 sig_type=std_logic lab=Y}
N 600 -150 600 -130 {lab=VGND}
C {lab_pin.sym} 600 -130 1 1 {name=l22 sig_type=std_logic lab=VGND}
N 560 -180 540 -180 {lab=n2}
C {lab_pin.sym} 540 -180 0 0 {name=l23 sig_type=std_logic lab=n2}
N 600 -180 620 -180 {lab=VNB}
C {lab_pin.sym} 620 -180 0 1 {name=l24 sig_type=std_logic lab=VNB}
