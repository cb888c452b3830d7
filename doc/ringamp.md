# Ring amplifier: the stage supply of the second cut

The ring amplifier closes three inverting stages in a loop through CIN = 4 CF, with auto-zero
capacitors between the stages and a dual-deadzone output stage. Stages 1 and 2 set the gain ahead of
the output stage, and what feeds them sets how their trip points move with the supply, with the output
and with the corner. The fourth SKY130 cut feeds each from its own internal rail (VDDA1, VDDA2), a
capacitor charged by a pass device that mirrors IREF. For the second cut the loop model of `ringsize`
scored that and four other stage supplies on both kits, and settle runs on the SKY130 schematic checked
the three that the model ranked highest.

No candidate meets every requirement at the budget on either kit. We keep the current-fed rails on
SKY130, resized by the tool, and take common-source stages on SG13G2, where the rails have no headroom.
The rest of this page gives the reasons, and what each cut must show.

## What the model sees in the fourth cut

`ringsize loop` solves the block at every corner from the tables, and `ringsize check` holds it against
an AC run of ngspice around the settled point (doc/ringamp_sky130.md gives the table). On the schematic
the crossover, the damping and the linear settling time agree with ngspice within 5 %, 0.04 and 5 %
at all seven corners. On the extraction they agree as well, and the extraction is much less damped:
zeta 0.576 at tt and 0.435 at ss_hot by ngspice (0.552 and 0.421 by the model), against 0.880 and 0.668
on the schematic. The wiring adds 30 to 50 fF at each of O1, O2, X1 and X2, about as much as the devices
there, and halves the stage poles. At ss_hot, the least damped corner, the stage currents are the
strongest lever: 25 % more current in both stages took ngspice's damping there from 0.668 to 0.982 on
the schematic, while more current in the small output branch lowers it. The small down steps that ring
in the residue bench and the mismatch samples whose tail has not ended are this low damping.

## The requirements

The model scores every candidate at every corner of each kit's limits file, with each design scaled so
that its quiescent current from VDD and IREF is 270 uA at ff_hot.

| requirement | what the model gives | met when |
|---|---|---|
| current | each stage's current over its multiple of IREF, with every copy at its own VDS | within 0.9 to 1.1 at every corner |
| quiet trip point | how far a stage's trip point moves per volt of its own output through its supply nodes | below 0.01 V/V |
| headroom | VDS over the knee 2/(gm/ID) of every device the stage stacks need saturated | at least 0 at every corner |
| held nodes | each held gate node when its driver swings to the ends of the range a DC solve gives | inside the rails, its sampling switch off |
| damping | zeta of the final settling pair, also with the small branch 3 sigma off its replica either way | at least 0.6 |
| supply | the largest VOUT ripple per volt for a 10 mV, 37 MHz sine on VDD, held charges included | no more than the fourth cut's 0.201 V/V by the same model |

The model's supply figure leaves out the switches' charge injection, which the sine modulates, and comes
to 0.53 to 0.77 of the supply bench's, so it is compared only with itself on the fourth cut. Each
candidate keeps the fourth cut's capacitors, switches, bias and output stage, and its knobs are stage
1's and stage 2's diode loads, the split of current between the stages and the width of the input
devices. Of the 96 settings tried, the one shown is the most damped whose linear settling stays within
20 ns at every corner, or else the fastest. On SG13G2 the candidates are ports of the SKY130 sizes (each
MOS to an sg13_lv device at the nearest table length, each capacitor and resistor to the same value),
made to compare the stage supplies and not as designs.

## Candidates

| candidate | stages 1 and 2 | current set by |
|---|---|---|
| current-fed rails | inverters on VDDA1 and VDDA2 with their rail capacitors | pass devices on the held gate PG |
| split gates | inverters on VDD; the PMOS gate on its own auto-zero capacitor samples a bias, the NMOS gate is shorted to the output | the sampled PMOS bias, 1 um long |
| regulated rails | inverters on rails held by NMOS followers from VDD | a replica stage on a copy of IREF |
| common source | NMOS input, PMOS load on VDD with its enable switch on the drain side, NMOS diode for the gain | the load, a 1 um copy on PG |
| mixed | stage 1 common source, stage 2 split gates | as for each stage |

`ringsize candidates --kit sky130` on commit 96ac9e1 (the mixed stage on 0efdcca):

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
with both devices and so gives the damping within the settling time at this budget, but its PMOS
source needs a supply that neither moves with the output nor follows VDD. The rails filter VDD and move
with the output. VDD itself passes the sine straight into a PMOS whose gate follows the signal, so
every stage with split gates passes 4 to 9 times the fourth cut's ripple. A follower-held rail has no
headroom on either kit. The common-source stage holds its load's gate against VDD and keeps its trip
point quiet, but it amplifies with the NMOS alone, and at 270 uA it reaches no more than zeta 0.46
within 25 ns on SKY130. Every candidate lets the output gates leave the rails when O2 swings fully,
because O2P and O2N rest within a few hundred millivolts of a rail.

## Settle runs on the SKY130 schematic

The three candidates that meet most requirements on SKY130 ran the settle bench on their schematics at
ss_hot and ss_cold (`scripts/candidate_settle.py build/candidates/sky130/NAME.json CORNER FOLDER` on
the designs that `ringsize candidates --kit sky130 --out build/candidates` writes, commit 0bad605 for the
script). The figures are the largest error_pct and tail_pct of the measured cycles:

| candidate | ss_hot error, tail (%) | ss_cold error, tail (%) |
|---|---|---|
| current-fed rails | 0.060, 0.0007 | 0.039, 0.0001 |
| split gates | 0.190, 0.019 | 0.100, 0.0001 |
| common source | 13.4, 2.46 | 31.7, 18.2 |

The common-source candidate fails on every down step. To sink the output the large NMOS branch needs
O2 to rise well past its rest level, and stage 2 lifts O2 only with its load's fixed current, up to the
level where its gain-setting diode takes that current. Its up steps settle. The runs agree with the
model's ranking of the inverters and show a large-signal limit that the small-signal scores cannot.

## The choice

**SKY130: current-fed rails, resized by `ringsize size`.** They are the only candidate that gives the
damping within 20 ns and meets the supply requirement, and the only one whose settle runs are met at
both corners. Two of their misses are one: at ss_cold the pass devices lose their knee (-0.029 V) and
so their copy of IREF (0.76 of it); attempt 4 kept 0.16 V there with wider fingers, and the sizing
refuses a stack without headroom. Their trip point still follows the output through the rails, by
0.052 V per volt of stage output, and the sizing keeps that figure in view with the others. What the
second cut must win is the damping on the extraction: the model reads the extraction, so the sizing
takes the wiring into account, with the stage currents as the lever.

**SG13G2: common-source stages.** At 1.08 V and -40 C the rails draw 0.22 of their multiple and have no
headroom, and the regulated rails no operating point, so neither inverter on a rail is possible there.
Of the two left, the split gates pass 8 times the fourth cut's ripple, while the common-source stage
meets the supply requirement and reaches zeta 0.68 within 25 ns. The SG13G2 cut must show its settle
runs at every corner, because the SKY130 runs above found the common-source stage 2 too weak to lift O2
for down steps; a stage-2 load that lets O2 rise further, or a second stage with split gates where the
supply allows it, are the two ways the model can score there.

**Both kits: O2 bounded.** No candidate keeps O2P, O2N, O2PS and O2NS inside the rails at O2's full
swing. Each cut bounds O2's swing, or moves the output gates' rest levels away from the rails, until
`ringsize loop` shows every held node inside the rails with its switch off; the sizing refuses a design
where it does not.

The copies of IREF on SG13G2 read 1.03 to 1.19 of their multiple in every candidate, because the NMOS
copies of the reference sit at a larger VDS than their diode; the SG13G2 cut takes them longer or at
the diode's VDS.
