#!/usr/bin/env python3
"""Counts the conversions to discard after power-up, from one run of the extraction at one corner.

VDD ramps from 0 V and VCM follows it at VDD/2, while EN and AZ cycle from the start as the settle
bench drives them, with 45 ns power-downs and full steps of alternating sign. Each conversion's end
value is compared with the end value of the last conversion of the same sign, and the count is the
number of conversions before the first one from which every later one stays within 0.1 % of 0.4 V.
"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from ringsize import benches  # noqa: E402
from ringsize import measure  # noqa: E402

RAMP = "10n"
POWERDOWN = "45n"
CONVERSIONS = 24
# the last conversions of each sign must agree this well, or the run ended too early
STEADY_PCT = 0.01


def pattern(count=CONVERSIONS):
    return ["+" if index % 2 == 0 else "-" for index in range(count)]


def startup_deck(kit="sky130", count=CONVERSIONS, ramp=RAMP, powerdown=POWERDOWN):
    symbols = pattern(count)
    title = [
        "* ringamp start-up run: VDD ramps from 0 V while EN and AZ cycle; written by scripts/startup_record.py",
        "* conversions: " + " ".join(symbols),
    ]
    deck = benches.periodic_deck(title, kit, symbols, benches.AMPLIFY, (), powerdown=powerdown)
    for old, new in (("VDD vdd 0 {vdd}", f"VDD vdd 0 pwl(0 0 {ramp} {{vdd}})"),
                     ("VCM vcm 0 {vcm}", "EVCM vcm 0 vdd 0 0.5")):
        if deck.count(old) != 1:
            raise measure.MeasureError(f"the settle deck no longer holds '{old}' once")
        deck = deck.replace(old, new)
    return deck


def errors_from_steady(symbols, ends):
    """Each conversion's distance in % of 0.4 V from the last end value of its sign."""
    if len(symbols) != len(ends):
        raise measure.MeasureError(f"{len(ends)} end values for {len(symbols)} conversions")
    steady = {}
    for symbol, end in zip(symbols, ends):
        if symbol not in measure.FULL:
            raise measure.MeasureError(f"'{symbol}' is not a full step")
        steady[symbol] = end
    if set(steady) != set(measure.FULL):
        raise measure.MeasureError("the run needs conversions of both signs")
    return [100 * abs(end - steady[symbol]) / measure.STEP_V for symbol, end in zip(symbols, ends)]


def discard_count(symbols, ends, limit_pct=measure.LIMIT_PCT):
    """The conversions before the first one from which every later one is within limit_pct."""
    errors = errors_from_steady(symbols, ends)
    if len(symbols) < 6 or any(error > STEADY_PCT for error in errors[-4:]):
        raise measure.MeasureError(f"the last conversions differ by more than {STEADY_PCT} %, so the run is too short")
    count = len(errors)
    while count > 0 and errors[count - 1] <= limit_pct:
        count -= 1
    return count, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", help="a signoff sim run folder at the corner (run.sp, cells.spice)")
    parser.add_argument("--out", default="build/startup")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out)
    try:
        header, cells = benches.extraction_run(args.corner)
        benches.run_on_extraction(folder, header, cells, startup_deck())
        symbols = pattern()
        cycles = measure.checked_cycles(measure.read_data(folder / "settle.dat"), symbols)
        count, errors = discard_count(symbols, [cycle["y"] for cycle in cycles])
    except (OSError, measure.MeasureError) as error:
        print(f"startup_record: {error}", file=sys.stderr)
        return 1
    for index, error in enumerate(errors, start=1):
        print(f"conversion {index:2d} ({symbols[index - 1]}): {error:.4f} %")
    print(f"conversions to discard = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
