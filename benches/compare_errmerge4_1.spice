* compare almon__errmerge4_1 with sky130_fd_sc_hd__or4_1
.param slew=50p load=10f
Vdd VPWR 0 {vdd}
Vref VREF 0 {vdd}
Xcell A 0 0 0 0 0 VPWR VPWR X almon__errmerge4_1
Xkit A 0 0 0 0 0 VREF VREF XK sky130_fd_sc_hd__or4_1
Cx X 0 {load}
Cxk XK 0 {load}

* STIMULUS
* 50 ps is the 20-80% slew, so the full ramp is slew/0.6. A rises at 1 ns and
* falls at 4 ns with B, C and D low, the only state in which A moves X.
Va A 0 PWL(0 0 {1n-slew/1.2} 0 {1n+slew/1.2} {vdd} {4n-slew/1.2} {vdd} {4n+slew/1.2} 0)

* SLEEP STATES
* One copy of each cell per input state, on supplies of their own.
.subckt sleep a=0 b=0 c=0 d=0
Va SA 0 {a*vdd}
Vb SB 0 {b*vdd}
Vc SC 0 {c*vdd}
Vd SD 0 {d*vdd}
Vcell PC 0 {vdd}
Vkit PK 0 {vdd}
Xc SA SB SC SD 0 0 PC PC XL almon__errmerge4_1
Xk SA SB SC SD 0 0 PK PK XKL sky130_fd_sc_hd__or4_1
.ends
Xs00 sleep a=0 b=0 c=0 d=0
Xs01 sleep a=0 b=0 c=0 d=1
Xs02 sleep a=0 b=0 c=1 d=0
Xs03 sleep a=0 b=0 c=1 d=1
Xs04 sleep a=0 b=1 c=0 d=0
Xs05 sleep a=0 b=1 c=0 d=1
Xs06 sleep a=0 b=1 c=1 d=0
Xs07 sleep a=0 b=1 c=1 d=1
Xs08 sleep a=1 b=0 c=0 d=0
Xs09 sleep a=1 b=0 c=0 d=1
Xs10 sleep a=1 b=0 c=1 d=0
Xs11 sleep a=1 b=0 c=1 d=1
Xs12 sleep a=1 b=1 c=0 d=0
Xs13 sleep a=1 b=1 c=0 d=1
Xs14 sleep a=1 b=1 c=1 d=0
Xs15 sleep a=1 b=1 c=1 d=1

.control
set num_threads=1
* LEAKAGE
op
let supply = v(VPWR)
let cell_leak = 0
let kit_leak = 0
let high_ok = 1
let cell_leak = cell_leak - i(v.xs00.vcell)/16
let kit_leak = kit_leak - i(v.xs00.vkit)/16
let cell_leak = cell_leak - i(v.xs01.vcell)/16
let kit_leak = kit_leak - i(v.xs01.vkit)/16
let cell_leak = cell_leak - i(v.xs02.vcell)/16
let kit_leak = kit_leak - i(v.xs02.vkit)/16
let cell_leak = cell_leak - i(v.xs03.vcell)/16
let kit_leak = kit_leak - i(v.xs03.vkit)/16
let cell_leak = cell_leak - i(v.xs04.vcell)/16
let kit_leak = kit_leak - i(v.xs04.vkit)/16
let cell_leak = cell_leak - i(v.xs05.vcell)/16
let kit_leak = kit_leak - i(v.xs05.vkit)/16
let cell_leak = cell_leak - i(v.xs06.vcell)/16
let kit_leak = kit_leak - i(v.xs06.vkit)/16
let cell_leak = cell_leak - i(v.xs07.vcell)/16
let kit_leak = kit_leak - i(v.xs07.vkit)/16
let cell_leak = cell_leak - i(v.xs08.vcell)/16
let kit_leak = kit_leak - i(v.xs08.vkit)/16
let cell_leak = cell_leak - i(v.xs09.vcell)/16
let kit_leak = kit_leak - i(v.xs09.vkit)/16
let cell_leak = cell_leak - i(v.xs10.vcell)/16
let kit_leak = kit_leak - i(v.xs10.vkit)/16
let cell_leak = cell_leak - i(v.xs11.vcell)/16
let kit_leak = kit_leak - i(v.xs11.vkit)/16
let cell_leak = cell_leak - i(v.xs12.vcell)/16
let kit_leak = kit_leak - i(v.xs12.vkit)/16
let cell_leak = cell_leak - i(v.xs13.vcell)/16
let kit_leak = kit_leak - i(v.xs13.vkit)/16
let cell_leak = cell_leak - i(v.xs14.vcell)/16
let kit_leak = kit_leak - i(v.xs14.vkit)/16
let cell_leak = cell_leak - i(v.xs15.vcell)/16
let kit_leak = kit_leak - i(v.xs15.vkit)/16
let high_ok = high_ok and (v(xs01.xl) gt 0.9*supply) and (v(xs01.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs02.xl) gt 0.9*supply) and (v(xs02.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs03.xl) gt 0.9*supply) and (v(xs03.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs04.xl) gt 0.9*supply) and (v(xs04.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs05.xl) gt 0.9*supply) and (v(xs05.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs06.xl) gt 0.9*supply) and (v(xs06.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs07.xl) gt 0.9*supply) and (v(xs07.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs08.xl) gt 0.9*supply) and (v(xs08.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs09.xl) gt 0.9*supply) and (v(xs09.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs10.xl) gt 0.9*supply) and (v(xs10.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs11.xl) gt 0.9*supply) and (v(xs11.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs12.xl) gt 0.9*supply) and (v(xs12.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs13.xl) gt 0.9*supply) and (v(xs13.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs14.xl) gt 0.9*supply) and (v(xs14.xkl) gt 0.9*supply)
let high_ok = high_ok and (v(xs15.xl) gt 0.9*supply) and (v(xs15.xkl) gt 0.9*supply)
let low_ok = (v(xs00.xl) lt 0.1*supply) and (v(xs00.xkl) lt 0.1*supply)
let states_ok = low_ok and high_ok
let leakage_ratio = cell_leak/kit_leak
let cell_leakage_pw = cell_leak*supply*1e12
let kit_leakage_pw = kit_leak*supply*1e12
print cell_leakage_pw kit_leakage_pw leakage_ratio states_ok

tran 1p 7n
let supply = v(VPWR)[0]
let half = supply/2

* A TO X
meas tran cell_rise trig v(A) val=$&half rise=1 targ v(X) val=$&half rise=1
meas tran kit_rise trig v(A) val=$&half rise=1 targ v(XK) val=$&half rise=1
meas tran cell_fall trig v(A) val=$&half fall=1 targ v(X) val=$&half fall=1
meas tran kit_fall trig v(A) val=$&half fall=1 targ v(XK) val=$&half fall=1
let ratio_rise = cell_rise/kit_rise
let ratio_fall = cell_fall/kit_fall
let delay_ratio = (ratio_rise + ratio_fall + abs(ratio_rise - ratio_fall))/2
print cell_rise kit_rise cell_fall kit_fall ratio_rise ratio_fall delay_ratio
.endc
.end
