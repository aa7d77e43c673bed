* shadowff late but correct Q near setup
.include corner.inc
.include dut.inc

Vdd VPWR 0 {vdd}
Xdut CLK D 0 0 VPWR VPWR Q ERR almon__shadowff_1
Cq Q 0 10f
Ce ERR 0 2f

* STIMULUS
* CLK rises every 4 ns from 4 ns. Each arrival takes two edges: the first
* stores a low D, and D rises at the arrival relative to the second, at
* 8(k+1) ns. D falls again 2 ns after that edge.
Vclk CLK 0 PULSE(0 {vdd} 3.975n 50p 50p 1.95n 4.0n)
Vd D 0 PWL(0 0 7.775n 0 7.825n {vdd} 9.975n {vdd} 10.025n 0 15.780n 0 15.830n {vdd} 17.975n {vdd} 
+ 18.025n 0 23.785n 0 23.835n {vdd} 25.975n {vdd} 26.025n 0 31.790n 0 31.840n {vdd} 33.975n {vdd} 
+ 34.025n 0 39.795n 0 39.845n {vdd} 41.975n {vdd} 42.025n 0 47.800n 0 47.850n {vdd} 49.975n {vdd} 
+ 50.025n 0 55.805n 0 55.855n {vdd} 57.975n {vdd} 58.025n 0 63.810n 0 63.860n {vdd} 65.975n {vdd} 
+ 66.025n 0 71.815n 0 71.865n {vdd} 73.975n {vdd} 74.025n 0 79.820n 0 79.870n {vdd} 81.975n {vdd} 
+ 82.025n 0 87.825n 0 87.875n {vdd} 89.975n {vdd} 90.025n 0 95.830n 0 95.880n {vdd} 97.975n {vdd} 
+ 98.025n 0 103.835n 0 103.885n {vdd} 105.975n {vdd} 106.025n 0 111.840n 0 111.890n {vdd} 
+ 113.975n {vdd} 114.025n 0 119.845n 0 119.895n {vdd} 121.975n {vdd} 122.025n 0 127.850n 0 
+ 127.900n {vdd} 129.975n {vdd} 130.025n 0 135.855n 0 135.905n {vdd} 137.975n {vdd} 138.025n 0 
+ 143.860n 0 143.910n {vdd} 145.975n {vdd} 146.025n 0 151.865n 0 151.915n {vdd} 153.975n {vdd} 
+ 154.025n 0 159.870n 0 159.920n {vdd} 161.975n {vdd} 162.025n 0 167.875n 0 167.925n {vdd} 
+ 169.975n {vdd} 170.025n 0 175.880n 0 175.930n {vdd} 177.975n {vdd} 178.025n 0 183.885n 0 
+ 183.935n {vdd} 185.975n {vdd} 186.025n 0 191.890n 0 191.940n {vdd} 193.975n {vdd} 194.025n 0 
+ 199.895n 0 199.945n {vdd} 201.975n {vdd} 202.025n 0 207.900n 0 207.950n {vdd} 209.975n {vdd} 
+ 210.025n 0 215.905n 0 215.955n {vdd} 217.975n {vdd} 218.025n 0 223.910n 0 223.960n {vdd} 
+ 225.975n {vdd} 226.025n 0 231.915n 0 231.965n {vdd} 233.975n {vdd} 234.025n 0 239.920n 0 
+ 239.970n {vdd} 241.975n {vdd} 242.025n 0 247.925n 0 247.975n {vdd} 249.975n {vdd} 250.025n 0 
+ 255.930n 0 255.980n {vdd} 257.975n {vdd} 258.025n 0 263.935n 0 263.985n {vdd} 265.975n {vdd} 
+ 266.025n 0)

* An arrival counts as late and silent when Q rises at its edge, CLK to Q
* exceeds 1.1 times its value for the earliest arrival, and ERR is low
* before the next edge.
.control
set num_threads=1
tran 2p 276.0n
let supply = v(VPWR)[0]
let half = supply/2
let nominal = 0
let late_silent = 0
let worst_late_ps = 0
let last_captured_ps = 0
let k = 0
while k lt 33
  let edge = 8e-9*(k+1)
  let window_start = edge - 0.5e-9
  let before = edge - 0.1e-9
  let sample = edge + 3.5e-9
  meas tran q_before find v(Q) at=$&before
  meas tran q_now find v(Q) at=$&sample
  meas tran err_now find v(ERR) at=$&sample
  if (q_before lt 0.1*supply) and (q_now gt 0.9*supply)
    meas tran tcq trig v(CLK) val=$&half td=$&window_start rise=1 targ v(Q) val=$&half td=$&window_start rise=1
    if k eq 0
      let nominal = tcq
    end
    let last_captured_ps = -200 + 5*k
    if (tcq gt 1.1*nominal) and (err_now lt 0.1*supply)
      let late_silent = late_silent + 1
      let excess = (tcq - nominal)*1e12
      if excess gt worst_late_ps
        let worst_late_ps = excess
      end
    end
  end
  let k = k + 1
end
let nominal_ps = nominal*1e12
print nominal_ps last_captured_ps late_silent worst_late_ps
.endc
.end
