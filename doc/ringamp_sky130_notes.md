# Ring amplifier on SKY130: notes

The attempts and diagnostic runs behind the datasheet (doc/ringamp_sky130.md), under its section names.

## Changes of this cut

The first cut's memory came from auto-zero that did not finish in 15 ns (section "Causes found on the
first cut"). Attempts 1 and 2 changed the switches and the rail split and kept the architecture's nodes
and phases:

| change | reason |
|---|---|
| VG reset: LVT NMOS 16/0.15 um with a 4/0.15 um dummy on VG driven by AZIB, no PMOS half | settles VG with about 1.5 ns at ss_cold; an LVT PMOS of the same resistance carries about 16 times the channel charge |
| stage-1 short: LVT NMOS 4/0.15 um with a 1/0.15 um dummy on X1 driven by SHB, no PMOS half | the old 0.42 um gate measured 27 kohm at ss_cold |
| standard-threshold PMOS halves on O2P and O2PS, NMOS halves on O2N and O2NS | those gates swing about 0.3 V past a rail while the output slews, and the LVT halves conducted at 85 C |
| PG routed in the upper channels only | it coupled 2.1 fF to VOUT and 1.9 fF to O1 |

Attempt 4 changes three groups of sizes and nothing else:

| change | reason |
|---|---|
| stage-1 diode load MLP1 1.625/0.35 um and MLN1 0.81/0.15 um, 0.65 of the earlier width | stage 1's gain at the auto-zero point at ss_cold rises from 6.9 to 9.4 (gm1 over the output conductance), so stage 2's trip point, which moves with VDDA2, counts less at the input |
| pass devices and their diode 8/0.5 um a finger instead of 2/0.5 um, 16 fingers for VDDA1 and 14 for VDDA2 | the same mirror ratio at a quarter of the current density, so that at ss_cold the pass devices keep their current with about 0.16 V of room; with the higher gain alone ss_cold rang |
| rail capacitors CDA1 and CDA2 8.1/13.5 um instead of 13.5/13.5 um | the rails recover faster after the output slews |

The dummies are a quarter of the switch width. On an isolated node a half-width dummy cancels the charge
(design review row E5), but in the circuit the quarter-width ones centre the output offset (step_v 0.386
to 0.413 V over the corners) where half-width ones overshot (0.35 to 0.44 V in the trial that chose them).

Stage 1's auto-zero time constant at ss_cold was worked by hand from the operating point (design file,
az_tau_ns): the VG reset's 828 ohm against CIN + CF + CAZ1 = 1.79 pF gives 1.5 ns, and the short settles
X1 with 0.36 ns behind it. After a VIN kick in auto-zero on the schematic, VG settles with 1.79 ns
(tests/test_design_figures.py, held within 35 % of the hand figure). On attempt 2 the same test read O1
and gave 1.53 ns. On attempt 4 O1 crosses zero about 6 ns after the kick and undershoots by 0.1 mV, so the
ratio of its values at 7 and 11 ns gives 0.74 ns, and that test stays in as a listed miss.

### Recorded attempts

All figures are settle_error at the seven corners on the extraction with coupling capacitance, from
`signoff sim signoff/ringamp_sky130.toml settle --samples 0` on the commit named, except attempt 4,
whose row is the whole run in the datasheet.

| attempt | commit | change | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | ff_hot current |
|---|---|---|---|---|---|---|---|---|---|---|
| first cut | d9c1b7e | | 0.393 | 0.664 | 1.542 | 0.381 | 0.120 | 0.449 | 0.257 | 290.0 uA |
| 1 | a4189f1 | switches as above, VG reset 8 um | 0.094 | 0.212 | 0.074 | 0.217 | 0.108 | 0.090 | 0.097 | 289.4 uA |
| 2 | cdb983d | VG reset 16 um, finger split, PG routing | 0.086 | 0.110 | 0.074 | 0.214 | 0.072 | 0.093 | 0.120 | 289.7 uA |
| 3 | 318d19b | attempt 2 with pass gates held on 0.5 pF to their own rails, halved replica copies | 3.305 | 1.558 | 0.361 | 3.094 | 4.096 | 7.870 | 0.896 | 293.7 uA |
| 4 | f417cad | attempt 2 with the three groups of sizes above | 0.060 | 0.076 | 0.090 | 0.062 | 0.051 | 0.054 | 0.061 | 289.3 uA |

Attempt 3 was built on diagnostic runs where the held gates followed their rails through ideal
capacitors (ff_hot 0.116 % with a tail of 0.003 %, but 308 uA). Laid out, the gates dragged the diode
node PGD with the rail steps at power-down and power-up (design review row E1): PGD ended auto-zero 13 mV
below its DC level, PG1 and PG2 crept down from cycle to cycle, and the halved replica copies moved VBN
from 0.446 V to 0.295 V at tt.

Attempt 4 came from copies of attempt 2's extraction first, where a size was changed in the netlist
(diagnostic, scored like the rail study below). Halving the stage-1 diode load took ff_hot to 0.068 % and
fs to 0.070 %, but ss_hot rang to 0.156 % and ss_cold to 0.286 %; 0.7 of the width left ff_hot, ss_hot and fs
near 0.1 % and ss_cold at 0.133 %, and pass fingers three times as wide brought ss_cold back to
0.079 %. A diode-connected inverter of the stage-1 load's size on stage 2's rail took ss_hot to
0.169 %, and stage 2 twice as wide took fs to 0.346 %. The sizes were then swept on the layout itself.
Each row below changed the design file of d3cc9d9, drew and extracted the layout, and ran
`signoff sim signoff/ringamp_sky130.toml settle --samples 0`. W is per finger for the pass devices:

| diode load | pass W, fingers 1/2 | CDA1, CDA2 W (um) | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | ff_hot current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 6, 17/14 | 13.5, 13.5 | 0.070 | 0.115 | 0.095 | 0.090 | 0.062 | 0.103 | 0.094 | 290.9 |
| 0.75 | 6, 17/14 | 13.5, 13.5 | 0.064 | 0.116 | 0.107 | 0.116 | 0.067 | 0.099 | 0.077 | 290.9 |
| 0.65 | 6, 17/14 | 13.5, 13.5 | 0.083 | 0.119 | 0.095 | 0.088 | 0.085 | 0.086 | 0.079 | 290.9 |
| 0.7 | 6, 17/14 | 8.1, 8.1 | 0.049 | 0.083 | 0.102 | 0.073 | 0.054 | 0.074 | 0.095 | 291.2 |
| 0.7 | 6, 17/14 | 6.075, 6.075 | 0.090 | 0.120 | 0.118 | 0.091 | 0.054 | 0.060 | 0.062 | 291.4 |
| 0.7 | 6, 17/14 | 8.1, 6.075 | 0.085 | 0.116 | 0.110 | 0.072 | 0.050 | 0.078 | 0.072 | 291.3 |
| 0.7 | 6, 17/14 | 6.075, 8.1 | 0.054 | 0.085 | 0.105 | 0.071 | 0.081 | 0.058 | 0.058 | 291.3 |
| 0.75 | 6, 17/14 | 8.1, 8.1 | 0.094 | 0.114 | 0.094 | 0.096 | 0.060 | 0.063 | 0.087 | 291.3 |
| 0.7 | 6, 18/13 | 8.1, 8.1 | 0.059 | 0.090 | 0.100 | 0.097 | 0.057 | 0.044 | 0.074 | 290.9 |
| 0.7 | 8, 16/14 | 8.1, 8.1 | 0.059 | 0.084 | 0.089 | 0.085 | 0.046 | 0.059 | 0.066 | 289.3 |
| 0.7 | 10, 15/14 | 8.1, 8.1 | 0.065 | 0.102 | 0.097 | 0.068 | 0.053 | 0.046 | 0.074 | 285.9 |
| 0.7 | 8, 16/14 | 6.075, 8.1 | 0.061 | 0.080 | 0.086 | 0.077 | 0.054 | 0.061 | 0.089 | 289.4 |
| 0.65 | 8, 16/14 | 8.1, 8.1 | 0.060 | 0.076 | 0.090 | 0.062 | 0.051 | 0.054 | 0.061 | 289.3 |
| 0.65 | 8, 16/14 | 6.075, 8.1 | 0.054 | 0.086 | 0.093 | 0.072 | 0.041 | 0.062 | 0.051 | 289.4 |

The last but one row is attempt 4. Neighbouring rows differ by 0.01 to 0.04 % at a corner, and not
always in the same direction, so the figures carry that much uncertainty against a small change of the
layout. Larger rail capacitors slowed the rails: 1.5 times CDA2 on a copy of attempt 2's extraction,
edited to sizes near the first row's, gave 0.25 to 0.33 % at ff_hot, ss_hot and fs.

After the whole run of attempt 4, a smaller CAZ2 was tried against its remaining misses. On copies of
its extraction (diagnostic), CAZ2 of 11 or 12 um instead of 14 um brought the ringing mismatch sample 38
at tt and 1.62 V under the tail limit (0.0069 and 0.0095 %) and the residue bench's worst cycle at ss_hot
to 0.086 and 0.101 %, while a diode load on stage 2 made every case worse. Laid out, every smaller CAZ2 cost ff_hot
(`signoff sim signoff/ringamp_sky130.toml settle --samples 0` on the design file of a10d81d so edited):

| CAZ2 (um) | diode load | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| 11 | 0.65 | 0.067 | 0.113 | 0.071 | 0.165 | 0.059 | 0.073 | 0.098 |
| 12 | 0.65 | 0.080 | 0.098 | 0.084 | 0.126 | 0.051 | 0.072 | 0.084 |
| 12 | 0.6 | 0.055 | 0.061 | 0.083 | 0.103 | 0.060 | 0.047 | 0.053 |
| 13 | 0.65 | 0.058 | 0.074 | 0.089 | 0.1003 | 0.067 | 0.064 | 0.085 |

None of them was taken further; their yield and residue figures were not run on the layout.

### What holds the remaining misses

On attempt 2 (df88de4) the current-fed rails VDDA1 and VDDA2 held most of the misses. They recovered
with about 9 ns on 1.6 pF, since only each stage's own conductance (about 0.2 mS for stage 2) restores
them, and they moved 36 to 80 mV while the output slewed. Attempt 4 makes stage 2's rail count less and
the rails faster, and the settling error is met. What is left rings: the up steps at tt and 1.62 V in
five mismatch samples, the small down steps of the residue bench at ss_hot, ss_cold and ff_hot, and the
tails of 0.012 to 0.022 % at ss_cold, ss_hot and ff_hot.

On attempt 4 the rails no longer carry most of it. With both rails held by ideal sources at their mean
end-of-amplify values, on copies of its extraction (diagnostic), mismatch sample 38 kept a tail of
0.0101 % (0.0144 % as built), the residue bench's worst cycle at ss_hot fell only to 0.092 % (0.126 %),
and ss_cold rose from 0.090 to 0.157 %. Through 300 ohm the tail of sample 38 (0.0154 %), the residue
cycle (0.167 %) and ss_cold (0.252 %) were all worse than as built. The
remaining ringing is the damping of the loop itself, which is lowest at ss_hot. Wire resistance doubles
the error at ss_cold and triples it at ff_hot, for a reason not located yet.

The runs below are older and locate the rail misses of attempts 1 and 2.

Diagnostic runs on attempt 1's extraction (commit a4189f1) with the two couplings into PG deleted, and
ideal elements put into copies of the netlist:

| run (diagnostic) | ff_hot | ss_hot |
|---|---|---|
| as extracted | 0.180 % | 0.204 % |
| VDDA1 and VDDA2 ideal | 0.054 % | 0.103 % |
| VDDA1 and VDDA2 as 1 kohm to their steady values | 0.051 % | 0.187 % |
| VBP, VBN, VBPS and VBNS ideal | 0.170 % | 0.179 % |
| PG ideal | 0.156 % | 0.227 % |

Doubling or halving the rail capacitor on attempt 1 made both corners worse. With stiff rails ss_hot
still rang on attempt 1: a small charge kick showed a damping of about 0.3 at 65 MHz, against 0.8 at
ff_hot, and a smaller stage gain, a smaller small branch or a wider deadzone each made it worse. Each run
edits a copy of the extracted netlist and is a diagnostic, not a design.

### Rail study on attempt 2

The rail study ran copies of the settle decks that signoff wrote in its whole run on df88de4, one corner
per core, with signoff's ngspice start-up settings, each scored by scripts/settle_measure.py. The
unedited copies give signoff's settle_error at all seven corners. Each edit changes only a copy of the
extracted netlist, so each row is a diagnostic, not a design. An ideal source is set to that rail's mean
end-of-amplify value at that corner in the unedited run. Blank cells were not run.

| edit of the copy | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | ff_hot current |
|---|---|---|---|---|---|---|---|---|
| none | 0.086 | 0.110 | 0.074 | 0.214 | 0.072 | 0.093 | 0.120 | 289.7 uA |
| VDDA1 and VDDA2 held by ideal sources | 0.030 | 0.050 | 0.104 | 0.056 | 0.037 | 0.033 | 0.025 | 290.1 uA |
| the same sources through 300 ohm | | 0.065 | 0.131 | 0.058 | | | | 290.1 uA |
| the same sources through 1 kohm | | 0.120 | 0.183 | 0.048 | | | | 290.0 uA |
| VDDA1 alone held by an ideal source | | 0.128 | | 0.086 | | | 0.071 | 289.9 uA |
| VDDA2 alone held by an ideal source | | 0.158 | | 0.065 | | | 0.065 | 289.8 uA |
| a flipped voltage follower on each rail | 2.574 | 2.602 | 0.194 | 0.999 | | | | 373.3 uA |
| pass fingers mirroring a diode that a PMOS from the rail robs | 0.106 | 0.414 | 0.150 | 0.079 | | | | 359.4 uA |

- Both rails matter. Held stiff together, every corner but ss_cold settles to 0.056 % or less; either
  one alone leaves ss_hot above 0.1 %.
- ss_cold gets worse as its rails get stiffer: 0.104 % with ideal sources, 0.131 % through 300 ohm and
  0.183 % through 1 kohm, against 0.074 % as built. Its pass devices keep only about 0.16 V, so its
  rails already sit near VDD. With a fixed rail the loop settles later (settle_ns 21.3 to 25.4 ns against
  18.5 to 22.5 ns as built), and the steps that follow a -0.4 V output reach 0.095 to 0.104 %.
- 300 ohm holds the hot corners (ss_hot 0.065 %, ff_hot 0.058 %); 1 kohm does not hold ss_hot.
- Two transistor regulators were tried, each still with an ideal reference. In the first, each rail's
  pass fingers take their gate from a node that a 5 uA sink pulls down and a 2/0.5 um PMOS from the rail
  pulls up, the PMOS's gate one VSG below the reference: its rails rang with a period of 10 to 12 ns. In
  the second, each rail's pass fingers mirror their own diode, and a PMOS from the rail takes part of the
  diode's 10 uA sink current: it held ff_hot to 0.079 % but missed at ss_hot by 0.414 % with a tail of
  0.19 %. Both moved the rails off their reference and drew 70 to 85 uA more at ff_hot, against the
  10 uA left under the 300 uA limit.

A hand estimate suggests why the first rang and the second left a tail at ss_hot. A regulator acts as a
transconductance G0 from the rail with one inner pole wp, in parallel with the stage's conductance g and
the rail capacitor C. The rail then has two poles with a damping
zeta = (wp + g/C) / (2 sqrt((g + G0) wp / C)). For 300 ohm (G0 = 3.3 mS) on 1.6 pF with g = 0.2 mS,
zeta = 0.5 needs wp of about 2 Grad/s (310 MHz) and zeta = 0.7 about 4 Grad/s; on 5 pF, zeta = 0.5 needs
about 0.6 Grad/s (100 MHz). The inner node is the pass fingers' gate, about 0.1 pF, so 2 Grad/s takes
about 0.2 mS there, some 13 uA at a gm/ID of 15, per rail and before the device that senses the rail,
against the 10 uA left under the limit at ff_hot. This estimate was not checked against a simulation.

Stiff rails would need either a stage whose trip point does not follow its rail, or current found
elsewhere for a regulator of about 300 ohm per rail, and in both cases more speed at ss_cold, since it
settles later with rails that no longer follow VDD. Either is an architecture change and would get a
design review before it is built. Attempt 4 took neither path and changed sizes only, so the tails that
stiff rails would remove are still there.

## Benches

### Warm-up count

The warm-up count is set by `scripts/warmup_record.py` at ss_cold, the corner that converged slowest,
with reltol 1e-5 and 0.05 ns steps. Each warm-up is a mixed prefix and five - outputs. The rule takes the
smallest count after which two more cycles change no measured error_pct by more than 0.005 %, and adds
two. It was recorded on the extraction of commit d9c1b7e (the first cut), on that of commit cdb983d
(attempt 2) and on that of f417cad (attempt 4, `scripts/warmup_record.py` on the ss_cold folder of the
whole run, counts 5, 7 and 9, 185 s on three cores):

| warm-up cycles | 5 | 7 | 9 |
|---|---|---|---|
| largest change against two more, d9c1b7e | 0.0023 % | 0.0011 % | 0.0007 % |
| largest change against two more, cdb983d | 0.0024 % | 0.0030 % | |
| largest change against two more, f417cad | 0.0020 % | 0.0008 % | |

All three give 5 + 2 = 7. The solver settings matter here, because with the bench's own reltol of 1e-4 and
0.1 ns steps two runs differ by about 0.005 % from solver noise alone (KLU against the default solver,
or 0.1 ns against 0.05 ns steps). An earlier record from a DC point with EN low gave 11 + 2 cycles,
because ngspice started the floating bias lines near mid-supply (VBN at 0.90 V against 0.446 V at tt).
After 15 warm-up cycles its figures agreed with the present ones within 0.002 %.

On attempt 4 the solver settings move the figure itself by more than that. The record's largest
error_pct at ss_cold is 0.071 %, against 0.090 % in signoff's run with the bench's own settings, on the
same measured pattern after a different warm-up. We have not looked into which of the two settings
moves it. signoff's run counts, and its figures stand in the datasheet.

### Start-up

`scripts/startup_record.py` ramps VDD from 0 V over 10 ns with VCM at VDD/2, while EN and AZ cycle from
the start with 45 ns power-downs and full steps of alternating sign, and compares each conversion's end
value with the last one of its sign. On the ss_cold folder of `signoff sim signoff/ringamp_sky130.toml
pd45 --samples 0` (the design of f417cad), in % of 0.4 V:

| conversion | 1 to 3 | 4 | 5 | 6 | 8 | 10 | 11 | 12 | 14 |
|---|---|---|---|---|---|---|---|---|---|
| bench settings | 99.0 to 109.5 | 0.549 | 0.974 | 0.730 | 0.334 | 0.123 | 0.067 | 0.040 | 0.010 |

The first three conversions end about 0.4 V from their value, and from the fifth on the error falls to
about 0.6 of itself from one conversion to the next. Ten conversions lie outside 0.1 %; which held node
sets the rate was not probed. The same deck with reltol 1e-5 and 0.05 ns steps gives the same count
(0.123 % at the tenth, 0.074 % at the eleventh).

### Wake bench

The wake bench runs the same warm-up, six steady cycles (+ 0 - - 0 +) that give the line, and then four
conversions after long power-downs: 10 us then -, 10 us then +, 1 ms then -, 1 ms then +. Each conversion
is measured against the line of the steady cycles, which themselves follow 10 ns power-downs, so
wake_error covers all three lengths. VIN keeps its last value through the power-down. The step limit is
1 us, so that a millisecond costs little, with trtol 0.3: on a deck with the two 10 us wakes at tt, the
errors stayed within 0.007 % of a run held to 0.1 ns steps throughout (516 s against 84 s), where the
default trtol was 0.15 % off.

The first conversion after a power-down misses by far more than a steady one, even after 10 us at tt.
Diagnostic runs on attempt 1's extraction at tt show why: in a 10 ns power-down the rails jump 55 to 70
mV as the stage and pass switches open, and auto-zero brings them back, while in a long power-down VDDA2
relaxes instead to the level its replica sets (1.349 V against 1.381 V after 10 ns at tt) and is still
2.5 mV short at the end of auto-zero, which moves stage 2's trip point. The held pass gate PG adds to it,
because its short refresh in a steady cycle never reaches the diode's level while a long power-down does
(with PG driven ideally from PGD the error after 10 us fell from 1.1 % to 0.34 % at tt). At the hot
corners VOUT and the held charges also leak. On attempt 4 the first conversion after 10 us or 1 ms
errs 0.645 to 1.73 %, against 0.44 to 3.90 % on attempt 2, and wake_step is met (0.3814 V at ss_hot,
against 0.3799 V). One steady cycle of the wake bench errs 0.109 % at ss_cold: the line there is fitted
through six cycles of a different pattern, so it is not the settle bench's figure.

### Residue bench

Four cycles exceed 0.1 %, all of them small down steps after a full up output: -0.1 V (0.125 %) and
-0.2 V (0.126 %) at ss_hot, -0.1 V at ss_cold (0.101 %) and -0.2 V at ff_hot (0.107 %). They are not
memory, since at ss_hot each ends within 0.11 mV of the line. They ring: at ss_hot the -0.1 V step is 0.50 mV
from the line 25 ns after the edge and crosses it about 5 ns later, with a period near 10 ns. A small
step is settled by the small branch alone once the large branch has switched off, so it shows the
damping of the linear loop, which is lowest at ss_hot (section "What holds the remaining misses"). The
full steps of the same run stay within 0.064 % at ss_hot.

### Supply bench

The settle bench run the same way at ss_cold gives 0.0895 %, which is 0.036 V/V on this scale, so the
sine accounts for most of the 0.261 V/V. At six corners the largest distance is the end value itself:
with the sine on VDD the end-of-amplify values scatter about the line, the farthest by 1.45 mV (ff_hot)
to 2.61 mV (ss_cold). The cause is not located yet.

At tt, one run each with extraction took 36 s for the settle bench (33.1 s of ngspice), 44 s for the
wake bench (41.7 s) and 32 s for the supply bench (28.8 s), on commit eab15b3. At the seven corners the
supply runs took 26.0 to 35.8 s of ngspice each. `signoff run` now runs the supply bench at the seven
corners as well, about 3.5 minutes of one core.

### Checks of the bench

The new figures were compared once with runs of the first cut. With the amplify phase set to 100 ns
(`signoff sim signoff/ringamp_sky130.toml settle --corner CORNER --samples 0 --at tamp=100n` on commit
d9c1b7e, then `scripts/settle_crosscheck.py`):

| figure | earlier run | this bench |
|---|---|---|
| ss_hot, up step after - + against its own end value, from 25 ns | 0.166 % | 0.170 % |
| ss_cold, up step after a zero output less up step after one - output | 10.6 mV | 10.48 mV |

The measure itself is tested on synthetic outputs in `tests/test_settle_bench.py`,
`tests/test_wake_bench.py` and `tests/test_residue_bench.py`, and two of those tests run the settle and
residue decks through ngspice with a stand-in for the amplifier.

## Mean current after long power-downs

The settle bench powers down for 10 ns between conversions. Run with 45 ns and 500 ns power-downs
(benches pd45 and pd500, `signoff sim signoff/ringamp_sky130.toml pd45 --samples 0` and the same for
pd500 on commit 7d96f1e, the design of f417cad), mean_current reaches 315.1 and 319.5 uA at ff_hot and
293.8 and 296.0 uA at ff_cold, against 289.3 and 273.7 uA with 10 ns. Their settling errors stay within
0.1 % (0.072 and 0.094 % at ff_hot).

The pass gate PG is sampled from its diode PGD in power-down and in auto-zero. When the pass devices
switch on and off, their gate charge changes and kicks PG, and through PGD's 5 uA the node relaxes with
16 to 33 ns over the corners (ringsize's auto-zero model, `ringsize/autozero.py` with PG as the kicked
set, on the design of 7d96f1e). A 10 ns power-down leaves PG part of the way back, while a long one lets
it settle lower, so the pass devices conduct more and so do the stages. In copies of the extraction of
7d96f1e with the PG switch driven by AZI instead, so that PG is held through power-down, the current
no longer moved with the power-down (263.1, 262.3 and 261.7 uA at ff_hot with 10, 45 and 500 ns).

### Attempts

Each attempt holds PG through power-down, so that the charge the pass devices take from their gate as
they switch off comes back as they switch on, and samples it in auto-zero only. MNC4 is 4.4 um (1.1
IREF into the diode): `ringsize loop --netlist` on the extraction of 7d96f1e, with MNC4 edited, gives
stage 1 84.0, 64.8 and 105.1 uA at tt, ss_cold and ff_hot with 4.4 um, against 85.9, 64.5 and 108.6 uA
that `ringsize check` found on attempt 4's extraction (section "Stage currents"), whose PG the short
refresh left below its diode.

| attempt | commit | PG sampled by | layout | mean_current, pd45, pd500 at ff_hot (uA) | what failed |
|---|---|---|---|---|---|
| A | fa7b173 | AZI, the pass-gate gate removed | logic rows shortened | 285.2, 284.3, 283.7 | settle_error 0.118 % at ff_hot, pd45_error 0.107 % at sf, settle_yield 0.725; with wire resistance 0.233 % at ff_hot |
| B | 545dc51 | AZI | attempt 4's placement kept | 283.4, 282.5, 282.1 | settle_step 0.368 V at ff_hot, settle_error 0.134 % at tt |
| C | 5fccf00 | AZ and ENI from the pass-gate gate, AZ inverter removed | attempt 4's placement kept | 281.4, 280.6, 280.1 | settle_error 0.114 % at ff_hot, pd500_error 0.114 % at sf |

A is the whole run of `signoff run signoff/ringamp_sky130.toml` and `make rc`; B and C are `signoff sim`
of the settle, pd45 and pd500 benches at the seven corners. In A the shorter logic rows moved the upper
groups and rerouted the bias lines. In B AZI, routed up to the PG switch, coupled 0.87 fF into X1 (0.12
fF on attempt 4), and the up and down steps at ff_hot came to differ by 59 mV. C kept attempt 4's wiring
within 0.1 fF on the signal, rail, bias and PG nodes, and its worst cycle is the first up step after five
down steps, which ends 0.41 mV above the line: with PG refreshed only in the 15 ns of auto-zero, half of
what each cycle moves it is left for the next, so PG carries the history of the outputs.

### Diagnostic runs

On copies of C's extraction with the PG diode doubled (MNC4 8.8 um, MPG two fingers) and the PG switches
four times as wide, the auto-zero model gives PG 9 to 12 ns, the first up step at ff_hot falls to 0.042
%, but a zero output after two down steps at sf ends 0.48 mV off the line (0.121 %) and mean_current is
297.0 uA at ff_hot. So a faster refresh moves the memory rather than removing it, and its current must
come out of the stages.

The settle bench's 0.1 ns steps add their own scatter. The worst cycle of A at ff_hot errs 0.118 % with
0.1 ns steps, 0.116 % with 0.05 ns and 0.087 % with 0.02 ns, and attempt 4's 0.062 % becomes 0.072 % with
0.02 ns. Restoring attempt 4's wiring capacitors one group at a time in copies of A's extraction moved
that cycle between 0.068 and 0.116 % with no order, so a layout change of this size cannot be judged
closer than about 0.04 % on this bench.

The three attempts meet the current and lose settle_error, so pd45_current and pd500_current stay
open with attempt 4's figures. A cut that holds PG through power-down needs its refresh sized by the
tool, PG's time constant against the 15 ns of auto-zero as for the stages, and the current that the
faster refresh costs in its budget.

## Wire resistance

`signoff/ringamp_sky130_rc.toml` (name ringamp_sky130-rc) extracts wire resistance and runs the settle
bench at tt, ss_hot, ss_cold and ff_hot against settle_error, mean_current and settle_step. settle_yield
is left out, since 40 resistive mismatch runs would take hours. One resistive run of the earlier 1.7 us
deck took 396 s with KLU and 1409 s with the default solver, whose figures agreed with KLU's within
0.003 %, against 75 s with coupling capacitance alone. Four corners take about 13 minutes of two cores,
which CI cannot spare, so `make rc` runs the configuration, and it is run on every landing that changes a
size or the layout.

settle_step and mean_current are met, and settle_error misses at ss_hot, ss_cold and ff_hot. Wire
resistance adds far more to attempt 4 than it added to attempt 2 (df88de4: 0.107, 0.142, 0.112 and
0.265 % in the same order): 0.11 to 0.12 % at ss_cold and ff_hot against 0.02 to 0.05 % before. We have not
located it. The wider pass fingers and the narrower rail capacitors both change the rail wiring, so the
rails are the first place to look. The first cut on the same configuration (commit d9c1b7e) gave 0.41,
0.79, 0.99 and 0.49 %.

## Causes found on the first cut

These were found on the first cut, before the changes above, with ngspice runs on the extraction of
commit 0eaa128, using the settle bench with node
probes, a DC point with EN low and a 40 ns amplify phase unless a row says otherwise. Runs marked
diagnostic change one thing in a copy of the netlist or deck to locate a cause. They are not design
changes, and widened switches were not laid out again.

**The memory is the offset that stage 1 stores on CAZ1.** In auto-zero VG gets two kicks. The VOUT reset
couples the previous output through CF as the switches close, and VIN's return to VCM couples through
CIN about 2 ns after the internal switches close. Both depend on the previous output, and neither happens
after a zero output. VG then relaxes through its reset switch, and the current through CAZ1 flows through
the stage-1 short, so at the end of auto-zero X1 is still away from O1. The stage-1 short (0.42/0.15 um
NMOS with a 0.42/0.35 um PMOS) measures 27 kohm at the trip point at ss_cold, 14 kohm at ss_hot and
4.2 kohm at tt, since the PMOS adds almost nothing (455 kohm at ss_cold). The VG reset measures 11.6, 4.5
and 2.3 kohm.

| ss_cold | O1 - X1 at the end of auto-zero | VOUT at the end of amplify |
|---|---|---|
| + after + | 8.3 mV | 1.2068 V |
| + after - | 11.0 mV | 1.1986 V |
| + after 0 | 0.8 mV | 1.2091 V |

| corner | run (diagnostic) | history_mv | settle_error (%) |
|---|---|---|---|
| ss_cold | as built | 10.4 | 1.53 |
| ss_cold | auto-zero 25, 30, 45 ns | 0.60, 0.11, 0.02 | 0.118, 0.072, 0.057 |
| ss_cold | stage-1 short 2, 4, 8 times wider | 4.0, 0.81, 0.55 | 0.59, 0.14, 0.096 |
| ss_cold | VG reset 8 times wider | 4.3 | 0.75 |
| ss_cold | both 8 times wider | 0.23 | 0.076 |
| ss_cold | stage-2 short 8 times wider | 9.1 | 1.38 |
| ss_cold | VDDA1 and VDDA2 ideal | 9.3 | 1.44 |
| ss_cold | VBN, VBP, VBNS and VBPS ideal | 11.3 | 1.64 |
| ss_cold | PG ideal | 10.4 | 1.55 |
| tt | as built, stage-1 short 8x, VG reset 8x, auto-zero 45 ns | 2.4, 3.1, 0.62, 0.13 | 0.39, 0.49, 0.099, 0.034 |

At ss_cold the stage-1 short limits, and at tt the VG reset does. The rails, PG and the held bias lines
do not cause the memory. The fix is to size the stage-1 short and the VG reset from their on-resistance at
ss_cold, so that both settle within the 15 ns auto-zero. Returning VIN 1 ns into power-down instead made
the memory 26.7 mV, so when VIN returns is a condition of use.

**The held bias lines drift from the DC start.** With EN low at the DC point, VBN, VBP, VBNS and VBPS
float and ngspice places them near mid-supply. BEN refreshes them only while EN is high, through roughly
50 kohm into about 1 pF, and each 65 ns cycle removes about 65 % of the error (VBN at the end of
power-down at tt: 0.454, 0.448, 0.4466, 0.4461 and 0.4459 V in cycles 4 to 8). At ss_hot with a 100 ns
amplify phase the first up step erred 8.6 % from the DC start and 0.098 % with the lines started at their
steady values (diagnostic .ic). This is why the earlier bench, two cycles from the DC start, gave 0.042 %
where steady state gives 0.166 %. The bench now takes its DC point in auto-zero. On chip the same drift
follows power-up, so the first cycles after power-up must be discarded.

**The ss_hot up step undershoots late.** Against its own final value, with 100 ns of amplify, the up step
after a down step errs 0.170 %. It undershoots by 0.5 to 0.9 mV 24 to 28 ns after the edge as O2 rings.
Each row below adds to the one above it (diagnostic).

| ss_hot, 100 ns amplify | + after - (%) | - after - (%) |
|---|---|---|
| as built | 0.170 | 0.096 |
| auto-zero 45 ns (history_mv 3.0 to 0.16) | 0.175 | 0.122 |
| and ideal bias lines | 0.123 | 0.090 |
| and ideal PG | 0.101 | 0.086 |
| or, in place of PG, ideal VDDA1 and VDDA2 | 0.093 | 0.067 |

At the end of auto-zero VBP sits 7 to 21 mV below its held value and VBPS about 15 mV below, because
auto-zero connects O2P and O2PS, whose charge depends on the previous output, onto the lines, and BEN
cannot restore them in time. An ideal VBPS 20 mV lower raised the error from 0.123 to 0.171 %. VDDA2
falls about 6 mV during amplify. The fix is a larger hold capacitance or a lower-impedance refresh of VBP
and VBPS in auto-zero, a steadier VDDA2, and then more damping of the up step.

The pass devices have little room at ss_cold, where MPM1 is in triode:

| corner | VDD - VDDA1 | MPM1 VSD, VDSAT | VDD - VDDA2 |
|---|---|---|---|
| ss_cold | 0.145 V | 0.125, 0.156 V | 0.136 V |
| tt | 0.476 V | 0.443, 0.190 V | 0.457 V |
| ss_hot | 0.307 V | 0.278, 0.198 V | 0.288 V |

With ideal rails or an ideal PG the gain error at ss_cold falls from 0.76 % to 0.36 % or 0.33 %, so about
half of it comes from the rails and PG moving with the output level, not from the loop gain alone.

## Loop model

### Device readings

The model reads every MOS from the tables at its own VGS, VDS and VSB. A first comparison, device by
device at the bias ngspice gave in the settled amplify phase at tt on the schematic, showed the NMOS
fingers narrower than the tables' 10 um carrying too much current in the model: 14 % at 5 um (M1N, M2N),
57 % at 2 um (MNL), 2.0 times at 0.81 um (MLN1) and 1.8 times at 0.42 um (MRN), with their output
conductance 35 % to 2.4 times high, so the stage gains came out low and the crossover 25 to 40 % low.
The PMOS fingers were within 2 %. The tables now hold every device again at finger widths of 0.42, 1,
2, 5, 10 and 20 um at VSB = 0, and the model scales each quantity by its ratio at the device's finger
width. After that, every analog device is within 2 to 8 % of ngspice in current, gm and gds at that
bias. The triode enable switches read 10 to 18 % low in current at the node voltages ngspice reports,
because ngspice reports VDS inside the device's series resistance; a lone switch at the same bias
agrees within 1 %.

### Stage currents

The model's stage currents are 10.0 to 11.9 % below ngspice's at six of the seven corners on the
schematic and 10.9 to 13.1 % below at the same six on the extraction, just past the 10 % margin. The pass devices and their
diode read within 2 % at the same bias, so the difference is in the bias itself. At tt ngspice's held
pass gate PG sits at 0.7561 V at the end of a steady zero-residue cycle, 7.8 mV below its diode PGD
(0.7639 V), because its short refresh through the small PGS switches never quite reaches the diode's
level; the model samples PG at the diode's level. That 7.8 mV on a pass device at its current density
is the 10 %. The entries stay outside their margin (misses:ringamp_sky130:loop_stage_currents).

### Damping at ss_hot

`ringsize loop` and ngspice agree that ss_hot is the least damped corner on the schematic, 0.671 and
0.668 (0.421 and 0.435 on the extraction). The model was asked which element sets it, by making
each MOS 1.25 times wider, or each capacitor 1.25 times larger, one at a time at ss_hot (`scripts/damping_study.py`, with `--netlist`
for the extraction, on commit 734d2b3):

| element | what it is | change of zeta, schematic | change of zeta, extraction |
|---|---|---|---|
| CIN | input capacitor (sets the gain with CF) | +0.092 | +0.042 |
| MNC4 | IREF copy that feeds the pass devices' diode, so both stage currents | +0.090 | +0.051 |
| MNC3 | IREF copy into the PMOS replica, so the small PMOS branch's current | -0.071 | -0.039 |
| CF | feedback capacitor | -0.070 | -0.039 |
| MLN1 | stage 1's diode load | +0.064 | +0.051 |
| MNS, MPS | the small branch | -0.059, -0.054 | -0.027, -0.027 |

Apart from CIN and CF, which set the gain, the stage currents set the damping: a larger stage current
raises the stage poles against a crossover that gm3 sets, and a larger small branch works the other way.
One schematic run confirms it. With MNC4 alone made 5/2 um instead of 4/2 um (`ringsize check --kit
sky130 build/study/ringamp_mnc4.json --netlist build/study/ringamp_mnc4.spice --corner ss_hot` on commit
734d2b3, the design file a copy of the fourth cut's with that one width changed and the netlist filled
by scripts/fill_netlist.py) both stage currents rise by 25 %, and the ngspice damping at
ss_hot goes from 0.668 to 0.982 and the linear settling from 14.84 to 10.36 ns; the model predicted
0.760 and 10.90 ns. The model sees the direction and the settling time, but puts the damped pair at
140 MHz where ngspice's fit finds two nearly real poles at 87 MHz, so its damping falls 0.22 short of
ngspice's there (misses:ringamp_sky130:loop_mnc4_study).

On the extraction no single wire carries the loss. In the same run, taking out all wiring capacitance
takes the model from 0.421 to 0.671 at ss_hot, and the pair from 75 to 138 MHz, while taking out the
wiring at one node at a time moves it by no more than 0.07 (O2: 0.493; O2P and O2N: 0.448 and 0.444;
VOUT: 0.446; X1 alone makes it worse, 0.397). The extraction adds 30 to 50 fF at each of O1, O2, X1 and X2, about as
much as the devices there, so the stage poles fall by about half.

### Damping on the extraction at every corner

The first check read the extraction at tt and at ss_hot, the least damped corner of the schematic. The
other five corners, run later (`ringsize check --kit sky130 design/sky130/ringamp.json --netlist
EXTRACTED --extracted` on commit 74ae949), show that the wiring costs the cold corners most: ss_cold
falls from 0.971 to 0.362 by ngspice (0.354 by the model), below ss_hot's 0.435, with fs at 0.538, sf at
0.634, ff_cold at 0.739 and ff_hot at 0.746. With the small branch 3 sigma strong the model puts ss_cold at
0.287. That ss_cold is the least damped corner on the extraction agrees with the wire-resistance run, whose
worst corner is ss_cold (0.198 %).

### Supply figure

The supply bench's figure was taken a second way (`scripts/supply_crosscheck.py` on the waveforms of
`signoff sim signoff/ringamp_sky130.toml supply --corner ss_cold --samples 0` and of the same command for
the settle bench, commit e824949, the design of f417cad): the settle run's VOUT subtracted from the supply run's gives
0.2594 V/V at ss_cold, against the measure's 0.2615 V/V.

The model gives |VOUT/VDD| at 37 MHz in amplify within 10 % of ngspice's AC run around the settled point
at six corners (0.063 against 0.058 at tt, 0.091 against 0.093 at ss_cold), but 0.048 against 0.027 at
ss_hot. Its supply figure adds what the held nodes keep of the sine at the end of auto-zero, and comes to
0.53 to 0.77 of the bench's: 0.112 at tt (bench 0.187), 0.201 at ss_cold (0.261), 0.087 at ff_hot
(0.145). The model leaves out the charge the switches inject, which the sine modulates, so its figure is
compared only with the same model's figure for the fourth cut when the candidates are scored.

## Zero-residue offset

Every stage-supply candidate's settle runs put the output of a zero residue 26 mV (ss_cold) to 69 mV
(ff_hot) away from VCM, and the fourth cut's own schematic does the same (65.6 mV at ff_hot, 24.9 mV at
ss_cold). `scripts/offset_probe.py` reads every node at the end of auto-zero and at the end of amplify
of a zero-residue cycle, and can make switches ideal (50 ohm conductances with smooth edges on the same
phase nets). `scripts/offset_study.sh` on commit 790b5fb ran it on the current-fed rails candidate and on
the fourth cut:

| run | ff_hot (mV) | ss_cold (mV) |
|---|---|---|
| candidate, real switches | 67.8 | 25.8 |
| candidate, every switch ideal | 0.7 | -1.7 |
| candidate, VG reset ideal | 31.3 | 8.9 |
| candidate, stage-1 short ideal | 32.2 | 15.9 |
| fourth cut, schematic | 65.6 | 24.9 |
| fourth cut, extraction | 0.3 | 3.4 |
| fourth cut, extraction without the AZIB to X1 wire | 65.6 | 28.5 |
| candidate, dummies at half their switch's width | 8.95 | -0.39 |
| fourth cut, extraction, half dummies | -55.5 | -38.6 |

The offset is the channel charge of the two NMOS switches on the held input nodes, the VG reset (SVGN
with its dummy SVGD) and the stage-1 short (S1N with S1D), each about half of it. VG moves by 5.1 mV at
ff_hot, and the closed loop carries that to VOUT. The rails, the stage-2 load and the output stage's
balance add less than 2 mV. The dummies are a quarter of their switch's width, which only balances the
charge together with one 2.39 fF wire from AZIB to X1 on the fourth cut's extraction; that wire puts
about 27 mV per fF on VOUT at ff_hot. So the second cut's parts take dummies at half the width (SVGD 8
um, S1D 2 um in design/sky130/ringamp_parts.json), and its layout must keep AZ, AZI, AZIB, SH and SHB off
X1 and VG; `offset_probe.py --netlist` on its extraction checks that.

## Sizing the second cut

`ringsize size --kit sky130 ringamp` sizes the current-fed rails with the stage-2 diode of doc/ringamp.md
from spec/ringamp.yaml and the tables, and refuses any setting that breaks one of its rules (README,
"Sizing"). It refused every setting of the first three attempts. The fourth and fifth found settings it
wrote, and neither met the settle bench on its extraction. Since the sixth it scores the loop with the
wiring of the fifth's extraction and refuses every setting again, so design/sky130/ringamp.json keeps the
fourth cut's hand sizes. The attempts, each scored by the loop model and the fourth and fifth also by
signoff:

1. Stage widths from gm/ID (NMOS 15 and 18 /V, PMOS 9 and 12 /V) with the fourth cut's deadzone strings
   and a stage-2 diode of 0.15 to 0.5 of the inputs (a grid run on the working tree that became
   bca2890). Every setting left O2N 0.23 to 0.25 V below VSS at ss_cold: with a rail-fed inverter O2
   falls to about 20 mV when X2 is high, whatever the diode, so O2N's lowest point is its rest minus
   nearly all of O2's rest, 0.50 V against 0.79 V there. The diode only slowed the loop (linear
   settling 31 to 118 ns).
2. A lower trip point for stage 2 (its NMOS at gm/ID 19 to 23 /V), deadzone strings of 1 and 2 um
   (about 35 and 70 mV), the rail capacitors at 0.25 to 1 of their width and a narrower NMOS replica
   brought every held node inside the rails. They left a conflict between the damping with the small
   branch 3 sigma weak, the linear settling, the stage-1 auto-zero (whose slowest mode is the VDDA1
   rail's, 3.5 ns at ss_hot) and the VDD ripple: the closest setting was refused only for zeta 0.615
   at ss_hot (reproduced by `scripts/sizing_search.py` on 80308d2).
3. `scripts/sizing_search.py` (commits 80308d2 and 68837f6), a coordinate search on the least margin
   over all the rules with four more knobs (the small branch's widths, the stage-2 PMOS's own gm/ID,
   the VG reset's width), found a setting that passed every rule then in force at every corner
   (commit 5aab8d6: least zeta 0.767 at ss_hot, slowest linear settling 22.3 ns at fs, ripple 0.222
   V/V at ss_cold, VG's auto-zero 13.6 of 15 ns at ss_cold, O2N 21 mV inside VSS at ss_cold). Its
   deadzone strings are the table's shortest, 1 um, and at ff_hot its large branches conduct at rest,
   MNL with 3.45 and MPL with 1.18 times the small branch's gm, where the fourth cut has at most 0.13.
   The architecture keeps the large branch off at rest, so the sizing now refuses that too
   (`ringsize size` on 2519e51), and the setting is refused.

4. Coupling less of O2 into the large branch's gates (`scripts/sizing_search.py` with two more kinds of
   knob, on the working tree that became 4c58bfb). The held-node rule stood against the deadzone: O2N rests a
   deadzone below the NMOS replica's gate and O2 rests at stage 2's trip point, so with a coupling ratio
   of 0.98 O2N stays above VSS while O2 falls fully only if the trip point lies below the replica's gate
   by more than the deadzone, and the PMOS side does the same at ff_hot. Two levers had been left out.
   CAZN and CAZP set the coupling ratio, and at 2 to 3.5 um square they take it to 0.77 to 0.86. The
   small devices' width over their parts' width, with the replicas unchanged, sets the small branch's
   current and so the gm at rest. With the large branch off and the small branch at its parts' width the
   loop had zeta 1.0 and 32 to 75 ns of linear settling, because the fourth cut's large branch had carried
   most of the gm at rest. At three times the parts' width (1.5 times the replicas') a search from the
   setting of attempt 3 found one that passed every rule then in force at the seven corners (CAZN 2.5 um,
   CAZP 3.5 um, 3 um strings): least zeta 0.79, slowest linear settling 20.7 ns, O2N 12 mV above VSS at
   ss_cold. Its settle bench on the extraction (first run, cut short once the figures were read) erred
   up to 16.6 % on every down step at tt: the output fell at 12 to 20 mV/ns and was still 0.1 V from its
   line at 38 ns. O2 rises only about 0.13 V above its rest, because the stage-2 NMOS diode takes the
   stage current, so O2N reaches 0.62 V at tt and the large NMOS barely conducts. The model gives the
   same: with MNL and MNS at the top of O2N and O2NS and the output 0.4 V below VCM, the down side
   carries 25.8 uA at tt and 24.1 uA at ss_cold, and the bench's down slope over about 1.25 pF is 17 to
   25 uA. The sizing now refuses a side that carries less than the charge of a full step over 8 ns
   (`spec/ringamp.yaml`, slew_ns; about 60 uA).
5. The stage-2 NMOS diode as a knob of its own (load2_n, its share of the diode load), so that O2 rises
   further. The search from attempt 4 with the slew rule ended, after five rounds, at a setting that
   passes every rule at the seven corners: stage 1's NMOS at 18 /V and PMOS at 7 /V, stage 2's NMOS at
   21 /V and PMOS at 6 /V, stage-2 diodes at 0.12 of the inputs with the NMOS one at 0.3 of that, stage 2
   at 0.8125 of stage 1's current, pass devices at 16 /V, rail capacitors at 0.9 of their width, the VG
   reset at 1.5 of its width, CAZN 2 um and CAZP 3.5 um square, deadzone strings of 3 and 5 um (0.108
   and 0.179 V at tt), and the small devices twice their replicas' width. Its model figures:

| corner | zeta nominal / small weak / small strong | linear settling (ns) | closest held node | VDD ripple (V/V) | current estimate (uA) | down / up slew (uA) |
|---|---|---|---|---|---|---|
| tt | 0.844 / 0.805 / 0.893 | 12.75 | X2, 43.1 mV | 0.143 | 214.3 | 71.6 / 143.2 |
| ss_hot | 0.778 / 0.759 / 0.738 | 17.44 | X2, 31.7 mV | 0.143 | 186.5 | 71.4 / 125.2 |
| ss_cold | 0.998 / 0.774 / 0.997 | 9.01 | X2, 44.8 mV | 0.161 | 172.0 | 69.9 / 226.0 |
| ff_hot | 0.843 / 0.832 / 0.856 | 16.79 | O2P, 6.0 mV | 0.231 | 264.2 | 78.9 / 109.8 |
| ff_cold | 0.875 / 0.847 / 0.911 | 12.41 | X2, 58.4 mV | 0.160 | 250.5 | 76.4 / 175.5 |
| sf | 0.873 / 0.829 / 0.937 | 13.48 | X2, 34.0 mV | 0.167 | 211.5 | 67.8 / 137.1 |
| fs | 0.808 / 0.776 / 0.844 | 16.47 | O2P, 12.0 mV | 0.123 | 217.2 | 74.6 / 143.2 |

   `ringsize size` writes this setting (4c58bfb), and the second cut's template and layout follow it
   with the scripts alone. DRC and LVS are clean after one change to the router, which lands a spine on a
   pin's via3 when the two would be closer than the via3 spacing. `signoff run` on the three
   configurations of 4c58bfb, the extraction with coupling capacitance:

| row | fourth cut (f417cad) | attempt 5 (4c58bfb) |
|---|---|---|
| settle_error, worst corner | 0.090 % (ss_cold) | 0.767 % (ss_hot); tt 0.214, ss_cold 0.119, ff_hot 0.209, ff_cold 0.106, sf 0.163, fs 0.297 |
| settle_error, wire resistance | 0.198 % (ss_cold) | 0.738 % (ss_hot) |
| residue_error | 0.126 % (ss_hot) | 0.771 % (ss_hot) |
| settle_yield | 0.875 | 0 |
| mean_current | 289.3 uA (ff_hot) | 335.2 uA (ff_hot) |
| settle_step | met | 0.363 V (ff_hot) |
| wake_error | 1.73 % | 2.51 % |
| supply_rejection (stretch) | 0.261 V/V | 0.455 V/V |

   Every step now slews within about 12 ns, but it overshoots by 26 to 30 mV at ss_hot and rings back
   slowly (the down step at 0.379 V 16 ns after the edge against a line of 0.405 V). On the schematic
   the same design errs 0.162 % at ss_hot (`scripts/candidate_settle.py`), so the wiring costs most of it,
   as it did on the fourth cut, whose extraction the model puts at half the schematic's stage poles.
   Three variations run on the schematic at ss_hot made it worse: the fourth cut's 5 and 7 um strings
   0.238 %, the large devices at half width 0.222 %, the small devices at their replicas' width
   1.055 %. The mean current is 335 uA where the model estimates 264 uA: the model reads the stage
   currents 10 to 13 % low (misses:ringamp_sky130:loop_stage_currents), and it counts neither the
   doubled small branch's share that the charge of the switches moves (review H7, H9) nor the output
   branches' current while they slew.

6. The loop scored with the wiring of attempt 5's extraction. `ringsize loop --netlist` on that
   extraction gives least zeta 0.549 (ss_cold, small branch strong) and slowest linear settling 24.0 ns
   (ss_hot), against 0.738 and 17.4 ns on the template, and its VDD ripple rises from 0.12 to 0.23 V/V to
   0.27 to 0.39 V/V. The wiring sits where it did on the fourth cut: 33 to 44 fF on each of O1, O2, X1
   and X2, 118 fF on VG and 55 to 57 fF on each rail. `scripts/wiring_estimate.py` writes the 575
   wiring capacitors of that extraction to design/sky130/ringamp_wiring.json, and `ringsize size` adds
   every one whose two nets the template has, so the sizing reads attempt 5 as the extraction does (zeta
   0.549 at ss_cold). The search from attempt 5 with the wiring (8 rounds, 242 settings) found no setting
   without a refusal. The closest, now the sizing's choice, more current in stage 2 (0.875 of stage 1's),
   a stronger stage-2 diode and a PMOS small branch twice as wide and long, is refused for zeta 0.647
   at ss_cold (small branch strong), 26.9 ns of linear settling at ss_hot and 0.278 V/V of VDD ripple at
   ss_cold.

A study on a copy of the project, not a layout, scaled the estimate's 79 wires on O1, O2, X1 and X2 by
one half and ran the same search from the closest setting (8 rounds, 232 settings). It ended at a setting
that passes every rule at the seven corners with thin margins: least zeta 0.703 (ss_hot, small branch
strong), slowest linear settling 21.9 ns (ss_hot), VDD ripple 0.260 V/V at ss_cold, with a 7 um NMOS
deadzone string and the small devices 2.5 times their replicas' width.

What holds the second cut now is the wiring against the current. At 270 uA by the model the stages
cannot drive 33 to 44 fF of wiring on each stage node and keep zeta 0.7, and the bench's mean current
reads 27 % above the model's estimate, so there is no current to add. The next cut needs a layout with about half the wiring
on O1, O2, X1 and X2 (near 20 fF on each instead of 33 to 44 fF), and a current rule that answers for
the bench's mean current. The design file stays the fourth cut's until a sized setting meets the settle
bench on its extraction.
