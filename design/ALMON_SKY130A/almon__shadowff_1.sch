v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=D}
C {opin.sym} -220 -200 0 0 {name=p3 lab=Q}
C {opin.sym} -220 -160 0 0 {name=p4 lab=ERR}
C {iopin.sym} -220 -40 0 0 {name=p5 lab=VGND}
C {iopin.sym} -220 0 0 0 {name=p6 lab=VNB}
C {iopin.sym} -220 40 0 0 {name=p7 lab=VPB}
C {iopin.sym} -220 80 0 0 {name=p8 lab=VPWR}
C {almon_mainff.sym} 0 -200 0 0 {name=xmain}
N 180 -100 200 -100 {lab=s}
C {lab_pin.sym} 200 -100 0 1 {name=l90 sig_type=std_logic lab=s}
N -20 -160 -40 -160 {lab=CLK}
C {lab_pin.sym} -40 -160 0 0 {name=l1 sig_type=std_logic lab=CLK}
N -20 -120 -40 -120 {lab=D}
C {lab_pin.sym} -40 -120 0 0 {name=l2 sig_type=std_logic lab=D}
N 180 -160 200 -160 {lab=Q}
C {lab_pin.sym} 200 -160 0 1 {name=l3 sig_type=std_logic lab=Q}
N 180 -120 200 -120 {lab=dn}
C {lab_pin.sym} 200 -120 0 1 {name=l4 sig_type=std_logic lab=dn}
N 60 -220 60 -240 {lab=VPWR}
C {lab_pin.sym} 60 -240 3 1 {name=l5 sig_type=std_logic lab=VPWR}
N 100 -220 100 -240 {lab=VPB}
C {lab_pin.sym} 100 -240 3 1 {name=l6 sig_type=std_logic lab=VPB}
N 60 -60 60 -40 {lab=VGND}
C {lab_pin.sym} 60 -40 1 1 {name=l7 sig_type=std_logic lab=VGND}
N 100 -60 100 -40 {lab=VNB}
C {lab_pin.sym} 100 -40 1 1 {name=l8 sig_type=std_logic lab=VNB}
C {almon_delay.sym} 0 100 0 0 {name=xdelay}
N -20 140 -40 140 {lab=CLK}
C {lab_pin.sym} -40 140 0 0 {name=l9 sig_type=std_logic lab=CLK}
N 180 140 200 140 {lab=clkd}
C {lab_pin.sym} 200 140 0 1 {name=l10 sig_type=std_logic lab=clkd}
N 60 80 60 60 {lab=VPWR}
C {lab_pin.sym} 60 60 3 1 {name=l11 sig_type=std_logic lab=VPWR}
N 100 80 100 60 {lab=VPB}
C {lab_pin.sym} 100 60 3 1 {name=l12 sig_type=std_logic lab=VPB}
N 60 200 60 220 {lab=VGND}
C {lab_pin.sym} 60 220 1 1 {name=l13 sig_type=std_logic lab=VGND}
N 100 200 100 220 {lab=VNB}
C {lab_pin.sym} 100 220 1 1 {name=l14 sig_type=std_logic lab=VNB}
C {almon_wgen.sym} 360 100 0 0 {name=xwgen}
N 340 140 320 140 {lab=CLK}
C {lab_pin.sym} 320 140 0 0 {name=l15 sig_type=std_logic lab=CLK}
N 340 180 320 180 {lab=clkd}
C {lab_pin.sym} 320 180 0 0 {name=l16 sig_type=std_logic lab=clkd}
N 540 140 560 140 {lab=wb}
C {lab_pin.sym} 560 140 0 1 {name=l17 sig_type=std_logic lab=wb}
N 540 180 560 180 {lab=w}
C {lab_pin.sym} 560 180 0 1 {name=l18 sig_type=std_logic lab=w}
N 420 80 420 60 {lab=VPWR}
C {lab_pin.sym} 420 60 3 1 {name=l19 sig_type=std_logic lab=VPWR}
N 460 80 460 60 {lab=VPB}
C {lab_pin.sym} 460 60 3 1 {name=l20 sig_type=std_logic lab=VPB}
N 420 240 420 260 {lab=VGND}
C {lab_pin.sym} 420 260 1 1 {name=l21 sig_type=std_logic lab=VGND}
N 460 240 460 260 {lab=VNB}
C {lab_pin.sym} 460 260 1 1 {name=l22 sig_type=std_logic lab=VNB}
C {almon_shadow.sym} 360 -200 0 0 {name=xshadow}
N 340 -160 320 -160 {lab=dn}
C {lab_pin.sym} 320 -160 0 0 {name=l23 sig_type=std_logic lab=dn}
N 340 -120 320 -120 {lab=w}
C {lab_pin.sym} 320 -120 0 0 {name=l24 sig_type=std_logic lab=w}
N 340 -80 320 -80 {lab=wb}
C {lab_pin.sym} 320 -80 0 0 {name=l25 sig_type=std_logic lab=wb}
N 540 -160 560 -160 {lab=sh}
C {lab_pin.sym} 560 -160 0 1 {name=l26 sig_type=std_logic lab=sh}
N 540 -120 560 -120 {lab=shb}
C {lab_pin.sym} 560 -120 0 1 {name=l27 sig_type=std_logic lab=shb}
N 420 -220 420 -240 {lab=VPWR}
C {lab_pin.sym} 420 -240 3 1 {name=l28 sig_type=std_logic lab=VPWR}
N 460 -220 460 -240 {lab=VPB}
C {lab_pin.sym} 460 -240 3 1 {name=l29 sig_type=std_logic lab=VPB}
N 420 -20 420 0 {lab=VGND}
C {lab_pin.sym} 420 0 1 1 {name=l30 sig_type=std_logic lab=VGND}
N 460 -20 460 0 {lab=VNB}
C {lab_pin.sym} 460 0 1 1 {name=l31 sig_type=std_logic lab=VNB}
C {almon_cmp.sym} 720 -200 0 0 {name=xcmp}
N 700 -160 680 -160 {lab=Q}
C {lab_pin.sym} 680 -160 0 0 {name=l32 sig_type=std_logic lab=Q}
N 700 -120 680 -120 {lab=sh}
C {lab_pin.sym} 680 -120 0 0 {name=l33 sig_type=std_logic lab=sh}
N 700 -80 680 -80 {lab=shb}
C {lab_pin.sym} 680 -80 0 0 {name=l34 sig_type=std_logic lab=shb}
N 700 -40 680 -40 {lab=w}
C {lab_pin.sym} 680 -40 0 0 {name=l35 sig_type=std_logic lab=w}
N 900 -160 920 -160 {lab=ERR}
C {lab_pin.sym} 920 -160 0 1 {name=l36 sig_type=std_logic lab=ERR}
N 780 -220 780 -240 {lab=VPWR}
C {lab_pin.sym} 780 -240 3 1 {name=l37 sig_type=std_logic lab=VPWR}
N 820 -220 820 -240 {lab=VPB}
C {lab_pin.sym} 820 -240 3 1 {name=l38 sig_type=std_logic lab=VPB}
N 780 20 780 40 {lab=VGND}
C {lab_pin.sym} 780 40 1 1 {name=l39 sig_type=std_logic lab=VGND}
N 820 20 820 40 {lab=VNB}
C {lab_pin.sym} 820 40 1 1 {name=l40 sig_type=std_logic lab=VNB}
