* Signal transmission gates, lvt devices with switched bodies

* Each body is tied to the driven terminal a while the gate is on, which keeps
* both thresholds near their zero-bias value across the range. While off, the
* bodies go back to the rails. A body left on a would forward bias its
* junctions to b once a moves away from the held plate in the other phase.
* The tie devices sit in the wells that they tie (n in bn, p in bp), so they
* have no body effect while on and conduct over the same range as the main
* devices. With their bodies on the rails they would share the mid-rail dead
* band that lvt devices are there to avoid. The pull-downs to the rails are
* standard devices in the substrate and in an n-well at vdd, and every
* junction stays reverse biased in both phases.
* The rail pulls (XBNR, XBPR) are 4 um although they only move well charge. At
* turn-off the main gates kick the wells past the rails, and with 0.42 um pulls the
* input switch's n-well took about 8 ns to return, which left a 0.17 % tail on the
* held value at ss_cold.
.subckt tg_lvt a b on onb vdd vss wn=10 nfn=2 wp=40 nfp=8
* main devices
XMN a on b bn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf={nfn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58*nfn} ps={2*wn+0.58*nfn}
XMP a onb b bp sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nfp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58*nfp} ps={2*wp+0.58*nfp}

* n body on a when on, minimum switches because they only move the well charge
XBNN a on bn bn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNP a onb bn bp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNR bn onb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* p body on a when on
XBPN a on bp bn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPP a onb bp bp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPR bp on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tg_lvt

* Input switch, 52/440 um. The widths hold the resistance change over 0.45 to
* 1.15 V at ss_cold under 20 ohm (17 ohm in the sweep), since that change sets
* the HD3 of the sampled signal. The lvt PMOS needs 8.5 times the NMOS width
* because of its 0.35 um minimum length.
.subckt tg_in a b on onb vdd vss
XTG a b on onb vdd vss tg_lvt wn=52 nfn=13 wp=440 nfp=88
.ends tg_in

* Flip switch, 28/96 um, for at most 150 ohm anywhere in the range at ss_cold
* (130 ohm in mid-range, where both devices are weak).
.subckt tg_flip a b on onb vdd vss
XTG a b on onb vdd vss tg_lvt wn=28 nfn=7 wp=96 nfp=16
.ends tg_flip
