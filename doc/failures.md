# Design failures

Each entry is a failure met while building the first cut, with its symptom, cause and fix, and the
run that showed it. Runs named "scratch" were single-corner ngspice decks outside the project.

## Clock generator advance too long at ss_hot

Symptom: with four long-channel delay stages, t_adv was 1.50 ns at ss_hot (budget 1.0 ns), p1
against p1b skew was 68 ps and p2a edges were 230 to 300 ps. Cause: the fall delay chain was two
stages longer than the advance needs. Fix: two stages of L = 0.4 um (p1) and 0.45 um (p2), with the
NOR, NAND and matching pass gates resized. Run: scratch clock bench at ss_hot and ff_cold, loaded
with the real switch instances.

## p2a advance too close to its minimum at ff_cold

Symptom: 0.316 ns of advance for p2a at ff_cold against 0.3 ns. Cause: the p2 driver is lighter
than the p1 driver, so its phase falls sooner after the shared chain. Fix: the p2 chain uses
L = 0.45 um, giving 0.356 ns. Run: scratch clock bench at ff_cold.

## Input switch dR above budget after scaling

Symptom: 48/360 um gave dR = 18.9 ohm in the sweep, where a unit-width sweep had predicted
17.3 ohm. Cause: the fingered devices' junction and access resistance do not scale exactly from one
unit. Fix: 52/440 um, 16.6 ohm. Run: tg_sweep at ss_cold.

## Phase skew after the input switch grew

Symptom: the p1a against p1ab skew reached 50.0 ps at ss_cold and then 52.5 ps at ss_hot. Cause: the
larger input switch gates loaded p1b more than p1. Fix: the NAND and pass gate were retuned, now
36 ps or less. Run: scratch clock bench at the slow corners.

## Well-tie switches in the dead band

Symptom: a second review of the plan showed that tie switches with rail bodies stop near 0.72 V
(n) and 1.0 V (p) at ss_cold, so the wells lag the input. Cause: body effect on the tie devices.
Fix: each tie device sits in the well it ties. Run: hand analysis in that review, then tg_sweep at
ss_cold.

## Input pair tail in triode at ss_cold

Symptom: with vcmx at 4/18 of vdd the tail current source had 0.02 V beyond Vdsat at ss_cold.
Cause: the PMOS pair's Vsg is largest cold, which lifts the tail node toward vdd. Fix: vcmx moved
to vdd/6 (0.3 V at 1.8 V). Run: ota_gain at ss_cold.

## CMFB switches off near mid-rail

Symptom: 1/2 um CMFB switches measured 250 to 790 kohm at 0.8 to 0.9 V at ss_cold, the refresh
failed and the output common mode sat 82 mV high. Cause: a standard TG near mid-rail at 1.62 V has
both devices near threshold. Fix: 10/20 um on the output and vcmo side, 4/8 um on the vcmfb and
vbn side. Run: scratch transient at ss_cold.

## Slew below budget with a large sense capacitor

Symptom: with Cc = 1 pF the hold load was about 3.5 pF and the slew at ss_hot was 70 V/us. Cause:
the CMFB sense capacitors load the outputs in hold. Fix: Cc = 0.5 pF and Cr = 0.15 pF, 86 V/us.
Run: scratch hold-loop transient at ss_hot.

## Cascode gate ripple

Symptom: vbnc rippled 150 mV peak to peak each period at ss_cold while the OTA slewed. Cause: the
NMOS cascode gates are a large capacitive load on a weak diode. Fix: MIM decoupling on every bias
output, now 40 to 55 mV, common mode. Run: scratch transient at ss_cold.

## Noise analysis aborted after a good operating point

Symptom: the noise bench's `op` converged within 0.7 mV of the transient, but `noise` aborted
with "Too many iterations without convergence". Cause: the input source named in `noise` had no
AC value. Fix: the source carries `ac 1`, and `delete all` before the analysis, since a `save`
list leaves the noise analysis nothing to save. Run: noise at tt.

## Operating point off at 125 C in the stab and noise benches

Symptom: at ss_hot and ff_hot the hold operating point missed the transient's outputs by 18.9 mV,
so stab and noise printed no figure. Cause: the held capacitor voltages were applied through
1 Gohm, and the off switches' junction leakage at 125 C drops volts across it at DC. Fix: 100 Mohm,
whose corner with 2.5 pF (640 Hz) stays below the 1 kHz start of the sweeps. Run: the first whole
signoff run, stab and noise at ss_hot and ff_hot.

## Held value above the final value

Symptom: the held value at the end of a normal hold was 0.8 % above the value reached in a hold
stretched to 175 ns (settle at tt: err_pct = 0.82), and func at tt showed a gain of 1.007. Cause:
the benches read the output at the 50 % point of p2ao's fall, while the next stage's switch was
opening and kicking its channel charge, which depends on the signal level, back onto our outputs.
Reading 50 ps before p2ao reaches 95 % still caught the start of that kick at ss_cold (0.13 %),
because the load's PMOS gate moves first. Fix: the held value is read where clk rises, which ends
the hold half-period and comes before the load's switch moves. Run: settle at tt and ss_cold,
schematic, with the outputs dumped around the edge.

## Output noise above the limit at every corner

Symptom: 249 uV rms at ff_hot against 150 uV, and 185 to 245 uV at the other corners. At ff_hot
the hold phase gave 241 uV and the sampled kT/C 64 uV. Cause: in the hold phase the folded
cascode's NMOS sinks (gm/Id 12.3, 48 % of the power) and the cascodes and PMOS sources behind them
added about 10 times the input pair's noise power, where the plan's review had budgeted a noise
factor of 2.3 to 3. Fix: the sinks went into strong inversion (units of 6/1.5 um in place of
18/1.5 um), the pair got more current than the cascode branches (480 against 280 uA a side), and
each output got 5.2 pF of MIM hold load. The split by group is printed by `make review`. Runs: full3
(signoff run on the schematic, noise at all five corners) for the symptom, then noise at ff_hot with
`signoff sim` on working copies of each step: 160 uV with 2 pF of load and the first strong-inversion
sinks, 131.5 uV with 4 pF and 380 uA branches (commit eb06531), 115.9 uV with the present design.

## NMOS stack out of headroom with strong-inversion sinks

Symptom: with sinks of 4/1.5 um units, ota_gain at ss_hot showed the sink 67 mV inside triode and
A0 of 52.5 dB at vcmo and 48.7 dB at the swing ends. Cause: the sinks' Vdsat rose to 0.31 V at
ss_hot while vbnc, from its old diode, still set the sink's Vds for a Vdsat of 0.11 V. Fix: 6/1.5 um
units (Vdsat 0.25 V at ss_hot), a vbnc diode of 0.5/0.8 um, and vcmo raised to 9/17 of vdd, which
gives the NMOS stack 48 mV more at 1.62 V. The ends came back to 60.0 dB, and to 61.6 dB once the
pair carried more of the current. Run: ota_gain at ss_hot and ss_cold on working copies.

## Settling at the edge of its budget with a symmetric current split

Symptom: with 380 uA in both the pair and the cascode branches and 4 pF of load, settle at ss_cold
reached 0.1 % 14.8 ns into the hold against our 15 ns. Cause: a larger load with the same pair
current lengthens both the slew and the linear part. Fix: the pair takes 480 uA and the branches
280 uA at the same total current, which raised gm by a fifth. The larger 5.2 pF load then settles
in 12.5 ns. Run: settle at ss_cold (t_settle_ns) on commit eb06531 and on the present design.

## Extracted core too slow for CI

Symptom: with signoff's own extraction of the drawn core, thd at ss_cold took 11.5 minutes against
2.5 minutes on the schematic, and one func corner about 6 minutes, which put the whole run far
past CI's 30 minutes. Cause: Magic writes one device a finger, 542 transistors in the core where
the schematic has 50. Fix: make extract runs Magic on the flattened core with parallel fingers
merged and kraalhold/fingers.py writes each merged device as one w and nf, 111 devices with the same
capacitors. signoff checks that netlist against the schematic. thd at ss_cold now takes 3.3
minutes and the sh_core configuration 4 minutes in place of 24. Run: thd at ss_cold with each
netlist, signoff run signoff/sh_core.toml before and after.

## Isolated p-wells apart from their taps in a hierarchical extraction

Symptom: the first merged extraction did not match the schematic: the input switches' lvt NMOS
bodies came out as nets of their own (xsip_mn_0/vsubs and five more). Cause: extracted cell by
cell, the substrate of each generator cell inside the deep n-well is a separate node from the
p-well taps in the parent. Fix: layout/extract.tcl flattens the core before extracting. Run:
signoff sim thd at ss_cold, which refused the netlist.

## Deep n-well rings floating in the extraction

Symptom: on the extracted core, stab and noise stopped at the hold operating point, which missed
its target by 148.9 mV, and ngspice reported a singular matrix at the node
xdut.xcore.dw_n500_300#, while the transient benches ran. Cause: the tap meant to tie each deep
n-well's ring to vdd was drawn 0.4 um to the right of the ring's local interconnect, so the rings
were nets of their own with nothing but junction capacitance on them. A transient still finds a
solution through those capacitances; a DC operating point does not. LVS did not see it, because
the rings are not device terminals in the schematic. Fix: layout/sh_core.tcl puts the tap on the
ring's own local interconnect, which the generator draws 0.03 um outside the well's box. Runs:
full4 (signoff run signoff/kraal_hold.toml on commit 471b5ae) for the symptom; then stab at ff_cold
and ss_cold and noise at ff_hot and ss_hot with `signoff sim` on the extracted core, which all met
their rows.

## Settling budget missed on the extracted core

Symptom: on the extracted core the held value reached 0.1 % of its final value 16.7 ns into the
hold at ss_cold, and 17.6 ns at ss_hot, against our own budget of 15 ns at ss_cold and 12.6 ns on
the schematic. The settling row itself is met, with 0.0161 % at worst against 0.1 %. Cause: the
core's wiring capacitance, 7.3 pF over all its nets, lowers the hold loop's unity-gain frequency
at ss_cold from 96.3 MHz (schematic) to 80.9 MHz (extracted), and the phase margin from 82.1 to
80.3 deg. The same deck run on the extracted netlist with its 357 wiring capacitors removed settles
in 11.9 ns. Removing only those on one group of nets gave back 1.1 ns for the fold nodes (about
390 fF each, 73 fF of it between the two), 0.9 ns for the clock lines, 0.7 ns for the tail node
and 0.7 ns for the outputs (about 650 fF each, half of it to vss), and nothing for the summing
nodes, the bottom plates, the PMOS cascode sources or the bias lines. The output p also couples to
p1 and p1b five times more than the output n does (6.6 and 5.4 fF against 1.1 and 1.1 fF). Fix:
none yet; the budget stands in signoff/pending. Runs: settle at ss_cold in run full5 (extracted)
and with `signoff sim signoff/kraal_hold.toml settle --corner ss_cold --schematic` on commit
b4659aa (schematic), stab at ss_cold the same way, and the full5 settle deck at ss_cold rerun
with ngspice on copies of its netlist with each group of wiring capacitors removed, outside the
project.

## Model gain points far from their targets

Symptom: the first block run of the model bench put the summing nodes and vcmx below ground (vcmo
read -0.86 V) and the gain points at 0.06 V where 0.6 V was asked, with open-loop gains near 1.
Cause: the bench drives each OTA's summing nodes from a slow servo on the output. With the drive
unlimited, the operating point of the +-0.6 V points found a solution in which the servo pulled
the summing nodes far below ground and forward-biased the switch junctions on vcmx. Fix: the drive
is limited to +-50 mV by a tanh, and the gain is taken from the AC voltage between the summing
nodes, not from the servo's own node. Run: `signoff sim signoff/kraal_hold.toml model --corner tt`
on the first cut of kraalhold/modelbench.py (not committed) and again after the fix.

## Model capacitances moved by their own reference

Symptom: the model bench measured 2.25 and 2.95 pF for the two sampling capacitors and -7.1 pF of
load, where the layout holds about 2.6 pF a side. Cause: the short-circuit core took its output and
summing-node levels from sources that copied v(vcmo) and v(vcmx), and those divider nodes move with
the 1 MHz drive, so every drive carried a common-mode part into both summing nodes. The load's
sign was also taken the wrong way round. Fix: the levels are constants from the transistor
staircase, and the load is the current out of the driving source. Run: the short deck at tt, run
by hand in the model bench's run folder, before and after.

## Model gain error apart from the transistors at ff_hot

Symptom: model_gain_error missed its limit at ff_hot with 0.0667 pp (model -0.068, transistors
-0.135 pp), while it held at the other corners. Cause: the gain points measured A0 on a bare core
with the output common mode at vcmo. In hold the SC CMFB holds the outputs 20 to 50 mV below vcmo,
and the outputs carry the flip switches, the open input switches and the next stage, whose
leakage at 125 C loads them. A reading of the summing nodes in the staircase gave the OTA 1225 of
gain in the circuit at ff_hot, against 1550 to 1800 at the gain points. The same gain points with
the hold-phase load gave 1154 to 1336, and without the next stage 1343 to 1579. A staircase with
twice the hold time moved the transistors' gain error only from -0.135 to -0.128 pp, so the gap
was static and not settling. Fix: each gain point sits at the input and output common modes that
the staircase holds at its level, with the flip switches, the input switches open to a source at
that level, and the next stage on its outputs. A second change takes the large-signal gain as the
chord of the incremental gain (1/A averaged from 0 to vd), since the three points give the
small-signal gain, which falls fastest at the swing's ends; without it the model gave -0.141 pp
at ss_hot against -0.096 pp on the transistors. Runs: `signoff sim ... model --corner C` at every
corner on the uncommitted steps in clones of the project: first cut ff_hot 0.0667 pp; with the
common modes ff_hot 0.0539 and ss_hot 0.0512 pp; with the hold-phase load all five met, ss_hot
0.0451 pp the worst; with the chord, recomputed from the same runs' parameter files, ff_cold
0.045 pp the worst and ss_hot 0.011 pp.

## Model bench stopped by gmin-stepping warnings

Symptom: the model bench failed at ss_hot (staircase) and at ff_hot (short-circuit deck) with
"Dynamic gmin stepping failed", while the same circuits ran in the other benches. Cause: the
bench took every log line with "failed" in it for a failed simulation, but ngspice prints that
warning on its way to an operating point and then finds one by true gmin or source stepping.
Fix: only lines that start with "error", and "aborted" or "too small", count, and every value
that the bench reads must still be present and finite. The shared runner, kraalhold.spice, now
applies that rule to the stability bench too, which had looked for error lines alone. Runs:
`signoff sim signoff/kraal_hold.toml model --corner ss_hot` and `--corner ff_hot` on the
uncommitted first cut, then again after the fix, which met the row at both.

## Common-mode loop slow from every start

Symptom: every transient bench waited about 40 periods for its common mode. From the operating
point the held output common mode kept 0.82 of its error after each period at tt and 0.89 to 0.93
at ss_cold; after the supply ramp the outputs sat at a rail for 5 or 6 held samples, and start-up
took 2.38 to 2.43 us. Cause: four parts, found one after the other. (1) The refresh capacitor Cr
(0.15 pF) against the sense capacitor Cc (0.49 pF) leaves Cc/(Cc + Cr) = 0.77 of the error by
itself. (2) At ss_cold the refresh switches, standard gates of 10/20 and 4/8 um near mid-rail at
1.62 V, had not finished the transfer when their 25 ns phase ended (benches/tg_sweep.sp: a 4/8 um
standard gate reads 189 kohm at 0.85 V there). (3) Each refresh draws Cr times the error from vcmo,
whose divider (17 units of 0.69/7 um, about 16 kohm on 3.9 pF) took more than a period to put it
back, so part of the error came back each period. (4) From 0 V the bias block's mirrors charged
about 30 pF on vbp and 10 pF on vbpc with their own 20 and 10 uA, so the OTA's sinks came up late
and the common-mode loop ran the outputs to a rail meanwhile. Fix: Cc 0.25 pF and Cr 0.49 pF
(a third left by the capacitors); every CMFB switch an lvt gate of 4/16 um with the PMOS at
0.35 um (at most 2.09 kohm from 0.45 to 1.15 V at ss_cold); divider units of 0.69/0.875 um
(113 uA at tt, 0.15 mW more); and a start-up helper in sh_bias that pulls vbp and vbpc down
until vbn is up. Trials that did not serve: larger capacitors at the same ratio (Cc 0.5 and
Cr 1 pF, or 1 and 2 pF) left 0.65 to 0.80 a period, because Cr then draws more from vcmo and vbn
(with ideal references they settled in 6 periods); a stiffer vbn alone made it worse; divider
units of a quarter and a sixth of the old length left 0.54 and 0.49 to 0.50 at tt; a smaller
vbnc capacitor (0.5 pF) still left 2 held samples at the rail; an NMOS from vdd to vbnc gated by
a divider tap cleared the rail but leaked 427 nA into vbnc at ff_hot (+9.9 mV), and 54 nA with a
lower tap, which left a sample at the rail. Runs: func with the lead-in at 30 periods and the
startup bench at tt and ss_cold on copies of the tree, one per trial; the helper's off state from
an operating-point deck of sh_bias at all five corners (su at 9 to 26 mV, bias voltages unchanged
to 10 uV, 0.3 to 1 uA more supply current).

## Slow common-mode tail at ss_cold

Symptom: with the fixes above, the common mode at ss_cold still kept 0.88 to 0.89 of its error a
period in the last samples before the staircase, where tt kept 0.45 to 0.48. Cause: vbp, which
carries about 30 pF of OTA gates, was driven by XM1's 20 uA alone. Each common-mode correction
kicks vbp through the OTA's PMOS sources, and at ss_cold it came back at about 0.7 a period, so
the loop followed it. Fix: the vbp branch three times as wide (XM1 and both PMOS of the branch,
60 uA), which costs 40 uA. Trials: the vbpc branch three times as wide left 0.914, the vbpc and
vbnc branches together 0.909, the vbp branch 0.733 on the pair right after the first overshoot
and 0.43 to 0.54 after it. Runs: func at ss_cold with a lead-in of 30 periods, on copies of the
tree, one per trial.

## The wider vbp branch in another model bin

Symptom: the three-times vbp branch raised the power at tt from 3.35 to 3.65 mW, where its own
40 uA accounts for 0.07 mW. Cause: XMP1 and XMP1C were drawn as one finger of 144 um and XM1 as
one of 12 um, while the OTA's fingers are 48 um and XM0 is 4 um. The kit bins its models by the
finger's width, so the copies landed in other bins, vbp came out 5.6 mV lower at tt and every OTA
current rose by about 9 %. Fix: three fingers each (nf=3), which gives back vbp to 1 uV and the
bias branch's 40 uA alone (3.42 mW at tt). Runs: an operating-point deck of sh_bias at tt, and
the power bench at tt on copies of the tree with one finger and with three.

## One held sample at the rail after the supply ramp at ss_cold

Symptom: with the wider vbp branch the first held sample after the ramp at ss_cold sat at
1.54 V on both outputs (rail_samples 1), where the narrower one had none. Cause: at ss_cold and
-40 C the bias only comes alive in the last 100 ns of the ramp. Once su rises, the helper pulls
vbp and vbpc down at once, and the PMOS side of the OTA conducts while vbnc, fed by XMP3C's
10 uA into its 2 pF and the NMOS cascode gates, is still near 0.1 V. Fix: XSUC, a follower
from vdd gated by su, lifts vbnc while the helper is on. With the helper off it moves vbnc by
under 1 uV at every corner. The first sample at ss_cold is now at 1.48 V, the rail count zero at
every corner. A follower on vbn instead left the sample at 1.59 V, and one on each of vbn and
vbnc at 1.56 V. Note that the kit's card for XSUI's 0.42/20 um PMOS has a negative Pclm at ss and
-40 C, which BSIM4's parameter check rejects when ngspice runs a copy of the deck without
`set ng_nomodcheck`; signoff sets it for every run. Runs: startup at the five corners on copies
of the tree, one per trial, and the same deck re-read at every clock rise from 0.3 us.

## Sampling operating point off at the hot corners

Symptom: the first whole CI run after the quick common-mode loop (run ci2) stopped the stability
and noise benches at ss_hot and ff_hot: the sampling configuration's operating point missed the
transient's outputs by 11.3 and 12.1 mV, past the benches' 10 mV check, so phase_margin,
cm_phase_margin and noise gave no value there. The transient itself had settled (cm_drift_mv 0.29
and 0.39). Cause: both benches hold the CMFB capacitors' voltages through 100 Mohm and a DC
source. The refresh switches are now lvt, and the off ones leak at 125 C about 0.1 nA into
vcmfb, which the 100 Mohm turns into a shift of the sampling operating point (the hold
configuration, where other switches are off, missed by 0.25 to 2.5 mV only). Fix: 10 Mohm for the
CMFB capacitors in the sampling configuration, whose corner with Cc and Cr (0.74 pF) is at
21 kHz, three decades below that loop's unity-gain frequency. The misses are now 1.45 mV (ss_hot)
and 2.38 mV (ff_hot), and at tt cm_pm_sample_deg moves from 85.704 to 85.683 deg and vn_uv not at
all (94.389 uV). Runs: CI run ci2 on commit 98977e2, then stab and noise with `signoff sim` at tt,
ss_hot and ff_hot on copies of the tree with the fix.

## The share at the first overshoot

Symptom: with every fix above, func.cm_share, the largest share of the output common-mode error
left after one period over the lead-in, stays at 0.752 at ss_cold, 0.731 at ss_hot and 0.657 at
ff_hot, against our target of 0.5 (CI run ci3), while tt keeps 0.201 and ff_cold 0.278. Cause, as
far as it was traced: func starts from the operating point, where the outputs sit near a rail
(44 mV at ss_cold, 1.62 V at ss_hot, 1.95 V at ff_hot) because the switched-capacitor loop has no
DC point of its own. The recovery overshoots once, and the largest ratio is the pair at that
overshoot: at ss_cold 71 mV and then 53 mV, after which the error falls by 0.54 to 0.42 a period.
Over those periods at ss_cold vbn and vcmo, the nodes from which Cr is refreshed, rise by 60 and
23 mV and vbnc by 82 mV; at ss_hot the outputs' fall pulls vbpc down by 182 mV, and vbpc comes back
through its weak diode at about 0.6 a period, which the common mode follows. Trials, each on top
of the kept circuit, with func's lead-in at 24 periods: the vbpc branch three times as wide left
0.752 (ss_cold), 0.638 (ss_hot) and 0.743 (ff_hot); the vbpc and vbnc branches three times as wide
left 0.725, 0.428 and 0.223, for 40 uA more; 3.9 pF on vbn in place of 1 pF, with the wider
branches, left 0.770, 0.293 and 3.27 (0.603 at tt), and alone 0.794, 1.567 and 0.886, because vbn
then comes back more slowly than the loop. None was kept: the one that helped at the hot corners
leaves ss_cold missed, costs power past our own budget, and would need every row and the lead-in
study run again. What is left to try: refreshing Cr against a reference of its own rather than
vbn, or a smaller refresh share while the error is large. Runs: func with each clock rise's held
common mode and bias voltages printed, at ss_cold and ss_hot, and func at ss_cold, ss_hot and
ff_hot (with tt and ff_cold for the 3.9 pF trial), each on its own copy of commit c3b0b26.

## The model's THD against the transistors

Symptom: the model's THD was 5.6 dB kinder than the THD bench at ss_cold (-64.1 against
-58.5 dBc at b681ffe) and 11 to 19 dB kinder at tt, ff_cold and ff_hot, where the transistors give
-75.9, -83.4 and -81.9 dBc (CI run ci3). The model bench now runs its own 64-sample record at its
corner and holds the difference (model_thd, at most 2 dB).

Cause: the record at each node of the sampling path, taken at every p1a fall in one THD run
(the tool notes, section "Finding where distortion comes from"), splits the held third harmonic. At ss_cold
the input pins already carry -67.3 dBc and the plates -59.3 dBc, all of it lag (79 to 91 deg), so
the sampling network sets the figure. Two parts of it were missing from the model. The input
switch loads inp with 0.73 to 1.00 pF at ss_cold (0.94 to 1.04 pF at tt) against the level, and the
plate ap carries 0.2 to 0.8 pF beyond Cs (0.64 to 0.78 pF at tt) from the flip switch and the input switch's far side, whose
current passes the source and R_on but not the bottom-plate switch. At tt, ff_cold and ff_hot the
held record has a second harmonic of -81 to -84 dBc that neither node before the hold carries
(-106 to -115 dBc at the input pins). The same decks on the schematic give -125 and -118 dBc for it
at tt and ff_hot, so it comes from the drawn core's asymmetry (review finding M4). The transistors'
staircase bends the same way (-2.1e-4 /V of curvature at tt), and the held common mode bows by
8 mV over the staircase.

Attempts, each model at every corner against the transistor THD of CI run ci3:
1. The source-loading term (the pin's capacitance, swept at the corner, charged through 50 ohm)
   alone left the model 11.6, 4.1, 5.2, 22.1 and 11.5 dB kinder at tt, ss_cold, ss_hot, ff_cold and
   ff_hot.
2. With the plate's capacitance beyond Cs charged through the source and R_on as well: 4.8, 0.6,
   2.2, 13.1 and 11.4 dB.
3. With the held output common mode against the level (a parabola through the staircase's three
   levels) in the mismatch term as well, model bench runs mb on commit 1f88fbf: 3.35, 0.62, 2.13,
   2.68 and 2.92 dB. The model's staircase then bent by -2.0e-4, -0.9e-4 and -1.8e-4 /V at tt,
   ss_cold and ff_hot against the transistors' -2.1e-4, -1.1e-4 and -2.0e-4 /V, so the term
   carries the second harmonic. After the common-mode loop's change (run ci6, commit
   f54d9de) it met the row at four corners (tt 2.60 dB). Its linear part, though, moved the
   model's gain error away from the transistors' (model_gain_error 0.0512 pp at ff_cold in run
   ci6, past the specification's 0.05 pp, against 0.0267 pp without it), because that part has the
   sign opposite to the gap that review row N10 describes. The term was taken out again.
The first two were evaluated with kraalhold.model on the parameter files of model bench runs on
commit 7a23d7d, with the capacitance tables of the same switch deck run by hand. Without the third
term, on the parameter files of run ci6, the model is 3.45, 0.84, 0.92, 8.57 and 6.07 dB from the
transistors' record, so the row stays pending (signoff/pending): at tt
the sampled charge carries -78.2 dBc of third harmonic against the model's -80.9 dBc, the
difference a term near -88 dBc at 133 deg that neither loading term explains. In run ci7, after
the common-mode loop's change, the THD row's records give at tt a third harmonic of -77.6 dBc
(model -80.8 dBc) and a second of -89.4 dBc, and at ff_cold and ff_hot a third of -90.3 and
-88.6 dBc (model -97.3 and -92.8 dBc) and a second of -92.6 dBc, which the model no longer carries.
Recorded by node on that circuit (THD decks on commit 0ea6a31), the third harmonic at tt is
already -77.2 dBc at the input pins, at 143 deg, where the pins' capacitance accounts for about
-87 dBc at 90 deg, and the sampled charge carries -78.3 dBc; at ff_hot the pins and plates carry
-96 to -97 dBc and the hold adds most of the held -88.6 dBc. The extracted n-well of each input
switch carries 234 fF, 47 fF of it to p1b, so the wells' return through their 1 um ties after
each p1 edge was a suspect: with ties of 4 um (a trial copy, LVS clean) the pins' third harmonic at
tt fell only from -77.2 to -78.5 dBc and the held figure did not move (-77.27 dBc), so the ties
were kept at 1 um.
The same deck with a 20 ps time step in place of 50 ps gave -77.24 dBc at tt (third harmonic at the
pins -77.5 dBc at 143 deg) and -88.11 dBc at ff_cold (third harmonic -90.4 dBc), against -77.21 and
-87.56 dBc, so the pins' term is no artefact of the time step. Runs: THD decks with
every node recorded at tt, ss_cold, ff_cold and ff_hot on commit 7a23d7d (and at tt, ss_cold and
ff_hot on its schematic), an AC sweep of the sampling configuration at the five corners, and the
model bench at the five corners.

## Common-mode references moved by the refresh

Symptom: after the steps above, func.cm_share stayed at 0.75 (ss_cold), 0.73 (ss_hot) and 0.66
(ff_hot) on the extracted core (review finding M3). Cause: three things carried the held common
mode after the first periods from the rail start. (1) Cr was refreshed against vbn, the gate line
of half the sinks, and vcmfb carried about 2.9 pF of sink gates against 0.5 pF of Cc, so every
move of the sinks' balance point came back on the outputs about seven times over in the hold.
(2) Each refresh kicks its references by a share of the error. vcmo's 3.9 pF came back at about
0.4 a period, and the common mode overshot and then followed it down. (3) From the rail the
outputs throw vbpc by up to 0.18 V and vbnc by 0.1 V. Their 10 uA diodes brought them back at 0.5
to 0.6 a period, and the common mode followed through any reference that depends on them. Fix: Cr's
top plates refreshed to vbcm, a cascoded 40 uA replica of the CMFB half with 0.25 pF; the CMFB
sink halves as 19 units of 2/0.5 um (about 0.26 pF on vcmfb); vbpc and vbnc at 40 uA with their
diodes four times as wide; vcmo with 0.25 pF. func.cm_share on the extracted core is now 0.096
(ss_cold), 0.444 (ss_hot), 0.399 (tt), 0.372 (ff_cold) and 0.389 (ff_hot). At ss_cold the common
mode still overshoots by 0.85 mV, under the row's 1 mV floor. The change costs about 0.18 mW (the
replica 72 uW and the faster cascode lines 104 uW). Against CI run ci3, run ci6 on
commit f54d9de also gives power 3.60 against 3.42 mW, t_settle_ns 16.63 and 18.53 against 15.59 and
16.59 ns at ss_cold and ss_hot, THD at ss_cold -58.92 against -59.14 dBc, noise at ff_hot 116.7
against 114.2 uV, offset 1.37 against 1.21 mV (ff_cold) and hold_isolation 0.046 against 0.011 mV,
each row still met; the settling error at ff_hot fell from 0.0418 to 0.0147 %. Trials on the schematic at ss_cold and ss_hot (and
the other corners where named): short CMFB sink halves alone 0.850 and 0.501, because the short
devices' current follows the fold node and so vbnc's return; with a 20 uA replica reference 0.806
and 0.500 (tt 0.413, ff_cold 0.449, ff_hot 0.450); with vcmo's capacitor at 10 pF worse at ss_cold;
a replica of the 6/1.5 um sinks under the old sinks 0.789 and 0.505; Cr at 0.75 pF 1.41 and 0.509;
CMFB sink halves at 0.75 um 1.68 and 0.501; with vbpc, vbnc and vcmo held by ideal sources 0.490 and
0.442, so the references, not the loop, set the rest. Then on the extracted core at ss_cold: vcmo at
1 pF left 0.753 (the 3 mV overshoot counted), at 2 pF 2.21 (an overshoot pair), the divider 1.5 and
2 times as wide (0.10 and 0.19 mW) 0.440 and 0.475 without an overshoot, and with 0.25 pF as well
0.449 (ss_hot 0.424). Runs: func with every lead-in sample's common mode and bias voltages printed,
on copies of the tree, one per trial and corner.

## Bootstrapped switch: bottom plate pulled below vss at turn-on

Symptom: in the first cuts of sh_input_boot the boost capacitor's bottom plate went 0.4 V below vss
as p1 rose, and the junctions on it conducted. Cause: the gate charges from the top plate at turn-on,
and until the gate is up the input-side device (XBIN) is off, so the bottom plate floated and
followed the top plate's charge down. Fix: a small inverter on the cascode node drives XHELD, which
holds the bottom plate at vss until the gate is up (16/0.15 um, so the gate's charging current
leaves little drop). Run: scratch leaf decks at ss_cold and ff_cold on the schematic.

## Bootstrapped switch: clock kicks on its control node

Symptom: the control node of the top-to-gate PMOS went about 80 mV past the rails at ff_cold on
each clock edge, which set the worst voltage across XOFF and XKICK. Cause: the node is small and
both its devices are gated by p1, so their overlap capacitance kicks it. Fix: a MOS capacitor of
about 17 fF (XCC, 2/1 um) from the control node to the bottom plate, which cut the kicks to about
50 mV. The leaf's worst terminal pair is still above our 1.98 V, see the next entry. Run: scratch
whole-circuit stress deck at ff_cold on the schematic.

## Bootstrapped switch above 1.98 V across a device

Symptom: the largest voltage across two terminals of a device of sh_input_boot, over a full-scale
9.0625 MHz record, is 2.035 V at ff_cold and 2.024 V at ff_hot on the schematic (gear integration),
against our 1.98 V. Cause: two of them. The clock pin p1b itself swings from -0.012 to 2.034 V at
ff_cold, because its driver in sh_clkgen, sized for the transmission gates' 2.6 pF of gates, now
drives a few femtofarads and its edges overshoot the rails, so every device gated by p1 or p1b with
a terminal on a rail is above 1.98 V whatever the leaf does. Inside the leaf, the gate and the
bottom plate differ by 2.035 V at turn-off at ff_cold, some 55 mV above the vdd that the boost
capacitor holds. Attempts, none enough: (1) holding and cancelling
devices on the control and cascode nodes (XPULLP, XPULLC, XHOLD); (2) the 17 fF capacitor on the
control node (previous entry), which took the kicks from 80 to 50 mV; (3) the top-to-gate PMOS at
8 um in place of 4 um, which took the leaf's own worst pair to 2.0225 V but cut the turn-off margin
before p2 at ff_cold from 154 to 116 ps, and was not kept. Meeting the row needs the clock edges of
sh_clkgen slowed or clamped for this load, which both modes share. The row stress stays in
signoff/pending. Run: scratch whole-circuit stress deck at ff_cold and ff_hot on the schematic, and
the stress bench of signoff/kraal_hold_boot.toml.

## False third harmonic from trapezoidal ringing on the clock pins

Symptom: with the bootstrapped leaf, every bin of the THD record at ff_cold sat near -90 dBc, and
the drop across the 50 ohm source carried an alternating +-50 uV. Cause: the p1b driver, now
lightly loaded, rings numerically under ngspice's default trapezoidal integration; the same deck
with gear integration is smooth (second difference of the input about 1.4 uV) and gives -91.9 dBc
in place of -86.0 dBc at ff_cold. The rs-free well-junction card was not involved: the artefact is
there with and without the junction. Fix: none in the benches yet, which keep the default
integration as the transmission-gate mode's do; the figures at ff_cold and ff_hot in this mode are
therefore pessimistic by several dB. Run: scratch THD decks at ss_cold and ff_cold, every time point
of inp over 1.0 to 1.5 us.

## The model's THD in the bootstrapped mode

Symptom: with the bootstrapped leaf the model's THD lies 7 to 20 dB below the transistors' own
record at four corners (tt -97.5 against -85.8 dBc, ss_cold -95.5 against -75.5, ff_cold -108.9
against -91.0, ff_hot -94.2 against -87.2) and 2.02 dB apart at ss_hot, on the drawn leaves. Cause:
once the input switch is flat, what is left is not the switch. The split of the THD record at
ss_cold (review bench thd_split) puts 92 % of the held third harmonic in the step from the plates to
the charge on Cs at the p1a fall (-76.5 dBc) and 33 % in the hold (-84.9 dBc), while the source
loading and the switch give -93.5 and -99.1 dBc. The model has the switch and both loading terms,
and for the bottom-plate switch a constant resistance. Attempts, none kept: (1) the flip switches
added to the switch sweep, so that the plate's capacitance table holds their off junctions: the
plate capacitance moves by 7 fF over the range and the model's THD at ss_cold by 0.004 dB; (2) the
bottom-plate switch's resistance against its own voltage, from a differential sweep of both summing
nodes (278 ohm at 1 mV, 262 to 281 ohm at +-40 mV at ss_cold), solved in the model's tracking
integral: -94.0 against -95.5 dBc, so the bottom plate's tracking is not it either. What the split
points at is the p1a edge itself, the charge that the summing nodes take while the bottom-plate
switch turns off, for which the model has no term. The row model_thd of this mode stays in
signoff/pending. Run: model bench of signoff/kraal_hold_boot.toml at ss_cold with the leaf's
schematic, both attempts on its parameter file; the figures above from the model bench at the five
corners and thd_split at ss_cold on the drawn leaves (a signoff run of that configuration on commit
b290e62, the same as in CI run ci10).

## Hold-leak window on the well's settling

Symptom: the leaf row hold_leak (a held plate's change over one hold with its input at the other
end of the range) read 1.7 to 3.0 mV at tt, ss_cold and ss_hot on the extracted sh_input_boot
against 0.3 mV, and 0.02 to 0.56 mV on its schematic. Cause: the window began 1 ns after p1 fell,
while the isolated p-well (93 fF on the extraction) was still being pulled down through the 1 um
XWELL, whose gate waits for the clamp inverter, and its fall coupled into the floating plate. That
is settling, not leakage; in the whole circuit the flip switch drives the plate by then. Fix: the
window begins 3 ns after p1 falls. The row is then met at every corner on the extraction, and the
planted fault (every well device's body on the input) is caught at tt, ss_hot and ff_hot. Run:
signoff run of signoff/sh_input_boot.toml on commit 05e76b0, then on the window's change.

## Boost below 0.94 vdd on the extracted leaf at ff

Symptom: the least boost over the range is 0.9376 and 0.9335 of vdd at ff_cold and ff_hot on the
extracted sh_input_boot, against 0.9546 and 0.9506 on its schematic. Cause: the gate's wiring costs
about 1.0 point and the cascode node's 0.6 point at ff_hot, where the schematic leaves 1.1 points.
The boost capacitor is 62 to 75 times the gate and top-plate wiring, so the rule of 20 times holds.
Attempts: the gate and the cascode node on the shared bus (0.9125 at ff_hot); tracks of their own
beside each side's rows (0.9335, kept); a 30 x 40 um boost capacitor, which the kit's generator drew
at 30 x 30 um, so LVS refused it. Two capacitor units a side are the next step, not done. The row
stays in signoff/pending. Run: signoff run of signoff/sh_input_boot.toml on commit 05e76b0 and on a
trial copy with the larger capacitor.
