* shadowff late but correct Q near setup
.include corner.inc
.include dut.inc

Vdd VPWR 0 {vdd}
Xdut CLK D 0 0 VPWR VPWR Q ERR almon__shadowff_1
Cq Q 0 10f
Ce ERR 0 2f

* STIMULUS
* Every arrival runs its own transient, with CLK edges at 1, 5 and 9 ns. The
* first two edges store a high and a low D, and D rises again at the arrival
* before the test edge at 9 ns. Vd is rewritten for each arrival.
* One transient for all arrivals stopped with "timestep too small" at 490 ns
* at every corner, where a D edge coincided with a CLK edge. Past about 477 ns
* one rounding step of the time exceeds ngspice's minimum step (1e-11 of the
* 2 ps maximum step), so the transients are kept short.
Vclk CLK 0 PWL(0 0 0.975n 0 1.025n {vdd} 2.975n {vdd} 3.025n 0 4.975n 0 5.025n {vdd}
+ 6.975n {vdd} 7.025n 0 8.975n 0 9.025n {vdd} 10.975n {vdd} 11.025n 0)
Vd D 0 PWL(0 {vdd} 2.475n {vdd} 2.525n 0 8.575n 0 8.625n {vdd})

* An arrival counts as late and silent when Q rises at the test edge, CLK to
* Q exceeds 1.1 times its value for the earliest arrival, and ERR is low
* before the next edge. A measure that fails keeps its old value in ngspice,
* so every measure is preset to a missing mark and checked after the run.
.control
set num_threads=1
save v(CLK) v(D) v(Q) v(ERR)
let supply = @vdd[dc]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let edge = 9e-9
let window_start = edge - 0.5e-9
let before = edge - 0.1e-9
let sample = edge + 3.5e-9
let missing = -1000
let nominal = 0
let late_silent = 0
let worst_late_ps = 0
let last_captured_ps = missing
let failures = 0
let k = 0
while k lt 73
  let arrival_ps = -400 + 5*k
  let d_start = edge + arrival_ps*1e-12 - 25e-12
  let d_end = d_start + 50e-12
  alter @vd[pwl] = [ 0 $&supply 2.475e-9 $&supply 2.525e-9 0 $&d_start 0 $&d_end $&supply ]
  tran 2p 12.6n

  * levels
  let q_before = missing
  let q_now = missing
  let err_now = missing
  meas tran q_before find v(Q) at=$&before
  meas tran q_now find v(Q) at=$&sample
  meas tran err_now find v(ERR) at=$&sample
  let was_low = 0
  let captured = -1
  let err_high = -1
  if (q_before gt -low) and (q_before lt low)
    let was_low = 1
  end
  if (q_now gt -low) and (q_now lt low)
    let captured = 0
  end
  if (q_now gt high) and (q_now lt supply + low)
    let captured = 1
  end
  if (err_now gt -low) and (err_now lt low)
    let err_high = 0
  end
  if (err_now gt high) and (err_now lt supply + low)
    let err_high = 1
  end
  let usable = 0
  if (q_before eq missing) or (q_now eq missing) or (err_now eq missing)
    echo Error: arrival $&arrival_ps ps has no level of Q or ERR
  else
    if was_low eq 0
      echo Error: arrival $&arrival_ps ps found Q at $&q_before V before the edge
    else
      if (captured lt 0) or (err_high lt 0)
        echo Error: arrival $&arrival_ps ps left Q at $&q_now V and ERR at $&err_now V
      else
        let usable = 1
      end
    end
  end

  * clk to q
  if usable eq 0
    let failures = failures + 1
  else
    if captured eq 0
      echo arrival $&arrival_ps ps: not captured, ERR $&err_now V
      if k eq 0
        echo Error: the earliest arrival is not captured
        let failures = failures + 1
      end
    else
      let tcq = missing
      meas tran tcq trig v(CLK) val=$&half td=$&window_start rise=1 targ v(Q) val=$&half td=$&window_start rise=1
      if (tcq gt 0) and (tcq lt sample - edge)
        if k eq 0
          let nominal = tcq
        end
        let last_captured_ps = arrival_ps
        let tcq_ps = tcq*1e12
        let excess = (tcq - nominal)*1e12
        let silent = 0
        if (nominal gt 0) and (tcq gt 1.1*nominal) and (err_high eq 0)
          let silent = 1
          let late_silent = late_silent + 1
          if excess gt worst_late_ps
            let worst_late_ps = excess
          end
        end
        echo arrival $&arrival_ps ps: CLK to Q $&tcq_ps ps, excess $&excess ps, ERR $&err_now V, late and silent $&silent
      else
        echo Error: arrival $&arrival_ps ps has no CLK to Q
        let failures = failures + 1
      end
    end
  end
  let k = k + 1
end
setplot const
let nominal_ps = nominal*1e12
print nominal_ps last_captured_ps late_silent worst_late_ps failures
if failures gt 0
  echo Error: $&failures arrivals could not be judged
  quit 1
end
.endc
.end
