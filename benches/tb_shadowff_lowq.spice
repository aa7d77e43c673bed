* shadowff CLK to Q after a short CLK low phase, D settled in the high phase
* Eleven edges, 2 ns high phases, each low phase LOW, 10 ps slews, 10 fF on
* Q. D follows the bits 0 0 1 1 0 0 1 0 1 1 0, each change 1.45 ns after
* the edge before, after t_close. Each run prints the low phase and, for
* every edge at which Q turns, the new level (1 rising), CLK to Q at half
* the supply and the highest ERR up to the next edge as a share of the
* supply. The low phases are the minimum of the Liberty before and after the
* shadow latch took its clocked inverter, and 2 ns, by corner (chosen by the
* supply).
* Run with make sim BENCH=shadowff_lowq VIEW=Lay CELL=almon__shadowff_1.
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
let half = 0
let r = 16.7e-12
let low = 0
let k = 0
let j = 0
let t = 0
let e = 0
let bit = 0
let stop = 0
let tq = 0
let pk = 0
let lows = vector(3)
let clock = vector(90)
let data = vector(26)
let edges = vector(11)
compose bits values 0 0 1 1 0 0 1 0 1 1 0
op
let high = v(VPWR)
let half = high / 2
let lows[0] = 264e-12
let lows[1] = 254e-12
if high lt 1.7
  let lows[0] = 416e-12
  let lows[1] = 393e-12
end
if high gt 1.9
  let lows[0] = 189e-12
  let lows[1] = 182e-12
end
let lows[2] = 2e-9
destroy all

let j = 0
while j lt 3
  let low = lows[j]

  * clock: rise at each edge, fall 2 ns later
  let clock[0] = 0
  let clock[1] = 0
  let k = 0
  while k lt 11
    let edges[k] = 1e-9 + k * (2e-9 + low)
    let clock[8 * k + 2] = edges[k] - r / 2
    let clock[8 * k + 3] = 0
    let clock[8 * k + 4] = edges[k] + r / 2
    let clock[8 * k + 5] = high
    let clock[8 * k + 6] = edges[k] + 2e-9 - r / 2
    let clock[8 * k + 7] = high
    let clock[8 * k + 8] = edges[k] + 2e-9 + r / 2
    let clock[8 * k + 9] = 0
    let k = k + 1
  end

  * data: six changes, 1.45 ns after the edge before
  let data[0] = 0
  let data[1] = 0
  let t = 2
  let k = 1
  while k lt 11
    if bits[k] ne bits[k - 1]
      let data[t] = edges[k - 1] + 1.45e-9 - r / 2
      let data[t + 1] = high * bits[k - 1]
      let data[t + 2] = edges[k - 1] + 1.45e-9 + r / 2
      let data[t + 3] = high * bits[k]
      let t = t + 4
    end
    let k = k + 1
  end
  alter @vclk[pwl] = [ $&clock ]
  alter @vd[pwl] = [ $&data ]
  let stop = edges[10] + 2e-9
  tran 1p $&stop 0 10p
  echo lowq low $&low

  let k = 1
  while k lt 11
    if bits[k] ne bits[k - 1]
      let e = edges[k] - 50e-12
      let t = edges[k] + 2e-9 + low - 20e-12
      let bit = bits[k]
      if bit gt 0.5
        meas tran tqm trig v(CLK) val=$&half td=$&e rise=1 targ v(Q) val=$&half td=$&e rise=1
      else
        meas tran tqm trig v(CLK) val=$&half td=$&e rise=1 targ v(Q) val=$&half td=$&e fall=1
      end
      meas tran pkm max v(ERR) from=$&e to=$&t
      let tq = tqm
      let pk = pkm / high
      echo lowq edge $&bit $&tq $&pk
    end
    let k = k + 1
  end
  destroy all
  let j = j + 1
end
.endc
.end
