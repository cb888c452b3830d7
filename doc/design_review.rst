Design review
=============

The amplifier plan was read three times before and during the first SKY130 cut: by the architecture
review (findings R1 to R13), by a second reading of the plan filed as an issue (cases C1 to C4), and by a
reviewer who saw only the specification and the changed plan of this cut (cases D1 on). Each finding
keeps its failing case, its severity, what was done, and the test or run that covers it. "Not yet" means
that no test or run covers it today.

Architecture review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A current-starved LVT inverter kept a gain of 2.9 at 100 MHz against 17 with its tail nodes
       grounded, so its pole fell below the loop crossover.
     - high
     - Stages 1 and 2 are plain LVT inverters on the shared rail VDDA, with triode EN switches only.
     - settle bench at seven corners (signoff spec settle_error); the tool's stage check is not yet
       written (sizing step)
   * - R2
     - SG13G2 inverters at 1.08 V and -40 C leave 24 to 145 mV for a tail.
     - high
     - Not built yet: SG13G2 comes in a later step.
     - not yet
   * - R3
     - A tail that doubles as EN switch is still at 1.3 % of its current at the amplify edge.
     - high
     - EN switches in series, in triode. The pass device gate is held on a capacitor in amplify, the
       bias lines sit behind BIASEN switches, AZ is delayed about 1.6 ns from EN, and the bias stays on
       in power-down.
     - settle bench (two warm-up cycles) and wake bench (first conversion after 10 us powered down)
   * - R4
     - The settling budget left out the VG load and the auto-zero dividers.
     - high
     - Auto-zero capacitors of 600 fF (CAZ1) and 400 fF (CAZ2) keep the dividers near 0.8; the loop
       crossover is about 150 MHz at tt on the schematic.
     - settle bench; the tool's loop prediction is not yet written
   * - R5
     - An ideal IREF turns the resistor corner into a deadzone corner.
     - high
     - Both benches make IREF from 0.6 V across an xhigh_po resistor (5 uA at tt), mirrored into the pin.
     - settle and wake benches at the res high and low corners
   * - R6
     - A frozen or railed output passes every binding row.
     - high
     - settle_step holds each step within 5 % of 0.4 V; the fault az_sense_swapped keeps the resets
       closed in amplify.
     - settle_step row, fault az_sense_swapped, tests/test_settle_bench.py (frozen output)
   * - R7
     - CACE and signoff cannot run one deck.
     - medium
     - Not built yet: the two thin top files come with the view writer.
     - not yet
   * - R8
     - The bandgap sizing had no bipolar data.
     - medium
     - Not built yet: the tables step measures VBE.
     - not yet
   * - R9
     - Headroom read at VSB = 0 passes stacks in the knee.
     - medium
     - Not built yet: the tables step adds VSB.
     - not yet
   * - R10
     - The SG13G2 current budget does not close at ff_hot.
     - medium
     - Not built yet. On SKY130 the same hazard was seen: IREF rises at the low resistor corner, and
       the pass ratio was cut from 36 to 33 so that ff_hot stays near 275 uA on the schematic.
     - mean_current row at ff_hot
   * - R11
     - Standard-threshold switches at mid-rail showed up to 3 Mohm at ss and -40 C.
     - low
     - Every mid-rail switch is an LVT transmission gate, except the VG reset and the stage-1 short,
       which are LVT NMOS switches with dummies since this cut's steady-state fixes (row E4 and
       doc/ringamp_sky130_notes.md give their on-resistance at ss_cold).
     - settle bench at ss_cold (VOUT reaches VCM by the amplify edge); the tool's on-resistance
       check is not yet written
   * - R12
     - A broad pending row can hide a row that is missed again.
     - medium
     - Once the configuration has run whole, each of its pending rows names one item.
     - review of signoff/pending at each landing
   * - R13
     - A large NMOS branch on the shared gate conducts at rest.
     - low
     - On SKY130 the small branch has its own gate nodes O2PS and O2NS on both sides, as on SG13G2,
       with no offset of its own; the large branch keeps VDZ of about 0.29 V.
     - settle bench; fault deadzone_short

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - The bandgap starts into a state with both bipolars off, and its rows still pass.
     - high
     - Not built yet. The start-up branch must stay on until the bipolars conduct, and the startup
       bench must settle to the correct DC VREF with op-amp offset of both signs, from a supply ramp and
       from EN; the rule is in the pending row of bandgap_sky130.
     - not yet
   * - C2
     - In power-down the output devices stay on the supplies with their gates floating, and VOUT is
       pulled away.
     - high
     - EN switches in series with both output branches, switched with EN and no delay, so VOUT is
       high impedance in power-down. VOUT still moves 3 to 6 mV as stages 1 and 2 switch off, through
       the charge they couple into VG, so the README asks for VOUT to be sampled before EN falls.
     - wake bench, hold row (stretch, open)
   * - C3
     - The first conversion after a long power-down fails while the bench discards it.
     - high
     - The bias and the VDDA replica stay on in power-down and the pass gate is held, so the wake-up time
       is the 15 ns auto-zero; the port table says so.
     - wake bench after 10 us powered down (wake_error and wake_step rows)
   * - C4
     - VIN steps while the VG reset switch is still closed.
     - medium
     - VIN may step no earlier than 1 ns after AZ falls (the port table); the internal VG switch opens
       about 0.2 ns after AZ. The benches use exactly 1 ns and count 25 ns from the AZ edge.
     - settle and wake benches
   * - C5
     - With EN low longer than 10 ns, PG settles lower and mean_current reaches 319.5 uA at ff_hot.
     - medium
     - Not fixed: three attempts held PG through power-down and lost settle_error (notes).
     - pd45 and pd500 benches (pending)
   * - C6
     - The pin tables left out VCM's source impedance and IREF's resistor corner, settle_error's corners,
       and how many conversions to discard after power-up.
     - low
     - The pin tables, first paragraphs and Use section give them.
     - scripts/startup_record.py (notes, "Start-up")

Review of this cut's changes
----------------------------

A reviewer who saw only the specification and the changed plan (small branch on its own gates, stage
shorts, held pass gate, small VDDA decoupling, output EN switches, bias kept alive, bench timing) worked
these cases with small ngspice probes of their own sizing. Rows D1 and D2 were then seen on the
extracted netlist of this layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - A current-fed VDDA with 0.5 pF, shared by stages 1 and 2, is a signal node: when O1 rises stage 2
       draws less, VDDA rises and stage 1 pushes O1 higher. The reviewer's pair latched or rang at
       200 MHz at five corners; the extracted amplifier limit-cycled at about 500 MHz.
     - high
     - Stages 1 and 2 now have their own rails VDDA1 and VDDA2, each with its own mirrored pass device
       and 1.5 pF of decoupling, and a diode-connected inverter holds the stage-1 gain near 6 so that its
       pole stays above the crossover once the layout's capacitance is added.
     - settle bench on the extracted netlist at seven corners (settle_error met, signoff run on 14362b0)
   * - D2
     - Minimal VG and X1 switches leave VG up to 59 mV from VCM at the end of auto-zero at ss_cold, so
       X1 is dragged off its trip point by an amount that depends on the previous step.
     - high
     - Partly fixed in the first cut, where the VG reset PMOS was 5 um wide, which also centred the
       output offset; since the steady-state fixes the reset is a 16/0.15 um NMOS with a dummy. On the
       extraction the larger offset came from elsewhere: the held pass-device gate PG coupled 5.6 fF to
       SHB, jumped about 8 mV as auto-zero ended and moved the stage-1 trip point through VDDA1, about
       35 mV at the output; PG now runs on a quiet track in the upper channels.
     - settle bench, whose pattern covers every history (history_mv)
   * - D3
     - Auto-zero that converges over several cycles makes the first conversion after a long power-down
       wrong.
     - medium
     - The wake bench measures the first conversion after 10 us powered down with no extra cycle.
       Power-downs of 1 ms are not simulated.
     - wake_error and wake_step rows
   * - D4
     - step_v, taken against VOUT at the edge, cannot see an absolute output error.
     - medium
     - Kept as the specification defines it. The offset shows in the difference between the up and
       down steps; no absolute-error figure is printed yet.
     - not yet
   * - D5
     - The VIN hold time after AZ falls was not written down.
     - medium
     - The README's port table asks for at least 1 ns. On the extraction the internal VG switch opens
       0.5 to 0.6 ns after AZ (tt to ss_cold), so the margin is about 0.4 ns. A sweep of the VIN delay
       is not run.
     - settle bench (1 ns)
   * - D6
     - Eight mismatch samples say little about a 95 % yield.
     - medium
     - signoff runs the 40 samples of settle_yield on the extraction; all 40 settle in the run on
       14362b0, after a yield of 0.7 with a narrower small PMOS.
     - settle_yield row
   * - D7
     - Power-down current is about 40 uA against the 2 uA stretch row.
     - low
     - Kept: the bias stays alive so the wake-up time is the auto-zero alone. Gating IREF with EN is the
       alternative, with the wake bench as its test.
     - pd_current row (stretch, open)
   * - D8
     - The source feeding VBP has about 0.2 V at ff_hot.
     - low
     - No change: the reviewer's probe gave 92 % of its current there, and the large PMOS then rests
       below 0.5 uA.
     - settle bench at ff_hot
   * - D9
     - The pass devices lose saturation above VDDA of about 1.3 V at 1.62 V supply.
     - low
     - No change yet. Below saturation the stage current is set by the supply instead of IREF at ss;
       settling at ss_cold is what the specification asks.
     - settle bench at ss_cold and ss_hot

Steady-state settling error
---------------------------

After the first cut, runs on its extraction showed that the settle bench flattered it: it stopped before
the held bias lines had settled, always put a step after the opposite one, and ran without wire
resistance. The new definition of the settling error and its bench were read by one reviewer who saw only
the requirements and the plan and ran the schematic at ss_cold and tt (findings S1 to S5 of the
architecture's design review).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - A 1.5 us bench makes a configuration take 17 min on 2 cores, and wire resistance hours, because
       a configuration makes 68 settle runs.
     - high
     - The locked configuration is judged on coupling capacitance with a 40 ns amplify phase and KLU.
       Wire resistance has its own configuration, signoff/ringamp_sky130_rc.toml, at tt, ss_hot,
       ss_cold and ff_hot, run by ``make rc``.
     - the stage times that .ci/run prints; the resistive runs named in doc/ringamp_sky130.md and
       doc/ringamp_sky130_notes.md
   * - S2
     - A warm-up rule tested in each run doubles the runs, and a fixed count set at a fast corner
       reads the ss_hot miss four times low.
     - high
     - The warm-up count is set from a recorded run at ss_cold (two more cycles change no error_pct
       by more than 0.005 %) plus two cycles, and the warm-up has its own pattern.
     - the recorded warm-up run in doc/ringamp_sky130_notes.md
   * - S3
     - Four + outputs in a row crept up 0.23 mV at ss_cold, which a pattern of short runs never shows.
     - medium
     - The pattern puts each step after a run of five outputs of the other sign, and the warm-up ends
       with such a run.
     - tests/test_settle_bench.py (the deck's pattern is read back and every history is required)
   * - S4
     - The same step after a zero output is no fixed reference, since the zero cycle has a memory of
       its own.
     - medium
     - error_pct is taken against the least-squares line through the end-of-amplify values of every
       measured cycle, so offset and linear gain drop out and memory stays in.
     - tests/test_settle_bench.py (memory just inside and outside the limit on the first and last
       measured step; offset and gain error alone)
   * - S5
     - settled counted two steps, and step_v was printed for two only.
     - medium
     - error_pct and step_v are printed for every measured step, and settled needs all of them and
       tail_pct within their limits.
     - tests/test_settle_bench.py (one short step among long ones); settle_yield row

Review of the steady-state fixes
--------------------------------

A reviewer who saw only the specification and the plan with six proposed changes worked these cases
with small ngspice probes of their own sizing (rows E1 to E8). Changes 1 to 4 and 6 were built; change
5, held pass gates on capacitors to their own rails, was the third recorded attempt and is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E1
     - Pass gates held on 0.5 pF to their own rails follow the rail steps at power-down and power-up
       and drag the diode node PGD with them, so the sampled gate sits 17 to 32 mV low and the stage
       current depends on the power-down length.
     - high
     - Change 5 dropped. On the extraction PG1 and PG2 crept down from cycle to cycle and the settling
       error reached 3.3 % at tt (attempt 3, commit 318d19b); sampling only in the last 5 ns of
       auto-zero made it worse.
     - attempt 3 in doc/ringamp_sky130_notes.md
   * - E2
     - By the plan's own figures the changes leave ss_hot at 0.15 % and the ff_hot current at
       308 uA.
     - high
     - Not fixed. The built changes leave settle_error at 0.214 % (ff_hot), 0.120 % (fs) and 0.110 %
       (ss_hot); the rows stay open with their analysis.
     - signoff/pending, doc/ringamp_sky130_notes.md
   * - E3
     - A standard-threshold PMOS half cannot sample VBPS near 0.88 V at ss and -40 C.
     - high
     - Confirmed on the extraction: O2PS ends auto-zero 1.5 mV short of VBPS at ss_cold, 0.3 mV
       apart between histories, and ss_cold still settles to 0.074 %. An LVT PMOS leaks while O2PS
       is above VDD at 85 C, and a 4 um NMOS half helped tt but hurt ss_cold and ss_hot, so the
       standard-threshold half stays.
     - settle bench at ss_cold (settle_error, settle_yield)
   * - E4
     - Body effect raises the 16/0.15 VG reset to about 820 ohm at ss_cold.
     - medium
     - Counted in the hand time constant (az_tau_ns, 1.5 ns against 1.53 ns simulated).
     - tests/test_design_figures.py (auto-zero time constant)
   * - E5
     - Quarter-width dummies cancel only half the charge on an isolated node.
     - low
     - Kept: in the circuit the quarter-width dummies centre the output offset (step_v 0.388 to 0.410
       V over the corners), where half-width ones overshot (0.35 to 0.44 V).
     - settle_step row
   * - E6
     - The 14-finger pass device raises VDDA2 and cuts its headroom at ss_cold.
     - medium
     - Measured on the extraction: VDD - VDDA2 is 0.117 V at ss_cold (0.136 V before); ss_cold
       settles to 0.074 %.
     - settle bench at ss_cold
   * - E7
     - The plan gives no order for the switch edges.
     - medium
     - As built the stage shorts open on AZ about 0.1 ns before AZI opens the VG and VOUT resets and
       the gate sampling switches; the pass gate is sampled in auto-zero and power-down. The datasheet
       states it.
     - doc/ringamp_sky130.md
   * - E8
     - Change 6 names PG only, and the MIM orientation of change 5 was not given.
     - low
     - PG runs in the upper channels only, clear of VOUT and O1 (2.1 and 1.9 fF before, none after);
       other held lines still couple up to 2 fF to the output gates, listed in the datasheet.
     - extraction of commit cdb983d

Third round: the stage supply and the loop model
------------------------------------------------

The architecture's third round (findings T1 to T4) was read by one reviewer who saw the requirements
and the plan of the stage supply and the loop model and ran small probes on both kits. The fixes are in
the plan, and these rows say what in the project covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - T1
     - A held PMOS gate rides past VDD when its driver swings to the rail, so its sampling switch
       conducts and the stored bias is lost on steps of one sign.
     - high
     - The model checks every held node at its driver's full swing (the range a DC solve gives with
       the stage's inputs at either rail) in amplify and in power-down, against both rails and the
       threshold of its sampling switch. On the fourth cut O2P, O2N, O2PS and O2NS leave the rails
       (O2P 0.73 V above VDD at tt), and every candidate of the stage supply fails the same check, so
       the second cut's architecture (doc/ringamp.md) carries a bound on O2's swing.
     - tests/test_loop_model.py (a node just inside and just past each rail and its switch);
       ``ringsize loop`` and ``ringsize candidates``, requirement "held nodes"
   * - T2
     - A PMOS copy at a larger VSD than its diode is no copy: 1.37 times its ratio at tt and VSD 1.2 V.
     - high
     - The model reads every device at its own VDS and VSB, and the candidates' copies use their
       diode's finger and length.
     - tests/test_loop_model.py (a 24:1 copy at VSD 1.2 V within 10 % of an ngspice operating point,
       and the ratio alone more than 10 % off); ``ringsize check`` (stage currents at seven corners)
   * - T3
     - The damping requirement left out ss_hot, where the small branch's gm3 is highest against the
       slowest stage poles.
     - high
     - The model gives zeta at every corner and at the small branch's offset extremes (3 sigma from
       the kit's Pelgrom coefficients). ss_hot is the least damped corner of the fourth cut on the
       schematic, 0.671 by the model and 0.668 by ngspice. On the extraction the wiring makes ss_cold
       the least damped, 0.354 and 0.362 (ss_hot 0.421 and 0.435).
     - ``ringsize check`` on the schematic and on the extraction at seven corners
       (doc/ringamp_sky130.md); tests/test_loop_model.py (least damped corner in both orders)
   * - T4
     - A damped sine fitted to a small kick cannot resolve zeta to 0.1.
     - medium
     - The ngspice side is the AC run around the settled point, with the held charges imposed through
       1e12 ohm and an operating point that must stay within 1 mV of the transient's, Tian's loop
       gain and the closed loop's poles fitted by vector fitting; no kick is used.
     - tests/test_ngloop.py (poles of an RC ladder within 2 %, a moved operating point fails, a
       garbled or truncated waveform fails)

Review of the stage-supply choice
---------------------------------

The first version of doc/ringamp.md was read by one reviewer who saw only the two limits files and
that document, and who worked its cases with small ngspice probes of proxy devices on both kits (an
LVT inverter of 20/40 um at 40 uA on SKY130, a 5/1 um common-source stage at 20 uA on SG13G2, output
devices of 20 um at 1 uA, 1.2 pF of load). No design file, netlist or layout was read, so every figure
of a probe is a proxy's. The fixes are in doc/ringamp.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - On SG13G2 the common-source stage was chosen on the supply figure, which stands for a stretch
       row, while it misses the damping requirement (0.525 against 0.6) and failed every down step of
       the SKY130 settle runs (binding row settle_error). In the probe stage 2 lifts O2 by 0.14 to
       0.16 V at every corner, so the output NMOS sinks 17.5 to 78 uA, by corner and coupling, and a
       0.4 V slew takes 6 to 27 ns, longest at ff_hot.
     - high
     - The requirements are weighed binding rows first, and SG13G2 takes split gates (least zeta
       0.638, settle error 0.060 % at ff_hot and 0.100 % at ss_cold on the SKY130 schematic), with the
       common-source stage as runner-up. Settle runs on SG13G2 decide between them.
     - settle runs at ff_hot and tt (doc/ringamp.md, commit 74ae949); signoff/pending
       sizing:ringamp_sg13g2 until settle runs on SG13G2 exist
   * - F2
     - A stage-2 load that lets O2 rise further, the remedy the first version proposed for the
       common-source stage, costs gain and pole speed: at ff_hot a diode of 1, 0.5 and 0.25 um gives a
       rise of 0.156, 0.238 and 0.320 V with the pole at 583, 406 and 334 MHz.
     - medium
     - doc/ringamp.md states the trade with the review's figures beside the runner-up.
     - none yet: the common-source stage is the runner-up, and ``ringsize candidates`` does not score
       that load (sizing:ringamp_sg13g2)
   * - F3
     - Headroom of at least 0 does not give the 0.9 copy of IREF: a 0.5 um PMOS copy reads 0.83 to
       0.89 at its knee at tt, ss_cold, ff_hot and ff_cold, and reaching 0.909 took 0.171 V of headroom.
     - medium
     - The current requirement is judged at each device's own VDS, apart from headroom, and the
       document says so. The model already read it that way (the current-fed rails read 0.76 at
       ss_cold). The second cut's sizing refuses a copy outside 0.9 to 1.1 at its own VSD.
     - ``ringsize candidates`` requirement "current"; tests/test_loop_model.py (a PMOS copy at its own
       VSD against ngspice, and read at its diode's VSD outside the margin)
   * - F4
     - A current-fed rail recovers slowly after a slew. In the probe, 80 mV of overdrive for 5 ns
       moves the rail by 26 to 78 mV at 1 pF, and its tail adds 0.011 to 0.109 % of settling error
       between 25 and 100 ns at 1 pF and up to 2.6 % at 5 pF. The small-signal model cannot see it.
     - medium
     - doc/ringamp.md states the rail capacitors (CDA1 and CDA2, 8.1 by 13.5 um, about 0.9 pF each by
       hand) and that the settle and residue benches judge the tail. No slew-then-hold check is added
       to the model: the candidate's settle runs on its schematic meet 0.1 % with these rails at four
       corners.
     - settle runs of the current-fed rails at tt, ss_hot, ss_cold and ff_hot (doc/ringamp.md, 0.028
       to 0.060 %); the second cut's signoff runs of the settle and residue benches
   * - F5
     - On SKY130 bounding O2 so that O2P stays under VDD cuts the down-step sink from 65.4 to 25.9 uA
       (7.3 to 18.5 ns) in the probe, while a held gate 0.05 to 0.09 V past a rail loses under 0.1 mV
       of charge in 10 ns. The reviewer proposed a held-charge limit in place of the rails.
     - medium
     - None to the rule: the model puts the fourth cut's O2P 0.73 V above VDD at tt, past a junction's
       turn-on, far beyond the probe's 0.09 V, so the rail bound stays. doc/ringamp.md states the cost,
       and the second cut shows its settle and residue figures at ff_hot with the bound.
     - ``ringsize loop`` held-node excursions; signoff/pending misses:ringamp_sky130:held_nodes
   * - F6
     - On SG13G2 either remedy for the held gates fails at ff_hot in the probe: bounding O2 so that O2N
       stays above 0 leaves 11.7 uA to source a 0.4 V up step (41 ns), and raising O2N's rest gives the
       output NMOS 57.7 uA of rest current. Without either, O2N reaches -0.186 V and the held charge
       shifts 2.5 mV in 10 ns at -0.2 V.
     - high
     - doc/ringamp.md names the case and leaves it to the SG13G2 cut, which sizes its sampling switches
       for the leakage at ff_hot. No SG13G2 netlist exists to settle it now.
     - none yet: signoff/pending sizing:ringamp_sg13g2
   * - F7
     - Longer SG13G2 NMOS copies do not bring the ratio near 1: 1.33 to 1.37 at L = 0.5 um, 1.11 at
       2 um and 1.10 at 5 um at 0.8 V against the diode's VGS, and 1.000 at the diode's own VDS.
     - medium
     - The SG13G2 cut holds each copy at its diode's VDS (a cascode or a matched drain), not by length.
     - ``ringsize candidates --kit sg13g2`` requirement "current" (1.03 to 1.19 in every candidate);
       sizing:ringamp_sg13g2
   * - F8
     - The supply requirement (no worse than the fourth cut by the model) passes designs that miss the
       stretch row supply_rejection by 2 to 4 times, given the model's 0.53 to 0.77 of the bench.
     - low
     - doc/ringamp.md gives the row's limit beside the requirement and the fourth cut's bench figure
       (0.261 V/V at ss_cold). The requirement stays relative, because the second cut is held to the
       fourth cut's figure.
     - the supply bench (stretch:ringamp_sky130:supply_rejection)
   * - F9
     - The damping of the current-fed rails was scored on the schematic. The fourth cut lost 0.65 of
       its damping to wiring, which would take the rails' 0.770 to about 0.50.
     - high
     - doc/ringamp.md names the schematic templates behind every score and scores the candidates
       again with the fourth cut's wiring added: the rails fall to 0.520, the ranking stands and no
       candidate keeps 0.6. The second cut's sizing reads its wiring.
     - ``scripts/candidate_wiring.py`` on commit 74ae949 (the fourth cut with its own wiring gives the
       model's 0.287 on the extraction); ``ringsize check`` on the extraction at seven corners
   * - F10
     - The current margin is thin: a 0.4 V up step into 1.2 pF draws 19.2 uA over 25 ns, so a
       quiescent budget of 270 uA leaves 4 % for copy spread and crowbar current.
     - low
     - The budget of 270 uA at ff_hot is the issue's and stays. The settle run at ff_hot shows the
       margin gone: the current-fed rails draw 326.1 uA, because the model reads the stage currents
       10 to 13 % low. doc/ringamp.md makes the mean current by ngspice a condition of the second cut.
     - settle run of the current-fed rails at ff_hot (doc/ringamp.md); signoff row mean_current;
       misses:ringamp_sky130:loop_stage_currents
   * - F11
     - The enable switch of the SG13G2 common-source stage was not stated. A PMOS switch on the drain
       side drops 0.21 to 0.25 V at 4 um and 0.36 to 0.41 V at 1 um (headroom -0.027 V at ss_hot), and
       an NMOS switch there collapses the copy to 0.33 at ss_cold.
     - low
     - doc/ringamp.md states the switch (a PMOS on the drain side, the fourth cut's enable switch
       scaled with the stage current) and that its drop counts in the headroom at ss_hot.
     - ``ringsize candidates`` requirement "headroom" at every corner, where the load copy M1L or M2L
       is read at the VDS the switch leaves it

Second reading of the stage-supply choice
-----------------------------------------

The revised doc/ringamp.md (split gates on SG13G2, the conditions on the SKY130 rails) was read by a
second reviewer who saw only the two limits files and that document, and who ran 17 small ngspice
probes: an SG13G2 split-gate stage of 40 uA (PMOS 8/1 um, NMOS 4/0.5 um) at seven corners, its
charge injection as stage 1 on an assumed 1.25 pF summing node, the on-resistance of a 1/0.13 um switch,
and SKY130's CDA1 as a capacitor. No design file, netlist or layout was read. The fixes are in
doc/ringamp.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - Split gates on SG13G2 are not shown to meet settle_error or settle_yield at any corner. On the
       SKY130 schematic they err 0.190 % at ss_hot, the SG13G2 setting settles linearly only between
       20 and 25 ns without wiring, and the loss of damping to wiring they show on SKY130 (0.591 to
       0.510) would take SG13G2's 0.638 to about 0.55.
     - high
     - doc/ringamp.md calls the split gates the least bad, not yet shown to work, and the SG13G2 cut is
       drawn only when the model with an estimate of its wiring gives zeta of at least 0.6 and linear
       settling within 20 ns at ss_hot and ss_cold, and its settle runs meet settle_error there and the
       yield at tt and 1.08 V.
     - none yet: signoff/pending sizing:ringamp_sg13g2
   * - G2
     - The sampled PMOS bias adds its switch's charge: with both switches opening together the
       input-referred offset is 2.1 to 2.7 mV (10.4 to 13.6 mV at the output) with a 100 fF capacitor,
       against 0.6 to 0.7 mV for a tied-gate inverter, out of the 20 mV that settle_step leaves.
     - high
     - The PMOS-bias switch opens well before the NMOS short, which absorbs its charge; about 10 ns
       early brought it back to the tied-gate level in the probe. Stated as a condition of the SG13G2
       cut.
     - none yet: sizing:ringamp_sg13g2
   * - G3
     - At ss_cold and 1.08 V a 1/0.13 um NMOS switch is 88 kOhm at 0.51 V, where split gates bias the
       NMOS gate, and a PMOS switch on the PMOS bias is 1.8 MOhm, so the stage-1 auto-zero time
       constant would be about 110 ns on a 1.25 pF node.
     - high
     - The auto-zero switches are sized for the auto-zero time constant at ss_cold and 1.08 V, and the
       PMOS-bias switch is an NMOS. Stated as a condition of the SG13G2 cut.
     - none yet: sizing:ringamp_sg13g2
   * - G4
     - With split gates the binding rows hold only on a quiet VDD: at 1.6 to 1.8 V/V a VDD movement of
       about 0.22 mV between 25 ns and the end of amplify takes 0.1 % of the step, and nothing in the
       specification or the interface states that limit.
     - medium
     - doc/ringamp.md states the limit as a requirement on the ADC's supply for the SG13G2 cut, or a
       quiet stage 1 as in the mixed candidate.
     - none yet: sizing:ringamp_sg13g2; the supply bench when the SG13G2 cut exists
   * - G5
     - The SKY130 conditions named zeta alone. With wiring the current-fed rails settle linearly in
       28.6 ns at ss_cold, past the 25 ns of the binding rows, the stage-current lever costs current
       where ff_hot already draws 326.1 uA, and the model's offset extremes move only the small branch,
       so they say nothing of settle_yield.
     - medium
     - doc/ringamp.md adds linear settling within 20 ns at ss_cold with the cut's own wiring, puts the
       levers that cost no current first (a smaller small branch, a wider stage-1 diode), and leaves
       settle_yield to the signoff run on the extraction.
     - the second cut's ``ringsize loop`` on its extraction and its signoff run;
       ``scripts/candidate_wiring.py`` for the estimate
   * - G6
     - The zero-residue output offset of 26 to 69 mV in every candidate's settle runs has no located
       cause, while the fourth cut, with the same capacitors, switches and output stage, keeps step_v
       at 0.3858 V or more.
     - medium
     - The offset is located before the second cut is sized, with ideal switches and each stage read
       against its auto-zero level at ss_cold and ff_hot (doc/ringamp.md). Located since: the charge
       of the VG reset and the stage-1 short, whose dummies are a quarter of their switch; on the
       fourth cut's extraction a 2.39 fF wire from AZIB to X1 cancels it. The second cut's parts take
       half-width dummies, and its layout keeps the phase wiring off X1 and VG.
     - ``scripts/offset_study.sh`` on commit 790b5fb (doc/ringamp_sky130_notes.md, "Zero-residue
       offset"); signoff/pending misses:ringamp_sky130:zero_residue_offset until the second cut's
       extraction shows it
   * - G7
     - Three statements did not match the document's tables: "the ranking stands with wiring" (the
       mixed stage passes the split gates, 0.514 against 0.510), "4 to 9 times" the fourth cut's
       ripple (the SG13G2 mixed candidate is 3.7 times), and "the only one with least zeta over 0.6"
       (the common-source stage reaches 0.684 within 25 ns at another setting).
     - low
     - The three statements are rewritten to the tables, and the common-source stage's loss is put
       on its large-signal down step.
     - doc/ringamp.md against the output of ``ringsize candidates`` and ``scripts/candidate_wiring.py``

Review of the smaller output-gate capacitors
--------------------------------------------

The section of doc/ringamp.md that keeps the held nodes inside the rails by coupling less (smaller CAZN
and CAZP, a small branch of more current, 3 um deadzone strings; attempt 4 of the sizing) was read by one
reviewer who saw only the SKY130 limits file, that document and the output stage's sizes, and who worked
its cases with ngspice probes of a rebuilt output stage and stage 2. No netlist of the project was read,
so the absolute margins are the rebuild's and only its shifts and ratios carry over. Attempt 5 of the
sizing came after the review, and both attempts' signoff figures are in doc/ringamp_sky130_notes.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - H1
     - When the sampling switches open, their charge moves O2N by -11 to -50 mV and O2P by -3 to
       +56 mV over the seven corners (-23 mV on O2N at ss_cold), more than the 12 mV that attempt 4
       kept above VSS; the model's held-node check leaves the charge out.
     - medium
     - Not fixed yet: the held-node check takes the switches' charge per corner, and the pairs are
       balanced for the level each node sits at, before the next sized cut is drawn.
     - none yet: signoff/pending sizing:ringamp_sky130
   * - H2
     - A held node 100 to 200 mV past a rail loses under 1 mV of charge in 5 ns (O2N loses nothing
       at ss_cold even 300 mV below VSS), so the rule "inside the rails" is stricter than the
       charge it protects, and a charge-loss bound would allow a ratio near 0.9.
     - medium
     - None to the rule: the issue of this cut sets it, and the model's fourth cut goes 0.73 V past
       VDD, where a junction turns on. The finding is kept for the plan of a later cut.
     - ``ringsize loop`` held-node excursions; tests/test_sizing.py (a node just inside and just
       past each rail)
   * - H3
     - The large branch sinks and sources 8 to 25 % less while slewing at the smaller ratio (down
       step at ff_hot 120 against 149 uA in the probe), and the down step is the weak one because
       O2 rises only 0.23 V at ff_hot.
     - medium
     - The sizing refuses a side whose output devices, with their gates where O2's full swing takes
       them, carry less than a full step's charge over 8 ns, and sizes the stage-2 NMOS diode apart
       so that O2 rises further (attempt 5). Attempt 4's bench erred 16.6 % on its down steps at tt,
       and the model's down figure (25.8 uA) agrees with the bench's slope (17 to 25 uA).
     - tests/test_sizing.py (slewing just inside and just past, and the worst corner in either
       order); the settle bench of 4c58bfb
   * - H4
     - The 12 mV margin is smaller than the MIM's corner spread (19 mV at ss_cold between typical
       and high), each fF of wiring from O2 to O2N (about 5.6 mV) and the switches' drain areas
       (0.04 of ratio).
     - medium
     - The tables take each corner's MIM (their res and cap settings follow the limits file). The
       wiring is left to a sizing that scores the cut's own wiring, which the next cut needs for its
       damping as well.
     - none yet: signoff/pending sizing:ringamp_sky130
   * - H5
     - The review's brief gave the small devices at 1.5 times their replicas, while doc/ringamp.md
       said three times; at 1.5 times the large NMOS at ff_hot has 0.42 of the small branch's gm.
     - medium
     - The document was wrong: attempt 4 had the small devices at three times their parts' width,
       1.5 times their replicas'; the model gives that setting at most 0.2 of the small gm, and
       attempt 5 has them at twice their replicas'. doc/ringamp.md now gives no such ratio, and the
       notes give each attempt's.
     - ``ringsize size`` (large branch rule at every corner); doc/ringamp_sky130_notes.md
   * - H6
     - With wider small devices on the unchanged 5 um CAZNS and CAZPS, O2NS and O2PS see only 0.63
       to 0.70 of O2's swing, and nothing states that ratio.
     - medium
     - The model counts it in the loop gain at every corner; ``ringsize loop`` prints every held
       node's coupling. CAZNS and CAZPS are not yet knobs of the sizing.
     - ``ringsize loop`` held-node table
   * - H7
     - The switches' charge on O2PS lowers the small branch's rest current by up to 20 % at ff_hot
       and ff_cold, and the model's offset extremes cover only random offsets.
     - low
     - As H1.
     - none yet: signoff/pending sizing:ringamp_sky130
   * - H8
     - The large branch stays off at rest with the switches' charge (1.3 to 1.7 uA at ff_hot), but
       the settle bench's mean current cannot show 2 uA against 300 uA.
     - low
     - None: the sizing reads the large branch's gm at rest from the model at every corner.
     - ``ringsize size`` large branch rule
   * - H9
     - A small branch at three times its parts' width draws about 21 uA more at rest, on top of the
       326.1 uA the candidate drew at ff_hot.
     - medium
     - Confirmed by attempt 5's bench: 335.2 uA at ff_hot against the model's 264 uA. The current
       rule must answer for the bench's mean current before the next cut.
     - signoff run of 4c58bfb (mean_current); signoff/pending sizing:ringamp_sky130
   * - H10
     - The switches' charge varies by 1.9 mV (O2N) and 1.3 mV (O2P) over 30 mismatch samples.
     - low
     - None needed.
     - the reviewer's probe only
   * - H11
     - kT/C on 18 fF is about 0.5 mV and leakage during amplify is negligible, but in power-down
       the held charge is gone within about 1 ms at ff_hot, so a wake must auto-zero before the
       output branches are enabled.
     - low
     - Not fixed: the output branches come on with EN, a delay before auto-zero samples the held
       nodes again, so a drifted O2P can pass VDD on the first rise of O2. The wake bench judges the
       first conversion after 10 ns, 10 us and 1 ms, and its row is open.
     - the wake bench (wake_error), signoff/pending ringamp_sky130:spec:wake_error
   * - H12
     - The reviewer found no residue_error or wake_error row in the limits file, so neither was
       scored.
     - low
     - Those rows are the project's own configurations (residue, and the wake bench in
       signoff/ringamp_sky130.toml), which the reviewer did not see.
     - signoff/ringamp_sky130_residue.toml; signoff/ringamp_sky130.toml
