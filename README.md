# kraal-hold

kraal-hold is the fully differential flip-around sample-and-hold at the input of a 10-bit,
20 MS/s pipeline ADC, in SKY130 1.8 V devices. It samples a 1.2 Vpp differential input onto two
2.5 pF MIM capacitors while clk is high and holds it on a folded-cascode OTA while clk is low. The
bottom plates open on an advanced phase p1a before the input switches open on p1, so the input
switches' charge finds no path onto the held charge. The circuit is hand-written SPICE on the
kit's devices, and every block is transistors: switches, OTA, switched-capacitor common-mode
feedback, bias, references and the non-overlapping clock generator.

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
input switches sh_input, 64.4 by 131.1 um, drawn as a leaf of their own beside it (doc/layout.md):

![sh_core layout](doc/sh_core_layout.png)

![sh_input layout](doc/sh_input_layout.png)

## Results

| Row | Limit | Worst figure | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| function_tt, held-value error over a full-scale staircase | at most 6 mV | 0.754 mV | tt | extracted core | ci7 | met |
| function, the same at every corner | at most 6 mV | 1.042 mV | ff_hot | extracted core | ci7 | met |
| thd, 9.0625 MHz full scale, 64 held samples | at most -56 dBc | -58.92 dBc (tt -77.21) | ss_cold | extracted core | ci7 | met |
| settling, hold-phase error at the end of the half-period | at most 0.1 % | 0.0154 % | ss_hot | extracted core | ci7 | met |
| phase_margin, hold-phase differential loop | at least 60 deg | 81.1 deg | ff_cold | extracted core | ci7 | met |
| cm_phase_margin, worst of sampling and hold | at least 45 deg | 79.2 deg | ss_cold | extracted core | ci7 | met |
| offset, sigma of 30 fixed-seed mismatch samples, every corner | at most 4 mV | 1.37 mV | ff_cold | extracted core | ci7 | met |
| power, bias reference included | at most 4 mW | 3.60 mW | tt | extracted core | ci7 | met |
| noise, differential output rms, an estimate | at most 150 uV | 116.7 uV (tt 97.2) | ff_hot | extracted core | ci7 | met |
| startup, supply ramp to first good held sample | at most 5 us | 0.325 us | ss_cold | extracted core | ci7 | met |
| model_gain_error, model against transistors, hold-phase gain error | at most 0.05 pp | 0.029 pp | ss_cold | model against the extracted core | ci7 | met |
| sfdr_model (stretch), 9.0625 MHz at 20 MS/s | at least 66 dBc | 59.9 dBc (tt 80.8) | ss_cold | model | ci7 | **missed**; gates nothing |
| hold_isolation (project row), input stepped +FS to -FS during the hold | at most 0.3 mV | 0.046 mV | ff_hot | extracted core | ci7 | met |
| cm_settle_op (project row), held samples from the operating point until the output common mode stays within 2 mV | at most 12 | 9 | ss_hot, ff_hot | extracted core | ci7 | met |
| cm_settle_ramp (project row), the same after the 1 us supply ramp | at most 20 | 7 | ss_cold | extracted core | ci7 | met |
| startup_rail (project row), held samples after the ramp with an output within 0.1 V of a rail | 0 | 0 | every corner | extracted core | ci7 | met |
| cm_share (project row), largest share of the common-mode error left after one period | at most 0.5 | 0.444 (tt 0.399) | ss_hot | extracted core | ci7 | met |
| model_thd (project row), model's THD against the transistors' own record | at most 2 dB | 8.57 dB (ss_cold 0.84, ss_hot 0.92) | ff_cold; also missed at tt 3.45 and ff_hot 6.07 | model against the extracted core | ci7 | **missed**, pending |

Run ci7 is `.ci/run` with an empty HOME on a clean clone of commit 73a85b8, at the five corners of
the specification (tt; ss at 1.62 V and -40 C or 125 C; ff at 1.98 V and -40 C or 125 C). sh_core
is its drawn layout, extracted with its wiring capacitance, in every deck; the other blocks are
their schematics. signoff words every row "met on the schematic" all the same (signoff/pending,
tool_source_label). The noise figure is an estimate from .noise of both phases, because ngspice has
no periodic noise analysis.

signoff ended run ci7 with **SIGNOFF OPEN** on signoff/kraal_hold.toml and SIGNOFF PASS on
signoff/sh_core.toml. Every binding row of the specification is met at every corner. The stretch
row sfdr_model is missed and gates nothing. Our own row model_thd is missed at three corners and
stands in signoff/pending: only SIGNOFF PASS is signed off.

The model and the transistors differ on THD as follows (ci7; the transistors' figure is the model
bench's own record, with the thd row's stimulus and reads on a netlist of its own):

| Corner | Model | Transistors | Difference | Where they part |
|---|---|---|---|---|
| tt | -80.66 dBc | -77.21 dBc | 3.45 dB | the transistors' third harmonic (-77.6 dBc) is 3.2 dB above the model's; on the circuit before the common-mode loop's change it was already larger in the sampled charge |
| ss_cold | -59.76 dBc | -58.92 dBc | 0.84 dB | both set by the input switch's R_on(v) and its loading of the source |
| ss_hot | -71.55 dBc | -70.64 dBc | 0.92 dB | as at ss_cold |
| ff_cold | -96.49 dBc | -87.91 dBc | 8.57 dB | the transistors' third harmonic (-90.3 dBc) lies 7 dB above the model's, and their second (-92.6 dBc) comes from the drawn core's asymmetry |
| ff_hot | -92.52 dBc | -86.46 dBc | 6.07 dB | as at ff_cold: third harmonic -88.6 against -92.8 dBc, second -92.6 dBc |

doc/datasheet.md gives every row at every corner, the model at every corner, the notes behind each
figure and the curves. doc/failures.md keeps each design failure, and doc/design_review.rst the
review's cases.

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and each
must turn a passing item into a failing one. Run ci7 caught all five (kraal_hold 4 of 4, sh_core
1 of 1). "With" is from the fault's own runs in ci7, "without" from the same run's rows.

| Patch | Slip | Caught by | Without | With |
|---|---|---|---|---|
| advance_lost | sh_clkgen: both advanced gates fed from the phase alone, so p1a falls with p1 and the input switches' charge lands on Cs | function | 0.717 to 1.042 mV | 21.18 tt, 23.07 ss_cold, 13.18 ss_hot, 26.33 ff_cold, 6.26 ff_hot mV |
| advance_delay_4um | sh_clkgen: the sampling phase's delay chain at ld=4 instead of 0.4, so p1 falls 14 to 20 ns after p1a and the hold loses most of its time | function | 0.717 mV at ss_cold, 0.913 mV at ss_hot | 273.7 and 268.6 mV |
| output_short_on_p2 | sh_flip: the output short on p2 and p2b, copied from the flip switches | function_tt | 0.754 mV | 137.3 mV |
| bias_mirror_double | sh_bias: the vbp mirror XM1 24 um wide instead of 12 um, so every OTA current doubles | power | 3.60 mW | 7.06 mW |
| cascode_wrong_fold | layout: the n-side NMOS cascode's source on foldp | lvs (signoff/sh_core.toml) | match | mismatch |

The bias fault also moves the model's figures (gm, slew current, A0 and the model's gain error;
doc/datasheet.md). kraal-hold has no synthesizable logic (the clock generator is transistors), so it
has no logic bench and no OpenROAD flow.

## Commands

```
make run      # set up and run the main job: the whole circuit at tt, every bench, printing every row's figure
make check    # the tests: pytest, then make layout extract and signoff run on every configuration, then signoff/pending
```

`make run` draws and extracts the core, then runs every tt bench side by side on the machine's
cores, each `signoff sim` in its own run folder with one ngspice thread, and prints their logs in
order (build/run/BENCH.log); it fails, naming the benches, if any of them does, and signoff sim
counts a missed row as a failure. At tt the model bench misses our own pending row model_thd, so
`make run` ends with "make run failed: model" after printing every row. It takes about as long as
its longest bench: 6 min 42 s on 8 cores and 28.9 CPU-minutes on a clean clone of commit 73a85b8
(run mr2); on 2 cores its CPU time gives about 15 minutes.

The whole `.ci/run`, which calls `make check`, took 22 min 28 s on 8 cores and 138.4 CPU-minutes
(user plus system of `.ci/run`, offset at every corner) in run ci7, while two single-thread trial
runs shared the machine for about three minutes of it. Run ci8, the same on a clean clone of
commit 527a9fc on an otherwise idle machine, gave every figure of ci7 unchanged in 23 min 18 s and
143.6 CPU-minutes. On 2 cores that CPU time gives about 72 minutes.

`.ci/run` installs the Python packages and calls `make check`. `make layout` draws the leaves
sh_core, sh_input and sh_input_boot into build/gds/CELL.gds with Magic, `make extract` extracts each with its
fingers merged into build/extracted/CELL.spice, which every whole-circuit bench simulates, and
`make layout-png` redraws doc/CELL_layout.png. `make run` and `make check` build the layouts and
their extractions first. `make review` repeats the review runs (switch conductance at ss_cold, OTA gain over the
swing at both slow corners, the noise split at ff_hot, the common-mode kick at every corner), whose
results are kept in doc/review_runs.md. `make crossings` runs seven benches at the six crossings of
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
| outp, outn | out | held output while clk is low, shorted while clk is high |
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
