* kraal-hold hold isolation: the input steps full scale while the held value is on the output
.include ../ip/kraal_hold.spice
.include nextstage.spice

vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd ibias 20u

* +FS throughout, except -FS from 2103 to 2130 ns, inside the hold that starts at 2100 ns
vsp srcp 0 pwl(0 {vdd/2+0.3} 2103n {vdd/2+0.3} 2103.1n {vdd/2-0.3})
vsn srcn 0 pwl(0 {vdd/2-0.3} 2103n {vdd/2-0.3} 2103.1n {vdd/2+0.3})
rsp srcp inp 50
rsn srcn inn 50

vclk clksrc 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
* Held values are read where clk rises and ends the hold. The next stage's own switch
* opens after that, and the charge it kicks back onto the outputs is not ours.
rclk clksrc clk 50

xdut vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob kraal_hold
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage

.control
save v(outp) v(outn) v(clk) v(half) v(xdut.p1)
tran 50p 2130n
let vdiff = v(outp) - v(outn)
meas tran tstill when v(clk)=v(half) rise=1 td=2060n
meas tran vstill find vdiff at=$&tstill
meas tran tmoved when v(clk)=v(half) rise=1 td=2110n
meas tran vmoved find vdiff at=$&tmoved
meas tran topen when v(xdut.p1)=v(half) fall=1 td=2090n
let margin = (2103e-9 - topen)*1e9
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
