* kraal-hold function: held value over a full-scale staircase
.include ../ip/kraal_hold.spice
.include nextstage.spice

vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd ibias 20u

* differential staircase, -FS to +FS, changing in mid-hold
vsp srcp 0 pwl(0 {vdd/2-0.3} 2062.5n {vdd/2-0.3} 2062.6n {vdd/2-0.15} 2262.5n {vdd/2-0.15}
+ 2262.6n {vdd/2} 2462.5n {vdd/2} 2462.6n {vdd/2+0.15} 2662.5n {vdd/2+0.15} 2662.6n {vdd/2+0.3})
vsn srcn 0 pwl(0 {vdd/2+0.3} 2062.5n {vdd/2+0.3} 2062.6n {vdd/2+0.15} 2262.5n {vdd/2+0.15}
+ 2262.6n {vdd/2} 2462.5n {vdd/2} 2462.6n {vdd/2-0.15} 2662.5n {vdd/2-0.15} 2662.6n {vdd/2-0.3})
rsp srcp inp 50
rsn srcn inn 50

* clock: low holds, high samples
vclk clksrc 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
* Held values are read where clk rises and ends the hold. The next stage's own switch
* opens after that, and the charge it kicks back onto the outputs is not ours.
rclk clksrc clk 50

xdut vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob kraal_hold
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage

.control
save v(outp) v(outn) v(clk) v(half)
tran 50p 2900n
let vdiff = v(outp) - v(outn)
let levels = vector(5)*0.3 - 0.6
let errmax = 0
let k = 0
while k < 5
  let nrise = 41 + 4*k
  meas tran tk when v(clk)=v(half) rise=$&nrise
  meas tran vk find vdiff at=$&tk
  meas tran cmk find v(outp) at=$&tk
  meas tran cmn find v(outn) at=$&tk
  let level = levels[k]
  let err = abs(vk - level)*1000
  echo "level $&level V: held $&vk V, error $&err mV"
  if err > errmax
    let errmax = err
  end
  if k = 0
    let cmfirst = (cmk + cmn)/2
  end
  let cmlast = (cmk + cmn)/2
  let k = k + 1
end
let drift = abs(cmlast - cmfirst)*1000
echo "err_max_mv = $&errmax"
echo "cm_drift_mv = $&drift"
.endc
.end
