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
failed run and exits non-zero at the end if any run did. signoff sim also exits 1 when a row is
missed, so the noise row alone makes the target fail today. Each run's log, with the commit it ran
on and its time, is kept in build/crossings/.

## Results

Every figure below was printed by `signoff sim review/crossings.toml BENCH --corner NAME`, called by
`make crossings`, on the schematic at commit a06a7d5 (ip/ and benches/ as at f8ea95c). The verdict
is signoff's, against the row's limit in signoff/kraal_hold.limits.toml or, for hold_isolation,
the project's own row in signoff/kraal_hold.toml. With `--corner`, signoff judges each row at the
named crossing even where the row itself names fewer corners (function_tt, hold_isolation).

| Row (bench) | Limit | ff_lv_hot | ss_lowrc_hot | ss_lowrc_cold | ff_highrc_cold | tt_lv | tt_hv |
|---|---|---|---|---|---|---|---|
| function, function_tt (func) | at most 6 mV | 0.964 met | 0.422 met | 0.295 met | 0.308 met | 0.345 met | 0.288 met |
| thd (thd) | at most -56 dBc | -79.38 met | -72.90 met | -61.07 met | -91.28 met | -70.02 met | -87.35 met |
| settling (settle) | at most 0.1 % | 0.00055 met | 0.00062 met | 0.00085 met | 0.00045 met | 0.000083 met | 0.00023 met |
| phase_margin (stab) | at least 60 deg | 77.3 met | 77.2 met | 76.0 met | 75.6 met | 78.3 met | 76.0 met |
| cm_phase_margin (stab) | at least 45 deg | 74.4 met | 73.9 met | 72.4 met | 71.7 met | 72.0 met | 72.6 met |
| noise (noise) | at most 150 uV | 246.4 **missed** | 261.5 **missed** | 209.2 **missed** | 171.3 **missed** | 217.3 **missed** | 207.0 **missed** |
| startup (startup) | at most 5 us | 1.475 met | 1.475 met | 1.675 met | 1.425 met | 1.575 met | 1.325 met |
| hold_isolation (holdiso) | at most 0.3 mV | 0.0002 met | 0.0009 met | 0.0001 met | 0 met | 0.0003 met | 0.0001 met |

The worst case of each row:

| Row | Worst figure | Crossing | Margin |
|---|---|---|---|
| function | 0.964 mV | ff_lv_hot | 5.0 mV |
| thd | -61.07 dBc | ss_lowrc_cold | 5.1 dB |
| settling | 0.00085 % | ss_lowrc_cold | 0.099 % |
| phase_margin | 75.6 deg | ff_highrc_cold | 15.6 deg |
| cm_phase_margin | 71.7 deg | ff_highrc_cold | 26.7 deg |
| noise | 261.5 uV | ss_lowrc_hot | missed by 111.5 uV |
| startup | 1.675 us | ss_lowrc_cold | 3.3 us |
| hold_isolation | 0.0009 mV | ss_lowrc_hot | 0.299 mV |

Noise splits into the hold-phase .noise and the sampled kT/C as the bench prints them:

| Figure | ff_lv_hot | ss_lowrc_hot | ss_lowrc_cold | ff_highrc_cold | tt_lv | tt_hv |
|---|---|---|---|---|---|---|
| vn_hold_uv | 238.9 | 253.4 | 203.5 | 166.3 | 210.9 | 200.5 |
| vn_sampled_uv | 60.5 | 64.5 | 48.4 | 41.0 | 52.1 | 51.4 |

## Run times

Seconds for one run on one thread, while one other run of ours and other work shared the machine:

| Bench | ff_lv_hot | ss_lowrc_hot | ss_lowrc_cold | ff_highrc_cold | tt_lv | tt_hv |
|---|---|---|---|---|---|---|
| func | 101 | 105 | 94 | 110 | 94 | 96 |
| startup | 250 | 232 | 301 | 265 | 235 | 265 |
| settle | 174 | 168 | 199 | 193 | 175 | 194 |
| stab | 69 | 64 | 71 | 72 | 65 | 74 |
| holdiso | 64 | 61 | 73 | 74 | 70 | 71 |
| noise | 71 | 70 | 75 | 89 | 68 | 68 |
| thd | 174 | 157 | 176 | 177 | 164 | 179 |

Every bench of the list runs the whole circuit, so each of sh_core, sh_flip, sh_clkgen, sh_bias and
sh_vcm is exercised by all seven. None of them runs a block alone. The shortest that runs every
block as drawn is holdiso, at 61 to 74 s. stab is as short, but it simulates a copy of sh_core whose
common-mode control net is split to break the loop. Of the two that the crossings must cover, func
(94 to 110 s) is the shorter and startup (232 to 301 s) the longer.

## What the crossings show

Every block keeps working at every crossing. The circuit samples and holds, starts within 1.7 us
and settles far inside its half-period. Every row but noise is met at all six crossings.

Noise is missed at all six, from 171.3 uV at ff_highrc_cold to 261.5 uV at ss_lowrc_hot, against
150 uV. This is the miss already listed for the five corners, and the hold-phase part carries it
everywhere. The hot crossings are worst, and low capacitors add to the sampled part, so
ss_lowrc_hot is worse than ff_hot's 249 uV in the whole run on the schematic (full3).

THD has the least margin of the rows that are met. At ss_lowrc_cold it is -61.07 dBc, 5.1 dB
inside the limit and 1.4 dB better than the -59.7 dBc of ss_cold in full3. Slow devices at low
supply set it, and low passives change it little. At the two 1.98 V crossings it is -87.35 and
-91.28 dBc.

The output common mode moves more at the hot, low-supply crossings than elsewhere. The cm_drift_mv
figure, which no row bounds, reaches 7.2 mV in thd, 6.2 mV in func and 5.4 mV in settle at
ss_lowrc_hot, and 2.9 to 3.9 mV in the same benches at ff_lv_hot. It stays at or below 2.8 mV at
the other crossings.
