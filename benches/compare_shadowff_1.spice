* compare almon__shadowff_1 with sky130_fd_sc_hd__dfxtp_1
.param slew=50p load=10f period=4n
Vdd VPWR 0 {vdd}
Vref VREF 0 {vdd}
Xcell CLK D 0 0 VPWR VPWR Q ERR almon__shadowff_1
Xkit CLK D 0 0 VREF VREF QK sky130_fd_sc_hd__dfxtp_1
Cq Q 0 {load}
Cqk QK 0 {load}
Ce ERR 0 2f

* STIMULUS
* 50 ps is the 20-80% slew, so the full ramp is slew/0.6. D toggles every cycle,
* 1.5 ns after each edge: after almon__shadowff_1's t_close at every corner
* (1.17 ns at ss_100C_1v60), so that no cycle is flagged, and 2.5 ns before
* the next edge. Cycles 3 and 4 are measured.
Vclk CLK 0 PULSE(0 {vdd} {period/2} {slew/0.6} {slew/0.6} {period/2-slew/0.6} {period})
Vd D 0 PULSE(0 {vdd} {period/2+1.5n} {slew/0.6} {slew/0.6} {period-slew/0.6} {2*period})

* SLEEP STATES
* One copy of each cell per state of D and the stored bit, with CLK low and
* supplies of their own, set by nodesets on the slave nodes. The kit cell's
* slave node is named as in its extracted netlist (a_891_413), which is what
* the sign-off simulates; the kit's own SPICE names it a_891_413#.
.subckt sleep data=0
Vclk CLKL 0 0
Vd DL 0 {data*vdd}
Vcell PC 0 {vdd}
Vkit PK 0 {vdd}
Xc CLKL DL 0 0 PC PC QL ERRL almon__shadowff_1
Xk CLKL DL 0 0 PK PK QKL sky130_fd_sc_hd__dfxtp_1
.ends
Xs00 sleep data=0
Xs01 sleep data=1
Xs10 sleep data=0
Xs11 sleep data=1
.nodeset v(xs00.xc.s)=0 v(xs00.xc.sh)={vdd} v(xs01.xc.s)=0 v(xs01.xc.sh)={vdd}
.nodeset v(xs10.xc.s)={vdd} v(xs10.xc.sh)=0 v(xs11.xc.s)={vdd} v(xs11.xc.sh)=0
.nodeset v(xs00.xk.a_891_413)=0 v(xs01.xk.a_891_413)=0
.nodeset v(xs10.xk.a_891_413)={vdd} v(xs11.xk.a_891_413)={vdd}

.control
set num_threads=1
* LEAKAGE
op
let supply = v(VPWR)
let cell_leak = -(i(v.xs00.vcell) + i(v.xs01.vcell) + i(v.xs10.vcell) + i(v.xs11.vcell))/4
let kit_leak = -(i(v.xs00.vkit) + i(v.xs01.vkit) + i(v.xs10.vkit) + i(v.xs11.vkit))/4
let stored_ok = (v(xs10.ql) gt 0.9*supply) and (v(xs01.ql) lt 0.1*supply) and (v(xs10.qkl) gt 0.9*supply) and (v(xs01.qkl) lt 0.1*supply)
let leakage_ratio = cell_leak/kit_leak
let cell_leakage_pw = cell_leak*supply*1e12
let kit_leakage_pw = kit_leak*supply*1e12
print cell_leakage_pw kit_leakage_pw leakage_ratio stored_ok

tran 2p 22n
let supply = v(VPWR)[0]
let half = supply/2

* CLK TO Q
* The edge at 14 ns moves Q up, the one at 18 ns moves it down.
meas tran cell_rise trig v(CLK) val=$&half td=11.5n rise=1 targ v(Q) val=$&half td=11.5n rise=1
meas tran kit_rise trig v(CLK) val=$&half td=11.5n rise=1 targ v(QK) val=$&half td=11.5n rise=1
meas tran cell_fall trig v(CLK) val=$&half td=15.5n rise=1 targ v(Q) val=$&half td=15.5n fall=1
meas tran kit_fall trig v(CLK) val=$&half td=15.5n rise=1 targ v(QK) val=$&half td=15.5n fall=1
let ratio_rise = cell_rise/kit_rise
let ratio_fall = cell_fall/kit_fall
let tcq_ratio = (ratio_rise + ratio_fall + abs(ratio_rise - ratio_fall))/2

* ENERGY
* Two full cycles, from 10 ns to 18 ns, with D toggling once in each.
meas tran cell_charge integ i(Vdd) from=10n to=18n
meas tran kit_charge integ i(Vref) from=10n to=18n
let energy_ratio = cell_charge/kit_charge
let cell_energy_fj = -cell_charge*supply/2*1e15
let kit_energy_fj = -kit_charge*supply/2*1e15

* A flagged cycle would slow Q and add the error's energy, so ERR must stay
* under 10% of the supply over the measured cycles, or the ratios are voided.
meas tran err_peak max v(ERR) from=10n to=20n
let err_share = err_peak/supply
if err_share gt 0.1
  let tcq_ratio = 1000
  let energy_ratio = 1000
end

print cell_rise kit_rise cell_fall kit_fall tcq_ratio cell_energy_fj kit_energy_fj energy_ratio err_share
.endc
.end
