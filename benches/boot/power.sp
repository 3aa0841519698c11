* kraal-hold power: supply current over whole periods, bias reference included, bootstrapped mode (written by scripts/boot_decks.py from benches/power.sp)
.include ../../ip/kraal_hold_boot.spice
.include ../nextstage.spice

* the next stage has its own supply, so only the IP and its bias current are counted
vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd ibias 20u

* Lead-in: the average starts with the hold that ends at clock rise lead, counted from the
* operating point. The study of this lead-in is in the datasheet's section on bench lead-ins.
.param lead = 14
.csparam lead = {lead}

* the sine moves 163.125 degrees a period, so the phase at t = 0 keeps the window's input where a
* start at rise 41 put it
.param phase = {17 + (41 - lead)*163.125}
vsp srcp 0 sin({vdd/2} 0.3 9.0625meg 0 0 {phase})
vsn srcn 0 sin({vdd/2} -0.3 9.0625meg 0 0 {phase})
rsp srcp inp 50
rsn srcn inn 50

vclk clksrc 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clksrc clk 50

xdut vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob kraal_hold_boot
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage

* lead - 1 periods of lead-in, then 10 whole periods
.control
save v(vdd) i(vdd) v(outp) v(outn)
let tfrom = (lead - 1)*50e-9
let tto = (lead + 9)*50e-9
let t1 = tfrom + 50e-9
let t2 = tto - 50e-9
tran 50p $&tto
let supply = -v(vdd)*i(vdd)
meas tran pavg avg supply from=$&tfrom to=$&tto
let pmw = pavg*1000
let cm = (v(outp) + v(outn))/2
meas tran cmfirst avg cm from=$&tfrom to=$&t1
meas tran cmlast avg cm from=$&t2 to=$&tto
let drift = abs(cmlast - cmfirst)*1000
echo "p_mw = $&pmw"
echo "cm_drift_mv = $&drift"
.endc
.end
