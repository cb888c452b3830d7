# Ring amplifier: the stage supply of the second cut

The ring amplifier closes three inverting stages in a loop through CIN = 4 CF, with auto-zero
capacitors between the stages and a dual-deadzone output stage. Stages 1 and 2 set the gain ahead of
the output stage, and what feeds them sets how their trip points move with the supply, with the output
and with the corner. The fourth SKY130 cut feeds each from its own internal rail (VDDA1, VDDA2), a
capacitor charged by a pass device that mirrors IREF. For the second cut the loop model of `ringsize`
scored that and four other stage supplies on both kits, and settle runs on the SKY130 schematic checked
the three that the model ranked highest.

No candidate meets every requirement at the budget on either kit. We keep the current-fed rails on
SKY130, resized by the tool, and take split gates on SG13G2, where the rails have no headroom, though
they are not yet shown to meet the settle rows there. A review of the first version of this page
(doc/design_review.rst, findings F1 to F11) moved SG13G2 from common-source stages to split gates, and a
second reading (G1 to G7) set the conditions each cut must meet. The rest of this page gives the
reasons.

## What the model sees in the fourth cut

`ringsize loop` solves the block at every corner from the tables, and `ringsize check` holds it against
an AC run of ngspice around the settled point (doc/ringamp_sky130.md gives the table). On the schematic
the crossover, the damping and the linear settling time agree with ngspice within 5 %, 0.04 and 5 % at
all seven corners. On the extraction they agree as well, and the extraction is much less damped: zeta
0.576 at tt and 0.435 at ss_hot by ngspice (0.552 and 0.421 by the model), against 0.880 and 0.668 on
the schematic. The wiring adds 30 to 50 fF at each of O1, O2, X1 and X2, about as much as the devices
there, and halves the stage poles. At ss_hot, the least damped corner of the schematic, the stage
currents are the strongest lever: 25 % more current in both stages took ngspice's damping there from
0.668 to 0.982 on the schematic, while more current in the small output branch lowers it. Over all seven
corners of the extraction the least damped is ss_cold, 0.362 by ngspice and 0.354 by the model (0.287
with the small branch 3 sigma strong), which is also the worst corner of the wire-resistance run. The
small down steps that ring in the residue bench and the mismatch samples whose tail has not ended are
this low damping.

## The requirements

The model scores every candidate at every corner of each kit's limits file, with each design scaled so
that its quiescent current from VDD and IREF is 270 uA at ff_hot.

| requirement | what the model gives | met when |
|---|---|---|
| current | each stage's current over its multiple of IREF, with every copy at its own VDS | within 0.9 to 1.1 at every corner, judged apart from headroom |
| quiet trip point | how far a stage's trip point moves per volt of its own output through its supply nodes | below 0.01 V/V |
| headroom | VDS over the knee 2/(gm/ID) of every device the stage stacks need saturated | at least 0 at every corner |
| held nodes | each held gate node when its driver swings to the ends of the range a DC solve gives | inside the rails, its sampling switch off |
| damping | zeta of the final settling pair, also with the small branch 3 sigma off its replica either way | at least 0.6 |
| supply | the largest VOUT ripple per volt for a 10 mV, 37 MHz sine on VDD, held charges included | no more than the fourth cut's 0.201 V/V by the same model; the stretch row supply_rejection asks 0.1 V/V of the bench |

The model's supply figure leaves out the switches' charge injection, which the sine modulates, and comes
to 0.53 to 0.77 of the supply bench's, so it is compared only with itself on the fourth cut, whose bench
figure is 0.261 V/V at ss_cold: a candidate that meets this requirement can still miss the stretch row.
Of the six, damping and headroom bear on binding rows (settle_error, settle_yield) and current on
mean_current, while supply stands for a stretch row; a choice weighs them in that order. A stack with
headroom can still copy IREF short of 0.9 (a 0.5 um PMOS copy reads 0.83 to 0.89 at its knee by the
review's probe), so the current is judged at each device's own VDS and not taken from the headroom. Each
candidate keeps the fourth cut's capacitors, switches, bias and output stage, and its knobs are stage
1's and stage 2's diode loads, the split of current between the stages and the width of the input
devices. Of the 96 settings tried, the one shown is the most damped whose linear settling stays within
20 ns at every corner, or else the fastest. Every score is on the candidate's schematic template, which
has no wiring; the section "Wiring" below adds the fourth cut's. On SG13G2 the candidates are ports of
the SKY130 sizes (each MOS to an sg13_lv device at the nearest table length, each capacitor and resistor
to the same value), made to compare the stage supplies and not as designs.

## Candidates

| candidate | stages 1 and 2 | current set by |
|---|---|---|
| current-fed rails | inverters on VDDA1 and VDDA2 with their rail capacitors | pass devices on the held gate PG |
| split gates | inverters on VDD; the PMOS gate on its own auto-zero capacitor samples a bias, the NMOS gate is shorted to the output | the sampled PMOS bias, 1 um long |
| regulated rails | inverters on rails held by NMOS followers from VDD | a replica stage on a copy of IREF |
| common source | NMOS input, PMOS load on VDD with its enable switch on the drain side, NMOS diode for the gain | the load, a 1 um copy on PG |
| mixed | stage 1 common source, stage 2 split gates | as for each stage |

`ringsize candidates --kit sky130` on commit 96ac9e1 (the mixed stage on 0efdcca; run again on fed1e88
with the same figures):

| candidate | current | trip point (V/V) | headroom (V) | held nodes | least zeta | most zeta within 20 / 25 ns | supply (V/V) |
|---|---|---|---|---|---|---|---|
| current-fed rails | 0.76 to 1.01 | 0.052 | -0.029 | O2P, O2N, O2NS leave | **0.770** | 0.770 / 0.811 | **0.160** |
| split gates | 0.99 to 1.11 | **0** | **0.231** | O2P, O2N, O2PS leave | 0.591 | none / 0.591 | 1.387 |
| regulated rails | 0.09 to 1.01 | 0.033 | no operating point at ss_cold | O2P, O2N leave | 0.548 | none / none | 0.902 |
| common source | **0.94 to 1.02** | **0** | **0.405** | O2P, O2N leave | 0.460 | none / 0.464 | **0.139** |
| mixed | 0.95 to 1.11 | **0** | **0.231** | O2P, O2N, O2PS leave | 0.555 | none / 0.692 | 0.886 |

`ringsize candidates --kit sg13g2` on the same commits:

| candidate | current | trip point (V/V) | headroom (V) | held nodes | least zeta | most zeta within 20 / 25 ns | supply (V/V) |
|---|---|---|---|---|---|---|---|
| current-fed rails | 0.22 to 1.17 | 0.099 | -0.140 | O2P, O2N, O2NS leave | 0.588 | none / none | 3.453 |
| split gates | 1.03 to 1.19 | **0** | **0.172** | O2P, O2N, O2NS leave | **0.638** | none / 0.660 | 1.601 |
| regulated rails | 0.06 to 0.77 | 0.032 | no operating point at ss_hot and ss_cold | O2P, O2N leave | 0.351 | none / none | 0.959 |
| common source | 1.03 to 1.19 | **0** | **0.171** | O2N, O2NS leave | 0.525 | 0.525 / 0.684 | **0.193** |
| mixed | 1.03 to 1.18 | **0** | **0.172** | O2P, O2N, O2NS leave | 0.574 | none / 0.574 | 0.749 |

Bold figures meet their requirement. The requirements pull against each other. An inverter amplifies
with both devices and so gives the damping within the settling time at this budget, but its PMOS source
needs a supply that neither moves with the output nor follows VDD. The rails filter VDD and move with
the output. VDD itself passes the sine straight into a PMOS whose gate follows the signal, so every
stage with split gates passes 3.7 to 8 times the fourth cut's SKY130 ripple by the model. A
follower-held rail has no headroom on either kit. The common-source stage holds its load's gate against
VDD and keeps its trip point quiet, but it amplifies with the NMOS alone, and at 270 uA it reaches no
more than zeta 0.46 within 25 ns on SKY130. Every candidate lets the output gates leave the rails when
O2 swings fully, because O2P and O2N rest within a few hundred millivolts of a rail.

## Wiring

The fourth cut's extraction halved its stage poles, so a candidate's damping on its schematic is no
promise for its layout. `scripts/candidate_wiring.py` (commit 74ae949) adds each wiring capacitor of the
fourth cut's extraction whose two nets the candidate has, and scores the designs of the table above again
at the seven corners with the small branch's offset extremes. A layout drawn for a candidate's own sizes
would have other wiring, so this estimates the loss and is no layout's figure. The fourth cut on its
template with its own wiring gives 0.287, as the model gives on the extraction itself:

| design | wiring capacitors added | least zeta | at | slowest linear settling (ns) |
|---|---|---|---|---|
| fourth cut | 543 of 543 | 0.287 | ss_cold, small branch strong | 32.8 |
| current-fed rails | 543 of 543 | **0.520** | ss_cold, small branch strong | 28.6 |
| split gates | 368 of 543 | 0.510 | ss_cold, small branch strong | 31.5 |
| regulated rails | 517 of 543 | 0.344 | ss_hot, small branch strong | 93.1; no figure at ss_cold |
| common source | 471 of 543 | 0.441 | ss_hot, small branch strong | 38.0 |
| mixed | 451 of 543 | 0.514 | ss_hot, small branch strong | 36.1 |

With wiring the current-fed rails stay the most damped. Below them the mixed stage (0.514) and the split
gates (0.510) change places, within the model's 0.04 agreement with ngspice, and the split gates keep
only 368 of the wires, the fewest. No candidate keeps 0.6, and every one settles linearly in 28.6 ns or
more, past the 25 ns at which settle_error is judged: the second cut must win its damping and its
settling time against its own wiring.

## Settle runs on the SKY130 schematic

The three candidates that meet most requirements on SKY130 ran the settle bench on their schematics
(`scripts/candidate_settle.py build/candidates/sky130/NAME.json CORNER FOLDER` on the designs that
`ringsize candidates --kit sky130 --out build/candidates` writes; ss_hot and ss_cold on commit 0bad605,
ff_hot and tt on commit 74ae949, the same designs). The figures are the largest error_pct and tail_pct,
the range of step_v and the largest current_ua of the measured cycles:

| candidate | corner | error (%) | tail (%) | step_v (V) | mean current (uA) |
|---|---|---|---|---|---|
| current-fed rails | tt | 0.028 | 0.0003 | 0.355 to 0.443 | 264.0 |
| current-fed rails | ss_hot | 0.060 | 0.0007 | 0.370 to 0.429 | 228.9 |
| current-fed rails | ss_cold | 0.039 | 0.0001 | 0.373 to 0.426 | 204.4 |
| current-fed rails | ff_hot | 0.046 | 0.0053 | 0.329 to 0.467 | 326.1 |
| split gates | ss_hot | 0.190 | 0.019 | 0.367 to 0.430 | 212.0 |
| split gates | ss_cold | 0.100 | 0.0001 | 0.371 to 0.427 | 210.9 |
| split gates | ff_hot | 0.060 | 0.0078 | 0.337 to 0.457 | 290.3 |
| common source | ss_hot | 13.4 | 2.46 | 0.366 to 0.432 | 230.5 |
| common source | ss_cold | 31.7 | 18.2 | 0.370 to 0.428 | 224.1 |
| common source | ff_hot | 1.38 | 0.322 | 0.328 to 0.466 | 311.8 |

The common-source candidate fails on every down step. To sink the output the large NMOS branch needs
O2 to rise well past its rest level, and stage 2 lifts O2 only with its load's fixed current, up to the
level where its gain-setting diode takes that current. Its up steps settle. The runs agree with the
model's ranking of the inverters and show a large-signal limit that the small-signal scores cannot.

Two binding rows that the model does not score miss in every candidate. settle_step (0.38 to 0.42 V)
misses because the output of a zero residue sits 26 mV (ss_cold) to 69 mV (ff_hot) from VCM, half the
difference of the up and down steps, where the fourth cut's worst step_v is 0.3858 V; its cause is given
under "The choice". mean_current (at most 300 uA) misses at
ff_hot for the current-fed rails (326.1 uA) and the common-source stage: each design was scaled to
270 uA of quiescent current by the model, which reads the stage currents 10 to 13 % low
(doc/ringamp_sky130.md), and the load's charge and the resets come on top.

## The choice

**SKY130: current-fed rails, resized by `ringsize size`.** They are the only candidate that gives the
damping within 20 ns and meets the supply requirement, and the only one whose settle error is met at all
four corners run. Two of their misses are one: at ss_cold the pass devices lose their knee (-0.029 V)
and so their copy of IREF (0.76 of it); attempt 4 kept 0.16 V there with wider fingers, and the sizing
refuses a stack without headroom and a copy outside 0.9 to 1.1 at its own VSD. Their trip point still
follows the output through the rails, by 0.052 V per volt of stage output, and the sizing keeps that
figure in view with the others. The rails are the fourth cut's MOS capacitors CDA1 and CDA2, 8.1 by 13.5
um, about 0.9 pF each by hand (109 um2 of thin gate oxide; the second review's ngspice probe gives 0.82
to 0.87 pF); after a slew a rail recovers with its pass device, and the settle and residue benches at
every corner are what judge that tail. What the second cut must win, with its own wiring, is zeta of at
least 0.6 and linear settling within 20 ns at ss_cold (0.520 and 28.6 ns with the fourth cut's wiring),
the output of a zero residue within settle_step, and the mean current at ff_hot by ngspice, not by the
model's currents. The two levers pull against each other: more stage current damps the loop, but the
candidate already draws 326.1 uA at ff_hot and must lose 8 %, so the levers that cost no current come
first (a smaller small branch, a wider stage-1 diode). The zero-residue offset has since been located
with ideal switches and each stage read against its auto-zero level at ss_cold and ff_hot: it is the
charge of the VG reset and the stage-1 short, whose quarter-width dummies balance it only together with
one stray wire of the fourth cut's layout, so the second cut takes half-width dummies and keeps the phase
wiring off X1 and VG (doc/ringamp_sky130_notes.md, "Zero-residue offset"). The
model's offset extremes move only the small branch, so settle_yield is judged by the signoff run on the
extraction alone.

**SG13G2: split gates, the least bad, not yet shown to work; the common-source stage the runner-up.** At
1.08 V and -40 C the rails draw 0.22 of their multiple and have no headroom, and the regulated rails no
operating point, so neither inverter on a rail is possible there. Of the candidates left, the split
gates' setting shown is the only one with least zeta over 0.6 (0.638, with a quiet trip point and 0.172
V of headroom). The common-source stage reaches 0.684 within 25 ns at another setting, but loses on the
large signal: on the SKY130 schematic it errs 1.4 to 32 % on its down steps, where the split gates err
0.060 % at ff_hot, 0.100 % at ss_cold and 0.190 % at ss_hot. So the split gates miss settle_error at
ss_hot already on a schematic, settle linearly only between 20 and 25 ns without wiring, and would lose
about 0.08 of zeta to wiring as they do on SKY130. The SG13G2 cut is drawn only when the model, with an
estimate of its wiring, shows zeta of at least 0.6 and linear settling within 20 ns at ss_hot and
ss_cold, and its settle runs meet settle_error there and the 40-sample yield at tt and 1.08 V
(signoff/pending, sizing:ringamp_sg13g2).

The split gates bring conditions of their own. VDD passes the sine straight into a PMOS whose gate
follows the signal, 1.601 V/V by the model against 0.193 for the common-source stage, so the SG13G2 cut
misses the stretch row supply_rejection by a wide margin, and the binding rows hold only on a quiet VDD:
by the model's 1.6 V/V at 37 MHz a VDD disturbance of 0.25 mV in that band between 25 ns and the end of
amplify moves VOUT by 0.4 mV, 0.1 % of the 0.4 V step, so the block's interface must state that limit
for the ADC, or keep stage 1 quiet as the mixed candidate does. The sampled PMOS bias adds its switch's
charge to the offset (7 to 10 mV at the output in the second review's probe, against the 20 mV that
settle_step leaves), so the PMOS-bias switch opens well before the NMOS short, which then absorbs the
charge. The auto-zero switches are weakest at ss_cold and 1.08 V (88 kOhm for a 1/0.13 um NMOS at 0.51 V
in the same probe), so they are sized for the auto-zero time constant there, and the PMOS-bias switch is
an NMOS.

The common-source stage stays the runner-up only with a stage-2 load that lets O2 rise further, which
trades gain and pole speed (at ff_hot a 0.5 um diode raises the rise from 0.16 to 0.24 V and drops the
pole from 583 to 406 MHz by the review's probe), and with its enable switch stated: a PMOS on the drain
side, the fourth cut's enable switch scaled with the stage current (53.8 and 18.4 um wide, 0.35 um long,
for stages 1 and 2 of the SKY130 candidate), whose drop is part of the headroom at ss_hot as well as at
ss_cold; the review's probe put it at 0.2 to 0.4 V for 4 to 1 um per 20 uA. No SG13G2 netlist of either
exists yet.

**Both kits: the held nodes inside the rails.** No candidate keeps O2P, O2N, O2PS and O2NS inside the
rails at O2's full swing (O2P of the fourth cut goes 0.73 V above VDD at tt). Each cut bounds O2's swing,
moves the output gates' rest levels away from the rails or couples less of O2's swing into them, and the
sizing refuses a design whose held node leaves the rails or turns its switch on.

On SKY130 the sizing can also couple less. A held node moves by its coupling ratio (its auto-zero
capacitor over all the capacitance on it) times O2's swing, 0.98 with the fourth cut's 9 um CAZN and
CAZP, and at that ratio every deadzone long enough to keep the large branch off at rest takes O2N below
VSS at ss_cold or O2P above VDD at ff_hot. So `ringsize size` also sizes CAZN and CAZP (2 to 9 um
squares, a ratio down to about 0.8), the small devices' width over their replicas' (the gm at rest that
the fourth cut's large branch gave the loop) and the stage-2 NMOS diode's share (so that O2 rises far
enough for the large NMOS to slew, which the sizing checks). The setting found that way (attempt 5 in
doc/ringamp_sky130_notes.md, "Sizing the second cut") meets every rule of the model and misses
settle_error on its extraction at every corner (0.106 to 0.767 %), mean_current (335 uA at ff_hot) and
settle_step. Its steps overshoot by 26 to 30 mV and ring back slowly, and its schematic errs only 0.162 %
at ss_hot, so most of the loss is the wiring.

The review of this section (doc/design_review.rst, H1 to H12) found that the switches' charge moves O2N
by -11 to -50 mV and O2P by -3 to +56 mV, more than the margins the model left, and that a node 100 to
200 mV past a rail loses under 1 mV of charge in 5 ns. The rails rule is the one this cut's issue sets,
so it stays. The sizing now scores the loop with the wiring of attempt 5's extraction (33 to 44 fF on
each stage node), and with it no setting tried keeps zeta 0.7 at 270 uA (attempt 6: 0.647 at best),
while the bench's mean current reads 27 % above the model's estimate. The next SKY130 cut needs less
wiring on O1, O2, X1 and X2, the held nodes checked with the switches' charge, and a current rule that
answers for the bench. On SG13G2 the first review found bounding O2 or raising O2N's rest costly at
ff_hot (a 41 ns up step, or 58 uA of rest current in the output NMOS), so the SG13G2 cut sizes its
sampling switches for the leakage at ff_hot and scores the smaller coupling as SKY130 does.

The copies of IREF on SG13G2 read 1.03 to 1.19 of their multiple in every candidate, because the NMOS
copies of the reference sit at a larger VDS than their diode. Length alone does not cure it (1.10 at
L = 2 and 5 um by the review's probe), so the SG13G2 cut holds each copy at its diode's VDS, with a
cascode or a matched drain.
