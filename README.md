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

The drawn core, 309.7 by 473.5 um, with the two Cs arrays and the hold load on the right
(doc/layout.md):

![sh_core layout](doc/sh_core_layout.png)

## Results

doc/datasheet.md is the datasheet, with every corner's figures, the model at each corner, the
lead-in study of the benches and the curves of `make datasheet`.

Every figure below comes from run ci3: `.ci/run` with an empty HOME on a clean clone of commit
c3b0b26, which runs `make layout extract` and then `signoff run` on each configuration, at the
five corners of the specification (tt; ss at 1.62 V and -40 C or 125 C; ff at 1.98 V and -40 C or
125 C). In that run sh_core is its drawn layout, extracted with its wiring capacitance
(doc/layout.md), and the other four blocks (sh_flip, sh_clkgen, sh_bias, sh_vcm), which have no
layout, are their schematics. signoff's table words each row "met on the schematic" and its
values.csv names the netlist "schematic", although every deck of the run holds sh_core as the
extraction (each of the 187 run folders' cells.spice heads its subcircuit "sh_core, extracted by
the project"). The Source column gives what the decks hold, and signoff/pending keeps the wording
as a tool item. The worst corner is named.

signoff ended run ci3 with **SIGNOFF OPEN** on signoff/kraal_hold.toml and SIGNOFF PASS on
signoff/sh_core.toml. Every row of the specification is met, offset at all five corners, but the
stretch row sfdr_model, which gates nothing. What keeps kraal_hold open is our own row cm_share,
**missed** at ss_cold, ss_hot and ff_hot and listed in signoff/pending: only SIGNOFF PASS is signed
off.

| Row | Limit | Worst figure | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| function_tt, held-value error over a full-scale staircase | at most 6 mV | 0.634 mV | tt | extracted core | ci3 | met |
| function, the same at every corner | at most 6 mV | 1.124 mV | ff_hot | extracted core | ci3 | met |
| thd, 9.0625 MHz full scale, 64 held samples | at most -56 dBc | -59.14 dBc (tt -75.9) | ss_cold | extracted core | ci3 | met |
| settling, hold-phase error at the end of the half-period | at most 0.1 % | 0.0418 % | ff_hot | extracted core | ci3 | met |
| phase_margin, hold-phase differential loop | at least 60 deg | 79.8 deg | ff_cold | extracted core | ci3 | met |
| cm_phase_margin, worst of sampling and hold | at least 45 deg | 77.5 deg | ss_cold | extracted core | ci3 | met |
| offset, sigma of 30 fixed-seed mismatch samples, every corner | at most 4 mV | 1.21 mV | ff_cold | extracted core | ci3 | met |
| power, bias reference included | at most 4 mW | 3.42 mW | tt | extracted core | ci3 | met |
| noise, differential output rms, an estimate from hold .noise plus sampled kT/C | at most 150 uV | 114.2 uV (tt 94.4) | ff_hot | extracted core | ci3 | met |
| startup, supply ramp to first good held sample | at most 5 us | 0.375 us | ss_cold | extracted core | ci3 | met |
| model_gain_error, model against transistors, hold-phase gain error | at most 0.05 pp | 0.030 pp | ss_cold | model (parameters from block runs on the extracted core) against the extracted core | ci3 | met |
| sfdr_model (stretch), 9.0625 MHz at 20 MS/s | at least 66 dBc | 64.2 dBc (tt 94.6) | ss_cold | model | ci3 | **missed**; gates nothing |
| hold_isolation (project row), input stepped +FS to -FS during the hold | at most 0.3 mV | 0.011 mV | ff_hot | extracted core | ci3 | met |
| cm_settle_op (project row), held samples from the operating point until the output common mode stays within 2 mV | at most 12 | 10 | ss_cold, ff_hot | extracted core | ci3 | met |
| cm_settle_ramp (project row), the same after the 1 us supply ramp | at most 20 | 8 | ss_cold | extracted core | ci3 | met |
| startup_rail (project row), held samples after the ramp with an output within 0.1 V of a rail | 0 | 0 | every corner | extracted core | ci3 | met |
| cm_share (project row), largest share of the common-mode error left after one period | at most 0.5 | 0.752 (tt 0.201, ff_cold 0.278) | ss_cold; also missed at ss_hot 0.731 and ff_hot 0.657 | extracted core | ci3 | **missed**, pending |

The specification asks for offset on the schematic; the configuration simulates the extracted
core for every row. The noise figure is an estimate: ngspice has no periodic noise analysis, so
the bench adds the output noise from a .noise of the hold phase to the noise across the sampling
capacitors from a .noise of the sampling phase. The common-mode rows are ours: the loop settles
within a dozen periods from any start and never leaves an output at a rail after the supply ramp,
but right after the first overshoot from the operating point, where the outputs start near a rail,
it keeps up to 0.75 of the error for one period (doc/failures.md, "The share at the first
overshoot").

The quick common-mode loop (doc/architecture.md's common-mode feedback, doc/failures.md) changed the
figures of run b0 (`signoff run` on both configurations on commit b681ffe with the offset limits
copied from the lock, equal to run ci1's wherever both have a figure) thus: startup from 2.43 to
0.375 us, thd at ss_cold from -58.54 to -59.14 dBc (at tt from -77.3 to -75.9 and at ff_hot from
-87.5 to -81.9 dBc), settling at ff_hot from 0.0161 to 0.0418 %, cm_phase_margin at ss_cold from
84.8 to 77.5 deg, noise at ff_hot from 112.4 to 114.2 uV, power from 3.19 to 3.42 mW, hold_isolation
from 0.0022 to 0.011 mV. doc/datasheet.md gives every corner.

The model (kraalhold/model.py) is numpy only, one function a term: sampling through the source
and the input switch's resistance R_on(v), kT/C, the capacitor mismatch between the halves, the
summing node's parasitic capacitance and beta, the OTA's gain over the output swing, hold-phase
settling with slewing, and the OTA's noise from .noise. The model bench
(`python3 -m kraalhold.modelbench`, bench model) runs at every corner. It first runs a nine-level
staircase on the whole circuit, as the function row does, for the transistors' own gain error,
the clock phases and the common modes that the circuit holds. It then simulates the blocks it
lists (the extracted sh_core with sh_flip, sh_bias and sh_vcm) for every parameter, writes them
to parameters.txt in its run folder, and prints them beside the model's figures. Its gain error
lies 0.003 (ss_hot) to 0.030 pp (ss_cold) from the transistors'. At ss_cold the model's SFDR is
64.2 dBc, set by the input switch's resistance change, and the THD bench gives -59.1 dBc there:
the model is kinder than the transistors, and its THD sweep over input frequency and amplitude
(`make model-sweep`, in the datasheet) is no row.

Our own budgets, which are not rows, stand in signoff/pending where they are missed: power
3.42 mW at tt against 3.3 mW, **missed** (the common-mode loop's divider and vbp branch added
0.23 mW); settling to 0.1 % within 15 ns of the hold's start at ss_cold, **missed** at 15.59 ns
(16.59 ns at ss_hot), where the schematic takes 12.6 ns, because the core's wiring capacitance
slows the hold loop; phase margin 79.8 deg against 65 deg, met (all run ci3); A0 61.6 dB at
vcmo +- 0.3 V at ss_hot against 60 dB (schematic, review run).

The drawn core, `signoff run signoff/sh_core.toml` in the same run: SIGNOFF PASS, with no DRC
violation (Magic and KLayout), LVS matching 85 devices and 20 ports, 7,251 fF of wiring, an area
of 145,420 um2 against a goal of 150,000 um2, function_drawn 1.124 mV at ff_hot, and the planted
layout fault caught by LVS.

Review runs that are not rows, kept in doc/review_runs.md (schematic, commit 62fca4b; the CMFB
switch on commit 377c647): input switch dR 16.6 ohm over 0.45 to 1.15 V at ss_cold, CMFB switch
at most 2.09 kohm there; OTA open-loop gain 67.2 dB at vcmo and 61.6 dB at vcmo +- 0.3 V at
ss_hot, 70.9 and 69.3 dB at ss_cold; hold noise at ff_hot by group, with the NMOS sinks 51.8 %
and the input pair 19.0 % of 98.7 uV and a noise factor of 5.28. At the six crossings of the
ranges (doc/crossings.md, on the circuit before the quick common-mode loop) every row is met on
the schematic, and the noise, THD and settling rows are also met on the extracted core at the
crossing where each came closest.

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and each
must turn a passing item into a failing one. In run ci3 all four were caught (kraal_hold 3 of 3,
sh_core 1 of 1), with the figures below: "with" from the fault's own runs in ci3, "without" from
the same run's rows.

| Patch | Slip | Caught by | Without | With |
|---|---|---|---|---|
| advance_delay_4um | sh_clkgen: the sampling phase's delay chain at ld=4 instead of 0.4, so p1 falls 14 to 20 ns after p1a and the hold loses most of its time | function | 0.574 mV at ss_cold, 0.794 mV at ss_hot | 253.2 and 260.0 mV |
| output_short_on_p2 | sh_flip: the output short on p2 and p2b, copied from the flip switches | function_tt | 0.634 mV | 135.9 mV |
| bias_mirror_double | sh_bias: the vbp mirror XM1 24 um wide (three fingers of 8 um) instead of 12 um, so every OTA current doubles | power | 3.42 mW | 6.76 mW |
| cascode_wrong_fold | layout: the n-side NMOS cascode's source on foldp | lvs (signoff/sh_core.toml) | match | mismatch |

The bias fault also moves the model's figures. On the circuit before the quick common-mode loop,
whose mirror was 4 um doubled to 8 um, at tt the model bench gave, without and with it: gm 5.85 and
10.06 mS, largest output current 278 and 588 uA, A0 68.9 and 65.2 dB at vd = 0, settling time
constant 1.96 and 1.16 ns, the model's gain error -0.041 and -0.057 pp against the transistors'
-0.074 and -0.103 pp, and SFDR 93.6 and 89.7 dBc (without: run ci1; with: `signoff sim
signoff/kraal_hold.toml model --corner tt` on a copy of commit a7bb2aa with the model bench's files
and bench entry of commit 64dfe68 and the patch applied). The clock fault is caught at the slow
corners only (2.761 mV at tt, 0.555 mV at ff_cold and 1.696 mV at ff_hot with it, run ci3). A lost
advance, with p1a opening after p1, is caught by no row (doc/design_review.rst, N11).

kraal-hold has no synthesizable logic (the clock generator is transistors), so it has no logic
bench and no OpenROAD flow.

## Commands

```
make run      # set up and run the main job: the whole circuit at tt, every bench, printing every row's figure
make check    # the tests: pytest, then make layout extract and signoff run on every configuration, then signoff/pending
```

`make run` draws and extracts the core, then runs every tt bench side by side on the machine's
cores, each `signoff sim` in its own run folder with one ngspice thread, and prints their logs in
order (build/run/BENCH.log); it fails, naming the benches, if any of them does. It takes about as
long as its longest bench, the offset row's 30 samples: 3 min 57 s on 8 cores and 25.5 CPU-minutes
on a clean clone of commit 98977e2 (run mr1); on 2 cores its CPU time gives about 13 minutes. The
whole `.ci/run`, which calls `make check`, took 23 min 32 s on 8 cores and 130.0 CPU-minutes (user
plus system of `.ci/run`, offset at every corner) in run ci3; for part of that run up to eight
single-thread trial simulations shared the machine, so its wall time is an upper bound. Run ci4, the
same on a clean clone of commit 9d7f139 on an otherwise idle machine, gave every figure of ci3
unchanged in 20 min 55 s and 127.5 CPU-minutes. On 2 cores that CPU time gives about 64 minutes.

`.ci/run` installs the Python packages and calls `make check`. `make layout` draws sh_core into
build/gds/sh_core.gds with Magic, `make extract` extracts it with its fingers merged into
build/extracted/sh_core.spice, which every whole-circuit bench simulates, and `make layout-png`
redraws doc/sh_core_layout.png. `make run` and `make check` build the layout and its extraction
first. `make review` repeats the review runs (switch conductance at ss_cold, OTA gain over the
swing at both slow corners, the noise split at ff_hot), whose results are kept in
doc/review_runs.md. `make crossings` runs seven benches at the six crossings of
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
| layout/ | the Magic scripts that draw sh_core and extract it (`make layout extract`, see doc/layout.md) |
| scripts/ | the scripts that render the layout picture (`make layout-png`) and the datasheet's curves (`make datasheet`) |
| signoff/ | the signoff configurations, the locked limits and the pending list |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | architecture, layout, design review, failures, review runs, crossings, datasheet |
