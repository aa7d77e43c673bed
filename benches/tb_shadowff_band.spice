* shadowff late-Q band: CLK to Q and ERR against the D arrival
* Edges at 0.5, 4.5, 8.5 and 12.5 ns (10 ps slews, 10 fF on Q, 2 fF on ERR).
* The first two store the old level (hold history), and D moves to the new
* one at ARRIVAL from the test edge at 8.5 ns, from 300, 500 or 260 ps before
* it (tt, ss, ff, chosen by the supply) up to the edge in 4 ps steps. Each run
* prints the D edge (1 rising), the arrival, CLK to Q at half the supply (0
* when Q keeps the old level), and Q and ERR just before the next edge as
* shares of the supply.
* Run with make sim BENCH=shadowff_band VIEW=Lay CELL=almon__shadowff_1.
.include corner.inc
.include dut.inc
Vdd VPWR 0 {vdd}
Xdut CLK D 0 0 VPWR VPWR Q ERR almon__shadowff_1
Cq Q 0 10f
Ce ERR 0 2f
Vclk CLK 0 PWL(0 0 0.4917n 0 0.5083n {vdd} 2.4917n {vdd} 2.5083n 0
+ 4.4917n 0 4.5083n {vdd} 6.4917n {vdd} 6.5083n 0
+ 8.4917n 0 8.5083n {vdd} 10.4917n {vdd} 10.5083n 0
+ 12.4917n 0 12.5083n {vdd})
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
let qs = 0
let es = 0
let half = 0
let rising = 0
let a0 = 0
let a1 = 0
let as = 0
compose edges values 1 0
op
let high = v(VPWR)
let half = high / 2
let a0 = -300e-12
if high lt 1.7
  let a0 = -500e-12
end
if high gt 1.9
  let a0 = -260e-12
end
let a1 = 0
let as = 4e-12
destroy all
let k = 0
while k lt 2
  let rising = edges[k]
  let old = high * (1 - rising)
  let new = high * rising
  let a = a0
  while a le a1 + 0.5e-12
    let d0 = 8.5e-9 + a - 8.35e-12
    let d1 = d0 + 16.7e-12
    alter @vd[pwl] = [ 0 $&old $&d0 $&old $&d1 $&new ]
    tran 1p 12.45n 0 10p
    let tq = 0
    meas tran qend find v(Q) at=12.4n
    meas tran eend find v(ERR) at=12.4n
    let qs = qend / high
    let es = eend / high
    if abs(qs - rising) lt 0.1
      if rising gt 0.5
        meas tran tqm trig v(CLK) val=$&half td=8.4n rise=1 targ v(Q) val=$&half td=8.4n rise=1
      else
        meas tran tqm trig v(CLK) val=$&half td=8.4n rise=1 targ v(Q) val=$&half td=8.4n fall=1
      end
      let tq = tqm
    end
    echo band $&rising $&a $&tq $&qs $&es
    destroy all
    let a = a + as
  end
  let k = k + 1
end
.endc
.end
