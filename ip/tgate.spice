* CMOS transmission gate, standard-Vt devices, bodies on the rails
.subckt tgate a b on onb vdd vss wn=1 wp=2
XMN a on b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP a onb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends tgate

* CMOS transmission gate, lvt devices, bodies on the rails. Near mid-rail at ss_cold
* (1.62 V, -40 C) the standard gate above has both devices near threshold: 4/8 um reads
* 189 kohm at 0.85 V. These lvt devices, PMOS at its 0.35 um minimum length, read at most
* 2.09 kohm there at 4/16 um from 0.45 to 1.15 V (benches/tg_sweep.sp at ss_cold), with no
* switched body.
.subckt tgate_lr a b on onb vdd vss wn=4 wp=16 nfp=2
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nfp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58*nfp} ps={2*wp+0.58*nfp}
.ends tgate_lr
