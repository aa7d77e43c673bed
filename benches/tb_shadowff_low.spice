* shadowff with a short CLK low phase: which part sets the low minimum
* Edges at 0.5, 4.5 and 8.5 ns (10 ps slews). The first stores the new level,
* D returns to the old one at 2.5 ns and the second edge stores it, and CLK
* then stays high until LOW before the test edge at 8.5 ns. D moves to the new
* level 600 ps before the test edge, in the high phase before. Each run
* prints the low phase, Q before the next edge and the highest ERR after the
* test edge, as shares of the supply.
* Run with make sim BENCH=shadowff_low VIEW=Lay CELL=almon__shadowff_1.
.include corner.inc
.include dut.inc

Vdd VPWR 0 {vdd}
Xdut CLK D 0 0 VPWR VPWR Q ERR almon__shadowff_1
Cq Q 0 5f
Ce ERR 0 2f
Vclk CLK 0 0
Vd D 0 0

.control
set num_threads=1
let high = 0
let low = 0
let k = 0
let r = 16.7e-12
let c0 = 0
let c1 = 0
let d0 = 0
let q = 0
let e = 0
let old = 0
let new = 0
compose lows values 120e-12 150e-12 170e-12 190e-12 200e-12 210e-12 230e-12 260e-12 300e-12 330e-12 360e-12 400e-12
op
let high = v(VPWR)
destroy all

* rising D
let old = 0
let new = high
let k = 0
while k lt length(lows)
  let low = lows[k]
  let c0 = 8.5e-9 - low - r/2
  let c1 = c0 + r
  let d0 = 8.5e-9 - 600e-12 - r/2
  alter @vclk[pwl] = [ 0 0 0.4917e-9 0 0.5083e-9 $&high 2.4917e-9 $&high 2.5083e-9 0 4.4917e-9 0 4.5083e-9 $&high $&c0 $&high $&c1 0 8.4917e-9 0 8.5083e-9 $&high 10.4917e-9 $&high 10.5083e-9 0 ]
  alter @vd[pwl] = [ 0 $&new 2.4917e-9 $&new 2.5083e-9 $&old $&d0 $&old 7.9083e-9 $&new ]
  tran 1p 12.4n 0 10p
  meas tran qend find v(Q) at=12.35n
  meas tran epeak max v(ERR) from=8.5n to=12.35n
  let q = qend / high
  let e = epeak / high
  echo low_rise $&low $&q $&e
  destroy all
  let k = k + 1
end

* falling D
let old = high
let new = 0
let k = 0
while k lt length(lows)
  let low = lows[k]
  let c0 = 8.5e-9 - low - r/2
  let c1 = c0 + r
  let d0 = 8.5e-9 - 600e-12 - r/2
  alter @vclk[pwl] = [ 0 0 0.4917e-9 0 0.5083e-9 $&high 2.4917e-9 $&high 2.5083e-9 0 4.4917e-9 0 4.5083e-9 $&high $&c0 $&high $&c1 0 8.4917e-9 0 8.5083e-9 $&high 10.4917e-9 $&high 10.5083e-9 0 ]
  alter @vd[pwl] = [ 0 $&new 2.4917e-9 $&new 2.5083e-9 $&old $&d0 $&old 7.9083e-9 $&new ]
  tran 1p 12.4n 0 10p
  meas tran qend find v(Q) at=12.35n
  meas tran epeak max v(ERR) from=8.5n to=12.35n
  let q = qend / high
  let e = epeak / high
  echo low_fall $&low $&q $&e
  destroy all
  let k = k + 1
end
.endc
.end
