* Wide-swing cascode bias mirrored from the external 20 uA
.subckt sh_bias vdd vss ibias vbp vbpc vbnc vbn

* reference
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L so the copies hold their current over Vds

* vbp branch, 20 uA
XM1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM0
XMP1C vbp vbpc pa vdd sky130_fd_pr__pfet_01v8 w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one OTA PMOS cascode finger
XMP1 pa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one OTA PMOS source finger

* vbpc branch, 10 uA
XM2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XM0
XMPD vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.8 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ weak diode sets the source Vds near Vdsat + 0.12 V

* vbnc branch, 10 uA
XMP3 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half a source finger
XMP3C vbnc vbpc pb vdd sky130_fd_pr__pfet_01v8 w=24 l=0.75 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half a cascode finger
XMND vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode sets the sink Vds near Vdsat + 0.08 V at ss_hot, for gain at the low swing end

* vbn branch, 20 uA
XMP4 pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one source finger
XMP4C vbn vbpc pc vdd sky130_fd_pr__pfet_01v8 w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one PMOS cascode finger
XMN4C vbn vbnc nb vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one NMOS cascode finger
XMN4 nb vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one sink finger, same Vds as the OTA sinks

* decoupling
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF
XCBPC vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF, the cascode gates see the fold and output steps
XCBNC vbnc vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF, without it vbnc jumps 0.15 V when the OTA slews
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF against the CMFB refresh
.ends sh_bias
