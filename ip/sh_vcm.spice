* Common-mode references from a poly divider
.subckt sh_vcm vdd vss vcmo vcmx

* Upper leg, 8 units of 0.69/0.875 um. The CMFB refresh draws Cr times the common-mode error
* from vcmo each period, so vcmo must come back within the phase. Units of l=7 (28 uA at tt, about
* 16 kohm at vcmo) came back over more than a period. The contacts keep each short unit near
* 0.94 kohm, so the divider draws 113 uA at tt (92 at ss_cold, 137 at ff_hot). vcmo sits at 9/17
* of vdd, 48 mV above mid-rail at 1.62 V, because the NMOS stack is the taller one at ss_hot.
XRU1 vdd ra1 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRU2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRU3 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRU4 ra3 ra4 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRU5 ra4 ra5 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRU6 ra5 ra6 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRU7 ra6 ra7 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRU8 ra7 vcmo vss sky130_fd_pr__res_high_po w=0.69 l=0.875

* middle leg, 6 units
XRM1 vcmo rb1 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRM2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRM3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRM4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRM5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRM6 rb5 vcmx vss sky130_fd_pr__res_high_po w=0.69 l=0.875

* Lower leg, 3 units. vcmx at 3/17 of vdd rather than 0.4 V keeps the input pair's
* tail in saturation at ss_cold and 1.62 V.
XRL1 vcmx rc1 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRL2 rc1 rc2 vss sky130_fd_pr__res_high_po w=0.69 l=0.875
XRL3 rc2 vss vss sky130_fd_pr__res_high_po w=0.69 l=0.875

* Decoupling. vcmo carries only 0.25 pF. The refresh kicks vcmo by a share of the common-mode
* error, and the held common mode follows what is left of the kick at the end of the phase. With
* 3.9 pF vcmo came back at about 0.4 a period and the common mode overshot and then fell at 0.75 a
* period at ss_cold; with 1 pF the overshoot was 3 mV, with 0.25 pF under 1 mV. vcmx keeps 3.9 pF
* for the summing-node kick.
XCO vcmo vss sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 $ 0.25 pF
XCX vcmx vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ takes the summing-node kick at the end of sampling
.ends sh_vcm
