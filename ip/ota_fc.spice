* Folded-cascode OTA with PMOS input pair
.subckt ota_fc vdd vss inp inn outp outn vcmfb vbp vbpc vbnc vbn

* tail, 520 uA
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1248 l=1 nf=26 ad=361.92 as=361.92 pd=2511.08 ps=2511.08 $ 26 source units, Vdsat 0.14 V at ss_hot leaves the pair room at ss_cold

* input pair
XMIP foldn inp tail tail sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28 $ 24 um2 for 1.7 mV pair sigma, 0.12 pF gate load, gm 2.5 mS at ss_hot
XMIN foldp inn tail tail sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28 $ same as XMIP

* NMOS sinks, 520 uA a side
XMSP1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=234 l=1.5 nf=13 ad=67.86 as=67.86 pd=475.54 ps=475.54 $ 13 sink units of 18/1.5, long for fold-node resistance
XMSP2 foldp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=234 l=1.5 nf=13 ad=67.86 as=67.86 pd=475.54 ps=475.54 $ CMFB half, same units
XMSN1 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=234 l=1.5 nf=13 ad=67.86 as=67.86 pd=475.54 ps=475.54 $ same as XMSP1
XMSN2 foldn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=234 l=1.5 nf=13 ad=67.86 as=67.86 pd=475.54 ps=475.54 $ same as XMSP2

* NMOS cascodes, 260 uA
XMCNP outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=312 l=0.75 nf=13 ad=90.48 as=90.48 pd=631.54 ps=631.54 $ 13 units of 24/0.75, Vdsat 0.11 V, gain at the low swing end
XMCNN outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=312 l=0.75 nf=13 ad=90.48 as=90.48 pd=631.54 ps=631.54 $ same as XMCNP

* PMOS cascodes, 260 uA
XMCPP outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=624 l=0.75 nf=13 ad=180.96 as=180.96 pd=1255.54 ps=1255.54 $ 13 units of 48/0.75, Vdsat 0.13 V, gain at the high swing end
XMCPN outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=624 l=0.75 nf=13 ad=180.96 as=180.96 pd=1255.54 ps=1255.54 $ same as XMCPP

* PMOS sources, 260 uA
XMPP topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=624 l=1 nf=13 ad=180.96 as=180.96 pd=1255.54 ps=1255.54 $ 13 units of 48/1, Vdsat 0.14 V at ss_hot
XMPN topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=624 l=1 nf=13 ad=180.96 as=180.96 pd=1255.54 ps=1255.54 $ same as XMPP
.ends ota_fc
