* boot_leaf: bootstrapped input switch alone, boost, on-resistance and input capacitance over the input range, hold leakage

* Input levels run from vdd/2 - 0.35 to vdd/2 + 0.35 V. A level holds for one period and
* changes in mid-hold, so every track phase sees a constant input.
.param lo = {vdd/2 - 0.35}
.param hi = {vdd/2 + 0.35}
.param boostlevels = 8
.param ronlevels = 15
.csparam boostlevels = {boostlevels}
.csparam ronlevels = {ronlevels}
.csparam vddval = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* 20 MHz, p1 high for half the period, first rise at 10 ns
vp1 p1 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
vp1b p1b 0 pulse({vdd} 0 10n 100p 100p 24.9n 50n)

* Boost: 50 ohm sources into the plates' 2.47 pF, a staircase from lo to hi on inp and
* from hi to lo on inn, one level for each of periods 1 to 8
bsp srcp 0 v = {lo} + ({hi} - {lo})/({boostlevels} - 1)*min(max(floor((time + 5n)/50n) - 1, 0), {boostlevels} - 1)
bsn srcn 0 v = {hi} - ({hi} - {lo})/({boostlevels} - 1)*min(max(floor((time + 5n)/50n) - 1, 0), {boostlevels} - 1)
rsp srcp inp 50
rsn srcn inn 50
cap ap 0 2.47p
can an 0 2.47p
xboost inp inn ap an p1 p1b vdd vss sh_input_boot

* On-resistance: each plate held 1 mV below its input, one level for each of periods 1 to 15
brp ronp 0 v = {lo} + ({hi} - {lo})/({ronlevels} - 1)*min(max(floor((time + 5n)/50n) - 1, 0), {ronlevels} - 1)
brn ronn 0 v = {hi} - ({hi} - {lo})/({ronlevels} - 1)*min(max(floor((time + 5n)/50n) - 1, 0), {ronlevels} - 1)
vrp ronp ronap 1m
vrn ronn ronan 1m
xron ronp ronn ronap ronan p1 p1b vdd vss sh_input_boot

* Input capacitance: input and plate driven together by one ideal source, which ramps from lo
* to hi during the track phase of period 1 and back during that of period 2. The ramps start
* 3 ns after the switch closes, once the boost capacitor's bottom plate has been charged.
vcr cramp 0 pwl(0 {lo} 63n {lo} 83n {hi} 113n {hi} 133n {lo})
vcip cramp cinp 0
vcap cramp cinap 0
vcin crampn 0 {vdd/2}
vcinn crampn cinn 0
vcann crampn cinan 0
xcin cinp cinn cinap cinan p1 p1b vdd vss sh_input_boot

* Hold leakage: each plate samples one end of the range and holds it on its 2.47 pF while its
* input sits at the other end, ap at vdd/2 + 0.3 V against inp at vdd/2 - 0.3 V and an the other
* way round. The inputs step 0.4 ns after p1 has fallen and step back as it rises.
vlkp lkinp 0 pulse({vdd/2 + 0.3} {vdd/2 - 0.3} 35.5n 100p 100p 24.3n 50n)
vlkn lkinn 0 pulse({vdd/2 - 0.3} {vdd/2 + 0.3} 35.5n 100p 100p 24.3n 50n)
clkp lkap 0 2.47p
clkn lkan 0 2.47p
xleak lkinp lkinn lkap lkan p1 p1b vdd vss sh_input_boot

.control
save v(inp) v(inn) v(xboost.xp.gate) v(xboost.xn.gate) v(p1) i(vrp) i(vrn) i(vcip) v(lkap) v(lkan)
tran 10p 800n

* least boost while on, from 3 ns after each rise of p1 to 0.2 ns before its fall
let ratiop = (v(xboost.xp.gate) - v(inp))/vddval
let ration = (v(xboost.xn.gate) - v(inn))/vddval
let phase = (time - 10e-9) - 50e-9*floor((time - 10e-9)/50e-9)
let period = floor((time - 10e-9)/50e-9)
let inside = (phase ge 3e-9) * (phase le 24.8e-9) * (period ge 1) * (period le boostlevels)
let outside = 1 - inside
let vbp = vecmin(ratiop + 10*outside)
let vbn = vecmin(ration + 10*outside)
let vboot = vbp
if vbn < vbp
  let vboot = vbn
end
echo "vboot_min_ratio = $&vboot"

* on-resistance from the mean current 21.5 to 22.5 ns into the track phase of each level
let ronvals = vector(2*ronlevels)
let k = 0
while k < ronlevels
  let window = (period eq (k + 1)) * (phase ge 21.5e-9) * (phase le 22.5e-9)
  let ronvals[2*k] = 1e-3*mean(window)/abs(mean(i(vrp)*window))
  let ronvals[2*k + 1] = 1e-3*mean(window)/abs(mean(i(vrn)*window))
  let k = k + 1
end
let ronmax = vecmax(ronvals)
let ronspread = vecmax(ronvals) - vecmin(ronvals)
echo "r_on_max_ohm = $&ronmax"
echo "r_on_spread_ohm = $&ronspread"

* input capacitance over the middle 16 ns of each ramp, current over slope
let slope = 0.7/20e-9
let upward = (time ge 65e-9) * (time le 81e-9)
let downward = (time ge 115e-9) * (time le 131e-9)
let cin = abs(i(vcip))/slope*1e15
let cinup = vecmax(cin*upward) - vecmin(cin*upward + 1e6*(1 - upward))
let cindown = vecmax(cin*downward) - vecmin(cin*downward + 1e6*(1 - downward))
let cinchange = cinup
if cindown > cinup
  let cinchange = cindown
end
echo "c_in_change_ff = $&cinchange"

* Change of each held plate over the second hold, from 3 ns after p1 falls to 1 ns before it
* rises. Over the first 2 ns the isolated p-well is still being pulled down through XWELL and
* couples into the plate, by 1.7 to 3.0 mV on the extraction, which is settling and not leakage;
* in the whole circuit the flip switch drives the plate by then.
meas tran leakp0 find v(lkap) at=88.1n
meas tran leakp1 find v(lkap) at=109n
meas tran leakn0 find v(lkan) at=88.1n
meas tran leakn1 find v(lkan) at=109n
let leak = abs(leakp1 - leakp0)*1000
if abs(leakn1 - leakn0)*1000 > leak
  let leak = abs(leakn1 - leakn0)*1000
end
echo "hold_leak_mv = $&leak"
.endc
.end
