* kraal-hold power: supply current over whole periods, bias reference included
.include ../ip/kraal_hold.spice
.include nextstage.spice

* the next stage has its own supply, so only the IP and its bias current are counted
vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd ibias 20u

vsp srcp 0 sin({vdd/2} 0.3 9.0625meg 0 0 17)
vsn srcn 0 sin({vdd/2} -0.3 9.0625meg 0 0 17)
rsp srcp inp 50
rsn srcn inn 50

vclk clksrc 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clksrc clk 50

xdut vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob kraal_hold
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage

* 40 periods of lead-in, then 10 whole periods
.control
save v(vdd) i(vdd) v(outp) v(outn)
tran 50p 2500n
let supply = -v(vdd)*i(vdd)
meas tran pavg avg supply from=2000n to=2500n
let pmw = pavg*1000
let cm = (v(outp) + v(outn))/2
meas tran cmfirst avg cm from=2000n to=2050n
meas tran cmlast avg cm from=2450n to=2500n
let drift = abs(cmlast - cmfirst)*1000
echo "p_mw = $&pmw"
echo "cm_drift_mv = $&drift"
.endc
.end
