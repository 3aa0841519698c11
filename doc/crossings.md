# Crossings

The five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot) pair slow devices
with high passives and low supply, and fast devices with low passives and high supply. The ranges
also allow the other pairings, and we run the whole circuit once at six of them, outside CI. The
crossings are corners of review/crossings.toml, which includes signoff/kraal_hold.toml and adds
nothing else, so every bench, cell and limit is the one the sign-off uses.

| Crossing | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_lv_hot | ff | 1.62 V | 125 C | typical |
| ss_lowrc_hot | ss | 1.62 V | 125 C | low |
| ss_lowrc_cold | ss | 1.62 V | -40 C | low |
| ff_highrc_cold | ff | 1.98 V | -40 C | high |
| tt_lv | tt | 1.62 V | 27 C | typical |
| tt_hv | tt | 1.98 V | 27 C | typical |

`make crossings` runs `signoff sim review/crossings.toml BENCH --corner NAME` for the benches func,
startup, settle, stab, holdiso, noise and thd at each crossing, one at a time. It goes on past a
failed run and exits non-zero at the end if any run did, listing each failed run with its exit
code. signoff sim also exits 1 when a row is missed, so a missed row counts as a failed run. Each
run's log, with the commit it ran on and its time, is kept in build/crossings/.

## Results

Every figure below was printed by `signoff sim review/crossings.toml BENCH --corner NAME`, called by
`make crossings`, on the schematic at commit 542473a (ip/ and benches/ as at 4359838, the OTA
redesign for the noise row). The verdict is signoff's, against the row's limit in
signoff/kraal_hold.limits.toml or, for hold_isolation, the project's own row in
signoff/kraal_hold.toml. With `--corner`, signoff judges each row at the named crossing even where
the row itself names fewer corners (function_tt, whose figure is the function row's, and
hold_isolation). All 42 runs exited 0.

| Row (bench) | Limit | ff_lv_hot | ss_lowrc_hot | ss_lowrc_cold | ff_highrc_cold | tt_lv | tt_hv |
|---|---|---|---|---|---|---|---|
| function, function_tt (func) | at most 6 mV | 0.942 met | 0.492 met | 0.294 met | 0.323 met | 0.386 met | 0.297 met |
| thd (thd) | at most -56 dBc | -78.82 met | -72.81 met | -61.03 met | -89.65 met | -70.20 met | -85.96 met |
| settling (settle) | at most 0.1 % | 0.0093 met | 0.0050 met | 0.0020 met | 0.0036 met | 0.0052 met | 0.0029 met |
| phase_margin (stab) | at least 60 deg | 82.8 met | 81.7 met | 80.4 met | 82.3 met | 82.2 met | 82.2 met |
| cm_phase_margin (stab) | at least 45 deg | 87.0 met | 85.9 met | 82.2 met | 86.5 met | 85.1 met | 86.4 met |
| noise (noise) | at most 150 uV | 110.0 met | 120.8 met | 93.7 met | 76.4 met | 96.8 met | 94.5 met |
| startup (startup) | at most 5 us | 1.025 met | 1.275 met | 1.825 met | 1.525 met | 1.275 met | 1.325 met |
| hold_isolation (holdiso) | at most 0.3 mV | 0.018 met | 0.0001 met | 0.0001 met | 0.0007 met | 0 met | 0.0001 met |

The worst case of each row:

| Row | Worst figure | Crossing | Margin to the limit |
|---|---|---|---|
| function | 0.942 mV | ff_lv_hot | 5.06 mV |
| thd | -61.03 dBc | ss_lowrc_cold | 5.0 dB |
| settling | 0.0093 % | ff_lv_hot | 0.091 % |
| phase_margin | 80.4 deg | ss_lowrc_cold | 20.4 deg |
| cm_phase_margin | 82.2 deg | ss_lowrc_cold | 37.2 deg |
| noise | 120.8 uV | ss_lowrc_hot | 29.2 uV |
| startup | 1.825 us | ss_lowrc_cold | 3.2 us |
| hold_isolation | 0.018 mV | ff_lv_hot | 0.282 mV |

Figures that no row bounds, from the same runs:

| Figure (bench) | ff_lv_hot | ss_lowrc_hot | ss_lowrc_cold | ff_highrc_cold | tt_lv | tt_hv |
|---|---|---|---|---|---|---|
| vn_hold_uv (noise) | 93.6 | 104.1 | 81.4 | 65.4 | 83.0 | 80.7 |
| vn_sampled_uv (noise) | 57.8 | 61.3 | 46.3 | 39.5 | 49.8 | 49.2 |
| t_settle_ns, to 0.1 % (settle) | 16.46 | 14.53 | 12.27 | 9.11 | 12.69 | 10.98 |
| ugb_mhz, hold loop (stab) | 72.5 | 79.2 | 108.7 | 98.2 | 87.1 | 90.0 |
| loop_gain_1khz_db (stab) | 59.7 | 64.7 | 68.2 | 66.7 | 65.9 | 67.3 |
| cm_drift_mv, largest of the transient benches | 1.10 | 1.14 | 1.93 | 0.45 | 0.37 | 0.49 |

## Run times

Seconds for one run on one thread, while one other run of ours and other work shared the machine:

| Bench | ff_lv_hot | ss_lowrc_hot | ss_lowrc_cold | ff_highrc_cold | tt_lv | tt_hv |
|---|---|---|---|---|---|---|
| func | 103 | 90 | 107 | 141 | 90 | 100 |
| startup | 264 | 246 | 262 | 293 | 239 | 258 |
| settle | 187 | 163 | 203 | 211 | 178 | 200 |
| stab | 69 | 63 | 67 | 81 | 67 | 79 |
| holdiso | 66 | 66 | 70 | 73 | 76 | 75 |
| noise | 65 | 65 | 67 | 68 | 69 | 73 |
| thd | 151 | 165 | 180 | 181 | 180 | 171 |

Every bench of the list runs the whole circuit, so each of sh_core, sh_flip, sh_clkgen, sh_bias and
sh_vcm is exercised by all seven, and none of them runs a block alone. noise, stab and holdiso are
the shortest, at 63 to 81 s, and are within a few seconds of each other. stab simulates a copy of
sh_core whose common-mode control net is split to break the loop, so noise and holdiso are the
shortest that run every block as drawn. Of the two that cover every block by its function, func
(90 to 141 s) is the shorter and startup (239 to 293 s) the longer.

## What the crossings show

Every block keeps working at every crossing, and every row is met at all six. The circuit samples
and holds, starts within 1.9 us of the end of the supply ramp, and its error at the end of the
hold is at most a tenth of the settling limit.

Fast devices at low supply and 125 C (ff_lv_hot) give the hold loop its lowest unity-gain
frequency (72.5 MHz) and gain at 1 kHz (59.7 dB) of the six crossings. The held value reaches
0.1 % 16.46 ns into the hold, past our own 15 ns budget for settling (a budget set at ss_cold,
not a row), while the row's error at the end of the half-period is 0.0093 %. The same crossing
gives the largest function error (0.942 mV) and hold_isolation figure (0.018 mV, up from 0.0002 mV
on the earlier design).

THD has the least margin of the rows. At ss_lowrc_cold it is -61.03 dBc, 5.0 dB inside the limit
but 1.0 dB short of our own budget of -62 dBc for the worst corner. Slow devices at low supply
set it, and at the two 1.98 V crossings it is -85.96 and -89.65 dBc.

Noise is met everywhere on this design, with the worst at ss_lowrc_hot (120.8 uV), where hot
devices and low capacitors raise both the hold and the sampled parts. That is inside our own
budget of 135 uV on the schematic, which leaves 14 uV for the drawn core.

## The extracted core at the three tightest crossings

The table above is from the schematic. Since signoff/kraal_hold.toml now simulates the extracted
core, the crossing that came closest to each of three rows was run again with
`signoff sim review/crossings.toml BENCH --corner NAME` on commit b4659aa with the extracted core
(`make layout extract` first), once each; the other crossings were not rerun on it.

| Row (bench) | Limit | Crossing | Schematic | Extracted core | Other figures, extracted core |
|---|---|---|---|---|---|
| noise (noise) | at most 150 uV | ss_lowrc_hot | 120.8 met | 117.1 met | vn_hold_uv 101.6, vn_sampled_uv 58.3 |
| thd (thd) | at most -56 dBc | ss_lowrc_cold | -61.03 met | -60.29 met | HD3 the worst harmonic, sfdr 60.5 dBc |
| settling (settle) | at most 0.1 % | ff_lv_hot | 0.0093 met | 0.0177 met | t_settle_ns 17.38 |

On the drawn core the held value at ff_lv_hot reaches 0.1 % 17.4 ns into the hold, 0.9 ns later
than on the schematic and past our own 15 ns budget, which is set at ss_cold and is no row; the
end-of-hold error stays 5.6 times inside the limit. THD at ss_lowrc_cold loses 0.7 dB to the
drawn core; at ss_cold it loses 1.2 dB, from -59.7 dBc on the schematic to -58.54 dBc in run full5
(the README's table of results).

## Earlier pass

The first pass ran on commit a06a7d5 (ip/ and benches/ as at f8ea95c), before the OTA redesign,
with the same command and targets. It is kept because the noise row changes from missed to met.
Every other row was met there too.

| Row (bench) | Limit | ff_lv_hot | ss_lowrc_hot | ss_lowrc_cold | ff_highrc_cold | tt_lv | tt_hv |
|---|---|---|---|---|---|---|---|
| function (func) | at most 6 mV | 0.964 met | 0.422 met | 0.295 met | 0.308 met | 0.345 met | 0.288 met |
| thd (thd) | at most -56 dBc | -79.38 met | -72.90 met | -61.07 met | -91.28 met | -70.02 met | -87.35 met |
| settling (settle) | at most 0.1 % | 0.00055 met | 0.00062 met | 0.00085 met | 0.00045 met | 0.000083 met | 0.00023 met |
| phase_margin (stab) | at least 60 deg | 77.3 met | 77.2 met | 76.0 met | 75.6 met | 78.3 met | 76.0 met |
| cm_phase_margin (stab) | at least 45 deg | 74.4 met | 73.9 met | 72.4 met | 71.7 met | 72.0 met | 72.6 met |
| noise (noise) | at most 150 uV | 246.4 **missed** | 261.5 **missed** | 209.2 **missed** | 171.3 **missed** | 217.3 **missed** | 207.0 **missed** |
| startup (startup) | at most 5 us | 1.475 met | 1.475 met | 1.675 met | 1.425 met | 1.575 met | 1.325 met |
| hold_isolation (holdiso) | at most 0.3 mV | 0.0002 met | 0.0009 met | 0.0001 met | 0 met | 0.0003 met | 0.0001 met |

On that design noise was missed at all six crossings, worst 261.5 uV at ss_lowrc_hot (hold
253.4 uV, sampled 64.5 uV). On the present design the end-of-hold error is 2 to 60 times larger
than it was, but stays far inside the limit, and the output common mode, which moved by
up to 7.2 mV in thd at ss_lowrc_hot, now moves by at most 1.9 mV.

## The common-mode loop's references at the crossings

The change that gave the common-mode loop references of its own (commit f54d9de: Cr refreshed to
vbcm, CMFB sinks of 2/0.5 um units, faster vbpc and vbnc, vcmo with 0.25 pF) moves sh_core, sh_bias
and sh_vcm, so the two shortest benches that hold the loop, func and startup, ran again at every
crossing, `signoff sim review/crossings.toml BENCH --corner NAME` on a clean clone of commit
73a85b8 with the extracted core. Every row of both benches is met:

| Crossing | function (mV) | cm_share | cm_settle_op | startup (us) | cm_settle_ramp | startup_rail |
|---|---|---|---|---|---|---|
| ff_lv_hot | 1.263 | 0.416 | 9 | 0.225 | 5 | 0 |
| ss_lowrc_hot | 0.928 | 0.401 | 9 | 0.225 | 5 | 0 |
| ss_lowrc_cold | 0.799 | 0.470 | 7 | 0.275 | 6 | 0 |
| ff_highrc_cold | 0.737 | 0.386 | 7 | 0.225 | 5 | 0 |
| tt_lv | 0.793 | 0.422 | 7 | 0.225 | 5 | 0 |
| tt_hv | 0.719 | 0.395 | 8 | 0.225 | 5 | 0 |

The other benches of `make crossings` were not run again on this circuit; the tables above are
from the circuits they name.
