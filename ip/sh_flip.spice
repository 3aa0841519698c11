* sh_flip: hold-phase feedback switches and the output short
.include tgate_lvt.spice
.include tgate.spice

.subckt sh_flip vdd vss ap an outp outn p1 p1b p2 p2b
* flip in p2, driven from the OTA side
XFP outp ap p2 p2b vdd vss tg_flip
XFN outn an p2 p2b vdd vss tg_flip

* Output short in p1, minimum lvt devices with switched bodies because a
* standard gate near vcmo is off at ss_cold. It pulls the outputs together but
* does not finish within p1 at the slow corners, so part of the held difference
* is still there when the next hold starts.
XSH outp outn p1 p1b vdd vss tg_lvt wn=1 nfn=1 wp=2 nfp=1
.ends sh_flip
