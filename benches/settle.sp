* kraal-hold settling: full-scale holds of both signs against stretched holds
.include ../ip/kraal_hold.spice
.include nextstage.spice

vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd ibias 20u

* Lead-in: the first held value is read at clock rise lead, counted from the operating point.
* The times below are written for rise 41 and move with the lead-in by sh. The study of this
* lead-in is in the datasheet's section on bench lead-ins.
.param lead = 14
.param sh = {(lead - 41)*50n}
.csparam sh = {sh}

* +FS until 2237.5 ns + sh, then -FS
vsp srcp 0 pwl(0 {vdd/2+0.3} {2237.5n+sh} {vdd/2+0.3} {2237.6n+sh} {vdd/2-0.3})
vsn srcn 0 pwl(0 {vdd/2-0.3} {2237.5n+sh} {vdd/2-0.3} {2237.6n+sh} {vdd/2+0.3})
rsp srcp inp 50
rsn srcn inn 50

* the clock stays low from 2050 to 2225 ns and from 2550 to 2725 ns (each + sh), which stretches those holds
* to 175 ns; the gate only changes while the raw clock is low, so no edge is cut
vraw clkraw 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
bclk clksrc 0 v = v(clkraw) * (1 - u(time - 2060n - sh)*u(2210n + sh - time) - u(time - 2560n - sh)*u(2710n + sh - time))
* Held values are read where clk rises and ends the hold. The next stage's own switch
* opens after that, and the charge it kicks back onto the outputs is not ours.
rclk clksrc clk 50

xdut vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob kraal_hold
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage

.control
save v(outp) v(outn) v(clk) v(half)
let tstop = 2730e-9 + sh
tran 20p $&tstop
let vdiff = v(outp) - v(outn)

* +FS: normal hold 2000 to 2025 ns, stretched hold ends at 2225 ns (each + sh)
let t1 = 2010e-9 + sh
let t2 = 2220e-9 + sh
meas tran tpos when v(clk)=v(half) rise=1 td=$&t1
meas tran vpos find vdiff at=$&tpos
meas tran vposfin find vdiff at=$&t2

* -FS: normal hold 2500 to 2525 ns, stretched hold ends at 2725 ns (each + sh)
let t1 = 2510e-9 + sh
let t2 = 2720e-9 + sh
meas tran tneg when v(clk)=v(half) rise=1 td=$&t1
meas tran vneg find vdiff at=$&tneg
meas tran vnegfin find vdiff at=$&t2

meas tran cpf find v(outp) at=$&tpos
meas tran cnf find v(outn) at=$&tpos
meas tran cpl find v(outp) at=$&tneg
meas tran cnl find v(outn) at=$&tneg

* time from the start of the hold to within 0.1 % of the settled value, our own budget
let t1 = 1990e-9 + sh
let t2 = 2024e-9 + sh
meas tran thold when v(clk)=v(half) fall=1 td=$&t1
let bandpos = abs(vdiff - vposfin)/abs(vposfin)
meas tran tband when bandpos=1e-3 cross=last from=$&t1 to=$&t2
let tsettle = (tband - thold)*1e9

let errpos = abs(vpos - vposfin)/abs(vposfin)*100
let errneg = abs(vneg - vnegfin)/abs(vnegfin)*100
let err = errpos
if errneg > err
  let err = errneg
end
let drift = abs((cpl + cnl)/2 - (cpf + cnf)/2)*1000
echo "err_pos_pct = $&errpos"
echo "err_neg_pct = $&errneg"
echo "err_pct = $&err"
echo "cm_drift_mv = $&drift"
echo "t_settle_ns = $&tsettle"

* the +FS hold as a small file for the datasheet's step response, on the time axis of a first
* read at rise 41
let t1 = 1990e-9 + sh
let t2 = 2026e-9 + sh
let window_first = length(time) - mean(time ge t1)*length(time)
let window_last = mean(time le t2)*length(time) - 1
let window_time = time[window_first,window_last]
let window_vdiff = vdiff[window_first,window_last]
let window_error = bandpos[window_first,window_last]
set tranplot = $curplot
setplot new
let time_ns = ({$tranplot}.window_time - sh)*1e9
let vdiff_v = {$tranplot}.window_vdiff
let error_share = {$tranplot}.window_error
set wr_singlescale
wrdata settle_hold.txt vdiff_v error_share
.endc
.end
