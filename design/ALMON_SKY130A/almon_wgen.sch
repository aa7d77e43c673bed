v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=CLKD}
C {opin.sym} -120 -400 0 0 {name=p3 lab=WB}
C {opin.sym} -120 -360 0 0 {name=p4 lab=W}
C {iopin.sym} -120 -160 0 0 {name=p5 lab=VGND}
C {iopin.sym} -120 -120 0 0 {name=p6 lab=VNB}
C {iopin.sym} -120 -80 0 0 {name=p7 lab=VPB}
C {iopin.sym} -120 -40 0 0 {name=p8 lab=VPWR}
T {nand} 40 -560 0 0 0.4 0.4 {}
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
N 120 -280 120 -260 {lab=WB}
C {lab_pin.sym} 120 -260 1 1 {name=l2 sig_type=std_logic lab=WB}
N 80 -310 60 -310 {lab=CLK}
C {lab_pin.sym} 60 -310 0 0 {name=l3 sig_type=std_logic lab=CLK}
N 120 -310 140 -310 {lab=VPB}
C {lab_pin.sym} 140 -310 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -310 0 0 {name=Mp2
W=1.0
L=0.25
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 280 -340 280 -360 {lab=VPWR}
C {lab_pin.sym} 280 -360 3 1 {name=l5 sig_type=std_logic lab=VPWR}
N 280 -280 280 -260 {lab=WB}
C {lab_pin.sym} 280 -260 1 1 {name=l6 sig_type=std_logic lab=WB}
N 240 -310 220 -310 {lab=CLKD}
C {lab_pin.sym} 220 -310 0 0 {name=l7 sig_type=std_logic lab=CLKD}
N 280 -310 300 -310 {lab=VPB}
C {lab_pin.sym} 300 -310 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=Mn1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -210 120 -230 {lab=WB}
C {lab_pin.sym} 120 -230 3 1 {name=l9 sig_type=std_logic lab=WB}
N 120 -150 120 -130 {lab=x}
C {lab_pin.sym} 120 -130 1 1 {name=l10 sig_type=std_logic lab=x}
N 80 -180 60 -180 {lab=CLK}
C {lab_pin.sym} 60 -180 0 0 {name=l11 sig_type=std_logic lab=CLK}
N 120 -180 140 -180 {lab=VNB}
C {lab_pin.sym} 140 -180 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -50 0 0 {name=Mn2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -80 120 -100 {lab=x}
C {lab_pin.sym} 120 -100 3 1 {name=l13 sig_type=std_logic lab=x}
N 120 -20 120 0 {lab=VGND}
C {lab_pin.sym} 120 0 1 1 {name=l14 sig_type=std_logic lab=VGND}
N 80 -50 60 -50 {lab=CLKD}
C {lab_pin.sym} 60 -50 0 0 {name=l15 sig_type=std_logic lab=CLKD}
N 120 -50 140 -50 {lab=VNB}
C {lab_pin.sym} 140 -50 0 1 {name=l16 sig_type=std_logic lab=VNB}
T {inverter} 440 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -310 0 0 {name=Mp3
W=1.0
L=0.18
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 520 -340 520 -360 {lab=VPWR}
C {lab_pin.sym} 520 -360 3 1 {name=l17 sig_type=std_logic lab=VPWR}
N 520 -280 520 -260 {lab=W}
C {lab_pin.sym} 520 -260 1 1 {name=l18 sig_type=std_logic lab=W}
N 480 -310 460 -310 {lab=WB}
C {lab_pin.sym} 460 -310 0 0 {name=l19 sig_type=std_logic lab=WB}
N 520 -310 540 -310 {lab=VPB}
C {lab_pin.sym} 540 -310 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -180 0 0 {name=Mn3
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 520 -210 520 -230 {lab=W}
C {lab_pin.sym} 520 -230 3 1 {name=l21 sig_type=std_logic lab=W}
N 520 -150 520 -130 {lab=VGND}
C {lab_pin.sym} 520 -130 1 1 {name=l22 sig_type=std_logic lab=VGND}
N 480 -180 460 -180 {lab=WB}
C {lab_pin.sym} 460 -180 0 0 {name=l23 sig_type=std_logic lab=WB}
N 520 -180 540 -180 {lab=VNB}
C {lab_pin.sym} 540 -180 0 1 {name=l24 sig_type=std_logic lab=VNB}
