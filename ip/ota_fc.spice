* Folded-cascode OTA with PMOS input pair
.subckt ota_fc vdd vss inp inn outp outn vcmfb vbp vbpc vbnc vbn

* tail, 760 uA
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1824 l=1 nf=38 ad=528.96 as=528.96 pd=3670.04 ps=3670.04 $ 38 source units, low Vdsat leaves the pair room at ss_cold

* input pair
XMIP foldn inp tail tail sky130_fd_pr__pfet_01v8 w=342 l=0.35 nf=19 ad=99.18 as=99.18 pd=695.02 ps=695.02 $ 18 um per 20 uA for gm/Id near 11 at ff_hot; L 0.35 halves the pair's drain conductance, which set the fold node's resistance
XMIN foldp inn tail tail sky130_fd_pr__pfet_01v8 w=342 l=0.35 nf=19 ad=99.18 as=99.18 pd=695.02 ps=695.02 $ same as XMIP

* NMOS sinks, 760 uA a side
XMSP1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=114 l=1.5 nf=19 ad=33.06 as=33.06 pd=239.02 ps=239.02 $ 19 units of 6/1.5 in strong inversion, since the sinks' noise leads; Vdsat 0.22 V at ss_hot fits under the low output
XMSP2 foldp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=114 l=1.5 nf=19 ad=33.06 as=33.06 pd=239.02 ps=239.02 $ CMFB half, same units
XMSN1 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=114 l=1.5 nf=19 ad=33.06 as=33.06 pd=239.02 ps=239.02 $ same as XMSP1
XMSN2 foldn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=114 l=1.5 nf=19 ad=33.06 as=33.06 pd=239.02 ps=239.02 $ same as XMSP2

* NMOS cascodes, 380 uA
XMCNP outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=228 l=0.75 nf=19 ad=66.12 as=66.12 pd=467.02 ps=467.02 $ 19 units of 12/0.75, Vdsat 0.1 V; narrow, because their gate capacitance on the fold node lets their noise through
XMCNN outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=228 l=0.75 nf=19 ad=66.12 as=66.12 pd=467.02 ps=467.02 $ same as XMCNP

* PMOS cascodes, 380 uA
XMCPP outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=912 l=0.75 nf=19 ad=264.48 as=264.48 pd=1835.02 ps=1835.02 $ 19 units of 48/0.75, Vdsat 0.13 V, gain at the high swing end
XMCPN outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=912 l=0.75 nf=19 ad=264.48 as=264.48 pd=1835.02 ps=1835.02 $ same as XMCPP

* PMOS sources, 380 uA
XMPP topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=912 l=1 nf=19 ad=264.48 as=264.48 pd=1835.02 ps=1835.02 $ 19 units of 48/1, Vdsat 0.14 V at ss_hot
XMPN topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=912 l=1 nf=19 ad=264.48 as=264.48 pd=1835.02 ps=1835.02 $ same as XMPP
.ends ota_fc
