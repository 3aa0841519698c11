* sh_core: the drawn core of the flip-around sample-and-hold
.include ota_fc.spice
.include cmfb_sc.spice
.include tgate.spice

* Bottom-plate switch near vcmx (0.3 V), where a standard gate is driven hard. 4/4 um
* (about 270 ohm at ss_cold, tg_sweep) keeps the summing node near vcmx while the input tracks.
.subckt tg_bottom a b on onb vdd vss
XTG a b on onb vdd vss tgate wn=4 wp=4
.ends tg_bottom

.subckt sh_core vdd vss ap an outp outn vcmo vcmx vbp vbpc vbnc vbn vbcm p1 p1b p1a p1ab p2 p2b
* The input switches that drive ap and an are a leaf of their own (sh_input, or sh_input_boot
* in the bootstrapped mode), drawn and extracted beside the core.

* Sampling capacitors, 12 units of 10 x 10 um (206 fF) a side for 2.47 pF. The top
* plate (c0) is on the summing node, so the bottom plate's substrate parasitic
* loads the driven plate instead of lowering beta.
XCSP1 xp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP2 xp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP3 xp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP4 xp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP5 xp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP6 xp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP7 xp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP8 xp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP9 xp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP10 xp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP11 xp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP12 xp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10

XCSN1 xn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN2 xn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN3 xn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN4 xn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN5 xn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN6 xn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN7 xn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN8 xn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN9 xn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN10 xn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN11 xn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN12 xn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bottom-plate switches, open first on p1a
XSBP xp vcmx p1a p1ab vdd vss tg_bottom
XSBN xn vcmx p1a p1ab vdd vss tg_bottom

* amplifier, xp on the inverting input because outp flips onto ap
XOTA vdd vss xn xp outp outn vcmfb vbp vbpc vbnc vbn ota_fc
XCMFB vdd vss outp outn vcmfb vcmo vbcm p1 p1b p2 p2b cmfb_sc

* Hold load, 4 units of 1.29 pF a side. The output noise falls as the load grows, and
* 5.2 pF more brings the OTA under the noise row. On the schematic it settles to 0.1 % in
* 12.6 ns at ss_cold, inside our 15 ns budget; the extracted core's wiring makes that 16.7 ns.
XCLP1 outp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCLP2 outp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCLP3 outp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCLP4 outp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCLN1 outn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCLN2 outn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCLN3 outn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCLN4 outn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends sh_core
