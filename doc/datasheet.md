# kraal-hold datasheet, first cut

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

The circuit is not signed off yet. The model rows have no bench, and the settling budget that we
set ourselves is missed on the extracted core at the slow corners (see Results).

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

The figures below come from run full5, one `signoff run signoff/kraal_hold.toml` on a clean clone
of commit b4659aa after `make layout extract`. In that run sh_core is the extraction of its drawn
layout with wiring capacitance, and sh_flip, sh_clkgen, sh_bias and sh_vcm, which have no layout,
are their schematics. The Source column names what the decks hold. Note that signoff's own table
words these rows as "met on the schematic" (the README explains why). The worst corner over the
five is given, and a limit is the specification's unless the row is marked as the project's.

| Row | Limit | Worst figure | Corner | Source | Run |
|---|---|---|---|---|---|
| function_tt, held-value error over a full-scale staircase, tt only | at most 6 mV | 0.644 mV | tt | extracted core | full5 |
| function, the same at every corner | at most 6 mV | 1.149 mV | ff_hot | extracted core | full5 |
| thd, 9.0625 MHz full scale at 20 MS/s, 64 coherent held samples | at most -56 dBc | -58.54 dBc (tt: -77.3 dBc) | ss_cold | extracted core | full5 |
| settling, hold-phase error at the end of the half-period | at most 0.1 % | 0.0161 % | ff_hot | extracted core | full5 |
| phase_margin, hold-phase differential loop | at least 60 deg | 80.1 deg | ff_cold | extracted core | full5 |
| cm_phase_margin, worst of sampling and hold | at least 45 deg | 84.8 deg | ss_cold | extracted core | full5 |
| offset, input-referred sigma of 30 fixed-seed mismatch samples | at most 4 mV | 1.25 mV (schematic: 1.21 mV) | tt | extracted core (schematic: commit b4659aa, `--schematic`) | full5 |
| power, bias reference included, tt only | at most 4 mW | 3.19 mW | tt | extracted core | full5 |
| noise, differential output rms, an estimate | at most 150 uV | 112.4 uV (tt: 92.8 uV) | ff_hot | extracted core | full5 |
| startup, supply ramp to the first good held sample | at most 5 us | 2.43 us | ss_cold | extracted core | full5 |
| model_gain_error, hold-phase gain error of the model against the transistors | at most 0.05 pp | to be filled | to be filled | model | to be filled |
| sfdr_model (stretch), 9.0625 MHz at 20 MS/s | at least 66 dBc | to be filled | to be filled | model | to be filled |
| hold_isolation (project row), input stepped from +FS to -FS during the hold, ff_hot only | at most 0.3 mV | 0.0022 mV | ff_hot | extracted core | full5 |

The noise figure is an estimate, because ngspice has no periodic noise analysis. The bench adds the
output noise of a .noise run in the hold phase to the noise across the sampling capacitors from a
.noise run in the sampling phase.

Our own settling budget, 0.1 % within 15 ns of the start of the hold at ss_cold, is missed on the
extracted core at 16.7 ns (17.6 ns at ss_hot, run full5). The specification's settling row is met
with a wide margin, because the half-period is 25 ns. doc/failures.md gives the analysis.

## Curves

Every curve below is drawn by scripts/datasheet_plots.py, which `make datasheet` calls after it has
made its runs, one `signoff sim signoff/kraal_hold.toml BENCH --corner CORNER` at a time. The PNGs
in doc/datasheet/ are generated files, so they are redrawn and never edited. The runs below were
made by `make datasheet` on commit 2982067 with a clean tree, after `make layout extract`, so
sh_core is the extracted core. Each picture names its run in its bottom line. The figures are
those that the runs printed, and they equal the figures of run full5 wherever the Results table
gives the same corner.

| Bench | Corner | Figures printed |
|---|---|---|
| thd | tt | thd_dbc -77.322, sfdr_dbc 77.736, worst_harmonic 3 |
| thd | ss_cold | thd_dbc -58.543, sfdr_dbc 58.677, worst_harmonic 3 |
| settle | ff_hot | err_pct 0.016096, t_settle_ns 14.086 |
| settle | ss_cold | err_pct 0.0071535, t_settle_ns 16.711 |
| stab | ff_cold | pm_deg 80.073, ugb_mhz 92.711, loop_gain_1khz_db 65.441, cm_pm_deg 88.25 |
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
drawn here, enters the band latest (17.6 ns in run full5).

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

This curve is to be filled. It comes from the Python model's sweep (build/model/thd_sweep.csv,
made by `make model-sweep`), which is not built yet. `make datasheet` fails at this plot until the sweep
exists, and then writes datasheet/thd_model.png.

### Layout

The drawn core sh_core, 309.7 by 473.5 um, with the two Cs arrays and the hold load on the right.
doc/layout.md describes the floorplan.

![sh_core layout](sh_core_layout.png)
