* kraal-hold offset: held output at zero input, referred to the input through the measured gain
.include ../ip/kraal_hold.spice
.include nextstage.spice

vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd ibias 20u

* Lead-in: the zero-input value is read at clock rise lead, counted from the operating point,
* and the step follows in the same hold, so that the next held value, at rise lead + 2, is the
* first one of the step: the settling row leaves it within 0.02 % of its final value. The study
* of this lead-in is in the datasheet's section on bench lead-ins. It is three periods shorter
* than the other decks' because the row's 150 samples are the largest part of CI's time; the
* common mode is within 2 mV by the 10th held sample at every corner (row cm_settle_op).
.param lead = 11
.csparam lead = {lead}
.param tstep = {50n*lead + 12.5n}

* zero input for lead periods, then +0.3 V differential for the gain
vsp srcp 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+0.1n} {vdd/2+0.15})
vsn srcn 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+0.1n} {vdd/2-0.15})
rsp srcp inp 50
rsn srcn inn 50

vclk clksrc 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
* Held values are read where clk rises and ends the hold. The next stage's own switch
* opens after that, and the charge it kicks back onto the outputs is not ours.
rclk clksrc clk 50

xdut vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob kraal_hold
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage

.control
save v(outp) v(outn) v(clk) v(half)
let tstop = (lead + 2)*50e-9
tran 50p $&tstop
let vdiff = v(outp) - v(outn)
meas tran tzero when v(clk)=v(half) rise=$&lead
meas tran vzero find vdiff at=$&tzero
let nrise = lead + 2
meas tran tstep when v(clk)=v(half) rise=$&nrise
meas tran vstep find vdiff at=$&tstep
* the common mode three periods before the zero read, against the zero read's
let nrise = lead - 3
meas tran tfirst when v(clk)=v(half) rise=$&nrise
meas tran cpf find v(outp) at=$&tfirst
meas tran cnf find v(outn) at=$&tfirst
meas tran cpl find v(outp) at=$&tzero
meas tran cnl find v(outn) at=$&tzero
let gain = (vstep - vzero)/0.3
let vos = vzero/gain*1000
let drift = abs((cpl + cnl)/2 - (cpf + cnf)/2)*1000
echo "gain = $&gain"
echo "vos_mv = $&vos"
echo "cm_drift_mv = $&drift"
.endc
.end
