# Ring amplifier on SKY130: datasheet

The residue amplifier of a two-step SAR ADC: a closed-loop gain of 4 into 1 pF, three inverting stages
with auto-zero, and a dual-deadzone output stage. Every figure below is from
`signoff run signoff/ringamp_sky130.toml` on commit 14362b0, on the netlist that Magic extracted from the
hand layout (wiring capacitance included), at the seven corners of the specification and over 40
mismatch samples. The table follows signoff's spec/table.md of that run; later commits did not change the
design.

## Specification

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| settle_error | at most 0.1 | 0.0923 | % | ss_hot | met |
| mean_current | at most 300 | 291.9 | uA | ff_hot | met |
| settle_yield | at least 0.95 | 1.00 |  | tt, 1.62 V, 40 samples | met |
| settle_step | 0.38 to 0.42 | 0.3844 | V | ss_cold | met |
| settle_time (stretch) | at most 20 | 24.8 | ns | ss_hot | missed |
| gain_error (stretch) | at most 0.2 | 2.23 | % | ff_hot | missed |
| az_current (stretch) | at most 300 | 336.7 | uA | ff_hot | missed |
| pd_current (stretch) | at most 2 | 48.7 | uA | ff_hot | missed |
| noise (stretch) | at most 150 |  | uVrms |  | not measured |
| area (stretch) | at most 20000 | 22337 | um2 | bounding box | missed |

The project adds three rows of its own, from the wake bench:

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| wake_error | at most 0.1 | 0.112 | % | ss_cold | missed |
| wake_step | 0.38 to 0.42 | 0.3935 | V | sf | met |
| hold (stretch) | at most 0.4 | 6.6 | mV | ff_hot | missed |

DRC (KLayout deck and Magic's full rules), LVS and extraction pass. Each of the three deliberate faults
(deadzone shorted, output widths halved, auto-zero sense swapped) fails the row it names.

## Open figures

Every binding row holds at the seven corners and over the 40 mismatch samples, with little margin:
settle_error reaches 0.092 % at ss_hot, settle_step 0.384 V at ss_cold and the mean current 292 uA at
ff_hot. The first conversion after 10 us of power-down misses the project's own wake_error row at ss_cold
(0.112 %), where the up step rings a few ns longer than in steady cycling. The gain error of 1.4 to 2.2 %
comes from the low DC loop gain (stage 1 carries a diode load to keep its pole above the crossover) and is
common to both steps. signoff/pending lists each open item with what was tried.

## Use

Raise EN and AZ together and hold AZ for 15 ns; step VIN no earlier than 1 ns after AZ falls. The 25 ns
of settling count from the AZ edge. Sample VOUT before EN falls. IREF is 5 uA sunk into the block; the
bias stays on while EN is low, so the wake-up time is the auto-zero alone.
