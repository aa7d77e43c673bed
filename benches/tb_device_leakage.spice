* off-state drain current of single devices by size bin, with no junction areas
* pfet_01v8_hvt: drain at 0 V, gate, source and n-well at vdd (GIDL).
* nfet_01v8: drain at vdd, gate, source and body at 0 V.
* Currents in pA. Run with make sim BENCH=device_leakage CELL=almon__shadowff_1.
.include corner.inc

Vdd VDD 0 {vdd}
Vp1 dp1 0 0
Xp1 dp1 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Vp2 dp2 0 0
Xp2 dp2 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.2
Vp3 dp3 0 0
Xp3 dp3 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
Vp4 dp4 0 0
Xp4 dp4 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Vp5 dp5 0 0
Xp5 dp5 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Vp6 dp6 0 0
Xp6 dp6 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.92
Vn1 VDD dn1 0
Xn1 dn1 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vn2 VDD dn2 0
Xn2 dn2 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Vn3 VDD dn3 0
Xn3 dn3 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
Vn4 VDD dn4 0
Xn4 dn4 0 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
Vn5 VDD dn5 0
Xn5 dn5 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

.control
set num_threads=1
op
let p_1p0_0p15 = i(Vp1)*1e12
let p_1p0_0p2 = i(Vp2)*1e12
let p_1p0_0p25 = i(Vp3)*1e12
let p_0p42_0p15 = i(Vp4)*1e12
let p_0p64_0p15 = i(Vp5)*1e12
let p_0p5_0p92 = i(Vp6)*1e12
let n_0p42_0p15 = i(Vn1)*1e12
let n_0p42_0p18 = i(Vn2)*1e12
let n_0p42_0p25 = i(Vn3)*1e12
let n_0p55_0p15 = i(Vn4)*1e12
let n_0p84_0p15 = i(Vn5)*1e12
print p_1p0_0p15 p_1p0_0p2 p_1p0_0p25 p_0p42_0p15 p_0p64_0p15 p_0p5_0p92
print n_0p42_0p15 n_0p42_0p18 n_0p42_0p25 n_0p55_0p15 n_0p84_0p15
.endc
.end
