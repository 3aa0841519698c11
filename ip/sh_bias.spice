* Wide-swing cascode bias mirrored from the external 20 uA
.subckt sh_bias vdd vss ibias vbp vbpc vbnc vbn vbcm

* reference
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L so the copies hold their current over Vds

* vbp branch, 60 uA
XM1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ three copies of XM0, 60 uA: vbp carries about 30 pF of OTA gates, and at 20 uA it came back from each common-mode kick at 0.7 a period at ss_cold, which held the common-mode loop there
XMP1C vbp vbpc pa vdd sky130_fd_pr__pfet_01v8 w=144 l=0.75 nf=3 ad=41.76 as=41.76 pd=289.74 ps=289.74 $ three OTA PMOS cascode fingers, at the OTA's current density
XMP1 pa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=1 nf=3 ad=41.76 as=41.76 pd=289.74 ps=289.74 $ three OTA PMOS source fingers, so the OTA mirrors vbp at a third

* vbpc branch, 40 uA. From the operating point the outputs leave a rail and throw vbpc by up to
* 0.18 V. At 10 uA the weak diode brought it back at about 0.6 a period, and the held common
* mode followed it through vbcm's cascode; four diodes at four times the current keep the voltage
* and bring it back within about three periods.
XM2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two copies of XM0
XMPD vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.8 nf=4 ad=1.682 as=1.682 pd=13.92 ps=13.92 $ four of the weak 1.45/0.8 diodes, source Vds near Vdsat + 0.12 V

* vbnc branch, 40 uA, four times faster for the same reason
XMP3 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=2 ad=27.84 as=27.84 pd=193.16 ps=193.16 $ two source fingers
XMP3C vbnc vbpc pb vdd sky130_fd_pr__pfet_01v8 w=96 l=0.75 nf=2 ad=27.84 as=27.84 pd=193.16 ps=193.16 $ two cascode fingers
XMND vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.8 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32 $ four of the 0.5/0.8 diodes, sink Vds near Vdsat + 0.08 V at ss_hot

* vbn branch, 20 uA
XMP4 pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one source finger
XMP4C vbn vbpc pc vdd sky130_fd_pr__pfet_01v8 w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one PMOS cascode finger
XMN4C vbn vbnc nb vss sky130_fd_pr__nfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one NMOS cascode finger
XMN4 nb vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one sink finger, same Vds as the OTA sinks

* vbcm branch, 40 uA. Cr's top plates are refreshed to vbcm, a cascoded replica of the OTA's
* CMFB half, rather than to vbn, so the outputs settle near vcmo and vbn takes no refresh charge.
* Each refresh kicks vbcm by a share of the common-mode error, and what is left of the kick at
* the end of the 25 ns phase adds to the share left each period: at 20 uA with 2 pF the lead-in
* left 0.50 a period at ss_hot, and with vbcm held ideal 0.34.
XMP5 pm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=2 ad=27.84 as=27.84 pd=193.16 ps=193.16 $ two source fingers
XMP5C vbcm vbpc pm vdd sky130_fd_pr__pfet_01v8 w=96 l=0.75 nf=2 ad=27.84 as=27.84 pd=193.16 ps=193.16 $ two PMOS cascode fingers
XMN5C vbcm vbnc ne vss sky130_fd_pr__nfet_01v8 w=24 l=0.75 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ two NMOS cascode fingers
XMN5 ne vbcm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ two CMFB sink units as the diode, at the fold node's Vds
XCBCM vbcm vss sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 $ 0.25 pF only: a larger capacitor makes the kick smaller but its return slower than the phase

* decoupling
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF
XCBPC vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF, the cascode gates see the fold and output steps
XCBNC vbnc vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF, without it vbnc jumps 0.15 V when the OTA slews
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF

* Start-up. From 0 V the mirrors draw only XM1's 60 uA and XM2's 40 uA out of about 30 pF on vbp
* and 10 pF on vbpc, so the bias came up after the common-mode loop had already put the outputs
* on a rail for five or six periods. While vbn is still low, su stays high, pulls vbp and vbpc
* down and lifts vbnc; once vbn is up, XSUN holds su within 30 mV of vss at every corner and
* the helper is off, leaving the bias voltages unchanged to 10 uV for under 1 uA of pull-up
* current.
XSUI su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak always-on pull-up, under 1 uA at every corner
XSUN su vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outdraws XSUI many times over once vbn passes its threshold
XSUP vbp su vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls vbp down in tens of ns rather than 1.5 us
XSUPC vbpc su vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the same for vbpc, so the cascodes conduct as soon as the sources do
XSUC vdd su vbnc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts vbnc with the supply while su is high; XMP3C's 10 uA into vbnc's 2 pF and the NMOS cascode gates came up last, and the PMOS side put the outputs on the top rail at the end of the ramp at ss_cold
.ends sh_bias
