Design review
=============

The plan was reviewed twice before design work started, each time by reviewers who had only the
specification and the plan and who worked concrete cases by hand. The first round (R1 to R7)
shaped the plan itself. The second round (V1 to V7) followed the change that switches the signal
switches' wells and brings out the next stage's phases. Two further cases (S1, S2) came from a
reading of the plan and are entered here because they held. The group N1 to N15 came from
measurements on the first cut, the drawn core, the model, the planted faults and CI's cost, and kept the
plan's blocks while moving its budgets, which the plan allows. P1 to P4 came from a review of the
plan's steps beyond the specification (the bootstrapped mode, the MDAC stage, the core drawn
again), by a reviewer who had the specification, the plan and the netlists as built. M3 and M4 were
measured on the built design and entered in the plan's review. B1 to B8 came from building the
input leaves and the bootstrapped mode, which the plan's section beyond the specification and its
review (P2, P4) had laid out, so no new architecture review was held for them. D1 came from
measurements of the built design against the documents' claims. Each row names the test or run that
covers it. A run named "schematic, tt" was made with ``signoff sim`` on the schematic at that
corner only; the whole set of corners is covered by ``signoff run`` in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - At ss_cold and 1.62 V a standard TG near mid-rail has 0.81 V of drive against thresholds
       of 0.9 V (n) and 1.0 V (p), so both devices are off over part of the signal range.
     - blocks thd, function, settling, phase_margin
     - Input and flip switches are lvt devices with bodies on the driven terminal while on.
       Sized from a conductance sweep at ss_cold.
     - ``make review`` (tg_sweep at ss_cold: input dR 16.6 ohm, flip at most 131 ohm), thd and
       stab rows
   * - R2
     - AC and .noise benches that pin node voltages leave both loops open at DC and put the
       outputs on a rail.
     - blocks phase_margin, cm_phase_margin, noise
     - The benches hold the voltage across each capacitor without a DC path (each Cs, each CMFB
       sense capacitor) with a noiseless 100 Mohm and a DC source, and print no figure unless the
       operating-point outputs are within 10 mV of the transient's.
     - the opcheck inside stab (kraalhold.stab) and noise, which fail the run when missed
   * - R3
     - A 150 V/us slew target costs 2.7 mW of OTA current and buys no settling time.
     - would break power
     - Slew at least 85 V/us at ss_hot, OTA at 2.0 mW. The noise redesign (N1) later raised the
       OTA to 2.7 mW within the 3.3 mW budget.
     - settle and power rows
   * - R4
     - With the bias current fixed, Vdsat grows from -40 C to 125 C, so headroom binds at
       ss_hot, and A0 drops at the swing ends.
     - can block thd at ss_hot
     - Stacks budgeted at ss_hot, A0 printed at vcmo and vcmo +- 0.3 V at both slow corners.
     - ``make review`` (ota_gain at ss_hot: 65.7 dB mid, 61.9 dB at the ends)
   * - R5
     - The current sources run at gm/Id near 8 to 15, so the noise factor is 2.3 to 3 or more,
       and sampled noise is 2kT/(beta Cs).
     - eats the noise margin
     - Cs 2.5 pF. The OTA noise factor came out far higher on the first cut, and N1 fixed it.
     - noise row
   * - R6
     - A switched-capacitor CMFB needs 30 to 40 periods from an arbitrary start.
     - can block thd, corrupts func and settle
     - 40 lead-in periods before every record, cm_drift_mv printed over the record.
     - func, thd, settle and offset print cm_drift_mv
   * - R7
     - Offset budget at the OTA input leaves no room at the S/H input after 1/beta.
     - minor
     - 2.2 mV at the OTA input.
     - offset row
   * - V1
     - Well-tie switches with their bodies on the rails share the mid-rail dead band at
       ss_cold, so the wells lag the input and dR grows to 34 to 39 ohm.
     - threatens thd
     - The tie devices sit in the wells they tie (n in the p-well, p in the n-well), so they
       have no body effect while on. The pull-downs to the rails stay standard.
     - tg_sweep at ss_cold, thd row
   * - V2
     - The output short, the CMFB switches and the bench's load switch sit near vcmo, which is
       in the dead band of standard TGs at ss_cold.
     - threatens settling and the CM loop
     - The output short and the bench load switch are lvt TGs with switched wells. The CMFB
       switches stay standard but were widened (10/20 and 4/8 um), since they only refresh
       small charges. Their refresh is judged by cm_drift_mv at ss_cold.
     - func and settle at ss_cold, cm_drift_mv
   * - V3
     - Bringing out p2 and p2a alone leaves the next stage without complements and loads our
       own phases with the pins.
     - medium
     - Four pins (p2o, p2ob, p2ao, p2aob) with their own buffers. p2a rises after p2. Held
       values are read where clk rises, before the load's switch opens.
     - every transient bench drives the next stage from the pins
   * - V4
     - The hold load may be nearer 1.8 pF than 2.5 pF, which lowers phase margin and raises
       hold noise.
     - medium
     - Measured instead of assumed. The stab row carries the margin at every corner.
     - stab row (schematic, run full3: 76.9 deg at tt, 72.5 deg worst at ff_cold; with the
       5.2 pF hold load on the extracted core, run full5: 81.0 deg at tt, 80.1 deg worst at
       ff_cold)
   * - V5
     - The offset row names no corner, so 30 samples at tt alone may not be the worst.
     - low
     - None. signoff runs a row with samples and no corners at the typical corner, which is the
       specification's statistic.
     - offset row
   * - V6
     - dR of 20 ohm alone gives -62.9 dBc against a -62 dBc total budget.
     - low
     - Input switch dR budget tightened to at most 12 ohm for the next pass. The first cut has
       16.6 ohm.
     - thd row
   * - V7
     - The input pair may not fit the 0.28 pF summing-node budget at gm/Id of 15.
     - low
     - Pair at 260 uA a side, 96/0.25 um, 0.12 pF of gate load at ss_hot on the first cut. The
       noise redesign took it to 342/0.35 um at 480 uA, since a lower noise factor was worth
       more than beta.
     - stab row (beta enters the loop gain)
   * - S1
     - Input switch wells tied to the input forward-bias their junctions to the held plate when
       the input swings full scale during the hold (0.6 V at ff_hot).
     - high
     - Wells switched: on the driven terminal only while the switch is on, on the rails while
       it is off.
     - holdiso row at ff_hot (input steps +FS to -FS during the hold)
   * - S2
     - The top level brings out no phase, so the next stage cannot know when to sample, and a
       separate generator may capture the collapsing output.
     - high
     - clk high samples and clk low holds. The next stage closes on p2ao and samples on its
       falling edge, which comes before p2 falls.
     - every transient bench drives its load from the pins
   * - N1
     - Hold-phase noise at ff_hot on the first cut, split by device from .noise: NMOS sinks 48 %,
       NMOS cascodes 18 %, PMOS cascodes 10 %, PMOS sources 9 %, input pair 8.7 % of 241 uV.
       Sinks and sources at 0.3 V of overdrive with a 1.5 times load gave 184 uV in all, while
       150 uV needed the hold part cut 3.2 times in power.
     - blocked the noise row
     - Sinks in strong inversion, the pair at 480 uA against 280 uA in the cascode branches,
       and 5.2 pF of MIM hold load a side. The noise factor fell from 11.5 to 5.3, and the hold
       part at ff_hot from 241 to 98.7 uV on the schematic.
     - noise row at every corner, ``make review`` (noise_split at ff_hot), doc/crossings.md
   * - N2
     - THD at ss_cold is all HD3 and is set while sampling: the charge on Cs at the fall of p1a
       already holds it, and the hold phase adds HD3 near -98 dBc. The input switch's
       capacitance and resistance swing over the range (0.44 to 1.30 pF, 19.6 to 34.4 ohm) and
       the 50 ohm source alone gives -66 dBc at the pins.
     - margin of the thd row
     - None in this design. A switch twice as wide gains 1 dB and wider flip switches gain
       nothing. The bootstrapped input switch that the specification names as a follow-on is
       the fix.
     - thd row on the extracted core
   * - N3
     - The settle figure err_pct is the drift between a normal hold and a hold stretched by
       175 ns, not a residue against the ideal value, so it says little about how fast the
       loop settles.
     - low
     - settle also prints t_settle_ns, the time from the start of the hold to within 0.1 % of
       the stretched hold's value, against our own budget of 15 ns at ss_cold.
     - settle bench (t_settle_ns)
   * - N4
     - kraalhold.stab broke the common-mode loop by editing the ota_fc instance inside
       sh_core's subcircuit, which the flat extracted netlist does not have.
     - blocked stability on the extracted core
     - The break finds the control input in either form of the core: the amplifier's instance
       in the schematic, or the transistors whose gate is on vcmfb in the extracted netlist.
     - tests/test_stab.py, stab row on the extracted core
   * - N5
     - Magic's extraction writes one device a finger (542 devices in the core), which made a
       thd run at ss_cold take 11.5 minutes against 2.5 on the schematic, far outside CI's
       30 minutes for the whole set.
     - blocked CI
     - make extract merges parallel fingers and writes each device back as w and nf, so each
       device keeps one mismatch draw over its whole area. signoff checks that netlist against
       the schematic and Magic's capacitance. The same thd run takes 3.3 minutes.
     - signoff/sh_core.toml (lvs, pex), tests/test_fingers.py
   * - N6
     - The deep n-well rings of the input switches were drawn with their tap off the ring, so the
       extracted rings floated. The transient benches ran, but the hold operating point of stab
       and noise was singular on the extracted core. LVS cannot see it, since the rings are no
       device's terminal in the schematic.
     - blocked stability and noise on the extracted core
     - The tap sits on the ring's own local interconnect, tied to vdd.
     - stab and noise rows on the extracted core at every corner
   * - N7
     - The drawn core's wiring capacitance slows the hold loop: on the extracted core the held
       value reaches 0.1 % 16.7 ns into the hold at ss_cold (17.6 ns at ss_hot), past our own
       budget of 15 ns, where the schematic takes 12.6 ns. The fold nodes, the clock lines, the
       tail and the outputs carry most of the difference, and output p couples to p1 and p1b
       five times more than output n does.
     - low: the settling row is met with 0.0161 % against 0.1 %
     - None yet. More gm costs power, which has 0.11 mW left in its budget, and a smaller hold
       load costs noise. Shorter fold-node wiring and a symmetric route of the outputs past the
       clock lines need a new floorplan of the amplifier rows. The budget stands in
       signoff/pending.
     - settle bench (t_settle_ns) on the extracted core, run full5
   * - N8
     - The model's known-answer test for the capacitor mismatch was to flip the gain error's sign
       with the mismatch's sign. In a fully differential stage the gain is even in the mismatch
       between the halves (swapping the halves swaps vd and vid alike), so the mismatch moves
       the offset, and the gain only in second order.
     - low: a test that could never pass
     - The model carries the mismatch as the offset term delta (vcm_out - vic) / s, and the test
       checks that a swapped mismatch flips the offset to its known value and leaves the gain
       error unchanged.
     - tests/test_model.py (test_swapped_mismatch_flips_the_offset_and_keeps_the_gain_error)
   * - N9
     - The model's first gain points measured A0 on a bare core at vcmo, while in hold the SC
       CMFB holds the outputs 20 to 50 mV lower and the outputs carry the flip switches, the open
       input switches and the next stage, whose leakage at 125 C takes a quarter of the gain.
       The model then missed model_gain_error at ff_hot (0.0667 pp), and with the small-signal
       gain at the swing's ends used as the large-signal gain it overshot at ss_hot.
     - blocked the model_gain_error row
     - Gain points at the staircase's own common modes, in the hold-phase load; large-signal gain
       as the chord of the incremental gain. doc/failures.md gives the runs.
     - model bench at every corner (model_gain_error row)
   * - N10
     - The model stays 0.03 to 0.045 pp short of the transistors' gain error at tt, ss_cold,
       ff_cold and ff_hot. The settling tail that the settle bench shows at the end of the hold
       (0.007 to 0.016 %) accounts for part of it; the summing nodes' common mode also moves
       by about 16 mV over the staircase, through capacitances that differ between the halves
       and between common and differential mode, which the model does not carry.
     - low: the row is met at every corner, with ff_cold the closest
     - None. Both terms would need block runs of their own (a doublet of the hold loop, the
       summing nodes' common-mode capacitance); the margin is recorded with each run.
     - model bench at every corner (gain_err_delta_pp)
   * - N11
     - Losing the advance of p1a. The row first read that the loss is caught by no row, from a
       copy in which XPH1's phase and advanced outputs were swapped. That is another change: in
       the clock generator p1a is the NOR of eb and pb, and a NOR falls on its first input to
       rise, so p1a can only fall with p1 when both inputs come after the p1 drivers. With p1a
       falling with p1 (1 ps after it at ss_cold, 858 ps before it with the advance) the input
       switches' channel charge lands on Cs, the held gain rises, and func's error is 21.2 mV at
       tt, 23.2 at ss_cold, 13.2 at ss_hot, 26.2 at ff_cold and 6.04 mV at ff_hot, against 0.63
       to 1.12 mV with the advance.
     - medium: the technique that sets the design apart needs a row that guards it
     - The lost advance is a planted fault of its own, tests/faults/advance_lost.patch (both
       advanced gates fed from the phase alone), caught by the function row at every corner.
       The stretched advance (advance_delay_4um) stays as the second clock fault.
     - [[fault]] advance_lost in signoff/kraal_hold.toml; func with and without the patch at the
       five corners on commit 7a23d7d
   * - N12
     - The start-up excursion and the slow common-mode loop. After the 1 us supply ramp both
       outputs sat at a rail for 5 or 6 held samples, and the held output common mode came
       within 2 mV of its final value only at the 26th clock rise at tt and the 49th at ss_cold;
       from the operating point it kept 0.82 (tt) to 0.93 (ss_cold) of its error after each
       period. Every transient bench waited about 40 periods for it, and t_start was 2.43 us at
       ss_cold.
     - medium: the startup row was met, but the loop set most of CI's time and left no room for
       offset at every corner
     - The SC CMFB with Cr 0.49 pF against Cc 0.25 pF and lvt refresh switches, the vcm divider
       in shorter units, the vbp branch three times as wide, and a start-up helper in sh_bias
       that pulls vbp and vbpc down and lifts vbnc until vbn is up (doc/failures.md gives each
       step and its trials). No held sample at a rail at any corner, the common mode within 2 mV
       by the 10th held sample from the operating point and the 8th after the ramp, t_start
       0.375 us at ss_cold. The share left right after the first overshoot, still 0.75 at
       ss_cold, was brought under 0.5 by the references of row M3.
     - rows startup, cm_settle_op, cm_settle_ramp, startup_rail and cm_share at every corner
       (CI run ci3); the lead-in study ls3 (datasheet, section on bench lead-ins)
   * - N13
     - The locked offset row names all five corners, 150 fixed-seed samples. With the benches'
       lead-in of 41 periods each sample cost about two minutes of CPU, and offset alone would
       have taken about three quarters of CI's simulated time, past its budget.
     - high: CI could not hold the row within its time
     - Once the common-mode loop was quick, every lead-in was cut to 14 periods (holdiso 15,
       offset 11, startup 29 held samples), each checked against the same deck with 34 and 41
       periods at tt and ss_cold (the offset deck also at ff_cold and ff_hot, with 31, 12 and 11
       periods, and at ss_hot; holdiso also at ff_hot): no figure moved by more than its
       resolution. A coarser time step for the offset deck (100 ps at most) was tried and not
       taken: it moved single samples by up to 0.04 mV. CI now takes 130 CPU-minutes with
       offset at every corner.
     - offset row at five corners in CI run ci3, and that run's CPU time (README); lead-in
       study ls3
   * - N14
     - THD at ss_cold, the thinnest margin of the specification's rows (-59.1 dBc against
       -56 dBc), split by recording the differential signal at every node of the path at each
       p1a fall in one THD run: the input pins carry -67.3 dBc of third harmonic and the plates
       -59.3 dBc, all of it lag, and the hold adds under 1 dB. The sampling network sets the
       figure: the input switch's R_on(v) against Cs and the plate's capacitance, and its own
       capacitance on the pins, charged through the 50 ohm source.
     - medium: the model, which carried R_on(v) alone, was 5.6 dB kinder than the transistors
       there, so its THD sweep in the datasheet was optimistic where it matters
     - The model gets both loading terms (N15). The bootstrapped input switch, which the plan
       takes as the next mode, removes the R_on and pin terms at their source.
     - THD decks with every node recorded at tt, ss_cold, ff_cold and ff_hot (doc/failures.md,
       "The model's THD against the transistors")
   * - N15
     - The model against the transistors on THD. With only R_on(v) it was 5.6 dB kinder at
       ss_cold and 11 to 19 dB kinder at the other corners. At tt and the fast corners the
       transistors' record also carries a second harmonic of -81 to -84 dBc, which the
       schematic lacks (-125 dBc at tt), from the drawn core's asymmetry (finding M4).
     - medium: the model's long records (the THD sweep, sfdr_model) need its THD to hold
     - The model bench sweeps the pin's and the plate's capacitance against the level at its
       corner, and the model charges both through the source (and the plate's through R_on).
       The bench runs its own 64-sample record, and the project row model_thd holds the
       difference within 2 dB. After three recorded attempts it is met at ss_cold and ss_hot
       (0.84 and 0.92 dB) and missed at tt, ff_cold and ff_hot (3.45, 8.57 and 6.07 dB, run
       ci7); the row stands in signoff/pending with its analysis. A term for the held common
       mode's bow met it at four corners but took model_gain_error past 0.05 pp, so it was
       taken out.
     - model_thd at every corner; tests/test_model.py (a constant capacitance gives no harmonic,
       twice its change gives 6 dB more HD3)
   * - P1
     - The MDAC stage on sh_core's OTA: 59.6 dB of A0 at the swing's end at ss_hot and a 1 pF pair
       on the summing node give a stage gain error of 0.3 %, and lifting beta with larger
       capacitors would load the sample-and-hold far beyond 1 pF per side.
     - would block the MDAC's gain row
     - The MDAC gets an OTA of its own (summing-node parasitic at most 0.25 pF, A0 at least
       70 dB at vcmo +- 0.3 V at ss_hot and ff_hot) with Cs + Cf at most 1 pF per side. Not
       built yet.
     - the MDAC's gain row and an OTA gain-over-swing run at both corners, once built
       (signoff/pending, mdac_stage)
   * - P2
     - The lost-advance fault in the bootstrapped configuration: the boosted gate needs 100 to
       300 ps to fall, so with p1a = p1 the bottom plate still opens first and the fault would not
       be caught there.
     - would block that configuration's CI
     - The lost advance is a fault of the transmission-gate configuration only (N11); the
       bootstrapped one gets a slip in its own leaf, its body left on the input while off.
     - [[fault]] advance_lost in signoff/kraal_hold.toml; the bootstrapped configuration's own
       fault once built (signoff/pending, bootstrap_mode)
   * - P3
     - The settling budget was set at ss_cold, but ss_hot is about a nanosecond slower on the
       extraction, and at the crossing of ff devices, 1.62 V and 125 C the schematic alone takes
       16.5 ns.
     - eats the settling margin
     - Budgets of 15 ns at ss_cold and ss_hot and 18 ns at that crossing on the extraction, with
       at most 3.0 pF of wiring in a core drawn again. Not met yet: 15.59 and 16.59 ns at ss_cold
       and ss_hot in CI run ci3.
     - the settle bench's t_settle_ns at ss_cold and ss_hot (signoff/pending, settle_budget)
   * - P4
     - Charge sharing at the bootstrap's turn-on: with a boost capacitor ten times the
       parasitics, Vboot falls to 0.88 vdd at the top of the range and moves R_on by 4 %.
     - minor
     - Boost capacitor at least 20 times the parasitics, Vboot at least 0.94 vdd over the range.
       Not built yet.
     - the switch sweep of sh_input_boot at ss_cold and ff_cold, once built (signoff/pending,
       bootstrap_mode)
   * - M3
     - Cr was refreshed against vbn, the gate line of half the sinks, and vcmfb carried about
       2.9 pF of sink gates against 0.5 pF of Cc, so each move of the sinks' balance point came
       back on the held common mode several times over. The refresh kicked vcmo, whose 3.9 pF
       came back at about 0.4 a period, and from the rail start the outputs threw vbpc and vbnc,
       whose 10 uA diodes came back at 0.5 to 0.6 a period. func.cm_share stayed at 0.75, 0.73
       and 0.66 at ss_cold, ss_hot and ff_hot.
     - kept our own row cm_share missed; the loop's tail set the lead-ins
     - Cr's top plates refreshed to vbcm, a cascoded 40 uA replica of the CMFB half that feeds no
       OTA gate; the CMFB sink halves as 2/0.5 um units (0.26 pF on vcmfb); vbpc and vbnc at
       40 uA; vcmo with 0.25 pF, so its kick is gone within the phase. cm_share 0.096 to 0.444
       on the extracted core, for about 0.18 mW (doc/failures.md, "Common-mode references moved
       by the refresh").
     - cm_share at every corner; func with every lead-in sample's bias voltages printed, on the
       extracted core at the five corners
   * - M4
     - The held output common mode moves with the differential signal, 12 to 15 mV between -FS
       and +FS in func on the extracted core against 0.12 mV on the schematic, so the drawn
       core's asymmetry makes it. Through the halves' mismatch its bow gives the held output a
       second harmonic of -81 to -84 dBc at tt, ff_cold and ff_hot.
     - no row of the specification; it sets the THD at the fast corners and part of the model's
       difference from the transistors (N15)
     - None yet. The core is to be drawn again with its halves mirrored and every clock line
       passing both outputs alike.
     - func's cm_drift_mv; THD decks with every node recorded at tt and ff_hot, extracted and
       schematic (doc/failures.md, "The model's THD against the transistors")
   * - B1
     - THD at ss_cold keeps 2.9 dB under its limit in the transmission-gate mode (-58.92 dBc), and
       both of its causes are the input TG: R_on(v) of 17.6 to 34.4 ohm in series with Cs, and
       0.43 to 1.30 pF of capacitance on the input charged through the 50 ohm source.
     - thinnest margin of the specification's rows
     - The input switches became a leaf of their own (sh_input, drawn, 16 devices), and a second
       mode, kraal_hold_boot, has sh_input_boot in its place: one bootstrapped lvt NMOS a side in
       an isolated p-well tied to the input while on, 22.4 to 22.6 ohm over the range at ss_cold
       and 156.5 to 157.1 fF on the input pin (0.57 to 0.86 pF for the TG), on the extraction. THD of that mode on the drawn leaves is
       -75.5 dBc at worst (ss_cold), against our -66 dBc row and -72 dBc aim. The
       transmission-gate mode keeps every row of the specification.
     - kraal_hold_boot's thd row at every corner (CI run ci10); sh_input's input_ron row
   * - B2
     - With the switch flat, what is left of the THD at ss_cold is the summing nodes at the p1a
       fall and the hold: the split of the record puts 92 % of the held third harmonic in the step
       from the plates to the charge on Cs (-76.5 dBc) and 33 % in the hold (-84.9 dBc). The model
       has no term for it, so it lies 7 to 20 dB under the transistors at four corners.
     - our row model_thd of the bootstrapped mode missed at every corner
     - None yet. Two attempts recorded (doc/failures.md, "The model's THD in the bootstrapped
       mode"): the flip switches' junctions in the plate's table, and the bottom-plate switch's
       resistance against its own voltage. The same term is the likeliest part of the
       transmission-gate mode's gap at tt (N15).
     - thd_split of both configurations at ss_cold, ss_hot and ff_cold (make review); model_thd
       (signoff/pending)
   * - B3
     - A bootstrapped leaf conducts only with its capacitor charged, which no operating point
       gives, so the model bench's DC and AC switch sweep cannot measure it.
     - blocks the model's coverage of the mode
     - The model bench sweeps such a leaf in a clocked transient, a level a period: R_on from
       1 mV across each switch late in the track half, the capacitances from a small ramp of pins
       and plates with nothing across the switches. On the transmission gate at tt it gives R_on
       within 0.1 % of the DC sweep.
     - model bench of signoff/kraal_hold_boot.toml at every corner
   * - B4
     - The plan's budget of at most 1.98 V across any two terminals of the bootstrapped leaf's
       devices at ff: p1 and p1b overshoot the rails now that they drive a few femtofarads, and
       the leaf's control node is kicked past them.
     - our row stress missed (2.05 V at ff_cold, 2.08 V at ff_hot)
     - Three attempts inside the leaf recorded (doc/failures.md); the rest needs the clock
       drivers that both modes share slowed or clamped for the lighter load. Not done.
     - stress bench of signoff/kraal_hold_boot.toml, gear integration, over the record
       (signoff/pending)
   * - B5
     - Charge sharing at turn-on (P4): the boost must stay at least 0.94 vdd.
     - minor
     - Boost capacitor 30 x 30 um, 62 to 75 times the gate and top-plate wiring. The boost is
       0.945 to 0.946 at tt, ss_cold and ss_hot on the extraction but 0.938 and 0.934 at ff_cold
       and ff_hot, where the gate and cascode wiring take 1.6 points. A larger capacitor needs two
       units a side, because the kit's generator draws at most 30 um a side.
     - boost row of signoff/sh_input_boot.toml (signoff/pending)
   * - B6
     - The slip of the bootstrapped leaf (P2): the switch's body left on the input while off,
       which forward-biases a junction to the held plate in the hold.
     - would hide a hold-phase leak
     - Planted fault boot_body_on_input (every well device's body on the input, schematic and
       layout alike), caught by the leaf's short bench: hold_leak rises from at most 0.02 mV to
       about 120 mV at ss_hot and ff_hot and 6.6 mV at tt. The window of that row starts 3 ns
       after p1 falls, past the isolated p-well's settling (doc/failures.md).
     - [[fault]] of signoff/sh_input_boot.toml
   * - B7
     - The switch must be off before p2 closes the flip switch, and its gate must not fall before
       p1a has opened the bottom plate.
     - would let the source drive the output, or move the sampling instant
     - The gate is pulled into the bottom plate through a cascode; it is off 0.13 to 0.40 ns
       after p1 falls, at least 124 ps before p2 (ff_hot), and starts to fall at least 0.33 ns
       after p1a.
     - scratch whole-circuit decks at the five corners on the leaf's schematic; func and the
       thd row of the bootstrapped mode on the drawn leaves
   * - B8
     - ngspice's trapezoidal rule rings on the lightly loaded clock pins of the bootstrapped mode,
       which gave the input +-50 uV steps and a false floor near -90 dBc at ff_cold.
     - pessimistic THD at the fast corners of that mode
     - The stress bench integrates with gear. The THD record keeps the default, as in the
       transmission-gate mode, so the fast corners' THD of this mode reads several dB high.
     - doc/failures.md, "False third harmonic from trapezoidal ringing on the clock pins"
   * - D1
     - Documents gave same-sign settling for every hold, a complete output short, and the noise
       across Cs as the whole sampled noise.
     - misleads users, no row missed
     - Claims narrowed, noise a low estimate.
     - no bench (settle holds are same-sign)
