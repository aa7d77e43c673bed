* shadowff function and masking race
.include corner.inc
.include dut.inc

Vdd VPWR 0 {vdd}
Vss VGND 0 0
Xdut CLK D VGND VGND VPWR VPWR Q ERR almon__shadowff_1
Cq Q 0 10f
Ce ERR 0 2f

* STIMULUS
* Edges at 2, 6, 10, 14, 18, 22 and 26 ns. ERR is judged from the second edge,
* because the shadow latch and the slave settle apart at power-up. D is on time before the edges at
* 6 and 10 ns and arrives 100 ps late, inside the window, after those at 14 and 22 ns.
Vclk CLK 0 PULSE(0 {vdd} 1.975n 50p 50p 1.95n 4n)
Vd D 0 PWL(0 0 3.975n 0 4.025n {vdd} 7.975n {vdd} 8.025n 0 14.075n 0 14.125n {vdd} 22.075n {vdd} 22.125n 0)

.control
set num_threads=1
tran 2p 28n
let supply = v(VPWR)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* CAPTURE
meas tran q_after_rise find v(Q) at=9n
meas tran q_after_fall find v(Q) at=13n
let q_capture_ok = (q_after_rise gt high) and (q_after_fall lt low)

* ERR
meas tran err_on_time_peak max v(ERR) from=5.5n to=14n
meas tran err_after_late_rise find v(ERR) at=17.5n
meas tran err_after_clear find v(ERR) at=21n
meas tran err_after_late_fall find v(ERR) at=25.5n
let err_ontime = err_on_time_peak/supply
let err_late_d_rise = err_after_late_rise/supply
let err_late_d_fall = err_after_late_fall/supply
let err_clear = err_after_clear/supply
meas tran clk_to_err_ps trig v(CLK) val=$&half td=13.5n rise=1 targ v(ERR) val=$&half td=13.5n rise=1
let clk_to_err_ps = 1e12*clk_to_err_ps

* MASKING RACE
* The mask is w rising, which holds ERR low through the comparator's NOR. The
* slave node s moves before it, so the comparator reads Q and qb, which move
* later.
meas tran t_mask_up trig v(CLK) val=$&half td=5.5n rise=1 targ v(xdut.w) val=$&half td=5.5n rise=1
meas tran t_s_up trig v(CLK) val=$&half td=5.5n rise=1 targ v(xdut.s) val=$&low td=5.5n rise=1
meas tran t_q_up trig v(CLK) val=$&half td=5.5n rise=1 targ v(Q) val=$&low td=5.5n rise=1
meas tran t_mask_dn trig v(CLK) val=$&half td=9.5n rise=1 targ v(xdut.w) val=$&half td=9.5n rise=1
meas tran t_s_dn trig v(CLK) val=$&half td=9.5n rise=1 targ v(xdut.s) val=$&high td=9.5n fall=1
meas tran t_q_dn trig v(CLK) val=$&half td=9.5n rise=1 targ v(Q) val=$&high td=9.5n fall=1
let margin_up = t_s_up - t_mask_up
let margin_dn = t_s_dn - t_mask_dn
let mask_margin_s_ps = 1e12*(margin_up + margin_dn - abs(margin_up - margin_dn))/2
let margin_up = t_q_up - t_mask_up
let margin_dn = t_q_dn - t_mask_dn
let mask_margin_q_ps = 1e12*(margin_up + margin_dn - abs(margin_up - margin_dn))/2
print q_capture_ok err_ontime err_late_d_rise err_late_d_fall err_clear clk_to_err_ps mask_margin_s_ps mask_margin_q_ps
.endc
.end
