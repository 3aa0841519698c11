# kraal-hold

kraal-hold is the fully differential flip-around sample-and-hold at the input of a 10-bit,
20 MS/s pipeline ADC, in SKY130 1.8 V devices. It samples a 1.2 Vpp differential input onto two
2.5 pF MIM capacitors while clk is high and holds it on a folded-cascode OTA while clk is low. The
bottom plates open on an advanced phase p1a before the input switches open on p1, so the input
switches' charge finds no path onto the held charge. The circuit is hand-written SPICE on the
kit's devices, and every block is transistors: switches, OTA, switched-capacitor common-mode
feedback, bias, references and the non-overlapping clock generator.

The input switches are a leaf of their own, and the IP comes in two modes that differ only in that
leaf: kraal_hold with sh_input, one lvt transmission gate a side, which meets every row of the
specification, and kraal_hold_boot with sh_input_boot, one bootstrapped NMOS a side, which holds
lowers the worst THD from -59.1 to -75.5 dBc (ss_cold). Each mode has its own configuration.

```
             clk ──► sh_clkgen ──► p1a,p1ab  p1,p1b  p2,p2b ──► switches
                                   p2o,p2ob  p2ao,p2aob ──────► next stage
           ibias ──► sh_bias  ──► vbp vbpc vbnc vbn vbcm ──► OTA, CMFB
             vdd ──► sh_vcm   ──► vcmo (output CM), vcmx (summing-node level)

   ┌ sh_input (drawn) ┐ ┌──────────────────── sh_core (drawn) ──────────────────────┐
   │ inp ─[TGw p1]─ ap ─┼─┤├ Cs ─ xp ─┬─[TG p1a]─ vcmx                              │
   │ inn ─[TGw p1]─ an ─┼─┤├ Cs ─ xn ─┼─[TG p1a]─ vcmx                              │
   └──────────────────┘ │            └─► folded-cascode OTA ─► outp, outn           │
     or sh_input_boot:  │                SC CMFB (p1, p2) ◄─ vcmo, vbcm             │
     bootstrapped NMOS  └───────┬───────────────────────────────────────┬───────────┘
   sh_flip:  ap ─[TGw p2]─ outp    an ─[TGw p2]─ outn    outp ─[TGw p1]─ outn
             TGw: lvt transmission gate whose wells follow the driven terminal only while on
```

The drawn core, 300.4 by 389.6 um, with the two Cs arrays and the hold load on the right, and the
two input leaves drawn beside it: sh_input, 64.4 by 131.1 um, and sh_input_boot, 65.7 by
154.8 um, whose boost capacitors sit above the switches (doc/layout.md):

![sh_core layout](doc/sh_core_layout.png)

| sh_input | sh_input_boot |
|---|---|
| ![sh_input layout](doc/sh_input_layout.png) | ![sh_input_boot layout](doc/sh_input_boot_layout.png) |

## Results

Both modes side by side, each row's worst figure over the five corners of the specification (tt;
ss at 1.62 V and -40 C or 125 C; ff at 1.98 V and -40 C or 125 C), from CI run ci10. A limit is
the specification's unless the row is marked as ours. The Source of every figure is the drawn
leaves (sh_core with the mode's input leaf) extracted with their wiring capacitance; sh_flip,
sh_clkgen, sh_bias and sh_vcm are their schematics.

| Row | Limit | Transmission-gate mode (kraal_hold) | Bootstrapped mode (kraal_hold_boot) | Status |
|---|---|---|---|---|
| function_tt, held-value error over a full-scale staircase, tt | at most 6 mV | 0.668 mV | judged by function | met |
| function, the same at every corner | at most 6 mV | 1.069 mV, ff_hot | 1.052 mV, ff_hot | met in both |
| thd, 9.0625 MHz full scale, 64 held samples | at most -56 dBc (ours in the bootstrapped mode: at most -66 dBc) | -59.06 dBc, ss_cold (tt -77.88) | -75.52 dBc, ss_cold (tt -85.78) | met in both |
| settling, hold-phase error at the end of the half-period | at most 0.1 % | 0.0114 %, ss_hot, after a same-sign sample | shared core, judged in the TG mode | met |
| phase_margin, hold-phase differential loop | at least 60 deg | 81.0 deg, ff_cold | shared core | met |
| cm_phase_margin, worst of sampling and hold | at least 45 deg | 79.3 deg, ss_cold | shared core | met |
| offset, sigma of 30 fixed-seed mismatch samples, every corner | at most 4 mV | 1.44 mV, ff_cold | shared core | met |
| power, bias reference included, tt | at most 4 mW | 3.56 mW | 3.52 mW | met in both |
| noise, differential output rms, a low estimate | at most 150 uV | 117.2 uV, ff_hot (tt 97.6) | shared core | met |
| startup, supply ramp to the first good held sample | at most 5 us | 0.275 us, ss_cold and ss_hot | 0.275 us, ss_cold and ss_hot | met in both |
| model_gain_error, model against transistors | at most 0.05 pp | 0.0158 pp, ss_hot | printed, not a row (at most 0.0158 pp) | met |
| sfdr_model (stretch), on the model | at least 66 dBc | 59.98 dBc, ss_cold | 78.24 dBc, ss_hot | **missed** in the TG mode; gates nothing |
| hold_isolation (ours), input stepped +FS to -FS during the hold, ff_hot | at most 0.3 mV | 0.0006 mV | 0.053 mV | met in both |
| cm_settle_op (ours), held samples from the operating point to a settled common mode | at most 12 | 9, ss_hot and ff_hot | shared core | met |
| cm_settle_ramp (ours), the same after the 1 us supply ramp | at most 20 | 6, ss_cold and ss_hot | shared core | met |
| startup_rail (ours), held samples at a rail after the ramp | 0 | 0 | shared core | met |
| cm_share (ours), common-mode error left after one period | at most 0.5 | 0.442, ss_hot | shared core | met |
| model_thd (ours), the model's THD against the transistors' record | at most 2 dB | 7.85 dB, ff_cold (tt 2.81, ff_hot 6.43; met at ss_cold and ss_hot) | 20.0 dB, ss_cold (2.02 at ss_hot, missed at every corner) | **missed**, pending |
| stress (ours), largest voltage across two terminals of an input-leaf device, ff | at most 1.98 V | not a row | 2.077 V, ff_hot (2.047 ff_cold) | **missed**, pending |
| boost (ours, sh_input_boot alone), least gate-source voltage while on over vdd | at least 0.94 | not a row | 0.9335, ff_hot (0.9376 ff_cold, 0.945 to 0.946 elsewhere) | **missed** at ff, pending |
| hold_leak (ours, sh_input_boot alone), held plate's change over a hold | at most 0.3 mV | not a row | 0.018 mV, ss_hot | met |
| input_ron (ours, sh_input alone), larger on-resistance over the range | at most 40 ohm | 34.58 ohm, ss_cold | not a row | met |
| function_drawn (ours, sh_core alone) | at most 6 mV | 1.091 mV, ff_hot | same core | met |

Run ci10 is `.ci/run` with an empty HOME on a clean clone of commit 474abf2. signoff ended it with
**SIGNOFF OPEN** on signoff/kraal_hold.toml (only model_thd open), signoff/kraal_hold_boot.toml
(stress and model_thd open) and signoff/sh_input_boot.toml (boost open), and SIGNOFF PASS on
signoff/sh_core.toml and signoff/sh_input.toml. Every binding row of the specification is met at
every corner in the transmission-gate mode, which is the mode that the specification's rows judge.
Only SIGNOFF PASS is signed off. signoff words every row of a models configuration "met on the
schematic" although the decks hold the project's extractions (signoff/pending, tool_source_label).
The noise figure is an estimate from .noise of both phases, because ngspice has no periodic noise
analysis. Its sampled term is the noise across Cs in the sampling phase. That leaves out the charge
on the summing nodes' parasitic capacitance, which the held value also carries, so the term is
smaller than 2kT/(beta Cs) by beta^2 in power and the noise figures are low estimates.

The model and the transistors differ on THD as follows (ci10; the transistors' figure is the model
bench's own 64-sample record, with the thd row's stimulus and reads):

| Corner | TG mode: model | TG mode: transistors | Difference | Bootstrapped: model | Bootstrapped: transistors | Difference |
|---|---|---|---|---|---|---|
| tt | -80.68 dBc | -77.88 dBc | 2.81 dB | -97.46 dBc | -85.78 dBc | 11.69 dB |
| ss_cold | -59.80 dBc | -59.06 dBc | 0.75 dB | -95.52 dBc | -75.52 dBc | 20.00 dB |
| ss_hot | -71.86 dBc | -70.95 dBc | 0.92 dB | -78.20 dBc | -76.18 dBc | 2.02 dB |
| ff_cold | -96.50 dBc | -88.65 dBc | 7.85 dB | -108.94 dBc | -91.03 dBc | 17.91 dB |
| ff_hot | -93.87 dBc | -87.43 dBc | 6.43 dB | -94.16 dBc | -87.18 dBc | 6.98 dB |

Where the input switch sets the THD (the TG mode at ss_cold and ss_hot) the model follows it within
a dB. Where it does not, the transistors keep a third harmonic near -76 to -91 dBc that the split
of the record (doc/review_runs.md) puts in the charge the summing nodes take at the p1a fall and
in the hold, for which the model has no term (doc/failures.md).

doc/datasheet.md gives every row at every corner in both modes, the model at every corner, the
notes behind each figure and the curves. doc/failures.md keeps each design failure, and
doc/design_review.rst the review's cases.

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and each
must turn a passing item into a failing one. Run ci10 caught all six (kraal_hold 4 of 4, sh_core
1 of 1, sh_input_boot 1 of 1). "With" is from the fault's own runs in ci10, "without" from the same
run's rows.

| Patch | Slip | Caught by | Without | With |
|---|---|---|---|---|
| advance_lost | sh_clkgen: both advanced gates fed from the phase alone, so p1a falls with p1 and the input switches' charge lands on Cs | function | 0.566 to 1.069 mV | 12.83 tt, 16.01 ss_cold, 7.48 ss_hot, 16.41 ff_cold mV (2.59 mV at ff_hot, under the limit) |
| advance_delay_4um | sh_clkgen: the sampling phase's delay chain at ld=4 instead of 0.4, so p1 falls 14 to 20 ns after p1a and the hold loses most of its time | function | 0.566 mV at ss_cold, 0.798 mV at ss_hot | 245.0 and 240.8 mV |
| output_short_on_p2 | sh_flip: the output short on p2 and p2b, copied from the flip switches | function_tt | 0.668 mV | 136.0 mV |
| bias_mirror_double | sh_bias: the vbp mirror XM1 24 um wide instead of 12 um, so every OTA current doubles | power | 3.56 mW | 7.02 mW |
| cascode_wrong_fold | layout: the n-side NMOS cascode's source on foldp | lvs (signoff/sh_core.toml) | match | mismatch |
| boot_body_on_input | sh_input_boot, schematic and layout alike: every device in the switch's isolated p-well has its body on the input, so in the hold the well stays on the input and a junction to the held plate is forward-biased | hold_leak (signoff/sh_input_boot.toml) | 0.008 to 0.018 mV | 5.94 tt, 85.1 ss_hot, 86.0 ff_hot mV (0.028 and 0.032 mV at ss_cold and ff_cold) |

The bias fault also moves the model's figures (gm, slew current, A0 and the model's gain error;
doc/datasheet.md). kraal-hold has no synthesizable logic (the clock generator is transistors), so it
has no logic bench and no OpenROAD flow.

## Commands

```
make run      # set up and run the main job: the whole circuit at tt in both modes, every bench, printing every row's figure
make check    # the tests: pytest, then make layout extract and signoff run on every configuration, then signoff/pending
```

`make run` draws and extracts the leaves, then runs every tt bench of both modes side by side on
the machine's cores, each `signoff sim` in its own run folder with one ngspice thread, and prints
their logs in order (build/run/CONFIG.BENCH.log); it fails, naming the benches, if any of them
does, and signoff sim counts a missed row as a failure. At tt the model bench misses our own
pending row model_thd in both modes, so `make run` ends with "make run failed: kraal_hold.model
kraal_hold_boot.model" after printing every row. It takes about as long as its longest bench:
6 min 9 s on 8 cores and 31.7 CPU-minutes on a clean clone of commit 474abf2 (run mr3, after run
ci10 had built the layouts); on 2 cores its CPU time gives about 16 minutes.

The whole `.ci/run`, which calls `make check`, took 26 min 13 s on 8 cores and 164.5 CPU-minutes
(user plus system of `.ci/run`) in run ci10 on an otherwise idle machine, with offset at every
corner and both modes; the bootstrapped mode's configuration took about 35 CPU-minutes of it. The
model bench's short-circuit deck now takes the five drives that it uses in place of a 161-point
sweep, which saved about 100 s a run. On 2 cores that CPU time gives about 83 minutes.

`.ci/run` installs the Python packages and calls `make check`. `make layout` draws the leaves
sh_core, sh_input and sh_input_boot into build/gds/CELL.gds with Magic, `make extract` extracts each with its
fingers merged into build/extracted/CELL.spice, which every whole-circuit bench simulates, and
`make layout-png` redraws doc/CELL_layout.png. `make run` and `make check` build the layouts and
their extractions first. `make review` repeats the review runs (switch conductance at ss_cold, OTA
gain over the swing at both slow corners, the noise split at ff_hot, the common-mode kick at every
corner, and the THD split of both modes at ss_cold, ss_hot and ff_cold), whose results are kept in
doc/review_runs.md. `make boot-decks` writes the bootstrapped mode's decks in benches/boot/ from
the transmission-gate mode's (scripts/boot_decks.py), and a test checks that they are current. `make crossings` runs seven benches at the six crossings of
review/crossings.toml, outside CI, and doc/crossings.md keeps the figures. `make model-sweep`
runs the model bench at ss_cold and then the model's THD over input frequency and amplitude from
its parameters (build/model/thd_sweep.csv), and `make datasheet` makes that sweep and the runs
behind the datasheet's curves, then redraws doc/datasheet/ with scripts/datasheet_plots.py. Both
are outside CI.

The project needs these tools, which come with the machine image: ngspice 45, Magic, Netgen,
KLayout, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. signoff
judges every row at every corner and ends with one line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in signoff/pending, which CI prints.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | differential input, common mode vdd/2, 0.6 Vpp per side |
| outp, outn | out | held output while clk is low. While clk is high a small switch pulls them together, and at the slow corners part of the held difference remains when clk falls |
| clk | in | 20 MHz, high samples, low holds |
| ibias | in | 20 uA sourced into the pin |
| p2o, p2ob | out | the hold phase and its complement, for the next stage |
| p2ao, p2aob | out | the advanced hold phase; the next stage samples on the fall of p2ao |

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one SPICE file a block; kraal_hold.spice wires the leaves |
| benches/ | ngspice testbenches, one a figure, and the next-stage load |
| kraalhold/ | the Python model and its bench, the THD, loop-gain and noise-split measurements, the shared ngspice runner and the finger merge of the extraction, with their tests in tests/ |
| layout/ | the Magic scripts that draw sh_core, sh_input and sh_input_boot from shared helpers and extract them (`make layout extract`, see doc/layout.md) |
| scripts/ | the scripts that render the layout pictures (`make layout-png`) and the datasheet's curves (`make datasheet`) |
| signoff/ | the signoff configurations, the locked limits and the pending list |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | architecture, layout, design review, failures, review runs, crossings, datasheet |
