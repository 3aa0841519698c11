* kraal-hold function: held value over a full-scale staircase, bootstrapped mode (written by scripts/boot_decks.py from benches/func.sp)
.include ../../ip/kraal_hold_boot.spice
.include ../nextstage.spice

* Lead-in: the first level is held for lead periods from the operating point, and the common
* mode is read at every clock rise up to the first measured sample. The study of this lead-in
* is recorded in the datasheet's section on bench lead-ins.
.param lead = 14
.csparam lead = {lead}
.param t0 = {50n*lead + 12.5n}

vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd ibias 20u

* differential staircase, -FS to +FS, changing in mid-hold
vsp srcp 0 pwl(0 {vdd/2-0.3} {t0} {vdd/2-0.3} {t0+0.1n} {vdd/2-0.15} {t0+200n} {vdd/2-0.15}
+ {t0+200.1n} {vdd/2} {t0+400n} {vdd/2} {t0+400.1n} {vdd/2+0.15} {t0+600n} {vdd/2+0.15} {t0+600.1n} {vdd/2+0.3})
vsn srcn 0 pwl(0 {vdd/2+0.3} {t0} {vdd/2+0.3} {t0+0.1n} {vdd/2+0.15} {t0+200n} {vdd/2+0.15}
+ {t0+200.1n} {vdd/2} {t0+400n} {vdd/2} {t0+400.1n} {vdd/2-0.15} {t0+600n} {vdd/2-0.15} {t0+600.1n} {vdd/2-0.3})
rsp srcp inp 50
rsn srcn inn 50

* clock: low holds, high samples
vclk clksrc 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
* Held values are read where clk rises and ends the hold. The next stage's own switch
* opens after that, and the charge it kicks back onto the outputs is not ours.
rclk clksrc clk 50

xdut vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob kraal_hold_boot
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage

.control
save v(outp) v(outn) v(clk) v(half)
let tstop = (lead + 17)*50e-9
tran 50p $&tstop
let vdiff = v(outp) - v(outn)

* held common mode from the operating point up to the first measured sample
let heldcm = vector(lead)
let k = 0
while k < lead
  let nrise = k + 1
  meas tran tk when v(clk)=v(half) rise=$&nrise
  meas tran cmk find v(outp) at=$&tk
  meas tran cmn find v(outn) at=$&tk
  let heldcm[k] = (cmk + cmn)/2
  let k = k + 1
end
* first held sample from which every later one up to the first measured sample is within
* 2 mV of it
let cmsamples = lead
let k = lead - 1
while k >= 0
  if abs(heldcm[k] - heldcm[lead - 1]) > 2e-3
    break
  end
  let cmsamples = k + 1
  let k = k - 1
end
echo "cm_op_samples = $&cmsamples"

* share of the common-mode error left after each period: the largest ratio of one held sample's
* error, taken against the last lead-in sample, to the error one period before, over the pairs
* of one sign whose first error is between 100 mV (the loop is linear) and 1 mV (the last
* sample's own error is far smaller). A pair across a crossing has no ratio to give.
let share = 0
let k = 0
while k < lead - 2
  let e0 = heldcm[k] - heldcm[lead - 1]
  let e1 = heldcm[k + 1] - heldcm[lead - 1]
  if abs(e0) < 0.1 & abs(e0) > 1e-3 & e0*e1 > 0
    if e1/e0 > share
      let share = e1/e0
    end
  end
  let k = k + 1
end
echo "cm_share = $&share"

let levels = vector(5)*0.3 - 0.6
let errmax = 0
let k = 0
while k < 5
  let nrise = lead + 4*k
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
