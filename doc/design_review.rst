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
     - Every mid-rail switch is an LVT transmission gate.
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
