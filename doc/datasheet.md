# kraal-hold datasheet

kraal-hold is a fully differential flip-around sample-and-hold for the input of a 10-bit,
20 MS/s pipeline ADC, in SKY130 1.8 V devices. While clk is high it samples a 1.2 Vpp
differential input onto two 2.5 pF MIM capacitors, and while clk is low it holds the sample on a
folded-cascode OTA, with the same capacitors flipped around it. The bottom plates open on an
advanced phase p1a before the input switches open on p1, so the charge of the input switches
finds no path onto the held charge. Every block is transistors: switches, OTA, switched-capacitor
common-mode feedback, bias, references and the non-overlapping clock generator.

```
             clk ──► sh_clkgen ──► p1a,p1ab  p1,p1b  p2,p2b ──► switches
                                   p2o,p2ob  p2ao,p2aob ──────► next stage
           ibias ──► sh_bias  ──► vbp vbpc vbnc vbn ──► OTA, CMFB
             vdd ──► sh_vcm   ──► vcmo (output CM), vcmx (summing-node level)

   ┌───────────────────────────── sh_core ──────────────────────────────────────┐
   │ inp ─[TGw p1]─ ap ─┤├ Cs ─ xp ─┬─[TG p1a]─ vcmx                             │
   │ inn ─[TGw p1]─ an ─┤├ Cs ─ xn ─┼─[TG p1a]─ vcmx                             │
   │                                └─► folded-cascode OTA ─► outp, outn         │
   │                                    SC CMFB (p1, p2) ◄─ vcmo, vbn            │
   └─────────┬───────────────────────────────────────────────────────┬──────────┘
   sh_flip:  ap ─[TGw p2]─ outp    an ─[TGw p2]─ outn    outp ─[TGw p1]─ outn
             TGw: lvt transmission gate whose wells follow the driven terminal only while on
```

`signoff run` ends with SIGNOFF OPEN on signoff/kraal_hold.toml and SIGNOFF PASS on
signoff/sh_core.toml (run ci3 below). Every row of the specification is met, but the stretch row
sfdr_model, which gates nothing and is missed at ss_cold. Our own common-mode row cm_share is
missed at ss_cold, ss_hot and ff_hot and stands in signoff/pending, and so do our own power and
settling budgets (see Results). Only SIGNOFF PASS is signed off.

## Pins

The pins are those of the kraal_hold subcircuit in ip/kraal_hold.spice.

| Pin | Direction | Meaning |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | in | differential input, common mode vdd/2, 0.6 Vpp per side |
| outp, outn | out | held output while clk is low, shorted together while clk is high |
| clk | in | 20 MHz, 50 % duty, high samples and low holds |
| ibias | in | 20 uA sourced into the pin |
| p2o, p2ob | out | buffered hold phase and its complement, for the next stage |
| p2ao, p2aob | out | buffered advanced hold phase and its complement, on whose fall the next stage samples |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | -40 to 125 C |
| Sample rate | 20 MS/s |
| Input | 1.2 Vpp differential, common mode vdd/2 |
| Source impedance | 50 ohm per side |
| Clock | 0 to vdd, 100 ps edges, through 50 ohm |
| Bias current | 20 uA into ibias |
| Output load | the next stage: 1 pF MIM per side, sampled through an lvt transmission gate on p2ao and reset to vdd/2 while p2o is low |

Every testbench drives and loads the circuit as in this table. The next stage's sampling switch
opens after clk rises, so the held value is read at the rising edge of clk.

The rows are judged at five corners:

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 125 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot | ff | 1.98 V | 125 C | low |

## Results

The figures below come from run ci3, `.ci/run` with an empty HOME on a clean clone of commit
c3b0b26, which builds the layout and its extraction and then runs `signoff run` on each
configuration. In that run sh_core is the extraction of its drawn layout with wiring capacitance,
and sh_flip, sh_clkgen, sh_bias and sh_vcm, which have no layout, are their schematics, so the
Source of every row but the model's is the extracted core. Note that signoff's own table words
these rows as "met on the schematic" (the README explains why). A limit is the specification's
unless the row is marked as the project's.

| Row | Limit | Worst figure | Corner | Run |
|---|---|---|---|---|
| function_tt, held-value error over a full-scale staircase, tt only | at most 6 mV | 0.634 mV | tt | ci3 |
| function, the same at every corner | at most 6 mV | 1.124 mV | ff_hot | ci3 |
| thd, 9.0625 MHz full scale at 20 MS/s, 64 coherent held samples | at most -56 dBc | -59.14 dBc | ss_cold | ci3 |
| settling, hold-phase error at the end of the half-period | at most 0.1 % | 0.0418 % | ff_hot | ci3 |
| phase_margin, hold-phase differential loop | at least 60 deg | 79.8 deg | ff_cold | ci3 |
| cm_phase_margin, worst of sampling and hold | at least 45 deg | 77.5 deg | ss_cold | ci3 |
| offset, input-referred sigma of 30 fixed-seed mismatch samples, every corner | at most 4 mV | 1.21 mV | ff_cold | ci3 |
| power, bias reference included, tt only | at most 4 mW | 3.42 mW | tt | ci3 |
| noise, differential output rms, an estimate | at most 150 uV | 114.2 uV | ff_hot | ci3 |
| startup, supply ramp to the first good held sample | at most 5 us | 0.375 us | ss_cold | ci3 |
| model_gain_error, hold-phase gain error of the model against the transistors | at most 0.05 pp | 0.0300 pp | ss_cold | ci3 |
| sfdr_model (stretch), 9.0625 MHz at 20 MS/s, on the model | at least 66 dBc | 64.20 dBc, missed | ss_cold | ci3 |
| hold_isolation (project row), input stepped from +FS to -FS during the hold, ff_hot only | at most 0.3 mV | 0.011 mV | ff_hot | ci3 |
| cm_settle_op (project row), held samples from the operating point until the output common mode stays within 2 mV | at most 12 | 10 | ss_cold, ff_hot | ci3 |
| cm_settle_ramp (project row), the same after the 1 us supply ramp | at most 20 | 8 | ss_cold | ci3 |
| startup_rail (project row), held samples after the ramp with an output within 0.1 V of a rail | 0 | 0 | every corner | ci3 |
| cm_share (project row), largest share of the common-mode error left after one period | at most 0.5 | 0.752, missed (pending) | ss_cold | ci3 |

Every row at every corner, run ci3:

| Row | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function_tt | mV | 0.6335 |  |  |  |  |
| function | mV | 0.6335 | 0.5741 | 0.7936 | 0.6878 | 1.124 |
| thd | dBc | -75.86 | -59.14 | -69.66 | -83.44 | -81.92 |
| settling | % | 0.00710 | 0.0139 | 0.00792 | 0.0116 | 0.0418 |
| phase_margin | deg | 80.74 | 80.10 | 81.39 | 79.80 | 80.82 |
| cm_phase_margin | deg | 85.68 | 77.55 | 84.18 | 86.83 | 87.37 |
| offset | mV | 1.162 | 1.147 | 1.123 | 1.209 | 1.194 |
| power | mW | 3.419 |  |  |  |  |
| noise | uV | 94.39 | 81.89 | 105.9 | 85.47 | 114.2 |
| startup | us | 0.275 | 0.375 | 0.325 | 0.175 | 0.175 |
| model_gain_error | pp | 0.0221 | 0.0300 | 0.00267 | 0.0256 | 0.0247 |
| sfdr_model | dBc | 94.61 | 64.20 | 75.97 | 98.00 | 93.24 |
| hold_isolation | mV |  |  |  |  | 0.0110 |
| cm_settle_op | samples | 7 | 10 | 9 | 8 | 10 |
| cm_settle_ramp | samples | 6 | 8 | 7 | 4 | 4 |
| startup_rail | samples | 0 | 0 | 0 | 0 | 0 |
| cm_share |  | 0.2014 | 0.7516 | 0.7305 | 0.2783 | 0.6566 |

The offset row asks for the schematic; the configuration simulates the extracted core. The noise
figure is an estimate, because ngspice has no periodic noise analysis. The bench adds the output
noise of a .noise run in the hold phase to the noise across the sampling capacitors from a .noise
run in the sampling phase.

The figures that the settle and stab benches print beside their rows, run ci3:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| t_settle_ns, hold start to within 0.1 % | 13.61 | 15.59 | 16.59 | 11.21 | 13.12 |
| ugb_mhz, hold-phase loop | 76.97 | 84.35 | 61.12 | 95.56 | 68.07 |
| cm_pm_sample_deg | 85.68 | 77.55 | 84.18 | 86.83 | 87.37 |
| cm_pm_hold_deg | 99.43 | 119.8 | 99.94 | 98.60 | 98.53 |

Our own settling budget, 0.1 % within 15 ns of the start of the hold at ss_cold, is missed on the
extracted core at 15.59 ns (16.59 ns at ss_hot), and our own power budget of 3.3 mW at tt at 3.42
mW; both stand in signoff/pending. The specification's settling row is met with a wide margin,
because the half-period is 25 ns. The settling error at ff_hot rose from 0.0161 % before the quick
common-mode loop to 0.0418 %, and the held value's change in the hold_isolation row at the same
corner from 0.0022 to 0.011 mV; the lvt CMFB switches account for most of the first: on a trial copy
of commit 8b526a8 whose extraction and schematic have those 16 devices as standard-threshold ones,
settle at ff_hot gives 0.0107 % (t_settle_ns 13.46) and holdiso 0.0084 mV, so the second has another
cause in part. Off leakage of the lvt devices at 125 C between the outputs and the refresh
capacitors is the likely path; no run has separated it from their other differences. The standard
devices are not kept: near mid-rail at ss_cold a standard gate of 4/8 um read 189 kohm, too slow for
the refresh (doc/review_runs.md). doc/failures.md gives the analysis of each budget.

## Model

kraalhold/model.py is the Python model of the sample-and-hold, numpy only. The model bench takes
its parameters at each corner from block runs on the extracted core: the input switch's
resistance over the input range and the bottom-plate switch's at vcmx, the OTA's gain at vd = -0.6,
0 and +0.6 V in its hold-phase load, its gm and largest output current, the capacitances at the
summing nodes and outputs at 1 MHz, and its input-referred noise from .noise. It then compares the
model's hold-phase gain error (the slope of held against input over a nine-level staircase, less
one) with the same staircase on the whole circuit. All figures are from run ci3.

| Corner | Gain error, model | Gain error, transistors | Difference (row: at most 0.05 pp) | A0 at vd = 0 | A0 at vd = -0.6 V | beta | SFDR, model |
|---|---|---|---|---|---|---|---|
| tt | -0.050 pp | -0.072 pp | 0.022 pp | 68.9 dB | 67.3 dB | 0.726 | 94.6 dBc |
| ss_cold | -0.039 pp | -0.069 pp | 0.030 pp | 70.9 dB | 68.9 dB | 0.744 | 64.2 dBc |
| ss_hot | -0.098 pp | -0.095 pp | 0.003 pp | 67.0 dB | 60.0 dB | 0.756 | 76.0 dBc |
| ff_cold | -0.048 pp | -0.074 pp | 0.026 pp | 68.7 dB | 68.0 dB | 0.693 | 98.0 dBc |
| ff_hot | -0.112 pp | -0.137 pp | 0.025 pp | 62.5 dB | 61.2 dB | 0.706 | 93.2 dBc |

At four corners the transistors hold 0.022 to 0.030 pp more gain error than the model (0.033 to
0.045 pp before the quick common-mode loop, run ci1). The settling tail that the settle bench shows
at the end of the hold (0.007 to 0.042 %) is part of it. The model also does not carry the summing
nodes' common mode, which moved by about 16 mV over the staircase in run ci1, through capacitances
that differ between the halves. The model's offset (0.25 to 0.46 mV, from the halves' capacitance
mismatch of 0.62 to 0.86 %) is of the transistors' size (0.18 to 0.34 mV) but is no row. Its noise
estimate (78 to 109 uV) runs 3 to 7 uV below the noise row's, since it takes the OTA's
input-referred density from a .noise run of the open-loop gain point and carries it through a
single-pole loop.

## Bench lead-ins

Every transient deck starts from the operating point (the startup deck from 0 V) and reads its
first figure after a lead-in, in which the switched-capacitor common-mode loop settles. Before the
quick common-mode loop (doc/failures.md, "Common-mode loop slow from every start") the lead-in was
41 periods, and the loop needed all of them. Now it is 14 periods in func, thd, settle, stab, the
model bench's staircase, power and noise, 15 in holdiso (whose read was at rise 42), 11 in offset,
and the startup deck records 29 held samples after the supply ramp instead of 139. Each deck
prints cm_drift_mv, the change of the output common mode over its lead-in's last periods or its
record, so that an unsettled start shows.

Run ls3 checked each cut: every deck on its own copy of commit 377c647 (sh_core extracted; the
offset runs at 11, 12 and 31 periods and at ss_hot on the same tree with edits to signoff/ and
doc/ only),
`signoff sim signoff/kraal_hold.toml BENCH --corner CORNER --at lead=N` (startup: `--at count=N`;
offset: `--samples 3`, the first three of the row's fixed seeds), at tt and ss_cold, with the
lead-in of before (41 periods), the cut one, and one 1 us (20 periods) longer than the cut. The
offset deck also ran at ff_cold and ff_hot (and ss_hot at the cut lengths), since its row now
holds at every corner, and holdiso at ff_hot, where its row lives. For holdiso the columns are
reads at rise 42, 35 and 15, for startup records of 139, 49 and 29 held samples. The CPU times
are user plus system of each `signoff sim`, on a machine loaded to about 1 to 1.5 times its
cores.

| Bench | Corner | Figure | 41 periods (before) | 34 periods | 14 periods (now) | CPU s, 41 / 34 / 14 |
|---|---|---|---|---|---|---|
| func | tt | err_max_mv | 0.6334 | 0.6334 | 0.6335 | 106 / 93 / 66 |
|  |  | cm_op_samples | 7 | 7 | 7 |  |
|  |  | cm_share | 0.20129 | 0.20129 | 0.20136 |  |
|  |  | cm_drift_mv | 13.954 | 13.954 | 13.951 |  |
| func | ss_cold | err_max_mv | 0.5738 | 0.5738 | 0.5741 | 108 / 96 / 63 |
|  |  | cm_op_samples | 10 | 10 | 10 |  |
|  |  | cm_share | 0.75172 | 0.75172 | 0.75156 |  |
|  |  | cm_drift_mv | 7.5857 | 7.5857 | 7.5407 |  |
| thd | tt | thd_dbc | -75.862 | -75.862 | -75.862 | 207 / 178 / 145 |
|  |  | cm_drift_mv | 15.209 | 15.209 | 15.212 |  |
| thd | ss_cold | thd_dbc | -59.144 | -59.144 | -59.144 | 187 / 166 / 129 |
|  |  | cm_drift_mv | 11.72 | 11.72 | 11.755 |  |
| settle | tt | err_pct | 0.0071025 | 0.0071025 | 0.0071025 | 205 / 174 / 102 |
|  |  | t_settle_ns | 13.607 | 13.607 | 13.607 |  |
|  |  | cm_drift_mv | 13.502 | 13.502 | 13.504 |  |
| settle | ss_cold | err_pct | 0.013937 | 0.013937 | 0.013904 | 207 / 188 / 107 |
|  |  | t_settle_ns | 15.587 | 15.587 | 15.587 |  |
|  |  | cm_drift_mv | 7.5672 | 7.5672 | 7.604 |  |
| stab | tt | pm_deg | 80.738 | 80.738 | 80.738 | 82 / 70 / 38 |
|  |  | cm_pm_deg | 85.704 | 85.704 | 85.704 |  |
|  |  | cm_drift_mv | 0 | 0 | 0.0221 |  |
| stab | ss_cold | pm_deg | 80.097 | 80.097 | 80.096 | 81 / 70 / 36 |
|  |  | cm_pm_deg | 77.567 | 77.567 | 77.567 |  |
|  |  | cm_drift_mv | 0 | 0 | 0.1573 |  |
| model | tt | gain_err_delta_pp | 0.0220936 | 0.0220936 | 0.0220936 | 226 / 199 / 186 |
|  |  | sfdr_dbc | 94.6096 | 94.6096 | 94.6096 |  |
|  |  | cm_drift_mv | 0 | 0 | 0.089 |  |
| model | ss_cold | gain_err_delta_pp | 0.0300282 | 0.0300282 | 0.0300287 | 225 / 210 / 168 |
|  |  | sfdr_dbc | 64.1985 | 64.1985 | 64.1985 |  |
|  |  | cm_drift_mv | 0 | 0 | 0.406 |  |
|  |  | cm_drift_mv | 0.0 | 0.0 | 0.07615 |  |
|  |  | cm_drift_mv | 0.0 | 0.0 | 0.37555 |  |
|  |  | cm_drift_mv | 0.0 | 0.0 | 0.2455 |  |
|  |  | cm_drift_mv | 0.0 | 0.0 | 0.5395 |  |
| power | tt | p_mw | 3.4191 | 3.4191 | 3.4191 | 99 / 88 / 56 |
|  |  | cm_drift_mv | 2.6217 | 2.6301 | 2.6411 |  |
| power | ss_cold | p_mw | 2.8766 | 2.8767 | 2.8767 | 96 / 78 / 46 |
|  |  | cm_drift_mv | 2.6786 | 2.7021 | 2.7423 |  |
| noise | tt | vn_uv | 94.389 | 94.389 | 94.389 | 78 / 68 / 34 |
|  |  | cm_drift_mv | 0 | 0 | 0.022 |  |
| noise | ss_cold | vn_uv | 81.935 | 81.935 | 81.935 | 83 / 70 / 37 |
|  |  | cm_drift_mv | 0 | 0 | 0.1572 |  |
| holdiso | tt | err_mv | 0.0152 | 0.0152 | 0.0152 | 87 / 71 / 34 |
|  |  | cm_drift_mv | 0.5161 | 0.5161 | 0.5164 |  |
| holdiso | ss_cold | err_mv | 0.0043 | 0.0043 | 0.0044 | 78 / 73 / 38 |
|  |  | cm_drift_mv | 0.314 | 0.314 | 0.32345 |  |
| holdiso | ff_hot | err_mv | 0.0114 | 0.0114 | 0.011 | 81 / 68 / 38 |
|  |  | cm_drift_mv | 0.5228 | 0.5228 | 0.5604 |  |
| startup | tt | t_start_us | 0.27505 | 0.27505 | 0.27505 | 293 / 120 / 92 |
|  |  | cm_ramp_samples | 6 | 6 | 6 |  |
|  |  | rail_samples | 0 | 0 | 0 |  |
|  |  | cm_drift_mv | 0 | 0 | 0.00015 |  |
| startup | ss_cold | t_start_us | 0.37505 | 0.37505 | 0.37505 | 285 / 121 / 90 |
|  |  | cm_ramp_samples | 8 | 8 | 8 |  |
|  |  | rail_samples | 0 | 0 | 0 |  |
|  |  | cm_drift_mv | 0 | 0 | 0.00065 |  |

The largest moves from the longest lead-in to the cut one are 0.0003 mV in func's err_max_mv
(ss_cold), 0.000033 % in settle's err_pct (ss_cold), 0.0004 mV in holdiso's err_mv (ff_hot) and
0.0001 mW in power, each within its resolution (0.01 mV, 0.001 %, 0.01 mW). The phase margins
move by 0.001 deg, the model's gain_err_delta_pp by 0.0000005 pp, and thd_dbc, vn_uv and the
startup deck's figures not at all.

The offset deck, with the lead-ins of 41, 34, 31, 14, 12 and 11 periods; vos_1 to vos_3 are the
three samples' own offsets and cm_drift_mv the largest of their drifts over the last three periods
before the zero read:

| Corner | Figure | 41 periods (before) | 34 | 31 | 14 | 12 | 11 (now) | CPU s, 41 / 14 / 11 |
|---|---|---|---|---|---|---|---|---|
| tt | sigma_mv | 1.224525 | 1.224525 | 1.224525 | 1.224535 | 1.224579 | 1.224663 | 249 / 103 / 104 |
|  | vos_1 | 0.429853 | 0.429853 | 0.429853 | 0.429852 | 0.430026 | 0.430335 |  |
|  | vos_2 | -1.31918 | -1.31918 | -1.31918 | -1.31919 | -1.31904 | -1.31878 |  |
|  | vos_3 | 1.03994 | 1.03994 | 1.03994 | 1.03995 | 1.0402 | 1.04065 |  |
|  | cm_drift_mv | 0.0 | 0.0 | 0.0 | 0.07615 | 0.3599 | 0.4802 |  |
| ss_cold | sigma_mv | 1.193525 | 1.193525 | 1.193525 | 1.193516 | 1.193456 | 1.193371 | 252 / 109 / 98 |
|  | vos_1 | 0.308203 | 0.308203 | 0.308203 | 0.308434 | 0.309368 | 0.310888 |  |
|  | vos_2 | -1.36355 | -1.36355 | -1.36355 | -1.36326 | -1.36206 | -1.36015 |  |
|  | vos_3 | 0.947941 | 0.947941 | 0.947941 | 0.948229 | 0.949377 | 0.951217 |  |
|  | cm_drift_mv | 0.0 | 0.0 | 0.0 | 0.37555 | 2.03255 | 4.8677 |  |
| ss_hot | sigma_mv | - | - | - | 1.172977 | 1.17286 | 1.172548 | - / 87 / 100 |
|  | vos_1 | - | - | - | 0.383137 | 0.383996 | 0.383748 |  |
|  | vos_2 | - | - | - | -1.26824 | -1.26723 | -1.26711 |  |
|  | vos_3 | - | - | - | 1.00048 | 1.00126 | 1.00075 |  |
|  | cm_drift_mv | - | - | - | 0.42 | 0.89305 | 2.4429 |  |
| ff_cold | sigma_mv | 1.294408 | 1.294408 | 1.294408 | 1.294372 | 1.294142 | 1.293845 | 275 / 113 / 90 |
|  | vos_1 | 0.515824 | 0.515824 | 0.515824 | 0.515717 | 0.515339 | 0.514759 |  |
|  | vos_2 | -1.38509 | -1.38509 | -1.38509 | -1.38519 | -1.38558 | -1.38621 |  |
|  | vos_3 | 1.08733 | 1.08733 | 1.08733 | 1.08714 | 1.08616 | 1.08475 |  |
|  | cm_drift_mv | 0.0 | 0.0 | 0.0 | 0.2455 | 0.628 | 1.688 |  |
| ff_hot | sigma_mv | 1.26215 | 1.26215 | 1.26215 | 1.262221 | 1.262414 | 1.262202 | 249 / 104 / 87 |
|  | vos_1 | 0.539327 | 0.539327 | 0.539327 | 0.540666 | 0.543324 | 0.543905 |  |
|  | vos_2 | -1.29571 | -1.29571 | -1.29571 | -1.29449 | -1.29185 | -1.29068 |  |
|  | vos_3 | 1.12299 | 1.12299 | 1.12299 | 1.12434 | 1.12746 | 1.12834 |  |
|  | cm_drift_mv | 0.0 | 0.0 | 0.0 | 0.5395 | 3.2415 | 12.3178 |  |

At 11 periods the row's sigma moves by at most 0.0003 mV and a single sample by at most 0.0054 mV
(ff_hot), within the row's resolution of 0.01 mV; the drift figure shows that the common mode is
still moving by a few millivolts over the three periods before the read at ss_cold and ff_hot,
which the differential offset does not see. The offset deck keeps 11 periods because its 150
samples are the largest part of CI's time. A coarser time step for the same deck (at most 100 ps
in place of 50 ps, at the five corners, three samples each) cut its CPU time by about 40 %, but
moved single samples by up to 0.041 mV (ff_hot) and the sigma by up to 0.0115 mV (tt), so it was
not taken.

## Curves

Every curve below is drawn by scripts/datasheet_plots.py, which `make datasheet` calls after it has
made its runs, one `signoff sim signoff/kraal_hold.toml BENCH --corner CORNER` at a time. The PNGs
in doc/datasheet/ are generated files, so they are redrawn and never edited. The runs below were
made by `make datasheet` on commit 64dfe68, after `make layout extract`, so sh_core is the
extracted core. The tree held uncommitted edits to doc/ only, which is why each picture's bottom
line, which names its run, says "with local changes". The figures are those that the runs
printed, and they equal the figures of run ci1 wherever the Results table gave the same corner.
They show the circuit before the quick common-mode loop and have not been redrawn since: at the
same corners run ci3 gives thd_dbc -75.86 (tt) and -59.14 dBc (ss_cold), settling 0.0418 %
(ff_hot) and 0.0139 % with t_settle_ns 15.59 (ss_cold), pm_deg 79.80 (ff_cold) and vn_uv 114.2
(ff_hot), so the curves are close but not those of the circuit as it stands.

| Bench | Corner | Figures printed |
|---|---|---|
| thd | tt | thd_dbc -77.322, sfdr_dbc 77.736, worst_harmonic 3 |
| thd | ss_cold | thd_dbc -58.543, sfdr_dbc 58.677, worst_harmonic 3 |
| settle | ff_hot | err_pct 0.016096, t_settle_ns 14.086 |
| settle | ss_cold | err_pct 0.0071535, t_settle_ns 16.711 |
| stab | ff_cold | pm_deg 80.073, ugb_mhz 92.711, loop_gain_1khz_db 65.441, cm_pm_deg 88.25 |
| model | ss_cold | gain_err_delta_pp 0.034848, sfdr_dbc 64.226 (the parameters of the THD sweep) |
| noise | ff_hot | vn_hold_uv 96.402, vn_sampled_uv 57.732, vn_uv 112.37 |

### Output spectrum

The spectrum of the 64 held samples of the THD bench, 29 cycles of a 9.0625 MHz full-scale input
at 20 MS/s, against the power of the fundamental. Harmonics fold back into the first Nyquist zone,
and their orders are marked. At tt the third harmonic leads.

![Output spectrum at tt](datasheet/spectrum_tt.png)

ss_cold is the worst THD corner, where the input switches have the least drive.

![Output spectrum at ss_cold](datasheet/spectrum_ss_cold.png)

### Hold-phase step response

Every hold starts from an output that the short has pulled close to zero, so it is nearly a
full-scale step. The picture shows the +FS hold of the settling bench from 10 ns before clk falls,
and the error against the value that the output reaches in a stretched hold. Time counts from
where clk crosses vdd/2, as in the bench's t_settle_ns. ff_hot has the largest error at the end of
the half-period. ss_cold is the corner of our own 15 ns budget for the 0.1 % band. ss_hot, not
drawn here, enters the band latest (17.6 ns in run ci1, 16.59 ns in run ci3).

![Hold-phase step response](datasheet/settle_step.png)

### Loop gain

The loop gain T of the hold-phase differential loop at ff_cold, the corner with the least phase
margin. The loop is broken at the signal plates ap and an, and T comes from Middlebrook's double
injection.

![Loop gain at ff_cold](datasheet/loop_gain.png)

### Output noise density

The differential output noise density of the hold phase at ff_hot, the corner with the most noise.
The noise row adds the sampled kT/C to its integral. The 96.5 uV in the title is the trapezoid
sum over the plotted points, and the bench's own integral for the same run is 96.402 uV.

![Output noise density at ff_hot](datasheet/noise_density.png)

### THD against input frequency

The Python model's THD over input frequency and amplitude at ss_cold, where both the model and
the transistors have their worst THD. `make model-sweep` runs the model bench at ss_cold, which
leaves the model's parameters from that corner's block runs in its run folder, and then runs
`python3 -m kraalhold.model` on them over ten frequencies from 1 to 10 MHz and four amplitudes,
each a coherent record of 4096 samples (odd cycle counts, so 9.0625 MHz becomes 9.0674 MHz and
10 MHz becomes 9.9951 MHz). The sweep is too long for CI and is not a row. The third harmonic
leads everywhere, and it comes from the input switch's resistance, which changes from 17.6 to
34.6 ohm over the input range at ss_cold: with that resistance held at its mean (the same parameter file, evaluated
with kraalhold.model outside any make target), the model gives -92.7 dBc at 9.0625 MHz and full
scale instead of -64.1 dBc.

| Input | 0.3 Vpp | 0.6 Vpp | 0.9 Vpp | 1.2 Vpp |
|---|---|---|---|---|
| 1.0 MHz | -104.0 dBc | -92.1 dBc | -86.2 dBc | -82.6 dBc |
| 5.0 MHz | -90.1 dBc | -78.3 dBc | -72.4 dBc | -69.1 dBc |
| 9.07 MHz | -85.0 dBc | -73.2 dBc | -67.4 dBc | -64.1 dBc |
| 10.0 MHz | -84.2 dBc | -72.4 dBc | -66.6 dBc | -63.3 dBc |

Note that the model is kinder than the transistors: at 9.0625 MHz and full scale the THD bench
gives -58.5 dBc at ss_cold and -77.3 dBc at tt (run ci1, before the quick common-mode loop;
-59.1 and -75.9 dBc in run ci3), where the model gives -64.1 and -92.9 dBc. The model is compared with the transistors on the gain error alone, and its THD is
used only where the transistors' runs would be too long.

![THD against input frequency, model, ss_cold](datasheet/thd_model.png)

### Layout

The drawn core sh_core, 309.7 by 473.5 um, with the two Cs arrays and the hold load on the right.
doc/layout.md describes the floorplan.

![sh_core layout](sh_core_layout.png)
