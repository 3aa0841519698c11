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

## Results

Every figure below comes from the schematic (the whole-circuit configuration does not simulate
the drawn core yet), from run full3: one
`signoff run signoff/kraal_hold.toml` on the whole circuit at the five corners of the
specification (tt; ss at 1.62 V and -40 C or 125 C; ff at 1.98 V and -40 C or 125 C). The worst
corner is named. signoff ended that run with SIGNOFF OPEN: the circuit is not signed off.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| function_tt, held-value error over a full-scale staircase | at most 6 mV | 0.31 mV | tt | schematic, full3 | met |
| function, the same at every corner | at most 6 mV | 0.92 mV | ff_hot | schematic, full3 | met |
| thd, 9.0625 MHz full scale, 64 held samples | at most -56 dBc | -59.7 dBc (tt -78.6) | ss_cold | schematic, full3 | met on the schematic; the row asks for the extracted core, which is pending |
| settling, hold-phase error at the end of the half-period | at most 0.1 % | 0.00062 % | ss_cold | schematic, full3 | met on the schematic; extracted core pending |
| phase_margin, hold-phase differential loop | at least 60 deg | 72.5 deg (tt 76.9) | ff_cold | schematic, full3 | met |
| cm_phase_margin, worst of sampling and hold | at least 45 deg | 70.4 deg | ss_cold | schematic, full3 | met |
| offset, sigma of 30 fixed-seed mismatch samples | at most 4 mV | 1.61 mV | tt | schematic, full3 | met |
| power, bias reference included | at most 4 mW | 2.24 mW | tt | schematic, full3 | met |
| noise, differential output rms, hold .noise plus sampled kT/C | at most 150 uV | 249 uV | ff_hot | schematic, full3 | **missed**, in signoff/pending |
| startup, supply ramp to first good held sample | at most 5 us | 1.83 us | ss_cold | schematic, full3 | met |
| model_gain_error, model against transistors | at most 0.05 pp | none | none | none | **not measured**: no model yet, in signoff/pending |
| sfdr_model (stretch) | at least 66 dBc | none | none | none | not measured: no model yet |
| hold_isolation (project row), input stepped +FS to -FS during the hold | at most 0.3 mV | 0.0001 mV | ff_hot | schematic, full3 | met |

Review runs that are not rows, kept in doc/review_runs.md: input switch dR 16.6 ohm over
0.45 to 1.15 V at ss_cold; OTA open-loop gain 65.7 dB at vcmo and 61.9 dB at vcmo +- 0.3 V at
ss_hot, 68.0 and 66.7 dB at ss_cold.

## Commands

```
make run      # the whole circuit at tt, every bench, printing its figures
make check    # the tests: pytest, then signoff run on every configuration, then signoff/pending
```

`.ci/run` installs the Python packages and calls `make check`. `make review` repeats the two
review runs (switch conductance at ss_cold, OTA gain over the swing at both slow corners), whose
results are kept in doc/review_runs.md.
`make crossings` runs seven benches at the six crossings of review/crossings.toml, outside CI, and
doc/crossings.md keeps the figures.

The project needs these tools, which come with the machine image: ngspice 45, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. signoff judges every row at every
corner and ends with one line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in signoff/pending, which CI prints.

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
| kraalhold/ | the THD and loop-gain measurements, with their tests in tests/ |
| layout/ | the Magic script that draws sh_core (`make layout`, see doc/layout.md) |
| scripts/ | the script that renders the layout picture (`make layout-png`) |
| signoff/ | the signoff configurations, the locked limits and the pending list |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | architecture, layout, design review, failures, review runs |
