* kraal-hold hold isolation: the input steps full scale while the held value is on the output, bootstrapped mode (written by scripts/boot_decks.py from benches/holdiso.sp)
.include ../../ip/kraal_hold_boot.spice
.include ../nextstage.spice

vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd ibias 20u

* Lead-in: the still held value is read at clock rise lead, counted from the operating point.
* The times below are written for rise 42 and move with the lead-in by sh. The study of this
* lead-in is in the datasheet's section on bench lead-ins.
.param lead = 15
.param sh = {(lead - 42)*50n}
.csparam sh = {sh}

* +FS throughout, except -FS from 2103 ns + sh to the end, inside the hold that starts at
* 2100 ns + sh
vsp srcp 0 pwl(0 {vdd/2+0.3} {2103n+sh} {vdd/2+0.3} {2103.1n+sh} {vdd/2-0.3})
vsn srcn 0 pwl(0 {vdd/2-0.3} {2103n+sh} {vdd/2-0.3} {2103.1n+sh} {vdd/2+0.3})
rsp srcp inp 50
rsn srcn inn 50

vclk clksrc 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
* Held values are read where clk rises and ends the hold. The next stage's own switch
* opens after that, and the charge it kicks back onto the outputs is not ours.
rclk clksrc clk 50

xdut vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob kraal_hold_boot
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage

.control
save v(outp) v(outn) v(clk) v(half) v(xdut.p1)
let tstop = 2130e-9 + sh
tran 50p $&tstop
let vdiff = v(outp) - v(outn)
let t1 = 2060e-9 + sh
meas tran tstill when v(clk)=v(half) rise=1 td=$&t1
meas tran vstill find vdiff at=$&tstill
let t1 = 2110e-9 + sh
meas tran tmoved when v(clk)=v(half) rise=1 td=$&t1
meas tran vmoved find vdiff at=$&tmoved
let t1 = 2090e-9 + sh
meas tran topen when v(xdut.p1)=v(half) fall=1 td=$&t1
let margin = (2103e-9 + sh - topen)*1e9
let err = abs(vmoved - vstill)*1000
echo "step_after_p1_ns = $&margin"
meas tran cps find v(outp) at=$&tstill
meas tran cns find v(outn) at=$&tstill
meas tran cpm find v(outp) at=$&tmoved
meas tran cnm find v(outn) at=$&tmoved
let drift = abs((cpm + cnm)/2 - (cps + cns)/2)*1000
echo "err_mv = $&err"
echo "cm_drift_mv = $&drift"
.endc
.end
