* sh_input on-resistance of both input switches over the input range
.include ../ip/sh_input.spice

vdd vdd 0 {vdd}
vp1 p1 0 {vdd}
vp1b p1b 0 0

* Both inputs at mid-rail plus the swept offset, each plate 1 mV above its input
vlevel level 0 0
vmid inp level {vdd/2}
vinn inn inp 0
vap ap inp 1m
van an inn 1m

xdut inp inn ap an p1 p1b vdd 0 sh_input

.control
set num_threads=1
dc vlevel -0.35 0.35 5m
let r_p = 1m/abs(i(vap))
let r_n = 1m/abs(i(van))
meas dc r_p_max max r_p
meas dc r_n_max max r_n
meas dc r_p_min min r_p
meas dc r_n_min min r_n
let r_on_max = r_p_max
if r_n_max > r_on_max
  let r_on_max = r_n_max
end
let r_on_spread = r_p_max - r_p_min
if r_n_max - r_n_min > r_on_spread
  let r_on_spread = r_n_max - r_n_min
end
echo "r_on_max_ohm = $&r_on_max"
echo "r_on_spread_ohm = $&r_on_spread"
.endc
.end
