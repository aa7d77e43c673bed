* shadowff close edge after the hold and turn histories
* Three CLK edges 6 ns apart (10 ps slews); D moves from the old to the new
* level at the arrival after the third. hold keeps D at the old level before;
* turn stores the new level at the first two edges and returns D to the old
* one 1.5 ns before the third, so that Q and the shadow latch turn over there.
* The close edge is the latest arrival that still leaves ERR high 150 ps
* before the next edge, bisected to 0.35 ps from 0 and 2.7 ns. Each case prints
* "close rise R turn T PS": R is 1 for a rising D, T is 1 for the turn history.
* Run with make sim BENCH=shadowff_close VIEW=Lay CELL=almon__shadowff_1.
.include corner.inc
.include dut.inc

Vdd VPWR 0 {vdd}
Xdut CLK D 0 0 VPWR VPWR Q ERR almon__shadowff_1
Cq Q 0 10f
Ce ERR 0 2f
Vclk CLK 0 PWL(0 0 0.4917n 0 0.5083n {vdd} 3.4917n {vdd} 3.5083n 0
+ 6.4917n 0 6.5083n {vdd} 9.4917n {vdd} 9.5083n 0
+ 12.4917n 0 12.5083n {vdd} 15.4917n {vdd} 15.5083n 0)
Vd D 0 0

.control
set num_threads=1
let high = 0
let test = 12.5e-9
let ramp = 16.7e-12
let turn = 11e-9
let sample = 18.35e-9
let level = 0
let lo = 0
let hi = 0
let n = 0
let a = 0
let d0 = 0
let d1 = 0
let t0 = 0
let t1 = 0
let old = 0
let new = 0
let start = 0
let c = 0
let r = 0
let t = 0
let close_ps = 0
op
let high = v(VPWR)
destroy all

* cases: rising D after hold and turn, falling D after hold and turn
compose rising values 1 1 0 0
compose turning values 0 1 0 1
let c = 0
while c lt 4
  let old = high * (1 - rising[c])
  let new = high * rising[c]
  let start = old + turning[c] * (new - old)
  let lo = 0
  let hi = 2.7e-9
  let n = 0
  while n lt 13
    let a = (lo + hi) / 2
    let d0 = test + a - ramp / 2
    let d1 = d0 + ramp
    let t0 = turn - ramp / 2
    let t1 = turn + ramp / 2
    alter @vd[pwl] = [ 0 $&start $&t0 $&start $&t1 $&old $&d0 $&old $&d1 $&new ]
    tran 1p 18.4n 0 20p
    meas tran level find v(ERR) at=18.35n
    if level gt high / 2
      let lo = a
    else
      let hi = a
    end
    destroy all
    let n = n + 1
  end
  let close_ps = lo * 1e12
  let r = rising[c]
  let t = turning[c]
  echo close rise $&r turn $&t $&close_ps
  let c = c + 1
end
.endc
.end
