* kraal-hold top level, bootstrapped input mode
.include sh_core.spice
.include sh_input_boot.spice
.include sh_flip.spice
.include sh_clkgen.spice
.include sh_bias.spice
.include sh_vcm.spice

.subckt kraal_hold_boot vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob
xclk vdd vss clk p1 p1b p1a p1ab p2 p2b p2o p2ob p2ao p2aob sh_clkgen
xbias vdd vss ibias vbp vbpc vbnc vbn vbcm sh_bias
xvcm vdd vss vcmo vcmx sh_vcm
xin inp inn ap an p1 p1b vdd vss sh_input_boot
xcore vdd vss ap an outp outn vcmo vcmx vbp vbpc vbnc vbn vbcm p1 p1b p1a p1ab p2 p2b sh_core
xflip vdd vss ap an outp outn p1 p1b p2 p2b sh_flip
.ends kraal_hold_boot
