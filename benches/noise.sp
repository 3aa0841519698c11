* kraal-hold noise: .noise of the hold phase plus the sampled noise, an estimate
.include ../ip/kraal_hold.spice
.include nextstage.spice
.option sparse

vdd vdd 0 {vdd}
vss vss 0 0
vddn vddnext 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd ibias 20u

vsp srcp 0 dc {vdd/2} ac 1
vsn srcn 0 {vdd/2}
rsp srcp inp 50
rsn srcn inn 50

* Lead-in: the transient reads the sampling phase that follows clock rise lead and the hold after
* it, counted from the operating point. The times below are written for rise 41 and move with
* the lead-in by sh. The study of this lead-in is in the datasheet's section on bench lead-ins.
.param lead = 14
.param sh = {(lead - 41)*50n}
.csparam sh = {sh}

* DC value low, so the operating points hold unless altered
vclk clksrc 0 dc 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clksrc clk 50

xdut vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob kraal_hold
xnext vddnext vss outp outn p2o p2ob p2ao p2aob half nextstage

* held capacitor voltages, open during the transient
rhsp xdut.xcore.xp hsp 1e15 noisy=0
vhsp hsp xdut.ap dc 0
rhsn xdut.xcore.xn hsn 1e15 noisy=0
vhsn hsn xdut.an dc 0
rhcp xdut.xcore.vcmfb hcp 1e15 noisy=0
vhcp hcp outp dc 0
rhcn xdut.xcore.vcmfb hcn 1e15 noisy=0
vhcn hcn outn dc 0

* charge left on the two capacitors when the bottom plates open, as a differential voltage
bsamp sampled 0 v = v(xdut.ap) - v(xdut.xcore.xp) - v(xdut.an) + v(xdut.xcore.xn)

.control
save v(outp) v(outn) v(vdd) v(xdut.ap) v(xdut.an) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.vcmfb) v(sampled)
let tstop = 2070e-9 + sh
let th = 2069e-9 + sh
let ts = 2045e-9 + sh
let tearly = 1919e-9 + sh
tran 50p $&tstop
let d_vcmfb_outn = v(xdut.xcore.vcmfb) - v(outn)
let d_vcmfb_outp = v(xdut.xcore.vcmfb) - v(outp)
let d_xn_an = v(xdut.xcore.xn) - v(xdut.an)
let d_xp_ap = v(xdut.xcore.xp) - v(xdut.ap)
meas tran hcsp find d_xp_ap at=$&th
meas tran hcsn find d_xn_an at=$&th
meas tran hccp find d_vcmfb_outp at=$&th
meas tran hccn find d_vcmfb_outn at=$&th
meas tran hop find v(outp) at=$&th
meas tran hon find v(outn) at=$&th
meas tran sccp find d_vcmfb_outp at=$&ts
meas tran sccn find d_vcmfb_outn at=$&ts
meas tran sop find v(outp) at=$&ts
meas tran son find v(outn) at=$&ts
meas tran supply find v(vdd) at=$&ts
* held common mode three periods earlier, against the one read here
meas tran eop find v(outp) at=$&tearly
meas tran eon find v(outn) at=$&tearly
let drift = abs((hop + hon)/2 - (eop + eon)/2)*1000
echo "cm_drift_mv = $&drift"
set hop_v = "$&hop"
set hon_v = "$&hon"
set sop_v = "$&sop"
set son_v = "$&son"
set sccp_v = "$&sccp"
set sccn_v = "$&sccn"
set supply_v = "$&supply"

* hold: every capacitor without a DC path keeps its transient voltage
delete all
alter @vhsp[dc] = $&hcsp
alter @vhsn[dc] = $&hcsn
alter @vhcp[dc] = $&hccp
alter @vhcn[dc] = $&hccn
* 100 Mohm, since the off switches' leakage at 125 C through 1 Gohm moved the operating point
* by 19 mV; with 2.5 pF the corner is still at 640 Hz, below the 1 kHz start of every sweep
alter rhsp = 1e8
alter rhsn = 1e8
alter rhcp = 1e8
alter rhcn = 1e8
op
let miss = abs(v(outp) - $hop_v)*1000
let missn = abs(v(outn) - $hon_v)*1000
if missn > miss
  let miss = missn
end
echo "op_miss_hold_mv = $&miss"
if miss > 10
  echo "error: the hold operating point misses the transient's outputs by more than 10 mV"
  quit 1
end
* the last 1 keeps each device's integrated noise, which make review groups
noise v(outp,outn) vsp dec 20 1k 10g 1
setplot noise2
let vnhold = onoise_total
print all > split_hold.txt
set vnhold_v = "$&vnhold"

* sampling: the plates are driven, only the CMFB capacitors float
alter vclk dc = $supply_v
alter rhsp = 1e15
alter rhsn = 1e15
* 10 Mohm for the CMFB capacitors here: the off refresh switches, lvt, leak at 125 C, and through
* 100 Mohm they moved the sampling operating point by 11 to 12 mV at ss_hot and ff_hot. Cc and Cr
* together (0.74 pF) then have their corner at 21 kHz, three decades below the sampling
* configuration's common-mode unity-gain frequency (23 to 29 MHz at tt, ss_hot and ff_hot)
alter rhcp = 1e7
alter rhcn = 1e7
alter @vhcp[dc] = $sccp_v
alter @vhcn[dc] = $sccn_v
op
let miss = abs(v(outp) - $sop_v)*1000
let missn = abs(v(outn) - $son_v)*1000
if missn > miss
  let miss = missn
end
echo "op_miss_sample_mv = $&miss"
if miss > 10
  echo "error: the sampling operating point misses the transient's outputs by more than 10 mV"
  quit 1
end
noise v(sampled) vsp dec 20 1k 10g
setplot noise4
let vnsamp = onoise_total
let vnh = $vnhold_v*1e6
let vns = vnsamp*1e6
let vn = sqrt(vnh^2 + vns^2)
echo "vn_hold_uv = $&vnh"
echo "vn_sampled_uv = $&vns"
echo "vn_uv = $&vn"

* hold-phase output density for the datasheet
setplot noise1
set wr_singlescale
wrdata noise_hold.txt onoise_spectrum
.endc
.end
