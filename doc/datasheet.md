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

The input switches are a leaf of their own, and the IP comes in two modes that differ only in that
leaf: kraal_hold with sh_input (one lvt TG a side) and kraal_hold_boot with sh_input_boot (one
bootstrapped NMOS a side). `signoff run` ends with SIGNOFF OPEN on signoff/kraal_hold.toml,
signoff/kraal_hold_boot.toml and signoff/sh_input_boot.toml, and SIGNOFF PASS on
signoff/sh_core.toml and signoff/sh_input.toml (run ci10 below). Every binding row of the
specification is met at every corner in the transmission-gate mode, and so are our own common-mode
rows. The stretch row sfdr_model, which gates nothing, is missed at ss_cold in that mode and met in
the other. Open in signoff/pending: our row model_thd in both modes, and in the bootstrapped mode
our stress row and the leaf's boost row at ff, with our own power and settling budgets (see
Results). Only SIGNOFF PASS is signed off.

## Pins

The pins are those of the kraal_hold subcircuit in ip/kraal_hold.spice.

| Pin | Direction | Meaning |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | in | differential input, common mode vdd/2, 0.6 Vpp per side |
| outp, outn | out | held output while clk is low. While clk is high a small switch pulls them together, and at the slow corners part of the held difference remains when clk falls |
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

The figures below come from run ci10, `.ci/run` with an empty HOME on a clean clone of commit
474abf2, which builds the layouts and their extractions and then runs `signoff run` on each
configuration. In that run sh_core and the mode's input leaf are the extractions of their drawn
layouts with wiring capacitance, and sh_flip, sh_clkgen, sh_bias and sh_vcm, which have no layout,
are their schematics. signoff's own table words these rows as "met on the schematic" and its
values.csv names the netlist "schematic", although every deck of the run holds the drawn leaves as
the project's extractions (each run folder's cells.spice heads them "extracted by the project");
signoff/pending keeps the wording as a tool item. A limit is the specification's unless the row is
marked as the project's. The README has both modes side by side.

### Transmission-gate mode

| Row | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function_tt | mV | 0.6681 |  |  |  |  |
| function | mV | 0.6681 | 0.5664 | 0.7981 | 0.7003 | 1.069 |
| thd | dBc | -77.88 | -59.06 | -70.95 | -88.63 | -87.39 |
| settling | % | 0.00714 | 0.00295 | 0.01136 | 0.00676 | 0.01129 |
| phase_margin | deg | 81.80 | 81.18 | 82.38 | 81.03 | 81.86 |
| cm_phase_margin | deg | 84.18 | 79.29 | 83.64 | 84.41 | 84.97 |
| offset | mV | 1.380 | 1.338 | 1.333 | 1.437 | 1.434 |
| power | mW | 3.563 |  |  |  |  |
| noise | uV | 97.58 | 85.44 | 108.0 | 89.55 | 117.2 |
| startup | us | 0.225 | 0.275 | 0.275 | 0.225 | 0.225 |
| model_gain_error | pp | 0.00644 | 0.00978 | 0.0158 | 0.0082 | 0.00483 |
| sfdr_model (stretch) | dBc | 80.84 | 59.98 | 71.87 | 97.33 | 93.94 |
| hold_isolation (ours) | mV |  |  |  |  | 0.0006 |
| cm_settle_op (ours) | samples | 8 | 5 | 9 | 8 | 9 |
| cm_settle_ramp (ours) | samples | 5 | 6 | 6 | 5 | 5 |
| startup_rail (ours) | samples | 0 | 0 | 0 | 0 | 0 |
| cm_share (ours) |  | 0.3998 | 0.1262 | 0.4424 | 0.3738 | 0.3905 |
| model_thd (ours) | dB | 2.808 | 0.748 | 0.916 | 7.850 | 6.432 |
| input_ron (ours, sh_input alone) | ohm | 16.90 | 34.58 | 27.60 | 10.66 | 13.97 |
| function_drawn (ours, sh_core alone) | mV | 0.6766 | 0.5669 | 0.8069 | 0.7212 | 1.091 |

The figures that the settle bench prints beside its row, run ci10: t_settle_ns 13.11, 16.08,
18.05, 11.65 and 14.93 at tt, ss_cold, ss_hot, ff_cold and ff_hot. The settle bench steps to each
full-scale hold after a held sample of the same sign. After a full-scale sample of the opposite
sign, as with a near-Nyquist input, the hold starts further from its final value and ends with a
larger error and a later t_settle than these figures, and the settle bench does not measure that
case. Our own settling budget, 0.1 % within 15 ns of the hold's start at ss_cold and ss_hot, stays
missed, and our own power budget of 3.3 mW at tt (3.56 mW); both stand in signoff/pending. For the
same-sign holds that the bench measures, the specification's settling row is met with a wide
margin, because the half-period is 25 ns. With the input switches out of the core's layout its
wiring fell from 7.1 to 5.4 pF, which took about 0.5 ns off t_settle at the slow corners, and
the held value's change in the hold_isolation row from 0.046 to 0.0006 mV (run ci7 against ci10).

The noise row is the hold phase's output noise from .noise plus a sampled term, the noise across
Cs from .noise of the sampling configuration (vn_sampled_uv). The sampled term leaves out the
charge on the summing nodes' parasitic capacitance, which the held value also carries, so it is
smaller than the 2kT/(beta Cs) of the architecture by beta^2 in power, and the noise figures are
low estimates.

### Bootstrapped mode

| Row | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function | mV | 0.6595 | 0.5329 | 0.7755 | 0.6569 | 1.052 |
| thd (ours, at most -66 dBc) | dBc | -85.78 | -75.52 | -76.18 | -91.03 | -87.18 |
| hold_isolation (ours) | mV |  |  |  |  | 0.0532 |
| startup | us | 0.225 | 0.275 | 0.275 | 0.225 | 0.225 |
| power | mW | 3.516 |  |  |  |  |
| stress (ours, at most 1.98 V) | V |  |  |  | 2.047 | 2.077 |
| model_thd (ours) | dB | 11.69 | 20.00 | 2.017 | 17.91 | 6.977 |
| sfdr_model (stretch) | dBc | 97.51 | 95.57 | 78.24 | 109.0 | 94.22 |
| boost (ours, sh_input_boot alone, at least 0.94) |  | 0.9447 | 0.9460 | 0.9450 | 0.9376 | 0.9335 |
| hold_leak (ours, sh_input_boot alone, at most 0.3 mV) | mV | 0.011 | 0.0075 | 0.0179 | 0.008 | 0.016 |

Settling, noise, offset and both phase margins belong to the core and its load, which the two
modes share, and are judged in the transmission-gate mode, whose input switch puts the larger
off-capacitance on ap. The THD row of this mode reads the model bench's own 64-sample record, which
is the THD deck's record (the same source, clock, lead-in and reads). Its THD stays 9.5 dB under
our -66 dBc row and 3.5 dB under the -72 dBc aim at the worst corner. The stress row is missed
because the clock pins overshoot the rails and the leaf's control node follows them, and the boost
at ff because of the gate's and the cascode node's wiring (doc/failures.md).

## Model

kraalhold/model.py is the Python model of the sample-and-hold, numpy only. The model bench takes
its parameters at each corner from block runs on the extracted leaves: the input switch's
resistance over the input range and the bottom-plate switch's at vcmx, the capacitance on the
input pins and on the plates over the input range, the OTA's gain at vd = -0.6, 0 and +0.6 V in
its hold-phase load, its gm and largest output current, the capacitances at the summing nodes and
outputs at 1 MHz, and its input-referred noise from .noise. The transmission-gate leaf is swept at
DC and 1 MHz; the bootstrapped leaf, which conducts only once its capacitor is charged, in a
clocked transient, a level a period. The bench compares the model's hold-phase gain error (the
slope of held against input over a nine-level staircase, less one) with the same staircase on the
whole circuit, and the model's THD with the whole circuit's own 64-sample record of a full-scale
9.0625 MHz input. All figures are from run ci10.

| Mode, corner | Gain error, model | Gain error, transistors | Difference (at most 0.05 pp) | THD, model | THD, transistors | Difference (at most 2 dB) | A0 at vd = 0 | A0 at vd = -0.6 V | beta | R_on over the range |
|---|---|---|---|---|---|---|---|---|---|---|
| TG, tt | -0.054 pp | -0.060 pp | 0.0064 pp | -80.68 dBc | -77.88 dBc | 2.81 dB | 67.5 dB | 66.1 dB | 0.728 | 14.5 to 16.9 ohm |
| TG, ss_cold | -0.044 pp | -0.054 pp | 0.0098 pp | -59.80 dBc | -59.06 dBc | 0.75 dB | 68.9 dB | 67.3 dB | 0.746 | 17.6 to 34.6 ohm |
| TG, ss_hot | -0.109 pp | -0.093 pp | 0.0158 pp | -71.86 dBc | -70.95 dBc | 0.92 dB | 65.1 dB | 59.0 dB | 0.758 | 20.6 to 27.6 ohm |
| TG, ff_cold | -0.046 pp | -0.055 pp | 0.0082 pp | -96.50 dBc | -88.65 dBc | 7.85 dB | 68.1 dB | 67.5 dB | 0.695 | 10.0 to 10.7 ohm |
| TG, ff_hot | -0.109 pp | -0.113 pp | 0.0048 pp | -93.87 dBc | -87.43 dBc | 6.43 dB | 62.2 dB | 61.0 dB | 0.708 | 12.7 to 14.0 ohm |
| bootstrapped, tt | -0.054 pp | -0.060 pp | 0.0062 pp | -97.46 dBc | -85.78 dBc | 11.69 dB | 67.5 dB | 66.1 dB | 0.728 | 23.5 to 23.6 ohm |
| bootstrapped, ss_cold | -0.044 pp | -0.052 pp | 0.0080 pp | -95.52 dBc | -75.52 dBc | 20.00 dB | 68.9 dB | 67.2 dB | 0.746 | 22.4 to 22.6 ohm |
| bootstrapped, ss_hot | -0.108 pp | -0.092 pp | 0.0158 pp | -78.20 dBc | -76.18 dBc | 2.02 dB | 65.1 dB | 59.0 dB | 0.758 | 37.7 to 38.0 ohm |
| bootstrapped, ff_cold | -0.046 pp | -0.055 pp | 0.0088 pp | -108.94 dBc | -91.03 dBc | 17.91 dB | 68.0 dB | 67.4 dB | 0.695 | 16.6 to 16.7 ohm |
| bootstrapped, ff_hot | -0.108 pp | -0.113 pp | 0.0047 pp | -94.16 dBc | -87.18 dBc | 6.98 dB | 62.2 dB | 61.1 dB | 0.708 | 25.9 to 26.0 ohm |

The gain error (our row model_gain_error in the transmission-gate mode) agrees within 0.016 pp in
both modes. Where the input switch sets the THD, the transmission-gate mode at ss_cold and ss_hot,
the model's three terms (the switch's R_on(v) against the plate, the plate's capacitance beyond Cs
charged through the source and R_on, and the switch's own capacitance on the pins charged through
the 50 ohm source) put the model within a dB of the transistors. Where the switch does not, the
transistors keep a third harmonic of -76 to -91 dBc that the model lacks. The split of the
bootstrapped mode's record at ss_cold (doc/review_runs.md) puts 92 % of it in the step from the
plates to the charge on Cs at the p1a fall and 33 % in the hold, and two attempts at a model term
for it moved nothing (doc/failures.md, "The model's THD in the bootstrapped mode"). The
transmission-gate mode's gap at tt, ff_cold and ff_hot is likely the same term, with the second
harmonic of the drawn core's asymmetry (review finding M4) at the fast corners. Both model_thd rows
stand in signoff/pending.

The model's offset (0.19 to 0.37 mV, from the halves' capacitance mismatch of 0.11 to 0.16 %) is of
the transistors' size (0.20 to 0.36 mV) but is no row. Its noise estimate (82 to 113 uV) runs 3 to
5 uV below the noise row's, since it takes the OTA's input-referred density from a .noise run of
the open-loop gain point and carries it through a single-pole loop.

## Planted faults

The README lists the six planted faults and what caught each in run ci10. The bias fault also
moves the model's figures. On the circuit before the quick common-mode loop, whose mirror was 4 um
doubled to 8 um, at tt the model bench gave, without and with it: gm 5.85 and 10.06 mS, largest
output current 278 and 588 uA, A0 68.9 and 65.2 dB at vd = 0, settling time constant 1.96 and
1.16 ns, the model's gain error -0.041 and -0.057 pp against the transistors' -0.074 and -0.103 pp,
and SFDR 93.6 and 89.7 dBc (without: run ci1; with: `signoff sim signoff/kraal_hold.toml model
--corner tt` on a copy of commit a7bb2aa with the model bench's files and bench entry of commit
64dfe68 and the patch applied). The stretched-advance fault is caught at the slow corners only.
The lost advance, whose p1a falls with p1, is caught at tt, ss_cold, ss_hot and ff_cold, and at
ff_hot it gives 2.59 mV against the row's 6 mV (run ci10; 6.26 mV in run ci7, with the switches
inside the core's layout). The bootstrapped leaf's slip, every well device's body on the input, is
caught by its own short bench at tt, ss_hot and ff_hot (5.9, 85.1 and 86.0 mV against 0.3 mV) and
reads 0.03 mV at the cold corners, ss_cold and ff_cold.

## Bench lead-ins

Every transient deck starts from the operating point (the startup deck from 0 V) and reads its
first figure after a lead-in, in which the switched-capacitor common-mode loop settles. Before the
quick common-mode loop (doc/failures.md, "Common-mode loop slow from every start") the lead-in was
41 periods, and the loop needed all of them. Now it is 14 periods in func, thd, settle, stab, the
model bench's staircase and record, power and noise, 15 in holdiso (whose read was at rise 42), 11 in offset,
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
in doc/datasheet/ are generated files, so they are redrawn and never edited. The bench runs below
were made by `make datasheet` on a clean clone of commit f54d9de, after `make layout extract`, so
sh_core is the extracted core; each picture's bottom line names its run. The circuit of that commit
is the one of run ci7, and the figures equal ci7's at the same corners. The THD sweep's parameters
come from `make model-sweep` on a clean clone of commit 73a85b8, whose model is the one of run ci7.
The input switches have since left the core's layout for a leaf of their own, which moved these
figures a little (THD at ss_cold -59.06 against -58.92 dBc, t_settle_ns at ss_cold 16.08 against
16.63 ns, run ci10); the curves were not redrawn, and they are of the transmission-gate mode.

| Bench | Corner | Figures printed |
|---|---|---|
| thd | tt | thd_dbc -77.21, sfdr_dbc 77.624, worst_harmonic 3 |
| thd | ss_cold | thd_dbc -58.923, sfdr_dbc 59.087, worst_harmonic 3 |
| settle | ff_hot | err_pct 0.014656, t_settle_ns 15.182 |
| settle | ss_cold | err_pct 0.0054562, t_settle_ns 16.633 |
| stab | ff_cold | pm_deg 81.104, ugb_mhz 94.513, loop_gain_1khz_db 64.838, cm_pm_deg 84.4 |
| model | ss_cold | gain_err_delta_pp 0.028827, thd_delta_db 0.84104, sfdr_dbc 59.942 (the parameters of the THD sweep) |
| noise | ff_hot | vn_hold_uv 101.37, vn_sampled_uv 57.74, vn_uv 116.66 |

### Output spectrum

The spectrum of the 64 held samples of the THD bench, 29 cycles of a 9.0625 MHz full-scale input
at 20 MS/s, against the power of the fundamental. Harmonics fold back into the first Nyquist zone,
and their orders are marked. At tt the third harmonic leads.

![Output spectrum at tt](datasheet/spectrum_tt.png)

ss_cold is the worst THD corner, where the input switches have the least drive.

![Output spectrum at ss_cold](datasheet/spectrum_ss_cold.png)

### Hold-phase step response

The output short does not finish while clk is high at the slow corners. There it leaves part of
the previous held value on the outputs when clk falls, so a hold after a same-sign sample is a
smaller step than full scale and one after an opposite-sign sample a larger one. The picture shows
the +FS hold of the settling bench, which follows +FS samples, from 10 ns before clk falls, and
the error against the value that the output reaches in a stretched hold. Time counts from where
clk crosses vdd/2, as in the bench's t_settle_ns. Of the bench's same-sign holds, ff_hot has the
largest error at the end of the half-period in run ci3, and ss_hot in run ci7 (0.0154 against
0.0147 %). ss_cold is one of the corners of our own 15 ns budget for the 0.1 % band. ss_hot, not
drawn here, enters the band latest (18.53 ns in run ci7).

![Hold-phase step response](datasheet/settle_step.png)

### Loop gain

The loop gain T of the hold-phase differential loop at ff_cold, the corner with the least phase
margin. The loop is broken at the signal plates ap and an, and T comes from Middlebrook's double
injection.

![Loop gain at ff_cold](datasheet/loop_gain.png)

### Output noise density

The differential output noise density of the hold phase at ff_hot, the corner with the most noise.
The noise row adds the sampled term, a low estimate (see Results), to its integral. The 101.5 uV
in the title is the trapezoid sum over the plotted points, and the bench's own integral for the
same run is 101.37 uV. Below 100 kHz the density lies 4 to 5 dB above that of the circuit before
the common-mode loop's change (commit 64dfe68), where the sinks' share of the hold noise rose
(doc/review_runs.md).

![Output noise density at ff_hot](datasheet/noise_density.png)

### THD against input frequency

The Python model's THD over input frequency and amplitude at ss_cold, where both the model and
the transistors have their worst THD. `make model-sweep` runs the model bench at ss_cold, which
leaves the model's parameters from that corner's block runs in its run folder, and then runs
`python3 -m kraalhold.model` on them over ten frequencies from 1 to 10 MHz and four amplitudes,
each a coherent record of 4096 samples (odd cycle counts, so 9.0625 MHz becomes 9.0674 MHz and
10 MHz becomes 9.9951 MHz). The sweep is too long for CI and is not a row. The third harmonic
leads everywhere. It comes from the input switch, whose resistance changes from 17.6 to 34.6 ohm
over the input range at ss_cold, and from the capacitance that the switch and the plate load the
source with.

| Input | 0.3 Vpp | 0.6 Vpp | 0.9 Vpp | 1.2 Vpp |
|---|---|---|---|---|
| 1.0 MHz | -98.6 dBc | -87.1 dBc | -81.6 dBc | -78.6 dBc |
| 5.0 MHz | -84.6 dBc | -73.2 dBc | -67.7 dBc | -64.8 dBc |
| 9.07 MHz | -79.6 dBc | -68.1 dBc | -62.7 dBc | -59.8 dBc |
| 10.0 MHz | -78.8 dBc | -67.3 dBc | -61.9 dBc | -59.0 dBc |

At 9.0625 MHz and full scale the model gives -59.76 dBc at ss_cold and the transistors' own record
-58.92 dBc (run ci7), 0.84 dB apart. Before the loading terms the model gave -64.1 dBc there
(run ci1), 5.6 dB kinder than the transistors. At tt and the fast corners the model stays kinder by
3.4 to 8.6 dB (see Model), so the sweep stands for the slow corners only.

![THD against input frequency, model, ss_cold](datasheet/thd_model.png)

### Layout

The drawn core sh_core, 300.4 by 389.6 um, with the two Cs arrays and the hold load on the right,
and the two input leaves: sh_input, 64.4 by 131.1 um, and sh_input_boot, 65.7 by 154.8 um, with
its two boost capacitors above the switches. doc/layout.md describes the floorplans.

![sh_core layout](sh_core_layout.png)

| sh_input | sh_input_boot |
|---|---|
| ![sh_input layout](sh_input_layout.png) | ![sh_input_boot layout](sh_input_boot_layout.png) |
