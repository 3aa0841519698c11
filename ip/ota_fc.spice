* Folded-cascode OTA with PMOS input pair
* The pair runs at 480 uA a side and the cascode branches at 280 uA, so the sinks carry
* 760 uA. Giving the pair more of the current than the branches lowers every other
* device's share of the noise, and the differential slew rate still comes from the sum.
.subckt ota_fc vdd vss inp inn outp outn vcmfb vbp vbpc vbnc vbn

* tail, 960 uA
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2304 l=1 nf=48 ad=668.16 as=668.16 pd=4635.84 ps=4635.84 $ 48 source units, low Vdsat leaves the pair room at ss_cold

* input pair
XMIP foldn inp tail tail sky130_fd_pr__pfet_01v8 w=342 l=0.35 nf=19 ad=99.18 as=99.18 pd=695.02 ps=695.02 $ gm/Id near 10 at ff_hot; L 0.35 halves the drain conductance that set the fold node's resistance
XMIN foldp inn tail tail sky130_fd_pr__pfet_01v8 w=342 l=0.35 nf=19 ad=99.18 as=99.18 pd=695.02 ps=695.02 $ same as XMIP

* NMOS sinks, 760 uA a side
XMSP1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=114 l=1.5 nf=19 ad=33.06 as=33.06 pd=239.02 ps=239.02 $ 19 units of 6/1.5 in strong inversion, since the sinks' noise leads; Vdsat 0.22 V at ss_hot fits under the low output
XMSP2 foldp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=38 l=0.5 nf=19 ad=11.02 as=11.02 pd=87.02 ps=87.02 $ CMFB half, 19 units of 2/0.5: about 0.26 pF on vcmfb against 2.9 pF for 6/1.5 units, so the refresh leaves close to Cc/(Cc + Cr)
XMSN1 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=114 l=1.5 nf=19 ad=33.06 as=33.06 pd=239.02 ps=239.02 $ same as XMSP1
XMSN2 foldn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=38 l=0.5 nf=19 ad=11.02 as=11.02 pd=87.02 ps=87.02 $ same as XMSP2

* NMOS cascodes, 280 uA
XMCNP outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=168 l=0.75 nf=14 ad=48.72 as=48.72 pd=344.12 ps=344.12 $ 14 units of 12/0.75, Vdsat 0.1 V; narrow, because their gate capacitance on the fold node lets their noise through
XMCNN outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=168 l=0.75 nf=14 ad=48.72 as=48.72 pd=344.12 ps=344.12 $ same as XMCNP

* PMOS cascodes, 280 uA
XMCPP outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=672 l=0.75 nf=14 ad=194.88 as=194.88 pd=1352.12 ps=1352.12 $ 14 units of 48/0.75, Vdsat 0.13 V, gain at the high swing end
XMCPN outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=672 l=0.75 nf=14 ad=194.88 as=194.88 pd=1352.12 ps=1352.12 $ same as XMCPP

* PMOS sources, 280 uA
XMPP topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=672 l=1 nf=14 ad=194.88 as=194.88 pd=1352.12 ps=1352.12 $ 14 units of 48/1, Vdsat 0.14 V at ss_hot
XMPN topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=672 l=1 nf=14 ad=194.88 as=194.88 pd=1352.12 ps=1352.12 $ same as XMPP
.ends ota_fc
