# Ring amplifier on SKY130: datasheet

The residue amplifier of a two-step SAR ADC: a closed-loop gain of 4 into 1 pF, three inverting stages
with auto-zero, and a dual-deadzone output stage. Every figure below is from
`signoff run signoff/ringamp_sky130.toml` on commit 2c7714a, on the netlist that Magic extracted from the
hand layout (wiring capacitance included), at the seven corners of the specification and over 40
mismatch samples. The table follows signoff's spec/table.md of that run; later commits did not change the
design.

## Specification

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| settle_error | at most 0.1 | 0.0925 | % | ss_hot | met |
| mean_current | at most 300 | 292.4 | uA | ff_hot | met |
| settle_yield | at least 0.95 | 0.70 |  | tt, 1.62 V, 40 samples | missed |
| settle_step | 0.38 to 0.42 | 0.3819 | V | ss_cold | met |
| settle_time (stretch) | at most 20 | 24.7 | ns | ss_hot | missed |
| gain_error (stretch) | at most 0.2 | 2.51 | % | ff_hot | missed |
| az_current (stretch) | at most 300 | 337.8 | uA | ff_hot | missed |
| pd_current (stretch) | at most 2 | 48.8 | uA | ff_hot | missed |
| noise (stretch) | at most 150 |  | uVrms |  | not measured |
| area (stretch) | at most 20000 | 21407 | um2 | bounding box | missed |

The project adds three rows of its own, from the wake bench:

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| wake_error | at most 0.1 | 0.130 | % | ss_cold | missed |
| wake_step | 0.38 to 0.42 | 0.3911 | V | sf | met |
| hold (stretch) | at most 0.4 | 7.7 | mV | ff_hot | missed |

DRC (KLayout deck and Magic's full rules), LVS and extraction pass. Each of the three deliberate faults
(deadzone shorted, output widths halved, auto-zero sense swapped) fails the row it names.

## Open figures

Every corner settles both steps within 0.1 %, but 12 of the 40 mismatch samples at tt and 1.62 V miss on
the down step, by up to 0.22 %: the output undershoots by about 120 mV after slewing and recovers a few
ns late. The first conversion after a long power-down misses by the same mechanism at ss_cold. The gain
error of 1.5 to 2.5 % comes from the low DC loop gain (stage 1 carries a diode load to keep its pole above
the crossover) and is common to both steps. signoff/pending lists each open item with what was tried.

## Use

Raise EN and AZ together and hold AZ for 15 ns; step VIN no earlier than 1 ns after AZ falls. The 25 ns
of settling count from the AZ edge. Sample VOUT before EN falls. IREF is 5 uA sunk into the block; the
bias stays on while EN is low, so the wake-up time is the auto-zero alone.
