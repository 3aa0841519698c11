# kraal-hold architecture

kraal-hold is the fully differential flip-around sample-and-hold in front of a 10-bit, 20 MS/s
pipeline ADC. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C in SKY130 1.8 V devices
and takes a 1.2 Vpp differential input with its common mode at vdd/2. The limits are the
specification's. The numbers below are our budgets, which keep margin under those limits.

## Operation

Each half has one sampling capacitor Cs. While clk is high the circuit samples (phase p1). The
signal plate of Cs (ap, an) follows the input through the input switch, the summing-node plate
(xp, xn) is held at vcmx through the bottom-plate switch, and a small switch pulls the OTA outputs
together so that the common-mode feedback parks them at vcmo. The bottom-plate switches open
first, on the falling edge of the advanced phase p1a, and that edge is the sampling instant. The
input switches open later, when p1 falls, and the charge they inject finds no path onto the
isolated summing node.

While clk is low the circuit holds (phase p2). The signal plate flips onto the output of its own
half, the summing node becomes the OTA's virtual ground, and the held charge gives
Vout,diff = Vin,diff / (1 + 1/(A0 beta)) with beta = Cs / (Cs + Cp). The same capacitor samples and
feeds back, so capacitor mismatch between the halves does not set the gain.

The next stage samples our output at the end of p2. We bring out buffered copies of p2 and of an
advanced phase p2a that falls before p2, each with its complement (p2o, p2ob, p2ao, p2aob). The next
stage closes its sampling switch on p2ao and opens it on the falling edge of p2ao, so it has
captured the output before p1 pulls outp and outn together. p2a rises after p2. The next stage's
reset and any other action must wait for p2o to fall.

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
   sh_flip:  ap ─[TGw p2]─ outp    an ─[TGw p2]─ outn    outp ─[TG p1]─ outn
   TGw: lvt TG with switched wells
   bench:    source 50 ohm per side ─► inp, inn     outp, outn ─► next stage (1 pF per side)
```

## Blocks and ports

Every block is one hand-written SPICE file in ip/. sh_core and the input leaves are drawn, and
each includes the files of its parts. The top files only wire the leaf blocks. The two input modes
have one top file each, and they differ only in the input leaf.

| Block | Ports | Contents |
|---|---|---|
| kraal_hold | vdd vss inp inn outp outn clk ibias p2o p2ob p2ao p2aob | top level of the transmission-gate mode, instances only |
| kraal_hold_boot | the same | top level of the bootstrapped mode, sh_input_boot in place of sh_input |
| sh_input | inp inn ap an p1 p1b vdd vss | input switches, one lvt TG with switched wells a side |
| sh_input_boot | inp inn ap an p1 p1b vdd vss | input switches, one bootstrapped NMOS a side |
| sh_core | vdd vss ap an outp outn vcmo vcmx vbp vbpc vbnc vbn vbcm p1 p1b p1a p1ab p2 p2b | OTA, SC CMFB, two Cs, bottom-plate switches, hold load |
| sh_flip | vdd vss ap an outp outn p1 p1b p2 p2b | flip switches and the output short |
| sh_clkgen | vdd vss clk p1 p1b p1a p1ab p2 p2b p2o p2ob p2ao p2aob | non-overlapping generator with advanced phases and the next stage's buffered copies |
| sh_bias | vdd vss ibias vbp vbpc vbnc vbn vbcm | mirrors and wide-swing cascode bias from the bench current |
| sh_vcm | vdd vss vcmo vcmx | poly divider with MIM decoupling |

| Pin | Direction | Meaning |
|---|---|---|
| inp, inn | in | differential input, common mode vdd/2, 0.6 Vpp per side |
| outp, outn | out | held output during p2. During p1 a small switch pulls them together, and at the slow corners part of the held difference remains when p1 ends |
| clk | in | 20 MHz, high samples, low holds |
| ibias | in | 20 uA sourced into the pin |
| p2o, p2ob | out | hold phase and complement, high while the output settles and is valid |
| p2ao, p2aob | out | advanced hold phase and complement, the fall of p2ao is the next stage's sampling instant |

## Clock phases

The bench clock is 20 MHz, 50 % duty, 0 to vdd with 100 ps edges, through 50 ohm.

| Interval | Budget |
|---|---|
| p1a falls before p1 (t_adv) | at least 0.3 ns at ff_cold, at most 1.0 ns at ss_hot |
| p2a falls before p2 | the same |
| gap between p1 and p2, either way (t_no) | at least 0.3 ns at ff_cold, at most 1.0 ns at ss_hot |
| skew of a phase against its complement | at most 50 ps |
| edges at the switch gates | at most 200 ps at ss_hot |
| hold window (p2 high) | at least 22.5 ns at ss_hot |

p1a is never high while p2 is high, and p2a never while p1 is high.

## Switches

The input and flip switches carry the signal. At ss_cold and 1.62 V a gate near mid-rail has about
0.81 V of drive, and body effect lifts the thresholds of standard devices to 0.9 V (n) and 1.0 V
(p), so a standard TG leaves a dead band in the middle of the signal range. These two switches are
therefore lvt devices whose bodies follow the driven terminal (the input for the input switch, the
OTA output for the flip switch), which keeps both thresholds near 0.7 V. The NMOS sits in its own
p-well over deep n-well and the PMOS in its own n-well.

A body tied to the driven terminal for good would forward-bias its junctions in the off state.
During p2 the input can swing to the other full-scale value while the plate holds the old one, for
example ap at 1.29 V and inp at 0.69 V at ff_hot, which puts 0.6 V across both junctions at 125 C.
The wells are therefore switched: each body joins the driven terminal only while its switch is on,
and goes to vss (p-well) or vdd (n-well) while it is off. The body switches are small standard
devices whose own junctions stay reverse biased.

### The bootstrapped input switch

The second input mode, kraal_hold_boot, has sh_input_boot in place of the TG pair. Each side is one
lvt NMOS (32/0.15 um, 8 fingers) whose gate is held at the input plus a boost voltage while p1 is
high, so its on-resistance no longer moves with the level (22.4 to 22.6 ohm at ss_cold on the
extraction) and the capacitance on the input pin hardly does (156.5 to 157.1 fF at ss_cold, most of
it wiring; 28 fF on the schematic), against 0.57 to 0.86 pF for the TG leaf (CI run ci10). The
switch sits in an isolated p-well over deep n-well. The well is tied to the input while the switch
is on and to the boost capacitor's bottom plate, which is then at vss, while it is off, so no
junction between the well and the held plate is forward biased in the hold.

| Device | Role |
|---|---|
| XCB, 30 x 30 um MIM | boost capacitor, about 1.85 pF, top plate (c0) on the boosted node |
| XCHG, PMOS in an n-well on the top plate | charges the top plate to vdd in the hold |
| XBRST, XHELD | hold the bottom plate at vss in the hold and at turn-on until the gate is up |
| XBIN | joins the bottom plate to the input once the gate is up |
| XBST, PMOS in an n-well on the top plate | joins the top plate to the gate while p1 is high |
| XCAS, XPULL, XPULLP | pull the gate into the bottom plate at turn-off, through a cascode with its gate at vdd |
| XTIE, XWELL | tie the well to the input while on, to the bottom plate while off |
| XOFF, XKICK, XHOLD, XCC, XPULLC | drive and steady the control node of XBST |

The gate is pulled into the bottom plate rather than into vss, so it never falls more than vdd
below the top plate. The switch is off 0.13 to 0.40 ns after p1 falls and before p2 closes the flip
switch at every corner, and its gate starts to fall only after p1a has opened the bottom plates, so
the advance still sets the sampling instant. The boost capacitor's top plate is the boosted node
because the bottom plate carries the MIM's substrate parasitic, which on the boosted node would
lower the boost and tie it to the input.

Three of our budgets for this leaf are not met. Every device should see at most 1.98 V across any two
of its terminals at ff, and over the record it sees 2.05 V at ff_cold and 2.08 V at ff_hot on the
drawn leaf (CI run ci10): p1 and p1b overshoot the rails now that they drive a few femtofarads, and
the leaf's control node is kicked past them by the same edges. The boost should stay at least
0.94 vdd, and the drawn leaf gives 0.938 and 0.934 at ff_cold and ff_hot, where the gate's and the
cascode node's wiring cost 1.6 points. The model does not follow this mode's THD, because what is
left once the switch is linear comes from the bottom-plate switch's turn-off and the hold, for
which the model has no term. doc/failures.md and signoff/pending give both.

The bottom-plate switches sit near vcmx, where a standard TG is driven hard. vcmx is 3/17 of vdd
(0.32 V at 1.8 V) rather than 0.4 V, because the PMOS pair's tail leaves saturation at ss_cold with
the higher level. The output short is a minimum lvt TG. At the slow corners it does not finish
within p1, so part of the held difference is still on the outputs when the next hold starts. The
CMFB switches are lvt TGs of 4/16 um with their bodies on the rails (tgate_lr), because the
outputs, vcmo, vcmfb and vbcm all sit near mid-rail, where a standard gate at ss_cold and 1.62 V
did not finish the refresh within its phase.

The common-mode feedback senses each output with Cc (0.25 pF) onto vcmfb, the gate of the CMFB
half of the OTA's NMOS sinks. A refresh capacitor Cr (0.49 pF) per side is charged to vcmo - vbcm
during p2 and sits across Cc during p1, so it never loads the outputs while they settle. With Cr
twice Cc the capacitors alone leave a third of the common-mode error after each period. The loop is
quick only while its references hold and little else sits on vcmfb:

- The CMFB half of the sinks is 19 units of 2/0.5 um, which puts about 0.26 pF of gate on vcmfb
  against the 2.9 pF of the 6/1.5 um units of the other half. Every move of the sinks' balance point
  comes back on the held common mode (1 + Cg/(2 Cc)) times over.
- Cr's top plates are refreshed to vbcm, a cascoded replica of the CMFB half in sh_bias (40 uA,
  0.25 pF) that feeds no OTA gate, rather than to vbn, so the outputs settle near vcmo and no
  refresh kicks the sinks.
- vcmo comes from a divider of short poly units (17 of about 0.94 kohm, about 4 kohm at vcmo) with
  only 0.25 pF, so each refresh kick is gone within the phase.
- vbpc and vbnc come from 40 uA branches, because from the rail start the outputs throw them by
  0.1 to 0.2 V and the replica follows them back.
- vbp comes from a branch three times as wide as a plain copy, and a start-up helper in sh_bias pulls
  vbp and vbpc down and lifts vbnc until vbn is up, so that after the supply ramp the outputs never
  sit at a rail.

From the operating point, where the outputs start near a rail, the lead-in of func leaves at most
0.44 of the error a period (ss_hot) on the extracted core. doc/failures.md gives each step and what
it cost.

## The OTA

The OTA is a folded cascode with a PMOS pair. Its hold-phase output noise is
2 gamma kT/(beta C_Leff) times a noise factor, so only the load and the noise factor can lower it.
The noise factor is one plus the other devices' noise over the pair's. The NMOS sinks lead it, so
they run in strong inversion (6/1.5 um units, gm/Id near 7) and the pair gets more current than the
cascode branches (480 uA against 280 uA a side), which shrinks every other share. The sinks still
carry the pair's current plus the branch's, so the differential slew rate is unchanged. Each
output carries 5.2 pF of MIM load, which buys the rest. vcmo sits at 9/17 of vdd, 48 mV above
mid-rail, because the NMOS stack needs more headroom than the PMOS one at ss_hot. `make review`
prints the split by group at ff_hot.

## Budgets

| Item | Budget | Why |
|---|---|---|
| Cs | 2.5 pF per side, cap_mim_m3_1 units | sampled noise 2kT/(beta Cs) of 75 uV rms differential at ff_hot |
| MIM orientation | top plate (c0) on the summing node | the metal3 bottom plate's substrate parasitic then loads a driven node |
| Cp at the summing node | as small as the pair allows | beta enters the hold noise and the loop time constant |
| load in hold, C_Leff | about 7 pF per side | 5.2 pF of hold load in the core, next stage, output parasitics, Cs Cp/(Cs+Cp), CMFB capacitors |
| OTA DC gain A0 | at least 60 dB at vcmo and vcmo ± 0.3 V, at ss_hot and ss_cold | gain error 1/(A0 beta) at most 0.11 % |
| OTA input gm | at least 4 mS at ss_hot | loop time constant C_Leff/(beta gm) near 1.6 ns |
| non-dominant pole | at least 3 times the loop bandwidth | phase margin at least 65 degrees |
| settling to 0.1 % | within 15 ns of the hold's start at ss_cold | leaves the rest of the half-period for the slow, hot corner |
| settling | 0.05 % within 16 ns of p2 rising at ss_hot | limit 0.1 % in the 22.5 ns window |
| hold noise 2 n gamma kT/(beta C_Leff) | at most 110 uV rms at 125 C | the other devices add about 5.5 times the pair's noise power |
| total noise | at most 135 uV rms on the schematic at every corner and crossing | limit 150 uV rms, with room for the drawn core |
| input TG resistance change over the range | at most 20 ohm at ss_cold | HD3 = omega Cs dR / 4 |
| flip TG resistance | at most 150 ohm at ss_cold | its pole stays above 5 times the loop bandwidth |
| THD, all terms | at most -62 dBc at the worst corner | limit -56 dBc |
| offset sigma | at most 2.2 mV at the OTA input | limit 4 mV at the S/H input |
| power at tt | at most 3.3 mW: OTA 2.7, the rest 0.4 | limit 4 mW |
| headroom at ss_hot, 1.62 V | each output cascode stack within 0.45 V of its rail | Vdsat grows with temperature |

## Benches

Every bench is a plain ngspice deck in benches/. It feeds the circuit from {vdd}, drives the inputs
through 50 ohm per side and the clock through 50 ohm with 100 ps edges, and loads each output with
the next stage: a TG and 1 pF of cap_mim_m3_1 per side, closed on p2a and reset to vdd/2 while p2
is low, driven from the p2o and p2ao pins and their complements. Transient benches run at least 40 clock periods before
any record and print the output common-mode drift over the record (cm_drift_mv). The held value is
read where clk rises, which ends the hold half-period. The bench's own load switch opens a few
hundred picoseconds later, and the charge it kicks back onto the outputs belongs to the next stage.

| Bench | Figure | What it does |
|---|---|---|
| func | err_max_mv | full-scale staircase of DC levels, held value against input |
| thd | thd_dbc | 9.0625 MHz, 1.2 Vpp, 64 held samples, post script FFT |
| settle | err_pct | steps to +FS and -FS, each after samples of the same sign, error at the end of p2 against a stretched hold |
| stab | pm_deg, cm_pm_deg | loop gain of the hold configuration and of the CM loop, after a transient |
| offset | vos_mv | zero input, held output over gain, 30 mismatch samples at tt |
| power | p_mw | supply current over whole periods, bias reference included |
| noise | vn_uv | .noise in hold plus the noise across Cs from .noise of the sampling configuration, a low estimate |
| startup | t_start_us | 1 us supply ramp from 0 V, clock running |

An AC or .noise run of a switched-capacitor circuit has no DC path through its capacitors. The stab
and noise benches therefore run a short transient first, read the voltage across each capacitor
that has no DC path, and hold it there for the operating point with a noiseless 100 Mohm resistor in
series with a DC source. The deck prints no figure unless its operating-point outputs are within
10 mV of the transient's.

The noise bench's sampled term is the noise across Cs in the sampling phase. In the hold the OTA
returns the summing node to its level, so the charge that the node's parasitic Cp held when p1a
opened moves onto Cs as well, and the held value carries it. The bench leaves that charge out, so
its sampled term is smaller than 2kT/(beta Cs) by beta^2 in power and vn_uv is a low estimate.

A hold-phase case with the input stepping full scale during p2 (at ff_hot) checks that the held
value ignores the input while the switch is off.

## Corners

tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V, -40 C) and
ff_hot (1.98 V, 125 C). Slow corners take high resistance and capacitance, fast ones low.
