* shadowff window pulse edges
.include corner.inc
.include dut.inc

Vdd VPWR 0 {vdd}
Xdut CLK D 0 0 VPWR VPWR Q ERR almon__shadowff_1
Cq Q 0 10f
Ce ERR 0 2f
Vd D 0 0
Vclk CLK 0 PULSE(0 {vdd} 0.975n 50p 50p 1.95n 4n)

.control
set num_threads=1
tran 2p 10n
let half = v(VPWR)[0]/2
meas tran w_open trig v(CLK) val=$&half td=4.5n rise=1 targ v(xdut.w) val=$&half td=4.5n rise=1
meas tran w_close trig v(CLK) val=$&half td=4.5n rise=1 targ v(xdut.w) val=$&half td=4.5n fall=1
let w_open_ps = w_open*1e12
let w_close_ps = w_close*1e12
print w_open_ps w_close_ps
.endc
.end
