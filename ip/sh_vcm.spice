* Common-mode references from a poly divider
.subckt sh_vcm vdd vss vcmo vcmx

* Upper leg, 8 units of 0.69/0.875 um. The CMFB refresh draws Cr times the common-mode error
* from vcmo each period. With 17 units of l=7 (28 uA at tt) vcmo recovered over more than a
* period (about 16 kohm on 3.9 pF), which left 0.71 of the error after each period at tt with
* today's CMFB capacitors; units of l=0.875 recover within a few ns and leave 0.45 to 0.48.
* The contacts keep each unit near 0.94 kohm rather than an eighth of the old one, so the divider
* draws 113 uA at tt (92 at ss_cold, 137 at ff_hot), 0.15 mW more than before. vcmo sits at 9/17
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

* decoupling, 3.9 pF each
XCO vcmo vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ holds vcmo against the CMFB refresh
XCX vcmx vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ takes the summing-node kick at the end of sampling
.ends sh_vcm
