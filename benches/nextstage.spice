* Next-stage load of the testbench: the following pipeline stage's sampling switch and capacitor
.include ../ip/tgate_lvt.spice

.subckt nextstage vdd vss outp outn p2 p2b p2a p2ab vref
* sampling switches, closed on p2a
xsamp outp clp p2a p2ab vdd vss tg_lvt wn=4 nfn=1 wp=12 nfp=2
xsamn outn cln p2a p2ab vdd vss tg_lvt wn=4 nfn=1 wp=12 nfp=2

* reset to vref while p2 is low
xresp clp vref p2b p2 vdd vss tg_lvt wn=2 nfn=1 wp=6 nfp=1
xresn cln vref p2b p2 vdd vss tg_lvt wn=2 nfn=1 wp=6 nfp=1

* 1 pF per side
xcp clp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn cln vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends nextstage
