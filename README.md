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

RESULTS_TABLE

## Commands

```
make run      # the whole circuit at tt, every bench, printing its figures
make check    # the tests: pytest, then signoff run on every configuration, then signoff/pending
```

`.ci/run` installs the Python packages and calls `make check`. `make review` repeats the two
review runs (switch conductance at ss_cold, OTA gain over the swing at both slow corners), whose
results are kept in doc/review_runs.md.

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
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | architecture, design review, failures, review runs |
