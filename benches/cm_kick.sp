* kraal-hold common-mode kick: a small charge into vcmfb from a settled state
.include ../ip/kraal_hold.spice
.include nextstage.spice

* The charge lands in mid-hold after lead periods from the operating point, and the held common
* mode is read at every clock rise after it.
.param lead = 24
.csparam lead = {lead}
.param after = 8
.csparam after = {after}
.param tkick = {50n*lead + 12.5n}

vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd ibias 20u

vsp srcp 0 {vdd/2}
vsn srcn 0 {vdd/2}
rsp srcp inp 50
rsn srcn inn 50

vclk clksrc 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clksrc clk 50

xdut vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob kraal_hold
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage

* 20 fC, about 20 mV of output common mode
ikick 0 xdut.xcore.vcmfb pulse(0 20u {tkick} 100p 100p 900p 1)

.control
save v(outp) v(outn) v(clk) v(half)
let tstop = (lead + after + 1)*50e-9
tran 50p $&tstop

* settled value: the mean of the two held samples before the kick
meas tran ta when v(clk)=v(half) rise=$&lead
meas tran pa find v(outp) at=$&ta
meas tran na find v(outn) at=$&ta
let nb = lead - 1
meas tran tb when v(clk)=v(half) rise=$&nb
meas tran pb find v(outp) at=$&tb
meas tran nb2 find v(outn) at=$&tb
let settled = (pa + na + pb + nb2)/4
let before = abs((pa + na)/2 - (pb + nb2)/2)*1000
echo "cm_settled_step_mv = $&before"

let err = vector(after)
let k = 0
while k < after
  let nrise = lead + 1 + k
  meas tran tk when v(clk)=v(half) rise=$&nrise
  meas tran pk find v(outp) at=$&tk
  meas tran nk find v(outn) at=$&tk
  let err[k] = ((pk + nk)/2 - settled)*1000
  let e = err[k]
  echo "held $&k: common-mode error $&e mV"
  let k = k + 1
end
let first = abs(err[0])
echo "cm_kick_mv = $&first"

* largest share over the pairs of one sign whose first error is above 0.5 mV
let share = 0
let k = 0
while k < after - 1
  if abs(err[k]) > 0.5 & err[k]*err[k + 1] > 0
    if err[k + 1]/err[k] > share
      let share = err[k + 1]/err[k]
    end
  end
  let k = k + 1
end
echo "cm_kick_share = $&share"
.endc
.end
