# Review runs

These runs answer points of the design review and are not rows of the specification. They are
run by `make review`, which calls `signoff sim` on the benches tg_sweep, ota_gain and noise_split on
the schematic, and on cm_kick with the extracted core. The switch, gain and noise figures below
are from that command on commit 62fca4b.

## Switch conductance at ss_cold

benches/tg_sweep.sp sweeps each switch's driven terminal from 0.45 to 1.15 V with both terminals
at the same voltage and 1 mV across the switch, at ss_cold (1.62 V, -40 C). The bottom-plate
switch is measured at vcmx, 3/17 of vdd.

| Figure | Value | Budget |
|---|---|---|
| input switch, lowest resistance | 18.0 ohm | |
| input switch, highest resistance | 34.6 ohm | |
| input switch, change over the range (dr_in_ohm) | 16.6 ohm | at most 20 ohm (12 ohm for the next pass) |
| flip switch, highest resistance (r_flip_max_ohm) | 130.5 ohm | at most 150 ohm |
| bottom-plate switch at vcmx, 0.29 V (r_bp_ohm) | 278.4 ohm | a few hundred ohm |
| CMFB switch, lvt 4/16 um with rail bodies, highest resistance over the range (r_cm_max_ohm) | 2089.8 ohm | refresh complete within the 25 ns phase |

The CMFB switch's row was added with the quick common-mode loop and comes from
`signoff sim signoff/kraal_hold.toml tg_sweep --corner ss_cold` on commit 377c647, which gives the
other rows unchanged. With the 0.49 pF refresh capacitor its 2.09 kohm is a time constant of
about 1 ns, where the standard 4/8 um gate that it replaced read 189 kohm at 0.85 V.

The input switch's change of 16.6 ohm gives HD3 = omega Cs dR / 4 of about -64.6 dBc at
9.0625 MHz with Cs = 2.47 pF.

## OTA gain over the swing

benches/ota_gain.sp holds each of three OTAs at one differential output (0 V and +-0.6 V) with a
slow servo and a bench-only common-mode loop, and reads A0 with a 1 Hz probe. The OTA, sh_bias and
sh_vcm are the real subcircuits.

| Figure | ss_hot | ss_cold | Budget |
|---|---|---|---|
| A0 at vcmo (a0_mid_db) | 67.2 dB | 70.9 dB | at least 60 dB |
| A0 at vcmo + 0.3 V (a0_hi_db) | 61.6 dB | 69.3 dB | at least 60 dB |
| A0 at vcmo - 0.3 V (a0_lo_db) | 61.6 dB | 69.3 dB | at least 60 dB |
| input gm (gm_ms) | 5.17 mS | 7.11 mS | at least 4 mS at ss_hot |
| NMOS stack, sum of Vdsat (stack_n_mv) | 371 mV | 228 mV | at most 450 mV |
| PMOS stack, sum of Vdsat (stack_p_mv) | 265 mV | 187 mV | at most 450 mV |
| least Vds - Vdsat in the NMOS stack (hr_n_mv) | 78 mV | 83 mV | positive |
| least Vds - Vdsat in the PMOS stack (hr_p_mv) | 81 mV | 80 mV | positive |

## Hold-phase noise by device group

The noise_split bench is the noise deck with ngspice keeping each device's integrated noise, and
kraalhold.noisesplit adds those up by group. It needs the schematic's device names, so it runs with
`--schematic`. At ff_hot, where the noise row is worst:

| Group | Share of the hold noise power | rms |
|---|---|---|
| NMOS sinks | 51.8 % | 71.0 uV |
| input pair | 19.0 % | 43.0 uV |
| PMOS sources | 11.2 % | 33.1 uV |
| NMOS cascodes | 6.6 % | 25.3 uV |
| PMOS cascodes | 6.4 % | 25.0 uV |
| flip and core switches | 3.1 % | 17.4 uV |
| next-stage load | 1.9 % | 13.7 uV |
| hold phase, total (vn_hold_uv) | 100 % | 98.7 uV |

The noise factor, total hold noise power over the pair's, is 5.28 (split_nef). The sampled noise
adds 60.7 uV, for 115.9 uV in all. On the first cut (commit f8ea95c) the same split gave sinks 48 %, NMOS cascodes
18 %, PMOS cascodes 10 %, sources 9 % and the pair 8.7 % of 241 uV.

With the CMFB sink halves as 2/0.5 um units (the tree of commit 73a85b8, `signoff sim
signoff/kraal_hold.toml noise_split --corner ff_hot --schematic`) the sinks take 54.6 % (76.4 uV),
the pair 17.9 %, the sources 10.5 %, the PMOS cascodes 6.2 %, the NMOS cascodes 5.9 %, the switches
2.9 % and the load 1.9 % of 103.3 uV; the noise factor is 5.58, and with 60.8 uV sampled the
total is 119.9 uV. The sinks' 5.4 uV more comes with the short CMFB units, and the datasheet's
density curve shows the rise below 100 kHz, where flicker noise leads; the split does not separate
flicker from thermal noise.

## Common-mode kick from a settled state

benches/cm_kick.sp holds both inputs at vdd/2, lets the circuit settle for 24 periods from the
operating point, and puts 20 fC into vcmfb in the middle of the next hold (a 20 uA, 1 ns pulse from
the bench). It then reads the held output common mode at every clock rise against its settled
value, and cm_kick_share is the largest ratio of one error to the one a period before, over pairs
of one sign whose first error is above 0.5 mV. The first error is read at the end of the hold in
which the charge lands, so every ratio spans one refresh. `signoff sim signoff/kraal_hold.toml
cm_kick --corner C` on commit 7a23d7d (Cr refreshed against vbn, 6/1.5 um CMFB sinks) and on the
tree of this section's commit (Cr refreshed against vbcm, 2/0.5 um CMFB sinks), extracted core:

| Corner | First error, before | Share, before | First error, after | Share, after |
|---|---|---|---|---|
| tt | 18.5 mV | 0.869 | 31.0 mV | 0.403 |
| ss_cold | 14.2 mV | 0.752 | 23.8 mV | 0.442 |
| ss_hot | 15.3 mV | 0.925 | 25.7 mV | 0.449 |
| ff_cold | 21.6 mV | 0.845 | 36.8 mV | 0.394 |
| ff_hot | 17.7 mV | 1.003 | 33.7 mV | 0.414 |

Before, the largest ratio was always the first pair, because the kick on vcmfb moved the sinks'
balance point and each refresh put it back only in part. After, every pair keeps 0.36 to 0.45,
near the capacitors' third, and the same charge gives a larger first error because less of it
sits on sink gates.

## Where the THD comes from, by step

benches/thd_split.sp is the THD deck with the source, the input pins, the input plates and the
summing nodes also read where p1a falls before each hold, and kraalhold/split.py takes the third
harmonic of each record as a phasor against three times the fundamental's phase. The steps between
the records add up as vectors to the held output's third harmonic, and each step's share is its
projection on the held phasor (90 deg is a lag term, 180 deg compression). `make review` runs it in
both modes at ss_cold, ss_hot and ff_cold on the drawn leaves.

Bootstrapped mode, on commit b290e62 (the drawn leaves as in CI run ci10):

| Step | ss_cold | ss_hot | ff_cold |
|---|---|---|---|
| source loading (source to pins) | -93.5 dBc, -13 % | -106.3 dBc, 1 % | -110.0 dBc, 3 % |
| input switch (pins to plates) | -99.1 dBc, -7 % | -111.1 dBc, 1 % | -114.6 dBc, 2 % |
| bottom plate (plates to the charge on Cs at the p1a fall) | -76.5 dBc, 92 % | -81.9 dBc, 36 % | -96.7 dBc, 39 % |
| hold (charge on Cs to the held output) | -84.9 dBc, 33 % | -78.9 dBc, 60 % | -97.4 dBc, 39 % |
| held third harmonic | -75.8 dBc at 131 deg | -76.4 dBc at 150 deg | -94.4 dBc at 129 deg |
| held THD | -75.52 dBc | -76.18 dBc | -91.03 dBc |

With the switch flat, neither the switch nor the source's loading counts any more. What is left is
the charge the summing nodes take at the p1a fall and the hold, the same in both modes, and the
model has no term for the first. At ff_cold the third harmonic is no longer the largest, and part
of the floor is the trapezoidal ringing on the clock pins (doc/failures.md).

Transmission-gate mode at ss_cold, on commit 14156b9 (the drawn core and sh_input): the source
loading is -68.7 dBc with 33 % of the held third harmonic and the input switch -62.7 dBc with 67 %,
and the held third harmonic is -59.19 dBc at 90 deg, a lag term, as the split on the older core
found.
