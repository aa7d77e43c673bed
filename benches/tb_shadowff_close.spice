* shadowff close edge after the hold and turn histories, over the slews
* Three CLK edges 6 ns apart, each high for 3 ns; D moves from the old to the
* new level at the arrival after the third. hold keeps D at the old level
* before; turn stores the new level at the first two edges and returns D to
* the old one 1.5 ns before the third, so that Q and the shadow latch turn
* over there. The CLK and D slews (20% to 80%) take each pair of the Liberty
* constraint index, 10, 282 and 651 ps, as straight ramps of slew / 0.6.
* The close edge is the latest arrival that still leaves ERR high 150 ps
* before the next edge, bisected to 0.33 ps from 0 and 2.7 ns. Each case
* prints "close clock C data D rise R turn T PS": C and D are the slews in ps,
* R is 1 for a rising D, T is 1 for the turn history.
* Run with make sim BENCH=shadowff_close VIEW=Lay CELL=almon__shadowff_1.
.include corner.inc
.include dut.inc

Vdd VPWR 0 {vdd}
Xdut CLK D 0 0 VPWR VPWR Q ERR almon__shadowff_1
Cq Q 0 10f
Ce ERR 0 2f
Vclk CLK 0 0
Vd D 0 0

.control
set num_threads=1
let high = 0
let test = 13e-9
let turn = 11.5e-9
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
let i = 0
let j = 0
let r = 0
let t = 0
let rc = 0
let rd = 0
let cs = 0
let ds = 0
let close_ps = 0
let e = 0
let k0 = 0
let k1 = 0
let k2 = 0
let k3 = 0
let k4 = 0
let k5 = 0
let k6 = 0
let k7 = 0
let k8 = 0
let k9 = 0
let k10 = 0
let k11 = 0
op
let high = v(VPWR)
destroy all

compose slews values 10e-12 282.311e-12 650.743e-12
* cases: rising D after hold and turn, falling D after hold and turn
compose rising values 1 1 0 0
compose turning values 0 1 0 1
let i = 0
while i lt 3
  let rc = slews[i] / 0.6
  let k0 = 1e-9 - rc / 2
  let k1 = 1e-9 + rc / 2
  let k2 = 4e-9 - rc / 2
  let k3 = 4e-9 + rc / 2
  let k4 = 7e-9 - rc / 2
  let k5 = 7e-9 + rc / 2
  let k6 = 10e-9 - rc / 2
  let k7 = 10e-9 + rc / 2
  let k8 = 13e-9 - rc / 2
  let k9 = 13e-9 + rc / 2
  let k10 = 16e-9 - rc / 2
  let k11 = 16e-9 + rc / 2
  alter @vclk[pwl] = [ 0 0 $&k0 0 $&k1 $&high $&k2 $&high $&k3 0 $&k4 0 $&k5 $&high $&k6 $&high $&k7 0 $&k8 0 $&k9 $&high $&k10 $&high $&k11 0 ]
  let j = 0
  while j lt 3
    let rd = slews[j] / 0.6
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
        let d0 = test + a - rd / 2
        let d1 = d0 + rd
        let t0 = turn - rd / 2
        let t1 = turn + rd / 2
        alter @vd[pwl] = [ 0 $&start $&t0 $&start $&t1 $&old $&d0 $&old $&d1 $&new ]
        tran 1p 18.9n 0 20p
        meas tran level find v(ERR) at=18.85n
        if level gt high / 2
          let lo = a
        else
          let hi = a
        end
        destroy all
        let n = n + 1
      end
      let close_ps = lo * 1e12
      let cs = slews[i] * 1e12
      let ds = slews[j] * 1e12
      let r = rising[c]
      let t = turning[c]
      echo close clock $&cs data $&ds rise $&r turn $&t $&close_ps
      let c = c + 1
    end
    let j = j + 1
  end
  let i = i + 1
end
.endc
.end
