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
T {clocked inverter, two fingers} 40 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -580 0 0 {name=Mi2pa
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 -610 120 -630 {lab=VPWR}
C {lab_pin.sym} 120 -630 3 1 {name=l1 sig_type=std_logic lab=VPWR}
N 120 -550 120 -530 {lab=ipa}
C {lab_pin.sym} 120 -530 1 1 {name=l2 sig_type=std_logic lab=ipa}
N 80 -580 60 -580 {lab=WB}
C {lab_pin.sym} 60 -580 0 0 {name=l3 sig_type=std_logic lab=WB}
N 120 -580 140 -580 {lab=VPB}
C {lab_pin.sym} 140 -580 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -450 0 0 {name=Mi1pa
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 120 -480 120 -500 {lab=ipa}
C {lab_pin.sym} 120 -500 3 1 {name=l5 sig_type=std_logic lab=ipa}
N 120 -420 120 -400 {lab=SHB}
C {lab_pin.sym} 120 -400 1 1 {name=l6 sig_type=std_logic lab=SHB}
N 80 -450 60 -450 {lab=DN}
C {lab_pin.sym} 60 -450 0 0 {name=l7 sig_type=std_logic lab=DN}
N 120 -450 140 -450 {lab=VPB}
C {lab_pin.sym} 140 -450 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -320 0 0 {name=Mi1na
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -350 120 -370 {lab=SHB}
C {lab_pin.sym} 120 -370 3 1 {name=l9 sig_type=std_logic lab=SHB}
N 120 -290 120 -270 {lab=ina}
C {lab_pin.sym} 120 -270 1 1 {name=l10 sig_type=std_logic lab=ina}
N 80 -320 60 -320 {lab=DN}
C {lab_pin.sym} 60 -320 0 0 {name=l11 sig_type=std_logic lab=DN}
N 120 -320 140 -320 {lab=VNB}
C {lab_pin.sym} 140 -320 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -190 0 0 {name=Mi2na
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -220 120 -240 {lab=ina}
C {lab_pin.sym} 120 -240 3 1 {name=l13 sig_type=std_logic lab=ina}
N 120 -160 120 -140 {lab=VGND}
C {lab_pin.sym} 120 -140 1 1 {name=l14 sig_type=std_logic lab=VGND}
N 80 -190 60 -190 {lab=W}
C {lab_pin.sym} 60 -190 0 0 {name=l15 sig_type=std_logic lab=W}
N 120 -190 140 -190 {lab=VNB}
C {lab_pin.sym} 140 -190 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -580 0 0 {name=Mi2pb
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 280 -610 280 -630 {lab=VPWR}
C {lab_pin.sym} 280 -630 3 1 {name=l17 sig_type=std_logic lab=VPWR}
N 280 -550 280 -530 {lab=ipb}
C {lab_pin.sym} 280 -530 1 1 {name=l18 sig_type=std_logic lab=ipb}
N 240 -580 220 -580 {lab=WB}
C {lab_pin.sym} 220 -580 0 0 {name=l19 sig_type=std_logic lab=WB}
N 280 -580 300 -580 {lab=VPB}
C {lab_pin.sym} 300 -580 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -450 0 0 {name=Mi1pb
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 280 -480 280 -500 {lab=ipb}
C {lab_pin.sym} 280 -500 3 1 {name=l21 sig_type=std_logic lab=ipb}
N 280 -420 280 -400 {lab=SHB}
C {lab_pin.sym} 280 -400 1 1 {name=l22 sig_type=std_logic lab=SHB}
N 240 -450 220 -450 {lab=DN}
C {lab_pin.sym} 220 -450 0 0 {name=l23 sig_type=std_logic lab=DN}
N 280 -450 300 -450 {lab=VPB}
C {lab_pin.sym} 300 -450 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 260 -320 0 0 {name=Mi1nb
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 280 -350 280 -370 {lab=SHB}
C {lab_pin.sym} 280 -370 3 1 {name=l25 sig_type=std_logic lab=SHB}
N 280 -290 280 -270 {lab=inb}
C {lab_pin.sym} 280 -270 1 1 {name=l26 sig_type=std_logic lab=inb}
N 240 -320 220 -320 {lab=DN}
C {lab_pin.sym} 220 -320 0 0 {name=l27 sig_type=std_logic lab=DN}
N 280 -320 300 -320 {lab=VNB}
C {lab_pin.sym} 300 -320 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 260 -190 0 0 {name=Mi2nb
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 280 -220 280 -240 {lab=inb}
C {lab_pin.sym} 280 -240 3 1 {name=l29 sig_type=std_logic lab=inb}
N 280 -160 280 -140 {lab=VGND}
C {lab_pin.sym} 280 -140 1 1 {name=l30 sig_type=std_logic lab=VGND}
N 240 -190 220 -190 {lab=W}
C {lab_pin.sym} 220 -190 0 0 {name=l31 sig_type=std_logic lab=W}
N 280 -190 300 -190 {lab=VNB}
C {lab_pin.sym} 300 -190 0 1 {name=l32 sig_type=std_logic lab=VNB}
T {inverter} 440 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -450 0 0 {name=Mhp
W=1.0
L=0.2
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 520 -480 520 -500 {lab=VPWR}
C {lab_pin.sym} 520 -500 3 1 {name=l33 sig_type=std_logic lab=VPWR}
N 520 -420 520 -400 {lab=SH}
C {lab_pin.sym} 520 -400 1 1 {name=l34 sig_type=std_logic lab=SH}
N 480 -450 460 -450 {lab=SHB}
C {lab_pin.sym} 460 -450 0 0 {name=l35 sig_type=std_logic lab=SHB}
N 520 -450 540 -450 {lab=VPB}
C {lab_pin.sym} 540 -450 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -320 0 0 {name=Mhn
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 520 -350 520 -370 {lab=SH}
C {lab_pin.sym} 520 -370 3 1 {name=l37 sig_type=std_logic lab=SH}
N 520 -290 520 -270 {lab=VGND}
C {lab_pin.sym} 520 -270 1 1 {name=l38 sig_type=std_logic lab=VGND}
N 480 -320 460 -320 {lab=SHB}
C {lab_pin.sym} 460 -320 0 0 {name=l39 sig_type=std_logic lab=SHB}
N 520 -320 540 -320 {lab=VNB}
C {lab_pin.sym} 540 -320 0 1 {name=l40 sig_type=std_logic lab=VNB}
T {keeper} 640 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -580 0 0 {name=Mk1p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 720 -610 720 -630 {lab=VPWR}
C {lab_pin.sym} 720 -630 3 1 {name=l41 sig_type=std_logic lab=VPWR}
N 720 -550 720 -530 {lab=kp}
C {lab_pin.sym} 720 -530 1 1 {name=l42 sig_type=std_logic lab=kp}
N 680 -580 660 -580 {lab=SH}
C {lab_pin.sym} 660 -580 0 0 {name=l43 sig_type=std_logic lab=SH}
N 720 -580 740 -580 {lab=VPB}
C {lab_pin.sym} 740 -580 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -450 0 0 {name=Mk2p
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 720 -480 720 -500 {lab=kp}
C {lab_pin.sym} 720 -500 3 1 {name=l45 sig_type=std_logic lab=kp}
N 720 -420 720 -400 {lab=SHB}
C {lab_pin.sym} 720 -400 1 1 {name=l46 sig_type=std_logic lab=SHB}
N 680 -450 660 -450 {lab=W}
C {lab_pin.sym} 660 -450 0 0 {name=l47 sig_type=std_logic lab=W}
N 720 -450 740 -450 {lab=VPB}
C {lab_pin.sym} 740 -450 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 700 -320 0 0 {name=Mk2n
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 720 -350 720 -370 {lab=SHB}
C {lab_pin.sym} 720 -370 3 1 {name=l49 sig_type=std_logic lab=SHB}
N 720 -290 720 -270 {lab=kn}
C {lab_pin.sym} 720 -270 1 1 {name=l50 sig_type=std_logic lab=kn}
N 680 -320 660 -320 {lab=WB}
C {lab_pin.sym} 660 -320 0 0 {name=l51 sig_type=std_logic lab=WB}
N 720 -320 740 -320 {lab=VNB}
C {lab_pin.sym} 740 -320 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 700 -190 0 0 {name=Mk1n
W=0.42
L=0.18
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 720 -220 720 -240 {lab=kn}
C {lab_pin.sym} 720 -240 3 1 {name=l53 sig_type=std_logic lab=kn}
N 720 -160 720 -140 {lab=VGND}
C {lab_pin.sym} 720 -140 1 1 {name=l54 sig_type=std_logic lab=VGND}
N 680 -190 660 -190 {lab=SH}
C {lab_pin.sym} 660 -190 0 0 {name=l55 sig_type=std_logic lab=SH}
N 720 -190 740 -190 {lab=VNB}
C {lab_pin.sym} 740 -190 0 1 {name=l56 sig_type=std_logic lab=VNB}
