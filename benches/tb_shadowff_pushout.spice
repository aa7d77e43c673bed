* shadowff CLK to Q against D arrival near the setup time, after the hold history
* Edges at 0.5, 4.5 and 8.5 ns (10 ps slews, 10 fF on Q); the first two store
* the old level and D moves to the new one at ARRIVAL from the test edge at
* 8.5 ns, from -320 ps to +20 ps in 2 ps steps. Each run prints the arrival,
* CLK to Q, CLK to the slave node s, Q and ERR before the next edge as shares
* of the supply, CLK to the slave inverter's output sb and CLK to w, each at
* half the supply (the delays are 0 when Q keeps the old level).
* Run with make sim BENCH=shadowff_pushout VIEW=Lay CELL=almon__shadowff_1.
.include corner.inc
.include dut.inc

Vdd VPWR 0 {vdd}
Xdut CLK D 0 0 VPWR VPWR Q ERR almon__shadowff_1
Cq Q 0 10f
Ce ERR 0 2f
Vclk CLK 0 PWL(0 0 0.4917n 0 0.5083n {vdd} 2.4917n {vdd} 2.5083n 0
+ 4.4917n 0 4.5083n {vdd} 6.4917n {vdd} 6.5083n 0
+ 8.4917n 0 8.5083n {vdd} 10.4917n {vdd} 10.5083n 0)
Vd D 0 0

.control
set num_threads=1
let high = 0
let a = 0
let d0 = 0
let d1 = 0
let old = 0
let new = 0
let tq = 0
let ts = 0
let tsb = 0
let tw = 0
let qs = 0
let es = 0
let half = 0
let rising = 0
compose edges values 1 0
op
let high = v(VPWR)
let half = high / 2
destroy all
let k = 0
while k lt 2
  let rising = edges[k]
  let old = high * (1 - rising)
  let new = high * rising
  let a = -320e-12
  while a le 20.5e-12
    let d0 = 8.5e-9 + a - 8.35e-12
    let d1 = d0 + 16.7e-12
    alter @vd[pwl] = [ 0 $&old $&d0 $&old $&d1 $&new ]
    tran 1p 12.4n 0 10p
    let tq = 0
    let ts = 0
    let tsb = 0
    meas tran twm trig v(CLK) val=$&half td=8.4n rise=1 targ v(xdut.w) val=$&half td=8.4n rise=1
    let tw = twm
    meas tran qend find v(Q) at=12.35n
    meas tran eend find v(ERR) at=12.35n
    let qs = qend / high
    let es = eend / high
    if abs(qs - rising) lt 0.1
      if rising gt 0.5
        meas tran tqm trig v(CLK) val=$&half td=8.4n rise=1 targ v(Q) val=$&half td=8.4n rise=1
        meas tran tsm trig v(CLK) val=$&half td=8.4n rise=1 targ v(xdut.s) val=$&half td=8.4n rise=1
        meas tran tsbm trig v(CLK) val=$&half td=8.4n rise=1 targ v(xdut.xmain_sb) val=$&half td=8.4n fall=1
      else
        meas tran tqm trig v(CLK) val=$&half td=8.4n rise=1 targ v(Q) val=$&half td=8.4n fall=1
        meas tran tsm trig v(CLK) val=$&half td=8.4n rise=1 targ v(xdut.s) val=$&half td=8.4n fall=1
        meas tran tsbm trig v(CLK) val=$&half td=8.4n rise=1 targ v(xdut.xmain_sb) val=$&half td=8.4n rise=1
      end
      let tq = tqm
      let ts = tsm
      let tsb = tsbm
    end
    echo pushout $&rising $&a $&tq $&ts $&qs $&es $&tsb $&tw
    destroy all
    let a = a + 2e-12
  end
  let k = k + 1
end
.endc
.end
