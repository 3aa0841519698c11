* kraal-hold offset: held output at zero input, referred to the input through the measured gain
.include ../ip/kraal_hold.spice
.include nextstage.spice

vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd ibias 20u

* zero input for 41 periods, then +0.3 V differential for the gain
vsp srcp 0 pwl(0 {vdd/2} 2062.5n {vdd/2} 2062.6n {vdd/2+0.15})
vsn srcn 0 pwl(0 {vdd/2} 2062.5n {vdd/2} 2062.6n {vdd/2-0.15})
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
tran 50p 2200n
let vdiff = v(outp) - v(outn)
meas tran tzero when v(clk)=v(half) rise=41
meas tran vzero find vdiff at=$&tzero
meas tran tstep when v(clk)=v(half) rise=44
meas tran vstep find vdiff at=$&tstep
meas tran tfirst when v(clk)=v(half) rise=38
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
