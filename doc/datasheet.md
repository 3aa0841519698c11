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

`signoff run` ends with SIGNOFF PASS on both configurations (run ci1 below). The stretch row
sfdr_model, which gates nothing, is missed at ss_cold, and the settling budget that we set
ourselves is missed on the extracted core at the slow corners (see Results).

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

The figures below come from run ci1, `.ci/run` with an empty HOME on a clean clone of commit
64dfe68, which builds the layout and its extraction and then runs `signoff run` on each
configuration. In that run sh_core is the extraction of its drawn layout with wiring capacitance,
and sh_flip, sh_clkgen, sh_bias and sh_vcm, which have no layout, are their schematics. The Source
column names what the decks hold. Note that signoff's own table words these rows as "met on the
schematic" (the README explains why). The worst corner over the five is given, and a limit is the
specification's unless the row is marked as the project's. Every figure of the rows that run
full5 (commit b4659aa) also measured is the same in ci1.

| Row | Limit | Worst figure | Corner | Source | Run |
|---|---|---|---|---|---|
| function_tt, held-value error over a full-scale staircase, tt only | at most 6 mV | 0.644 mV | tt | extracted core | ci1 |
| function, the same at every corner | at most 6 mV | 1.149 mV | ff_hot | extracted core | ci1 |
| thd, 9.0625 MHz full scale at 20 MS/s, 64 coherent held samples | at most -56 dBc | -58.54 dBc (tt: -77.3 dBc) | ss_cold | extracted core | ci1 |
| settling, hold-phase error at the end of the half-period | at most 0.1 % | 0.0161 % | ff_hot | extracted core | ci1 |
| phase_margin, hold-phase differential loop | at least 60 deg | 80.1 deg | ff_cold | extracted core | ci1 |
| cm_phase_margin, worst of sampling and hold | at least 45 deg | 84.8 deg | ss_cold | extracted core | ci1 |
| offset, input-referred sigma of 30 fixed-seed mismatch samples | at most 4 mV | 1.25 mV (schematic: 1.21 mV) | tt | extracted core (schematic: commit b4659aa, `--schematic`) | ci1 |
| power, bias reference included, tt only | at most 4 mW | 3.19 mW | tt | extracted core | ci1 |
| noise, differential output rms, an estimate | at most 150 uV | 112.4 uV (tt: 92.8 uV) | ff_hot | extracted core | ci1 |
| startup, supply ramp to the first good held sample | at most 5 us | 2.43 us | ss_cold | extracted core | ci1 |
| model_gain_error, hold-phase gain error of the model against the transistors | at most 0.05 pp | 0.0450 pp | ff_cold | model, its parameters from block runs on the extracted core, against the extracted core | ci1 |
| sfdr_model (stretch), 9.0625 MHz at 20 MS/s | at least 66 dBc | 64.23 dBc, missed (tt: 93.6 dBc) | ss_cold | model | ci1 |
| hold_isolation (project row), input stepped from +FS to -FS during the hold, ff_hot only | at most 0.3 mV | 0.0022 mV | ff_hot | extracted core | ci1 |

The offset row asks for the schematic, and the schematic's figure, 1.21 mV, comes from
`signoff sim signoff/kraal_hold.toml offset --corner tt --schematic` on commit b4659aa, whose
circuit is the same. The noise figure is an estimate, because ngspice has no periodic noise analysis. The bench adds the
output noise of a .noise run in the hold phase to the noise across the sampling capacitors from a
.noise run in the sampling phase.

Our own settling budget, 0.1 % within 15 ns of the start of the hold at ss_cold, is missed on the
extracted core at 16.7 ns (17.6 ns at ss_hot, run ci1). The specification's settling row is met
with a wide margin, because the half-period is 25 ns. doc/failures.md gives the analysis.

## Model

kraalhold/model.py is the Python model of the sample-and-hold, numpy only. The model bench takes
its parameters at each corner from block runs on the extracted core: the input switch's
resistance over the input range and the bottom-plate switch's at vcmx, the OTA's gain at vd = -0.6,
0 and +0.6 V in its hold-phase load, its gm and largest output current, the capacitances at the
summing nodes and outputs at 1 MHz, and its input-referred noise from .noise. It then compares the
model's hold-phase gain error (the slope of held against input over a nine-level staircase, less
one) with the same staircase on the whole circuit. All figures are from run ci1.

| Corner | Gain error, model | Gain error, transistors | Difference (row: at most 0.05 pp) | A0 at vd = 0 | A0 at vd = -0.6 V | beta | SFDR, model |
|---|---|---|---|---|---|---|---|
| tt | -0.041 pp | -0.074 pp | 0.033 pp | 68.9 dB | 67.3 dB | 0.725 | 93.6 dBc |
| ss_cold | -0.035 pp | -0.070 pp | 0.035 pp | 70.9 dB | 68.9 dB | 0.744 | 64.2 dBc |
| ss_hot | -0.107 pp | -0.096 pp | 0.011 pp | 66.9 dB | 59.6 dB | 0.756 | 74.6 dBc |
| ff_cold | -0.029 pp | -0.074 pp | 0.045 pp | 68.7 dB | 68.0 dB | 0.692 | 98.0 dBc |
| ff_hot | -0.099 pp | -0.135 pp | 0.036 pp | 62.5 dB | 61.2 dB | 0.706 | 92.2 dBc |

At four corners the transistors hold 0.03 to 0.045 pp more gain error than the model. The
settling tail that the settle bench shows at the end of the hold (0.007 to 0.016 %) is part of it.
The model also does not carry the summing nodes' common mode, which moves by about 16 mV over the
staircase, through capacitances that differ between the halves. The model's offset (0.22 to
0.36 mV, from the halves' capacitance mismatch of 0.6 to 0.9 %) is of the transistors' size
(0.18 to 0.34 mV) but is no row. Its noise estimate (77 to 108 uV) runs 2 to 6 uV below the noise
row's, since it takes the OTA's input-referred density from a .noise run of the open-loop gain
point and carries it through a single-pole loop.

## Curves

Every curve below is drawn by scripts/datasheet_plots.py, which `make datasheet` calls after it has
made its runs, one `signoff sim signoff/kraal_hold.toml BENCH --corner CORNER` at a time. The PNGs
in doc/datasheet/ are generated files, so they are redrawn and never edited. The runs below were
made by `make datasheet` on commit 64dfe68, after `make layout extract`, so sh_core is the
extracted core. The tree held uncommitted edits to doc/ only, which is why each picture's bottom
line, which names its run, says "with local changes". The figures are those that the runs
printed, and they equal the figures of run ci1 wherever the Results table gives the same corner.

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
drawn here, enters the band latest (17.6 ns in run ci1).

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
gives -58.5 dBc at ss_cold and -77.3 dBc at tt (run ci1), where the model gives -64.1 and
-92.9 dBc. The model is compared with the transistors on the gain error alone, and its THD is
used only where the transistors' runs would be too long.

![THD against input frequency, model, ss_cold](datasheet/thd_model.png)

### Layout

The drawn core sh_core, 309.7 by 473.5 um, with the two Cs arrays and the hold load on the right.
doc/layout.md describes the floorplan.

![sh_core layout](sh_core_layout.png)
