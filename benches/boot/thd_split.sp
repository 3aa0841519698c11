* kraal-hold THD split: the THD record with each node of the sampling path recorded at the sampling instant, bootstrapped mode (written by scripts/boot_decks.py from benches/thd_split.sp)
.include ../../ip/kraal_hold_boot.spice
.include ../nextstage.spice

vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd ibias 20u

* Lead-in: the first held sample is read at clock rise lead, counted from the operating point.
* The study of this lead-in is in the datasheet's section on bench lead-ins.
.param lead = 14
.csparam lead = {lead}

* 29 cycles in 64 samples, 1.2 Vpp differential. The sine moves 163.125 degrees a period, so the
* phase at t = 0 keeps the held samples where a first read at rise 41 put them.
.param phase = {17 + (41 - lead)*163.125}
vsp srcp 0 sin({vdd/2} 0.3 9.0625meg 0 0 {phase})
vsn srcn 0 sin({vdd/2} -0.3 9.0625meg 0 0 {phase})
rsp srcp inp 50
rsn srcn inn 50

vclk clksrc 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
* Held values are read where clk rises and ends the hold. The next stage's own switch
* opens after that, and the charge it kicks back onto the outputs is not ours.
rclk clksrc clk 50

xdut vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob kraal_hold_boot
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage

* 64 samples where clk rises, from rise lead on
.control
save v(outp) v(outn) v(clk) v(half) v(srcp) v(srcn) v(inp) v(inn) v(xdut.ap) v(xdut.an) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.p1a)
let tstop = (lead + 63)*50e-9 + 25e-9
tran 50p $&tstop
let vdiff = v(outp) - v(outn)
let held = vector(64)
let k = 0
while k < 64
  let nrise = lead + k
  meas tran tk when v(clk)=v(half) rise=$&nrise
  meas tran vk find vdiff at=$&tk
  let held[k] = vk

  * source, pins, plates and summing nodes where p1a falls before this hold
  let nfall = lead + k - 1
  meas tran tfall when v(xdut.p1a)=v(half) fall=$&nfall
  meas tran sp find v(srcp) at=$&tfall
  meas tran sn find v(srcn) at=$&tfall
  meas tran ip find v(inp) at=$&tfall
  meas tran in find v(inn) at=$&tfall
  meas tran ap find v(xdut.ap) at=$&tfall
  meas tran an find v(xdut.an) at=$&tfall
  meas tran xp find v(xdut.xcore.xp) at=$&tfall
  meas tran xn find v(xdut.xcore.xn) at=$&tfall
  echo "split $&k $&vk $&sp $&sn $&ip $&in $&ap $&an $&xp $&xn"
  if k = 0
    meas tran cpf find v(outp) at=$&tk
    meas tran cnf find v(outn) at=$&tk
  end
  let k = k + 1
end
meas tran cpl find v(outp) at=$&tk
meas tran cnl find v(outn) at=$&tk
let drift = abs((cpl + cnl)/2 - (cpf + cnf)/2)*1000
echo "cm_drift_mv = $&drift"
set heldplot = $curplot
setplot new
let samples = {$heldplot}.held
wrdata held.txt samples
.endc
.end
