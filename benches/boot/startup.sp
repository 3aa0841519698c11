* kraal-hold start-up: 1 us supply ramp from 0 V with the clock running, bootstrapped mode (written by scripts/boot_decks.py from benches/startup.sp)
.include ../../ip/kraal_hold_boot.spice
.include ../nextstage.spice

* every source ramps with the supply, and uic starts every node at 0 V
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vddn vddnext 0 pwl(0 0 1u {vdd})
vhalf half 0 {vdd/2}
bref ref 0 v = v(vdd)/2
ibias vdd ibias pwl(0 0 1u 20u)

* +0.3 V differential
bsp srcp 0 v = v(vdd)/2 + 0.15*v(vdd)/{vdd}
bsn srcn 0 v = v(vdd)/2 - 0.15*v(vdd)/{vdd}
rsp srcp inp 50
rsn srcn inn 50

vraw clkraw 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
bclk clksrc 0 v = v(clkraw)*v(vdd)/{vdd}
* Held values are read where clk rises and ends the hold. The next stage's own switch
* opens after that, and the charge it kicks back onto the outputs is not ours.
rclk clksrc clk 50

xdut vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob kraal_hold_boot
xnext vddnext vss outp outn p2o p2ob p2ao p2aob ref nextstage

* supply for the control script's rail test
.csparam vddc = {vdd}

* Held samples from the end of the ramp, count of them: 29 reach 2.5 us. The start is the first
* sample from which every later one is within the function row's 6 mV and whose common mode is
* within 2 mV of the last. The study of this record's length is in the datasheet's section on
* bench lead-ins.
.param count = 29
.csparam count = {count}
.control
save v(outp) v(outn) v(clk) v(half)
let tstop = 1060e-9 + count*50e-9
tran 50p $&tstop uic
let heldv = vector(count)
let heldcm = vector(count)
let times = vector(count)
let k = 0
while k < count
  let td = (1000 + 50*k)*1e-9
  meas tran tk when v(clk)=v(half) rise=1 td=$&td
  meas tran vp find v(outp) at=$&tk
  meas tran vn find v(outn) at=$&tk
  let heldv[k] = vp - vn
  let heldcm[k] = (vp + vn)/2
  let times[k] = tk
  let n = k + 1
  echo "held sample $&n after the ramp: outp $&vp V, outn $&vn V"
  let k = k + 1
end
let cmfinal = heldcm[count - 1]
let first = -1
let k = count - 1
while k >= 0
  let good = abs(heldv[k] - 0.3) <= 6e-3 & abs(heldcm[k] - cmfinal) <= 2e-3
  if good = 0
    break
  end
  let first = k
  let k = k - 1
end
if first < 0
  echo "no held sample settled before the end of the run"
  let tstart = 99
else
  let tstart = (times[first] - 1e-6)*1e6
end

* common mode alone: the first held sample from which every later one is within 2 mV of the last
let cmsamples = count
let k = count - 1
while k >= 0
  if abs(heldcm[k] - cmfinal) > 2e-3
    break
  end
  let cmsamples = k + 1
  let k = k - 1
end

* held samples at the rail: either output within 0.1 V of vss or vdd
let railed = 0
let k = 0
while k < count
  let vp = heldcm[k] + heldv[k]/2
  let vn = heldcm[k] - heldv[k]/2
  if vp > vddc - 0.1 | vn > vddc - 0.1 | vp < 0.1 | vn < 0.1
    let railed = railed + 1
  end
  let k = k + 1
end

let drift = abs(heldcm[count - 1] - heldcm[count - 11])*1000
echo "t_start_us = $&tstart"
echo "cm_ramp_samples = $&cmsamples"
echo "rail_samples = $&railed"
echo "cm_drift_mv = $&drift"
.endc
.end
