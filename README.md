# modest-ring

Analog blocks on open PDKs, and the sizing tool `ringsize` that starts from gm/ID tables it measures
with ngspice on each kit. The first block is a single-ended ring amplifier for SKY130: the residue
amplifier of a two-step SAR ADC, with a closed-loop gain of 4 into 1 pF. Its specification asks it to
settle a 0.4 V output step to 0.1 % within 25 ns, after any previous residue, and to draw at most 300 uA
while it amplifies. The present design meets the settling error in periodic steady state on the
extraction with coupling capacitance at the seven corners, which pair fast devices with 1.98 V only;
with fast devices at 1.62 V and 85 C settle_error fails. It misses the mismatch yield, the settling error
with wire resistance and for some smaller residues, and the current limit at ff_hot once the power-down
between conversions is longer than 10 ns. `signoff/pending` and `doc/ringamp_sky130.md` give the
figures, and `doc/ringamp_sky130_notes.md` the attempts and diagnostic runs behind them. The tool's loop
model, held against ngspice, puts the extraction's damping at 0.35 at ss_cold and 0.42 at ss_hot
(ngspice 0.362 and 0.435), two of the corners where the wire-resistance runs and the residues miss, and
`doc/ringamp.md` gives the stage supply of the next cut on both kits. The sub-1 V bandgap that biases
its deadzone, the SG13G2 versions and the sizing from the tables follow in later steps.

## Commands

    make          # gm/ID tables of both kits, then the SKY130 ring amplifier's netlist and hand layout
    make test     # pytest, then signoff on every configuration, then the open items

    ringsize loop --kit sky130 design/sky130/ringamp.json     # the loop model at every corner
    ringsize check --kit sky130 design/sky130/ringamp.json    # the same against ngspice, with margins
    ringsize candidates --kit sky130 --kit sg13g2             # the stage supplies scored
    ringsize size --kit sky130 ringamp                        # the next cut sized from spec/ringamp.yaml

`make test` is what CI runs (`.ci/run`, which also installs the packages it needs). `make rc` runs the
amplifier's wire-resistance configuration, which takes about 13 minutes of two cores and is left out of CI;
run it after every change of a size or the layout (doc/ringamp_sky130.md gives its figures).
`make residue` runs the residue bench (output steps below 0.4 V, each after a full output of the other
sign) at the seven corners. Its run took 173 s of two cores in a clean-clone CI run on e69c6e5, so
`make test` runs this configuration too; that whole CI run, with the pd45 and pd500 benches in the main
configuration, took 48 minutes pinned to two cores.

## Tools

The project needs ngspice, Magic, Netgen, KLayout and the sign-off command `signoff` on PATH, the SKY130
and SG13G2 kits under `$PDK_ROOT` (sky130A and ihp-sg13g2), and Python 3.11 with NumPy; `pip install .`
installs the tool with its command `ringsize`. `signoff` judges every block after extraction: DRC, LVS,
parasitic extraction and the specification at every corner and over mismatch. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which `make test` prints at the end.

## The tables

`ringsize tables --kit sky130` (or `sg13g2`) measures, with one ngspice run and one thread per corner,
every MOS device the designs use (nfet_01v8, pfet_01v8 and their LVT versions on SKY130; sg13_lv_nmos
and sg13_lv_pmos on SG13G2) at W = 10 um over the kit's lengths, VGS and VDS from 0 and 0.01 V up to
the highest supply, and VSB from 0 to the highest supply, with the gate capacitances (overlap included)
and the drain and source junctions of a lone finger. Each device is measured again at finger widths of
0.42 to 20 um (0.15 to 20 um on SG13G2) at VSB = 0, so that a narrow finger is read with its own
threshold and conductance. The tables also hold the deadzone resistor and the MIM capacitor of each
kit (res_xhigh_po and cap_mim_m3_1, rhigh and cap_cmim) over their drawn width and length, and the
bandgap's bipolar (pnp_05v5 W3p40L3p40 or npn13G2) as VBE against current and temperature from -40 C
to 125 C. The corners are those of `signoff/*_KIT.limits.toml`, with their res and cap settings. Each
table is `build/tables/KIT/DEVICE_CORNER.npz`, rebuilt by `make tables` and not committed.
`make benchmark` times one kit's tables from scratch on two jobs and the loop model at seven corners:
117 s for the SKY130 tables and 7.1 s for `ringsize loop`, in a run on commit 2926d33 pinned to two
cores with taskset, while two other jobs ran on the machine's other cores.

    from ringsize.lookup import MosTable, BipolarTable
    nmos = MosTable.load("build/tables", "sky130", "nfet_01v8", "tt")
    nmos.vgs(12.0, 0.5, 0.6, 0.1)              # VGS at gm/ID = 12 /V, L = 0.5 um, VDS 0.6 V, VSB 0.1 V
    nmos.density(12.0, 0.5, 0.6)               # ID/W in A/um
    nmos.lookup("gm/gds", 12.0, 0.5, 0.6)      # any stored quantity or ratio of two
    BipolarTable.load("build/tables", "sky130", "pnp_05v5_W3p40L3p40", "tt").vbe(1e-6, 27.0)

A lookup interpolates and never extrapolates: a device, corner, length, finger width or bias outside a
table is an error that names the file and the value.

## The loop model

`ringsize loop --kit sky130 design/sky130/ringamp.json` solves the amplifier from its template and
design file at every corner of its limits file: the end of auto-zero with every switch closed, then
amplify with the held nodes keeping that charge, every device read from the tables at its own VGS, VDS
and VSB. Around that settled point it prints the stage currents, gm and gains, gm3, the open- and
closed-loop poles, the loop gain and crossover, the pair that sets the final settling with its damping,
the linear settling time to 0.1 %, each stage's trip-point sensitivity to its supplies, the VOUT ripple
for 10 mV at 37 MHz on VDD, each device's headroom over its knee and each held node's excursion at its
driver's full swing. It repeats the loop with the small branch's offset at 3 sigma either way.
`--netlist` reads an extracted netlist in place of the template, wiring capacitance included, and
`--json` writes the figures.

`ringsize check --kit sky130 design/sky130/ringamp.json` holds the model against ngspice at every
corner: a transient of the settle bench gives the settled point, an AC run around it with the held
nodes imposed gives the loop gain (Tian's method) and the closed loop, whose poles are fitted, and the
table shows each quantity with its margin. `ringsize candidates --kit sky130 --kit sg13g2` sizes the
stage-supply candidates to one current budget and scores them; doc/ringamp.md gives the choice.

## Sizing

`ringsize size --kit sky130 ringamp` reads the amplifier's specification in `spec/ringamp.yaml` (gain,
load, step, settling time and error, auto-zero time, reference current, current limit and supplies, with
the model targets the sizing must meet) and the parts it takes as given in
`design/sky130/ringamp_parts.json` (phase logic, switches, capacitors, bias and output stage). It sizes
stages 1 and 2 of the current-fed rails from the tables: each input device's width from its gm/ID at tt,
the diode loads as a share of the inputs, the enable switches for 10 mV at ss_cold, the pass devices as
equal fingers of their diode at a chosen gm/ID, the rail capacitors, the deadzone strings, the NMOS
replica's IREF copies, CAZN and CAZP, the small output devices' width over their replicas' and the
stage-2 NMOS diode's share. For every setting of those knobs it scales the stage currents until the mean
current estimate at ff_hot (the model's quiescent draw with every copy at its own drain voltage, plus the
load's charge for a full step over the 25 ns window) reaches the limit, then runs the loop model and the
auto-zero model at every corner, with the wiring capacitance of an earlier cut's extraction
(`design/sky130/ringamp_wiring.json`, written by `scripts/wiring_estimate.py`) added to the nets the
template has. A setting is refused, naming the device or node, the corner and the
figure, when a shorted stage or VG does not settle a kick to 0.1 % within the 15 ns auto-zero, a stage
stack has no headroom over its knee, zeta falls below 0.7 at a corner or with the small branch 3 sigma
off its replica, the linear settling takes longer than 25 ns, a held gate node leaves the rails or turns
its switch on at its driver's full swing, the VOUT ripple for a sine on VDD exceeds the fourth cut's
supply figure (0.261 V/V), a large output device conducts at rest with more than 0.2 of the small one's
gm, either side's output devices carry less than a full step's charge over 8 ns with their gates where
O2's full swing takes them, or the current estimate exceeds 270 uA. Of the settings left it takes the one
that settles fastest and writes `design/sky130/ringamp.json` with the loop model's predictions per
corner; when every setting is refused it writes nothing and prints the closest one's refusals.
`make sizing` compares the committed design file with what the tool writes, and `make design` copies it.
Today it refuses every setting it is given: with the wiring the closest one falls short of the damping
and the linear settling at ss_cold and ss_hot, and the setting it wrote before the wiring was counted
missed the settle bench on its extraction (doc/ringamp_sky130_notes.md, "Sizing the second cut"). So
`design/sky130/ringamp.json` is still the fourth cut's hand sizing and neither target runs in
`make test`.
`scripts/sizing_search.py` searches the knobs for the least margin over every rule.

## The ring amplifier

Three inverting stages close a loop through CIN = 4 CF (1 pF and 250 fF of MIM units). Stages 1 and 2
are LVT inverters, each on its own internal rail (VDDA1, VDDA2) fed by a pass device that mirrors IREF,
with auto-zero capacitors between them; a small diode-connected inverter sets the gain of stage 1 so that
its pole stays well above the loop crossover. The output stage has a large standard-threshold branch for
slewing, biased off at rest by the deadzone VDZ = IREF x RDZ (about 0.17 V on the NMOS side and 0.24 V on the
PMOS side), and a small LVT branch on its
own gate nodes that sets the steady-state transconductance. The stage-1 short and the VG reset are NMOS
switches with small dummies on the stored node, so that auto-zero settles within its 15 ns and leaves a
charge that does not depend on the previous residue. The design is in
`netlist/sky130/ringamp.spice` with every size in `design/sky130/ringamp.json`; the layout is the Magic
script `layout/sky130/ringamp.tcl`.

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 V to 1.98 V) |
| VIN | input | bottom plate of CIN; steps no earlier than 1 ns after AZ falls and returns to VCM 5 ns after EN rises, as the benches run it |
| VOUT | output | drives the 1 pF load and CF; high impedance while EN is low |
| VCM | input | reset level, VDD/2, from a low-impedance source (the benches use an ideal one). The VOUT reset returns the load's charge through this pin while VG samples it, so with 100 ohm in series settle_error fails at ss_hot and ss_cold. |
| IREF | input | reference current sunk into the block, 5 uA with typical resistors. It follows the resistor corner as the bandgap's output does: the benches draw it as 0.6 V over a resistor of RDZ's type, and every figure here is taken so. |
| EN | input | power-on, active high |
| AZ | input | auto-zero, active high; raise it with EN and hold it for 15 ns |

Each cycle has three phases. With EN and AZ high the block powers up and auto-zeroes: stages 1 and 2 are
shorted input to output at once, and about 2 ns later VG and VOUT are reset to VCM and the output gates
sample their biases. When AZ falls the stage shorts open about 0.1 ns before the resets and the gate
sampling switches. When AZ falls the loop amplifies, and VOUT moves to VCM minus four times the VIN step;
the 25 ns of the specification count from the AZ edge. With EN low the stages and the output branches are
off and VOUT floats on its load. The reference mirrors, the replica biases and the VDDA2 replica stay on
in power-down (about 40 uA), so the wake-up time is the 15 ns auto-zero. The wake bench runs the first
conversion after 10 us and after 1 ms powered down.

The settle bench runs the block as the ADC does, cycle after cycle: seven warm-up cycles, then thirteen
measured ones whose steps follow every previous output and runs of five of the other sign. The residue
bench runs output steps of 0.02 to 0.2 V in both directions, each after a full output of the other sign.
The pd45 and pd500 benches run the settle pattern with 45 ns and 500 ns power-downs between conversions.
`ringsize/measure.py` fits a straight line through the end-of-amplify values against the input
steps and takes each cycle's settling error against that line, so offset and gain drop out while any
memory of earlier residues stays in. The wake bench measures the conversions after 10 us and 1 ms powered
down against the same kind of line. The supply bench runs the settle pattern with a 10 mV sine at 37 MHz
on VDD and prints the largest distance from the line over the 10 mV (vout_per_vdd).

VOUT should be sampled before EN falls. As the stages switch off, the charge they couple into VG moves
the floating output by a few mV (the wake bench prints it as hold_mv).

## Repository

| path | contents |
|---|---|
| ringsize/ | the sizing tool: tables and their lookup, the loop model, its check against ngspice, the candidates, the bench writer and the benches' measure |
| design/sky130/ | device sizes (the fourth cut's, sized by hand) and the parts that `ringsize size` takes as given |
| spec/ | the amplifier's specification as the sizing reads it |
| netlist/sky130/ | schematic templates; `make netlist` fills in the sizes |
| netlist/candidates/ | templates of the stage-supply candidates that the model scores |
| layout/sky130/ | Magic Tcl layouts and their drawing library |
| benches/sky130/ | ngspice testbenches that signoff runs, written by `make benches` |
| signoff/ | configurations, the locked limits and the open items |
| scripts/ | netlist filler, the warm-up and start-up records, the cross-checks of the benches, a candidate's settle run |
| tests/ | pytest; tests/cases for inputs we write, tests/faults for deliberate bugs |
| doc/ | the block's architecture (doc/ringamp.md), the SKY130 datasheet (doc/ringamp_sky130.md) and its notes on attempts and diagnostic runs (doc/ringamp_sky130_notes.md), and the design review |
