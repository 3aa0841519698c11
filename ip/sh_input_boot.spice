* sh_input_boot: bootstrapped input switches of the bootstrapped mode

* One side. While on is low the boost capacitor charges to vdd and the gate, the switch's
* isolated p-well and the bottom plate sit at vss. While on is high the bottom plate follows
* the input through XBIN and the top plate drives the gate, and the well is tied to the input,
* so the switch sees a constant gate-source voltage and no body effect.
.subckt boot_switch in out on onb vdd vss
* main switch and well tie, isolated p-well over deep n-well
XSW in gate out well sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 22 ohm at ss_cold, gate load under 1/20 of XCB
XTIE in gate well well sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only moves the well charge
XWELL well clamp bottom well sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same

* Boost capacitor. The top plate (c0) is the boosted node because the bottom plate carries the
* substrate parasitic, which on the boosted node would lower the boost and tie it to the input.
XCB top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBIN in gate bottom well sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so XBRST wins at turn-off
XBRST bottom onb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ twice XBIN
XCHG vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ recharges XCB within a few ns of hold

* gate drive
XBST top control gate top sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ lets the gate follow the top plate down at turn-off
XOFF vdd on control vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ holds the control node against XKICK's kick at turn-on
XKICK control on bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only moves the control node
XHOLD control gate bottom well sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same

* About 17 fF from the control node to the bottom plate while on is low. Without it the clock
* edges kicked the control node 80 mV past the rails at ff_cold.
XCC bottom control bottom well sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ see above

* Gate pull-down into the bottom plate, not into vss. The gate then never falls more than vdd
* below the top plate, and at turn-off the gate, the top plate and the bottom plate come down
* together.
XCAS gate vdd mid well sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ switch off within 0.25 ns of p1 at ff
XPULL mid onb bottom well sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ same
XPULLP mid on bottom vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ helps XPULL while mid is high
XPULLC mid control bottom well sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ absorbs XPULL's channel charge at turn-on

* Bottom plate held at vss at turn-on until the gate is up. The gate charges from the top
* plate, and a floating bottom plate was pulled 0.4 V below vss.
XINVP clamp mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XINVN clamp mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XHELD bottom clamp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ carries the gate's charging current with little drop
.ends boot_switch

.subckt sh_input_boot inp inn ap an p1 p1b vdd vss
XP inp ap p1 p1b vdd vss boot_switch
XN inn an p1 p1b vdd vss boot_switch
.ends sh_input_boot
