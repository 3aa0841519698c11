# Review runs

These two runs answer points of the design review and are not rows of the specification. They are
run by `make review`, which calls `signoff sim` on the benches tg_sweep and ota_gain on the
schematic. The figures below are from that command on the first cut.

## Switch conductance at ss_cold

benches/tg_sweep.sp sweeps each switch's driven terminal from 0.45 to 1.15 V with both terminals
at the same voltage and 1 mV across the switch, at ss_cold (1.62 V, -40 C). The bottom-plate
switch is measured at vcmx, vdd/6 (an earlier version of the bench held it at 0.36 V and gave 325.6 ohm).

| Figure | Value | Budget |
|---|---|---|
| input switch, lowest resistance | 18.0 ohm | |
| input switch, highest resistance | 34.6 ohm | |
| input switch, change over the range (dr_in_ohm) | 16.6 ohm | at most 20 ohm (12 ohm for the next pass) |
| flip switch, highest resistance (r_flip_max_ohm) | 130.5 ohm | at most 150 ohm |
| bottom-plate switch at vcmx, vdd/6 = 0.27 V (r_bp_ohm) | 270.4 ohm | a few hundred ohm |

The input switch's change of 16.6 ohm gives HD3 = omega Cs dR / 4 of about -64.6 dBc at
9.0625 MHz with Cs = 2.47 pF.

## OTA gain over the swing

benches/ota_gain.sp holds each of three OTAs at one differential output (0 V and +-0.6 V) with a
slow servo and a bench-only common-mode loop, and reads A0 with a 1 Hz probe. The OTA, sh_bias and
sh_vcm are the real subcircuits.

| Figure | ss_hot | ss_cold | Budget |
|---|---|---|---|
| A0 at vcmo (a0_mid_db) | 65.7 dB | 68.0 dB | at least 60 dB |
| A0 at vcmo + 0.3 V (a0_hi_db) | 61.9 dB | 66.7 dB | at least 60 dB |
| A0 at vcmo - 0.3 V (a0_lo_db) | 61.9 dB | 66.7 dB | at least 60 dB |
| input gm (gm_ms) | 2.50 mS | 3.40 mS | at least 2 mS at ss_hot |
| NMOS stack, sum of Vdsat (stack_n_mv) | 256 mV | 156 mV | at most 450 mV |
| PMOS stack, sum of Vdsat (stack_p_mv) | 264 mV | 186 mV | at most 450 mV |
| least Vds - Vdsat in the NMOS stack (hr_n_mv) | 118 mV | 109 mV | positive |
| least Vds - Vdsat in the PMOS stack (hr_p_mv) | 117 mV | 80 mV | positive |
