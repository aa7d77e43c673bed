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
Vd D 0 PWL(0 0 7.575n 0 7.625n {vdd} 9.975n {vdd} 10.025n 0 15.580n 0 15.630n {vdd} 17.975n {vdd} 
+ 18.025n 0 23.585n 0 23.635n {vdd} 25.975n {vdd} 26.025n 0 31.590n 0 31.640n {vdd} 33.975n {vdd} 
+ 34.025n 0 39.595n 0 39.645n {vdd} 41.975n {vdd} 42.025n 0 47.600n 0 47.650n {vdd} 49.975n {vdd} 
+ 50.025n 0 55.605n 0 55.655n {vdd} 57.975n {vdd} 58.025n 0 63.610n 0 63.660n {vdd} 65.975n {vdd} 
+ 66.025n 0 71.615n 0 71.665n {vdd} 73.975n {vdd} 74.025n 0 79.620n 0 79.670n {vdd} 81.975n {vdd} 
+ 82.025n 0 87.625n 0 87.675n {vdd} 89.975n {vdd} 90.025n 0 95.630n 0 95.680n {vdd} 97.975n {vdd} 
+ 98.025n 0 103.635n 0 103.685n {vdd} 105.975n {vdd} 106.025n 0 111.640n 0 111.690n {vdd} 
+ 113.975n {vdd} 114.025n 0 119.645n 0 119.695n {vdd} 121.975n {vdd} 122.025n 0 127.650n 0 
+ 127.700n {vdd} 129.975n {vdd} 130.025n 0 135.655n 0 135.705n {vdd} 137.975n {vdd} 138.025n 0 
+ 143.660n 0 143.710n {vdd} 145.975n {vdd} 146.025n 0 151.665n 0 151.715n {vdd} 153.975n {vdd} 
+ 154.025n 0 159.670n 0 159.720n {vdd} 161.975n {vdd} 162.025n 0 167.675n 0 167.725n {vdd} 
+ 169.975n {vdd} 170.025n 0 175.680n 0 175.730n {vdd} 177.975n {vdd} 178.025n 0 183.685n 0 
+ 183.735n {vdd} 185.975n {vdd} 186.025n 0 191.690n 0 191.740n {vdd} 193.975n {vdd} 194.025n 0 
+ 199.695n 0 199.745n {vdd} 201.975n {vdd} 202.025n 0 207.700n 0 207.750n {vdd} 209.975n {vdd} 
+ 210.025n 0 215.705n 0 215.755n {vdd} 217.975n {vdd} 218.025n 0 223.710n 0 223.760n {vdd} 
+ 225.975n {vdd} 226.025n 0 231.715n 0 231.765n {vdd} 233.975n {vdd} 234.025n 0 239.720n 0 
+ 239.770n {vdd} 241.975n {vdd} 242.025n 0 247.725n 0 247.775n {vdd} 249.975n {vdd} 250.025n 0 
+ 255.730n 0 255.780n {vdd} 257.975n {vdd} 258.025n 0 263.735n 0 263.785n {vdd} 265.975n {vdd} 
+ 266.025n 0 271.740n 0 271.790n {vdd} 273.975n {vdd} 274.025n 0 279.745n 0 279.795n {vdd} 
+ 281.975n {vdd} 282.025n 0 287.750n 0 287.800n {vdd} 289.975n {vdd} 290.025n 0 295.755n 0 
+ 295.805n {vdd} 297.975n {vdd} 298.025n 0 303.760n 0 303.810n {vdd} 305.975n {vdd} 306.025n 0 
+ 311.765n 0 311.815n {vdd} 313.975n {vdd} 314.025n 0 319.770n 0 319.820n {vdd} 321.975n {vdd} 
+ 322.025n 0 327.775n 0 327.825n {vdd} 329.975n {vdd} 330.025n 0 335.780n 0 335.830n {vdd} 
+ 337.975n {vdd} 338.025n 0 343.785n 0 343.835n {vdd} 345.975n {vdd} 346.025n 0 351.790n 0 
+ 351.840n {vdd} 353.975n {vdd} 354.025n 0 359.795n 0 359.845n {vdd} 361.975n {vdd} 362.025n 0 
+ 367.800n 0 367.850n {vdd} 369.975n {vdd} 370.025n 0 375.805n 0 375.855n {vdd} 377.975n {vdd} 
+ 378.025n 0 383.810n 0 383.860n {vdd} 385.975n {vdd} 386.025n 0 391.815n 0 391.865n {vdd} 
+ 393.975n {vdd} 394.025n 0 399.820n 0 399.870n {vdd} 401.975n {vdd} 402.025n 0 407.825n 0 
+ 407.875n {vdd} 409.975n {vdd} 410.025n 0 415.830n 0 415.880n {vdd} 417.975n {vdd} 418.025n 0 
+ 423.835n 0 423.885n {vdd} 425.975n {vdd} 426.025n 0 431.840n 0 431.890n {vdd} 433.975n {vdd} 
+ 434.025n 0 439.845n 0 439.895n {vdd} 441.975n {vdd} 442.025n 0 447.850n 0 447.900n {vdd} 
+ 449.975n {vdd} 450.025n 0 455.855n 0 455.905n {vdd} 457.975n {vdd} 458.025n 0 463.860n 0 
+ 463.910n {vdd} 465.975n {vdd} 466.025n 0 471.865n 0 471.915n {vdd} 473.975n {vdd} 474.025n 0 
+ 479.870n 0 479.920n {vdd} 481.975n {vdd} 482.025n 0 487.875n 0 487.925n {vdd} 489.975n {vdd} 
+ 490.025n 0 495.880n 0 495.930n {vdd} 497.975n {vdd} 498.025n 0 503.885n 0 503.935n {vdd} 
+ 505.975n {vdd} 506.025n 0 511.890n 0 511.940n {vdd} 513.975n {vdd} 514.025n 0 519.895n 0 
+ 519.945n {vdd} 521.975n {vdd} 522.025n 0 527.900n 0 527.950n {vdd} 529.975n {vdd} 530.025n 0 
+ 535.905n 0 535.955n {vdd} 537.975n {vdd} 538.025n 0 543.910n 0 543.960n {vdd} 545.975n {vdd} 
+ 546.025n 0 551.915n 0 551.965n {vdd} 553.975n {vdd} 554.025n 0 559.920n 0 559.970n {vdd} 
+ 561.975n {vdd} 562.025n 0 567.925n 0 567.975n {vdd} 569.975n {vdd} 570.025n 0 575.930n 0 
+ 575.980n {vdd} 577.975n {vdd} 578.025n 0 583.935n 0 583.985n {vdd} 585.975n {vdd} 586.025n 0)

* An arrival counts as late and silent when Q rises at its edge, CLK to Q
* exceeds 1.1 times its value for the earliest arrival, and ERR is low
* before the next edge.
.control
set num_threads=1
tran 2p 596.0n
let supply = v(VPWR)[0]
let half = supply/2
let nominal = 0
let late_silent = 0
let worst_late_ps = 0
let last_captured_ps = 0
let k = 0
while k lt 73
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
    let last_captured_ps = -400 + 5*k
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
