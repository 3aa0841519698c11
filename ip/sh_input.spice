* sh_input: the input switches of the transmission-gate mode, one lvt TG a side with switched
* wells (tgate_lvt.spice, tg_in: 52/440 um). They close on p1 and open after the bottom plates
* (p1a), which sh_core holds, so their channel charge does not reach Cs.
.include tgate_lvt.spice

.subckt sh_input inp inn ap an p1 p1b vdd vss
XSIP inp ap p1 p1b vdd vss tg_in
XSIN inn an p1 p1b vdd vss tg_in
.ends sh_input
