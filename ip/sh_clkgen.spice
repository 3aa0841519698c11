* sh_clkgen: two-phase non-overlapping clock with advanced phases

* gates
.subckt ck_inv in out vdd vss wn=0.5 wp=1 l=0.15
XN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ck_inv

.subckt ck_nor a b out vdd vss wn=0.5 wp=2
XNA out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ck_nor

.subckt ck_nand a b out vdd vss wn=1 wp=1
XNA mid a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB out b mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ck_nand

* Always-on pass gate. It stands in for one inverter delay so that a phase
* and its complement leave the same node through two stages each.
.subckt ck_pass in out vdd vss wn=1 wp=2
XN in vdd out vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP in vss out vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ck_pass

* One phase from the latch output x. The phase rises soon after x and falls
* only after the delay chain, because db is the NOR of x and its delayed copy.
* The advanced phase is the AND of x and the phase, so it falls straight from
* x and rises only once the phase is up.
.subckt ck_phase x p pb pa pab vdd vss
+ ld=0.4 wnd=4 wpd=16 wnr=8 wpr=16 wnt=2 wpt=4 wnp=6 wpp=12 wnb=12 wpb=30
+ wna=2.5 wpa=10 wnc=2 wpc=1.5 wne=0.42 wpe=0.84
* fall delay, long channels so that two stages give the advance
XD1 x d1 vdd vss ck_inv wn=0.42 wp=0.84 l={ld}
XD2 d1 xdel vdd vss ck_inv wn=0.42 wp=0.84 l={ld}

* phase and complement
XDN x xdel db vdd vss ck_nor wn={wnd} wp={wpd}
XPR db dr vdd vss ck_inv wn={wnr} wp={wpr}
XPT db dt vdd vss ck_pass wn={wnt} wp={wpt}
XDP dt p vdd vss ck_inv wn={wnp} wp={wpp}
XDB dr pb vdd vss ck_inv wn={wnb} wp={wpb}

* advanced phase and complement
XEI x eb vdd vss ck_inv wn=1 wp=2
XET x e vdd vss ck_pass wn={wne} wp={wpe}
XAN eb pb pa vdd vss ck_nor wn={wna} wp={wpa}
XAC e p pab vdd vss ck_nand wn={wnc} wp={wpc}
.ends ck_phase

.subckt sh_clkgen vdd vss clk p1 p1b p1a p1ab p2 p2b p2o p2ob p2ao p2aob
* input buffer
XB1 clk ckb vdd vss ck_inv wn=1 wp=2
XB2 ckb ck vdd vss ck_inv wn=1 wp=2

* non-overlap latch
XL1 ckb f2 x1 vdd vss ck_nor wn=1 wp=4
XL2 ck f1 x2 vdd vss ck_nor wn=1 wp=4

* Gap delay. Each latch input waits for the other phase at its switch gates
* plus two stages, which sets t_no near 0.38 ns at ff_cold.
XF11 p1 f1b vdd vss ck_inv wn=0.42 wp=0.84 l=0.5
XF12 f1b f1 vdd vss ck_inv wn=0.42 wp=0.84
XF21 p2 f2b vdd vss ck_inv wn=0.42 wp=0.84 l=0.5
XF22 f2b f2 vdd vss ck_inv wn=0.42 wp=0.84

* Sampling phase. p1b carries the PMOS gates of both input switches, so its
* driver is 30/80 um for edges under 200 ps at ss_hot. The pass gate in the p1
* path is 1.2/2.4 um, which matches p1 to p1b within 35 ps. The NOR and NAND
* for p1a/p1ab are sized to match each other into the bottom-plate switches.
XPH1 x1 p1 p1b p1a p1ab vdd vss ck_phase ld=0.4
+ wnd=4 wpd=16 wnr=8 wpr=16 wnt=1.2 wpt=2.4 wnp=6 wpp=12 wnb=30 wpb=80
+ wna=2.5 wpa=10 wnc=2 wpc=1.5 wne=0.42 wpe=0.84

* Hold phase. p2b carries the flip switch PMOS gates and p2a/p2ab carry 30 fF
* each of the next stage, hence the larger NOR and NAND. The chain is a little
* longer than in p1 because the lighter p2 driver is faster, and this keeps
* the p2a advance above 0.3 ns at ff_cold.
XPH2 x2 p2 p2b p2a p2ab vdd vss ck_phase ld=0.45
+ wnd=4 wpd=16 wnr=4 wpr=8 wnt=2 wpt=4 wnp=6 wpp=12 wnb=12 wpb=30
+ wna=2.5 wpa=10 wnc=4 wpc=6 wne=0.5 wpe=1

* Next-stage copies of p2 and p2a. Their own buffers keep the pin load off
* the phases that drive our switches.
XO1 p2 o1 vdd vss ck_inv wn=1 wp=2
XO2 o1 p2o vdd vss ck_inv wn=2 wp=4
XO3 p2b o3 vdd vss ck_inv wn=1 wp=2
XO4 o3 p2ob vdd vss ck_inv wn=2 wp=4
XO5 p2a o5 vdd vss ck_inv wn=1 wp=2
XO6 o5 p2ao vdd vss ck_inv wn=2 wp=4
XO7 p2ab o7 vdd vss ck_inv wn=1 wp=2
XO8 o7 p2aob vdd vss ck_inv wn=2 wp=4
.ends sh_clkgen
