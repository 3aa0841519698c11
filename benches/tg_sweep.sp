* tg_sweep: switch on-resistance over the input range
.include ../ip/sh_flip.spice
.include ../ip/sh_input.spice

vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* input switch
vin ain 0 0.8
vinb bin ain 1m
XIN ain bin on off vdd 0 tg_in

* flip switch through the cell, p2 closed and p1 open
vfl afl 0 0.8
vflb bfl afl 1m
vfn outn 0 0.8
XFLIP vdd 0 bfl an afl outn off on on off sh_flip
van an 0 0.8

* bottom-plate switch at vcmx, which sh_vcm sets to 3/17 of vdd
vbp abp 0 {3*vdd/17}
vbpb bbp abp 1m
XBP abp bbp on off vdd 0 tg_bottom

* CMFB switch, lvt with rail bodies, over the range
vcm acm 0 0.8
vcmb bcm acm 1m
XCM acm bcm on off vdd 0 tgate_lr wn=4 wp=16 nfp=2

.control
set num_threads=1
op
let r_bp = 1m/abs(i(vbpb))
echo "r_bp_ohm = $&r_bp"

* input switch over the range
dc vin 0.45 1.15 0.01
let r_in = 1m/abs(i(vinb))
meas dc r_in_min min r_in
meas dc r_in_max max r_in
echo "r_in_min_ohm = $&r_in_min"
echo "r_in_max_ohm = $&r_in_max"
let dr_in = r_in_max - r_in_min
echo "dr_in_ohm = $&dr_in"

* flip switch over the range
dc vfl 0.45 1.15 0.01
let r_flip = 1m/abs(i(vflb))
meas dc r_flip_min min r_flip
meas dc r_flip_max max r_flip
echo "r_flip_min_ohm = $&r_flip_min"
echo "r_flip_max_ohm = $&r_flip_max"

* CMFB switch over the range
dc vcm 0.45 1.15 0.01
let r_cm = 1m/abs(i(vcmb))
meas dc r_cm_max max r_cm
echo "r_cm_max_ohm = $&r_cm_max"
.endc
.end
