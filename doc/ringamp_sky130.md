# Ring amplifier on SKY130: datasheet

The residue amplifier of a two-step SAR ADC: a closed-loop gain of 4 into 1 pF, three inverting stages
with auto-zero, and a dual-deadzone output stage. The bench runs it as the ADC does, cycle after cycle
and after every history of residues. The present cut (attempt 4) settles to 0.1 % at all seven corners
on the extraction with coupling capacitance. It still misses settle_yield, because five of the 40
mismatch samples ring a little past the 0.01 % tail limit, and settle_error with wire resistance
(0.198 % at ss_cold). Small down steps after a full up output ring past 0.1 % at ss_hot, ss_cold and
ff_hot, and the first conversion after a long power-down misses. Those rows stay open in
signoff/pending.

Unless a figure names another run, it comes from `signoff run signoff/ringamp_sky130.toml` on commit
f417cad, on the netlist that Magic extracted from the hand layout with coupling capacitance, at the seven
corners of the specification and over 40 mismatch samples. Later commits added the residue and supply
benches, taught the measure its sized steps, moved the bench writer and the measure into ringsize and
changed documents and tests, but no size and nothing in the settle and wake decks beyond the comment
lines that name their writer and measure.

## Design

Three inverting stages close a loop through CIN = 4 CF (1 pF and 250 fF of MIM units). Stage 1 is an
LVT inverter behind CAZ1, which sits between the virtual ground VG and the inverter input X1, and a small
diode-connected inverter (MLP1, MLN1) on its output O1 sets its gain. Stage 2 is a second LVT inverter
behind CAZ2, and its output O2 is the middle node. Stages 1 and 2 run from their own internal rails
VDDA1 and VDDA2, each with a MOS capacitor (CDA1, CDA2) and fed by pass fingers that mirror IREF. The
pass gate PG is held on its capacitor in amplify, so the stage currents follow IREF rather than the
corner.

The output stage has two branches. The large standard-threshold branch (MPL, MNL) slews the output and
is biased off at rest by the deadzone VDZ = IREF x RDZ, about 0.17 V on the NMOS side and 0.24 V on the
PMOS side. The small LVT branch (MPS, MNS) stays on and sets the steady-state transconductance. The four
output gates hang from O2 on their own capacitors and sample the bias lines VBP, VBN, VBPS and VBNS in
auto-zero, so at rest they sit at the deadzone biases whatever the trip points of stages 1 and 2. The
bias lines come from replicas of the output devices and are held on capacitors while EN is low.

The VG reset and the stage-1 short are LVT NMOS switches (16/0.15 um and 4/0.15 um) with quarter-width
dummies on the stored node, driven by the complementary phase. At ss_cold the VG reset's 828 ohm
against 1.79 pF gives stage 1 an auto-zero time constant of 1.5 ns by hand (az_tau_ns in the design
file), and VG settles with 1.79 ns on the schematic (tests/test_design_figures.py). The notes give the
working and the test on O1 that misses (section "Changes of this cut"). Every size is in
`design/sky130/ringamp.json`, and the layout is the Magic script `layout/sky130/ringamp.tcl`.

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 V to 1.98 V) |
| VIN | input | bottom plate of CIN |
| VOUT | output | drives the 1 pF load and CF, high impedance while EN is low |
| VCM | input | reset level, VDD/2 |
| IREF | input | reference current, 5 uA sunk into the block |
| EN | input | power-on, active high |
| AZ | input | auto-zero, active high |

| phase | EN | AZ | what happens |
|---|---|---|---|
| power-down | 0 | 0 | Stages and output branches are off, VOUT floats on its load and O2 is held at a replica inverter's trip point. The mirrors and replicas stay on (about 40 uA). |
| auto-zero | 1 | 1 | Stages 1 and 2 are shorted at once. About 2 ns later VG and VOUT are reset to VCM and the output gates sample their biases. |
| amplify | 1 | 0 | VOUT moves to VCM minus four times the VIN step. |

## Specification

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| settle_error | at most 0.1 | 0.090 | % | ss_cold | met |
| mean_current | at most 300 | 289.3 | uA | ff_hot | met |
| settle_yield | at least 0.95 | 0.875 |  | tt, 1.62 V, 40 samples | missed |
| settle_step | 0.38 to 0.42 | 0.3858 | V | ss_cold | met |
| settle_time (stretch) | at most 20 | 24.84 | ns | ss_cold | missed |
| gain_error (stretch) | at most 0.2 | 0.63 | % | ff_hot | missed |
| az_current (stretch) | at most 300 | 349.1 | uA | ff_hot | missed |
| pd_current (stretch) | at most 2 | 47.7 | uA | ff_hot | missed |
| noise (stretch) | at most 150 |  | uVrms |  | not measured |
| area (stretch) | at most 20000 | 22078 | um2 | bounding box | missed |
| supply_rejection (stretch) | at most 0.1 | 0.261 | V/V | ss_cold | missed |

supply_rejection comes from the supply bench on commit eab15b3 (section "Supply bench").

The project adds three rows of its own from the wake bench, and two from the residue bench (its own
configuration, `make residue` on commit 34e12b1, the design of f417cad):

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| wake_error | at most 0.1 | 1.73 | % | ss_hot, after 10 us | missed |
| wake_step | 0.38 to 0.42 | 0.3814 | V | ss_hot | met |
| hold (stretch) | at most 0.4 | 9.69 | mV | ff_hot | missed |
| residue_error | at most 0.1 | 0.126 | % | ss_hot, -0.2 V after + | missed |
| residue_current | at most 300 | 289.0 | uA | ff_hot | met |

DRC (KLayout deck and Magic's full rules), LVS and extraction pass. Each fault fails the row it names with
the design at full strength: az_sense_swapped gives a step of 0.99 V at ff_cold (settle_step),
deadzone_short 9.69 % at ss_cold and halved_output 0.830 % at ss_hot (settle_error).

## Figures per corner

Per corner, from the same run:

| corner | settle_error (%) | history_mv | tail_pct | gain_error (%) | mean current (uA) |
|---|---|---|---|---|---|
| tt | 0.060 | 0.24 | 0.004 | 0.31 | 235.5 |
| ss_hot | 0.076 | 0.33 | 0.022 | 0.20 | 204.4 |
| ss_cold | 0.090 | 0.29 | 0.016 | 0.17 | 178.7 |
| ff_hot | 0.062 | 0.35 | 0.012 | 0.63 | 289.3 |
| ff_cold | 0.051 | 0.36 | 0.001 | 0.45 | 273.7 |
| sf | 0.054 | 0.34 | 0.001 | 0.37 | 230.9 |
| fs | 0.061 | 0.27 | 0.009 | 0.27 | 240.9 |

Over the 40 mismatch samples at tt and 1.62 V the largest error_pct has a mean of 0.056 % and a standard
deviation of 0.018 %, and no sample exceeds 0.1 % (the largest is 0.095 %). Five samples exceed the
0.01 % tail limit (0.0102 to 0.0144 %), so 35 of 40 settle. In each of them the up steps ring with a
period of about 10 ns, and at 55 ns into amplify, where the tail window opens, VOUT is still 0.04 to
0.06 mV from its end value. The margin at the corners is thin as well: ss_cold has 0.090 % against the
aim of 0.08 %, and at ss_cold, ss_hot and ff_hot the tail exceeds 0.01 % although the settling error is
met.

The wake bench in the same run, with the errors in %:

| corner | steady cycles | after 10 us (-, +) | after 1 ms (-, +) | VOUT change over 1 ms |
|---|---|---|---|---|
| tt | 0.043 | 1.173, 1.217 | 1.157, 1.170 | 74 mV |
| ss_hot | 0.071 | 1.505, 1.730 | 1.671, 1.616 | 629 mV |
| ss_cold | 0.109 | 0.669, 0.722 | 0.645, 0.671 | 10 mV |
| ff_hot | 0.068 | 1.395, 1.382 | 1.598, 1.652 | 1215 mV |
| ff_cold | 0.018 | 0.816, 0.820 | 0.787, 0.795 | 13 mV |
| sf | 0.040 | 1.204, 1.249 | 1.110, 1.135 | 15 mV |
| fs | 0.068 | 1.158, 1.166 | 1.315, 1.293 | 447 mV |

The first conversion after 10 us or 1 ms errs 0.645 to 1.73 %, and wake_step is met (0.3814 V at
ss_hot). The steady cycle at ss_cold is fitted through six cycles of a different pattern, so its
0.109 % is not the settle bench's figure. The notes give the causes (section "Wake bench").

For the residue bench, `signoff run signoff/ringamp_sky130_residue.toml` on commit 34e12b1 (the design of
f417cad) took 220 s of spec on four cores:

| corner | worst error_pct (%) | cycle | tail_pct | history_mv |
|---|---|---|---|---|
| tt | 0.055 | + after -0.05 | 0.004 | 0.15 |
| ss_hot | 0.126 | -0.2 after + | 0.036 | 0.25 |
| ss_cold | 0.101 | -0.1 after + | 0.023 | 0.12 |
| ff_hot | 0.107 | -0.2 after + | 0.012 | 0.26 |
| ff_cold | 0.057 | + after +0.2 | 0.001 | 0.31 |
| sf | 0.059 | +0.1 after - | 0.002 | 0.29 |
| fs | 0.087 | - after +0.05 | 0.009 | 0.29 |

Four cycles exceed 0.1 %, all of them small down steps after a full up output: -0.1 V (0.125 %) and
-0.2 V (0.126 %) at ss_hot, -0.1 V at ss_cold (0.101 %) and -0.2 V at ff_hot (0.107 %). They ring rather
than remember the previous output (notes, section "Residue bench").

With wire resistance, `signoff run signoff/ringamp_sky130_rc.toml` (`make rc`) on commit 34e12b1, the
design of f417cad, took 444 s of spec on four cores, the four corners in parallel:

| corner | settle_error (%) | history_mv | tail_pct | least step_v (V) | mean current (uA) |
|---|---|---|---|---|---|
| tt | 0.055 | 0.13 | 0.004 | 0.3825 | 230.2 |
| ss_hot | 0.1005 | 0.36 | 0.039 | 0.3836 | 199.6 |
| ss_cold | 0.198 | 0.20 | 0.047 | 0.3825 | 171.4 |
| ff_hot | 0.185 | 0.81 | 0.011 | 0.3826 | 282.0 |

settle_step and mean_current are met, and settle_error misses at ss_hot, ss_cold and ff_hot. Wire
resistance adds far more to attempt 4 than it added to attempt 2, and the cause is not located yet
(notes, section "Wire resistance").

## Benches

### Settle bench

Each cycle is 10 ns powered down, 15 ns of power-on and auto-zero and 40 ns of amplify. VIN steps 0.1 V
1 ns after AZ falls and returns to VCM 5 ns after EN rises. From a DC point taken in auto-zero (EN and AZ
high until 15 ns), so that the held bias lines start from their sources, the deck runs seven warm-up
cycles (+ - - - - - -) and thirteen measured cycles (+ + + + + - - 0 + - + 0 -), 1.3 us in all. Here +
is an output step of +0.4 V and 0 a zero residue, and every step follows a +, a 0, a - and a run of five
of the other sign. The warm-up count is the smallest after which two more cycles change no measured
error_pct by more than 0.005 % at ss_cold, plus two (notes, section "Warm-up count").

`ringsize/benches.py` writes the deck. `ringsize/measure.py`, signoff's post script, fits a
least-squares line through the end-of-amplify values (50 ps before EN falls) against the input steps, so
offset and linear gain drop out and memory stays in. It prints:

| name | meaning |
|---|---|
| error_pct | every measured cycle: the largest distance of VOUT from the line, from 25 ns after the amplify edge to the end of amplify, over 0.4 V |
| step_v, settle_ns | every step, with settle_ns at the full 39.95 ns where VOUT never stays within 0.1 % of the line |
| tail_pct | the largest change of VOUT over the last 10 ns of amplify, worst cycle |
| gain_error_pct | the slope against -4 |
| history_mv | the largest spread of the end value over cycles with the same step |
| currents | the three currents of every measured cycle |
| settled | 1 only when every error_pct is within 0.1 %, every step_v within 0.38 to 0.42 V and tail_pct within 0.01 % |

`tests/test_settle_bench.py`, `tests/test_wake_bench.py`, `tests/test_residue_bench.py` and
`tests/test_supply_bench.py` test the measure on synthetic outputs, and the first reads the pattern back from the deck and fails when a history
is missing. The notes compare the bench with runs of the first cut (section "Checks of the bench").

### Wake bench

After the same warm-up, six steady cycles (+ 0 - - 0 +) give the line, and four conversions follow long
power-downs (10 us then -, 10 us then +, 1 ms then -, 1 ms then +). VIN keeps its last value through the
power-down. The step limit is 1 us with trtol 0.3 (notes, section "Wake bench").

### Residue bench

After the same warm-up, sixteen measured cycles put every residue size, in both directions, after a full
output of the other sign:

    - +0.02 - +0.05 - +0.1 - +0.2 + -0.02 + -0.05 + -0.1 + -0.2

A word such as -0.05 is an output step in volts, and VIN moves a quarter of it the other way (12.5 mV up
for -0.05). The eight full steps give the line its spread of input and give history_mv. error_pct is
still taken over 0.4 V, and step_v and settle_ns are printed for the full steps only, since settle_step
holds every printed step_v within 0.38 to 0.42 V. The configuration `signoff/ringamp_sky130_residue.toml`
(name ringamp_sky130-residue) runs it on the extraction with coupling capacitance at the seven corners,
against residue_error (every error_pct at most 0.1 %) and residue_current (every current_ua at most
300 uA). `make residue` runs it outside CI, which has two cores and no room for seven more runs.

### Supply bench

The supply bench is the settle bench with a 10 mV sine at 37 MHz on VDD from t = 0. The warm-up, the
measured pattern, the phases, VCM and the supply of the reference mirror are those of the settle deck, so
only the amplifier's VDD pin sees the sine. A cycle of 65 ns holds 2.405 periods, so each measured cycle
meets the sine 0.405 of a period later than the one before. The measure fits the settle bench's line and
prints vout_per_vdd, the largest distance of VOUT from it over every measured cycle, from 25 ns after the
amplify edge to the end of amplify, divided by 0.01 V. It reads v(vdd) back from the waveforms and
prints nothing unless the sine there is within 1 % of the amplitude and frequency on the deck's
`* supply:` line. Without the sine the same distance is error_pct times 0.4 V/V on this scale.

`signoff sim signoff/ringamp_sky130.toml supply --corner CORNER --samples 0` on commit eab15b3 (the
design of f417cad):

| corner | vout_per_vdd (V/V) | worst cycle | time after the edge (ns) |
|---|---|---|---|
| tt | 0.187 | 7 (-) | 39.95 |
| ss_hot | 0.197 | 3 (+) | 39.95 |
| ss_cold | 0.261 | 5 (+) | 39.33 |
| ff_hot | 0.145 | 12 (0) | 39.95 |
| ff_cold | 0.181 | 7 (-) | 39.95 |
| sf | 0.167 | 3 (+) | 39.95 |
| fs | 0.194 | 7 (-) | 39.95 |

The row misses at every corner, and these figures are the baseline that later cuts must not exceed
(notes, section "Supply bench").

### Wire resistance

`signoff/ringamp_sky130_rc.toml` (name ringamp_sky130-rc) extracts wire resistance and runs the settle
bench at tt, ss_hot, ss_cold and ff_hot against settle_error, mean_current and settle_step, without
settle_yield. Four corners take about 13 minutes of two cores, so `make rc` runs it outside CI on every
landing that changes a size or the layout (notes, section "Wire resistance").

## Use

Raise EN and AZ together and hold AZ for 15 ns. Step VIN no earlier than 1 ns after AZ falls and return
it to VCM 5 ns after EN rises, as the benches do. Other return times are not characterised. When AZ falls
the stage shorts open about 0.1 ns before AZI opens the VG and VOUT resets and the output-gate sampling
switches, and the pass gates are sampled through auto-zero and power-down. The 25 ns of settling count
from the AZ edge. Sample VOUT before EN falls. Discard the conversions of the first cycles after power-up
and after a long power-down. The bias stays on while EN is low.
