#!/usr/bin/env python3
"""Two figures of the first SKY130 cut, taken again from a run of the present settle bench.

Run with a 100 ns amplify phase, as the earlier bench was. own_error_pct is the up step after
'+ -' (the earlier bench's measured up step) against its own end-of-amplify value, from 25 ns
after the amplify edge, over 0.4 V. history_mv is the end-of-amplify value of the up step after a
zero output less that of the up step after a single '-' output.
"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from ringsize import measure  # noqa: E402


def find(sequence, start, history):
    """The first measured cycle that is '+' and follows the given outputs."""
    for index in range(start, len(sequence)):
        if sequence[index] == "+" and sequence[index - len(history):index] == list(history):
            return index
    raise measure.MeasureError(f"no measured '+' after '{' '.join(history)}'")


def crosscheck(data, warmup, measured):
    sequence = warmup + measured
    edges = measure.cycles(data)
    if len(edges) != len(sequence):
        raise measure.MeasureError(f"the run holds {len(edges)} complete cycles where the pattern has {len(sequence)}")
    time, vout = data["time"], data["v(vout)"]

    def cycle(index):
        return measure.cycle_figures(data, edges[index], sequence[index], index)

    own = cycle(find(sequence, len(warmup), ["+", "-"]))
    error = measure.largest_deviation(time, vout, own["edge"] + measure.SETTLE_FROM, own["end"], own["y"])
    after_zero = cycle(find(sequence, len(warmup), ["0"]))
    after_down = cycle(find(sequence, len(warmup), ["+", "-"]))
    return [("own_error_pct", 100 * error / measure.STEP_V),
            ("history_mv", 1e3 * (after_zero["y"] - after_down["y"]))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("data")
    args = parser.parse_args(argv)

    def compute():
        warmup, measured, _ = measure.read_pattern(pathlib.Path(args.deck).read_text())
        return crosscheck(measure.read_data(args.data), warmup, measured)
    return measure.report("settle_crosscheck", compute)


if __name__ == "__main__":
    sys.exit(main())
