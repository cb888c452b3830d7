# Ring amplifier on SKY130: datasheet

The residue amplifier of a two-step SAR ADC: a closed-loop gain of 4 into 1 pF, three inverting stages
with auto-zero, and a dual-deadzone output stage, run by the benches as the ADC runs it, cycle after
cycle and after every history of residues. The present cut (attempt 4) settles to 0.1 % on the extraction
with coupling capacitance at the seven corners, which pair fast devices with 1.98 V only; with fast
devices at 1.62 V and 85 C settle_error fails. It misses settle_yield (five of 40 mismatch samples ring
past the 0.01 % tail limit), settle_error with wire resistance (0.198 % at ss_cold), small down steps
after a full up output (ss_hot, ss_cold, ff_hot), the first conversion after a long power-down, and
mean_current at ff_hot once the power-down between conversions is longer than 10 ns; those rows stay open
in signoff/pending.

Unless a figure names another run, it comes from `signoff run signoff/ringamp_sky130.toml` on commit
f417cad, on the netlist that Magic extracted from the hand layout with coupling capacitance, at the seven
corners of the specification and over 40 mismatch samples. No later commit changed a size or the settle
and wake decks beyond the comment lines that name their writer and measure.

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
dummies on the stored node, so that stage 1 settles its auto-zero within 15 ns at ss_cold (notes,
section "Changes of this cut"). Every size is in `design/sky130/ringamp.json`, and the layout is the
Magic script `layout/sky130/ringamp.tcl`. doc/ringamp.md gives the stage supply of the next cut.

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 V to 1.98 V) |
| VIN | input | bottom plate of CIN |
| VOUT | output | drives the 1 pF load and CF, high impedance while EN is low |
| VCM | input | reset level, VDD/2, from a low-impedance source (the benches use an ideal one). The VOUT reset returns the load's charge through this pin while VG samples it, so with 100 ohm in series settle_error fails at ss_hot and ss_cold. |
| IREF | input | reference current sunk into the block, 5 uA with typical resistors. It follows the resistor corner as the bandgap's output does: the benches draw it as 0.6 V over a resistor of RDZ's type, and every figure here is taken so. |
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

The project adds rows of its own: four from the settle pattern with 45 ns and 500 ns power-downs
(`signoff sim signoff/ringamp_sky130.toml pd45 --samples 0`, and pd500, on commit 7d96f1e, the design of
f417cad; notes, section "Mean current after long power-downs"), three from the wake bench, and two from
the residue bench (its own configuration, `make residue` on commit 34e12b1, the design of f417cad):

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| pd45_current | at most 300 | 315.1 | uA | ff_hot | missed |
| pd500_current | at most 300 | 319.5 | uA | ff_hot | missed |
| pd45_error | at most 0.1 | 0.072 | % | ff_hot | met |
| pd500_error | at most 0.1 | 0.094 | % | ff_hot | met |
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
deviation of 0.018 %, and none exceeds 0.1 % (largest 0.095 %). Five exceed the 0.01 % tail limit
(0.0102 to 0.0144 %): their up steps ring with a period of about 10 ns and are 0.04 to 0.06 mV from their
end value at 55 ns. The tail also exceeds 0.01 % at ss_cold, ss_hot and ff_hot, where no yield is judged.

The wake bench in the same run, with the errors in % (causes in the notes, section "Wake bench"):

| corner | steady cycles | after 10 us (-, +) | after 1 ms (-, +) | VOUT change over 1 ms |
|---|---|---|---|---|
| tt | 0.043 | 1.173, 1.217 | 1.157, 1.170 | 74 mV |
| ss_hot | 0.071 | 1.505, 1.730 | 1.671, 1.616 | 629 mV |
| ss_cold | 0.109 | 0.669, 0.722 | 0.645, 0.671 | 10 mV |
| ff_hot | 0.068 | 1.395, 1.382 | 1.598, 1.652 | 1215 mV |
| ff_cold | 0.018 | 0.816, 0.820 | 0.787, 0.795 | 13 mV |
| sf | 0.040 | 1.204, 1.249 | 1.110, 1.135 | 15 mV |
| fs | 0.068 | 1.158, 1.166 | 1.315, 1.293 | 447 mV |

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

Four cycles exceed 0.1 %, all of them small down steps after a full up output, which ring rather than
remember the previous output (notes, section "Residue bench").

The supply bench, `signoff sim signoff/ringamp_sky130.toml supply --corner CORNER --samples 0` on
commit eab15b3 (the design of f417cad), gives vout_per_vdd of 0.187 at tt, 0.197 at ss_hot, 0.261 at
ss_cold, 0.145 at ff_hot, 0.181 at ff_cold, 0.167 at sf and 0.194 at fs (V/V). The row misses at every
corner, and these figures are the baseline that later cuts must not exceed.

With wire resistance, `signoff/ringamp_sky130_rc.toml` (name ringamp_sky130-rc) runs the settle bench at
tt, ss_hot, ss_cold and ff_hot without settle_yield; `make rc` runs it outside CI on every landing that
changes a size or the layout. On commit 34e12b1, the design of f417cad, it took 444 s of spec on four
cores (notes, section "Wire resistance"):

| corner | settle_error (%) | history_mv | tail_pct | least step_v (V) | mean current (uA) |
|---|---|---|---|---|---|
| tt | 0.055 | 0.13 | 0.004 | 0.3825 | 230.2 |
| ss_hot | 0.1005 | 0.36 | 0.039 | 0.3836 | 199.6 |
| ss_cold | 0.198 | 0.20 | 0.047 | 0.3825 | 171.4 |
| ff_hot | 0.185 | 0.81 | 0.011 | 0.3826 | 282.0 |

## Loop model against ngspice

Each cell is `ringsize loop` / ngspice, from `ringsize check --kit sky130 design/sky130/ringamp.json`
(README, "The loop model"). The schematic rows and the extraction's tt and ss_hot come from runs on
commit 52b1f95, the other five from commit 74ae949 (the design of f417cad), on the extraction that
`signoff sim signoff/ringamp_sky130.toml settle --samples 0` writes (`--netlist ... --extracted`):

| corner | netlist | stage 1 (uA) | gm1 (mS) | gm3 (uS) | crossover (MHz) | zeta | pair (MHz) | settling (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | 75.7 / 84.5 | 1.86 / 2.01 | 62.2 / 61.3 | 112 / 113 | 0.854 / 0.880 | 166 / 165 | 12.1 / 11.6 |
| ss_hot | schematic | 64.9 / 72.6 | 1.46 / 1.59 | 49.8 / 50.2 | 102 / 105 | 0.671 / 0.668 | 138 / 144 | 15.4 / 14.8 |
| ss_cold | schematic | 58.3 / 64.0 | 1.82 / 1.94 | 60.4 / 59.9 | 145 / 146 | 0.975 / 0.971 | 81 / 91 | 11.6 / 11.1 |
| ff_hot | schematic | 95.2 / 106.5 | 1.92 / 2.08 | 72.6 / 71.9 | 88 / 90 | 0.871 / 0.884 | 89 / 91 | 14.0 / 13.8 |
| ff_cold | schematic | 89.5 / 99.7 | 2.43 / 2.62 | 83.9 / 80.7 | 130 / 125 | 0.998 / 0.958 | 150 / 136 | 10.5 / 10.5 |
| sf | schematic | 74.4 / 82.7 | 1.84 / 1.99 | 63.5 / 62.3 | 108 / 109 | 0.875 / 0.902 | 181 / 181 | 13.2 / 12.8 |
| fs | schematic | 76.8 / 86.7 | 1.85 / 2.01 | 61.4 / 61.8 | 109 / 113 | 0.843 / 0.851 | 126 / 134 | 10.4 / 10.1 |
| tt | extraction | 75.7 / 85.9 | 1.86 / 2.03 | 62.2 / 62.1 | 72 / 73 | 0.552 / 0.576 | 90 / 92 | 22.8 / 22.2 |
| ss_hot | extraction | 64.9 / 73.6 | 1.46 / 1.61 | 49.8 / 50.7 | 64 / 67 | 0.421 / 0.435 | 75 / 79 | 32.8 / 31.3 |
| ss_cold | extraction | 58.3 / 64.5 | 1.82 / 1.95 | 60.4 / 62.2 | 87 / 90 | 0.354 / 0.362 | 102 / 106 | 32.1 / 27.7 |
| ff_hot | extraction | 95.2 / 108.6 | 1.92 / 2.11 | 72.7 / 71.4 | 60 / 60 | 0.717 / 0.746 | 70 / 72 | 22.9 / 22.0 |
| ff_cold | extraction | 89.5 / 101.7 | 2.43 / 2.65 | 83.9 / 82.3 | 83 / 81 | 0.689 / 0.739 | 112 / 108 | 15.0 / 15.4 |
| sf | extraction | 74.4 / 83.8 | 1.84 / 2.01 | 63.5 / 63.5 | 69 / 70 | 0.611 / 0.634 | 91 / 93 | 21.6 / 17.8 |
| fs | extraction | 76.8 / 88.4 | 1.85 / 2.04 | 61.5 / 62.0 | 71 / 74 | 0.523 / 0.538 | 84 / 89 | 24.1 / 22.9 |

The margins are 10 % for the stage and output currents, 15 % for gm1 and gm3, 10 mV for VDZ, 25 % for the
crossover, 0.1 for zeta, 20 % for the pair and 30 % for the settling time. Every entry is within its
margin but the stage currents, 10.0 to 13.1 % low everywhere but ss_cold, because the transient leaves PG
7.8 mV below its diode at tt (misses:ringamp_sky130:loop_stage_currents). The output current and VDZ
agree within 8 % and 2 mV. The extraction's wiring halves the stage poles and makes ss_cold the least
damped corner (notes, section "Loop model").

## Benches

### Settle bench

Each cycle is 10 ns powered down, 15 ns of power-on and auto-zero and 40 ns of amplify. VIN steps 0.1 V
1 ns after AZ falls and returns to VCM 5 ns after EN rises. From a DC point taken in auto-zero (EN and AZ
high until 15 ns), so that the held bias lines start from their sources, the deck runs seven warm-up
cycles (+ - - - - - -) and thirteen measured cycles (+ + + + + - - 0 + - + 0 -), 1.3 us in all. Here +
is an output step of +0.4 V and 0 a zero residue, and every step follows a +, a 0, a - and a run of five
of the other sign. The notes give how the warm-up count was chosen (section "Warm-up count").

`ringsize/benches.py` writes the deck. `ringsize/measure.py`, signoff's post script, fits a
least-squares line through the end-of-amplify values (50 ps before EN falls) against the input steps, so
offset and linear gain drop out and memory stays in. It prints error_pct for every measured cycle (the
largest distance of VOUT from the line, from 25 ns after the amplify edge to the end of amplify, over
0.4 V), step_v and settle_ns for every step, tail_pct (the largest change of VOUT over the last 10 ns of
amplify), gain_error_pct, history_mv (the largest spread of the end value over cycles with the same
step), the three currents of every cycle, and settled, which is 1 only when every error_pct is within
0.1 %, every step_v within 0.38 to 0.42 V and tail_pct within 0.01 % (tests: notes, "Checks of the bench").

The pd45 and pd500 benches run the same deck with 45 ns and 500 ns power-downs, 2.0 us and 11.1 us in
all, and judge mean_current and settle_error on it.

### Wake bench

After the same warm-up, six steady cycles (+ 0 - - 0 +) give the line, and four conversions follow long
power-downs (10 us then -, 10 us then +, 1 ms then -, 1 ms then +). VIN keeps its last value through the
power-down. The step limit is 1 us with trtol 0.3 (notes, section "Wake bench").

### Residue bench

After the same warm-up, sixteen measured cycles put every residue size, in both directions, after a full
output of the other sign:

    - +0.02 - +0.05 - +0.1 - +0.2 + -0.02 + -0.05 + -0.1 + -0.2

A word such as -0.05 is an output step in volts, and VIN moves a quarter of it the other way (12.5 mV up
for -0.05). The eight full steps give the line and history_mv. error_pct is taken over 0.4 V, and
step_v and settle_ns are printed for the full steps only, which settle_step judges. The configuration
`signoff/ringamp_sky130_residue.toml` (name ringamp_sky130-residue) runs it on the extraction with
coupling capacitance at the seven corners, against residue_error (every error_pct at most 0.1 %) and
residue_current (every current_ua at most 300 uA), in `make residue` and in `make test`.

### Supply bench

The supply bench is the settle bench with a 10 mV sine at 37 MHz on VDD from t = 0, nothing else changed,
so the measured cycles meet the sine at many phases. The measure prints vout_per_vdd, the largest
distance of VOUT from the settle bench's line from 25 ns after the amplify edge, over the 10 mV, and
nothing unless v(vdd) carries the sine that the deck names. Subtracting a settle run from a supply run
at ss_cold gives the same figure within 1 % (notes, section "Supply figure").

## Use

Raise EN and AZ together and hold AZ for 15 ns. Step VIN no earlier than 1 ns after AZ falls and return
it to VCM 5 ns after EN rises, as the benches do. Other return times are not characterised. When AZ falls
the stage shorts open about 0.1 ns before AZI opens the VG and VOUT resets and the output-gate sampling
switches, and the pass gates are sampled through auto-zero and power-down. The 25 ns of settling count
from the AZ edge. Sample VOUT before EN falls. Discard the first ten conversions after power-up: after a
10 ns supply ramp at ss_cold the eleventh is within 0.1 % of its steady value (notes, "Start-up"). After
a long power-down the first conversion errs up to 1.73 %, and how many follow it outside 0.1 % has not
been run. The bias stays on while EN is low.
