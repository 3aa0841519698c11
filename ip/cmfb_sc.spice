* Switched-capacitor common-mode feedback
.include tgate.spice

.subckt cmfb_sc vdd vss outp outn vcmfb vcmo vbcm p1 p1b p2 p2b

* Each period Cr, charged to vcmo - vbcm, is shared with Cc, which leaves Cc/(Cc + Cr) of the
* common-mode error: a third by the capacitors alone. The rest comes from what the refresh
* leaves on vcmo and vbcm at the end of the phase, about a tenth of the error between them at
* ss_hot, so func's lead-in leaves at most 0.44 a period (ss_hot, extracted core). Cr at 0.75 pF
* left the same, because it kicks the references harder by as much as it lowers the capacitors'
* share.

* sense capacitors
XCCP vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 $ 0.25 pF, kept small because it loads the output in hold
XCCN vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 $ same as XCCP

* refresh capacitors
XCRP rtp rbp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.49 pF, twice Cc for a third of the error left each period
XCRN rtn rbn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same as XCRP

* Cr sits across Cc while sampling and is recharged during hold, so it never loads the
* outputs while they settle. The outputs, vcmo, vcmfb and vbn all sit near mid-rail, where at
* ss_cold and 1.62 V a standard gate has both devices near threshold, and the transfer did not
* finish within the 25 ns phase. The lvt gates, 4/16 um, stay under 2.1 kohm over the whole
* range there, so each transfer settles in a few ns.
XSPO rbp outp p1 p1b vdd vss tgate_lr wn=4 wp=16 nfp=2
XSPF rtp vcmfb p1 p1b vdd vss tgate_lr wn=4 wp=16 nfp=2
XSNO rbn outn p1 p1b vdd vss tgate_lr wn=4 wp=16 nfp=2
XSNF rtn vcmfb p1 p1b vdd vss tgate_lr wn=4 wp=16 nfp=2

* recharge to vcmo - vbcm
XRPO rbp vcmo p2 p2b vdd vss tgate_lr wn=4 wp=16 nfp=2
XRPB rtp vbcm p2 p2b vdd vss tgate_lr wn=4 wp=16 nfp=2
XRNO rbn vcmo p2 p2b vdd vss tgate_lr wn=4 wp=16 nfp=2
XRNB rtn vbcm p2 p2b vdd vss tgate_lr wn=4 wp=16 nfp=2
.ends cmfb_sc
