* Switched-capacitor common-mode feedback
.include tgate.spice

.subckt cmfb_sc vdd vss outp outn vcmfb vcmo vbn p1 p1b p2 p2b

* sense capacitors
XCCP vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, kept small because it loads the output in hold
XCCN vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same as XCCP

* refresh capacitors
XCRP rtp rbp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 0.15 pF, removes about a fifth of the CM error each period
XCRN rtn rbn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ same as XCRP

* Cr sits across Cc while sampling and is recharged during hold, so it never loads the
* outputs while they settle. Near mid-rail at ss_cold and 1.62 V a standard TG has little drive
* on either device, so the output and vcmo switches are 10/20 (about 8 kohm at 0.8 V there)
* and the vcmfb and vbn switches, near 0.7 V, are 4/8.
XSPO rbp outp p1 p1b vdd vss tgate wn=10 wp=20
XSPF rtp vcmfb p1 p1b vdd vss tgate wn=4 wp=8
XSNO rbn outn p1 p1b vdd vss tgate wn=10 wp=20
XSNF rtn vcmfb p1 p1b vdd vss tgate wn=4 wp=8

* recharge to vcmo - vbn
XRPO rbp vcmo p2 p2b vdd vss tgate wn=10 wp=20
XRPB rtp vbn p2 p2b vdd vss tgate wn=4 wp=8
XRNO rbn vcmo p2 p2b vdd vss tgate wn=10 wp=20
XRNB rtn vbn p2 p2b vdd vss tgate wn=4 wp=8
.ends cmfb_sc
