* ota_gain: OTA DC gain at mid-scale and at both ends of the output swing
.include ../ip/ota_fc.spice
.include ../ip/sh_bias.spice
.include ../ip/sh_vcm.spice

* supply, bias and references
vdd vdd 0 {vdd}
ibias vdd ibias dc 20u
xbias vdd 0 ibias vbp vbpc vbnc vbn vbcm sh_bias
xvcm vdd 0 vcmo vcmx sh_vcm

* One OTA per output point. A slow servo sets the differential output, the AC probe rides on
* the input, and a limited high-gain CM loop stands in for the SC CMFB. The servo's 1 Gohm and
* 1 F put its pole far below the 1 Hz probe, so the AC gain is the open-loop A0.
.subckt gainpoint vdd vcmo vcmx vbp vbpc vbnc vbn outp outn target=0
xota vdd 0 inp inn outp outn vcmfb vbp vbpc vbnc vbn ota_fc
bcm vcmfb 0 v = v(vbn) + 0.4*tanh(2500*(0.5*(v(outp)+v(outn)) - v(vcmo)))
bservo sd 0 v = 1000*({target} - (v(outp)-v(outn)))
rservo sd vd 1g
cservo vd 0 1
vprobe vdiff vd dc 0 ac 1
binp inp 0 v = v(vcmx) + 0.5*v(vdiff)
binn inn 0 v = v(vcmx) - 0.5*v(vdiff)
cloadp outp 0 3p
cloadn outn 0 3p
.ends gainpoint

xmid vdd vcmo vcmx vbp vbpc vbnc vbn midp midn gainpoint target=0
xhi vdd vcmo vcmx vbp vbpc vbnc vbn hip hin gainpoint target=0.6
xlo vdd vcmo vcmx vbp vbpc vbnc vbn lop lon gainpoint target=-0.6

.control
op

* operating point must sit on its targets
let vcm_o = v(vcmo)
let err_mid = abs(v(midp) - vcm_o) + abs(v(midn) - vcm_o)
let err_hi = abs(v(hip) - vcm_o - 0.3) + abs(v(hin) - vcm_o + 0.3)
let err_lo = abs(v(lop) - vcm_o + 0.3) + abs(v(lon) - vcm_o - 0.3)
let err_max = max(max(err_mid, err_hi), err_lo)

* input gm and stack figures, outp side at both swing ends
let gm_ms = 1000*@m.xmid.xota.xmip.msky130_fd_pr__pfet_01v8[gm]
let stack_n_mv = 1000*(@m.xlo.xota.xmsp1.msky130_fd_pr__nfet_01v8[vdsat] + @m.xlo.xota.xmcnp.msky130_fd_pr__nfet_01v8[vdsat])
let stack_p_mv = 1000*(abs(@m.xhi.xota.xmpp.msky130_fd_pr__pfet_01v8[vdsat]) + abs(@m.xhi.xota.xmcpp.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_sink = abs(@m.xlo.xota.xmsp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlo.xota.xmsp1.msky130_fd_pr__nfet_01v8[vdsat])
let hr_cascn = abs(@m.xlo.xota.xmcnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlo.xota.xmcnp.msky130_fd_pr__nfet_01v8[vdsat])
let hr_src = abs(@m.xhi.xota.xmpp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhi.xota.xmpp.msky130_fd_pr__pfet_01v8[vdsat])
let hr_cascp = abs(@m.xhi.xota.xmcpp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhi.xota.xmcpp.msky130_fd_pr__pfet_01v8[vdsat])
let hr_n_mv = 1000*min(hr_sink, hr_cascn)
let hr_p_mv = 1000*min(hr_src, hr_cascp)

if err_max > 2m
  echo "ota_gain: servo missed its output target by $&err_max V"
  quit 1
end
echo "vcmo_v = $&vcm_o"
echo "gm_ms = $&gm_ms"
echo "stack_n_mv = $&stack_n_mv"
echo "stack_p_mv = $&stack_p_mv"
echo "hr_n_mv = $&hr_n_mv"
echo "hr_p_mv = $&hr_p_mv"

* open-loop gain at 1 Hz
ac lin 1 1 1
let a0_mid_db = vdb(midp, midn)
let a0_hi_db = vdb(hip, hin)
let a0_lo_db = vdb(lop, lon)

echo "a0_mid_db = $&a0_mid_db"
echo "a0_hi_db = $&a0_hi_db"
echo "a0_lo_db = $&a0_lo_db"
.endc
.end
