#!/usr/bin/env python3
"""The supply bench's figure taken a second way, from the same pattern run with and without the sine.

VOUT of the settle run is subtracted from VOUT of the supply run on the supply run's time grid, so
what is left in each measured cycle is what the sine did. The difference of the two runs' fitted
lines is a straight line in the input step too, so it is fitted through the differences at the end
of amplify and taken off. The largest remainder from 25 ns after the amplify edge to the end of
amplify, over the 10 mV, is the figure. It differs from vout_per_vdd by at most the settle run's own
distance from its line (error_pct x 0.4 V over 10 mV).
"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from ringsize import measure  # noqa: E402


def crosscheck(supply, settle, warmup, measured, amplitude):
    sequence = warmup + measured
    with_sine = measure.checked_cycles(supply, sequence)[len(warmup):]
    without = measure.checked_cycles(settle, sequence)[len(warmup):]
    time = supply["time"]
    differences = []
    for ours, theirs in zip(with_sine, without):
        if abs(ours["edge"] - theirs["edge"]) > 1e-12 or abs(ours["end"] - theirs["end"]) > 1e-12:
            raise measure.MeasureError("the two runs do not share their phases")
        start, stop = ours["edge"] + measure.SETTLE_FROM, ours["end"]
        times, points = measure.window(time, supply["v(vout)"], start, stop)
        others = [measure.value_at(settle["time"], settle["v(vout)"], at) for at in times]
        differences.append((ours["x"], [a - b for a, b in zip(points, others)]))
    line = measure.fit_line([x for x, _ in differences], [values[-1] for _, values in differences])
    largest = max(abs(value - (line[0] + line[1] * x)) for x, values in differences for value in values)
    return [("crosscheck_vout_per_vdd", largest / amplitude)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="the supply bench deck, for its pattern and sine")
    parser.add_argument("supply", help="supply.dat of a supply run")
    parser.add_argument("settle", help="settle.dat of a settle run at the same corner")
    args = parser.parse_args(argv)

    def compute():
        text = pathlib.Path(args.deck).read_text()
        warmup, measured, _ = measure.read_pattern(text)
        amplitude, _ = measure.read_supply(text)
        supply = measure.read_data(args.supply, extra=(measure.SUPPLY_COLUMN,))
        settle = measure.read_data(args.settle)
        return crosscheck(supply, settle, warmup, measured, amplitude)
    return measure.report("supply_crosscheck", compute)


if __name__ == "__main__":
    sys.exit(main())
