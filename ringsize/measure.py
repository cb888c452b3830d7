"""Figures of the ring amplifier's settle, residue, wake and supply benches, from the waveforms the deck writes.

Every measured cycle gives an end-of-amplify value y (VOUT just before EN falls) for its input
step x (VIN during amplify against VIN at the amplify edge). A straight line y = a + b x is fitted
through all of them by least squares, so offset and linear gain drop out and whatever depends on
the previous outputs stays in. The settling error of a cycle is the largest distance of VOUT from
a + b x, from 25 ns after the amplify edge to the end of amplify, over 0.4 V. The gain error is
b against the ideal -4, and history_mv the largest spread of y over the cycles that share a step.

A pattern word is + or - for a full output step of 0.4 V, 0 for a zero residue, or a signed size in
volts such as -0.05, with VIN moving a quarter of it the other way. Sized steps get error_pct like
every cycle, still over 0.4 V, but step_v and settle_ns are printed for the full steps only.

The supply bench runs the settle pattern with a sine on VDD, and vout_per_vdd is the largest of those
distances over every measured cycle, divided by the sine's amplitude rather than by 0.4 V.
"""
import argparse
import bisect
import decimal
import math
import os
import re
import sys

STEP_V = 0.4
LIMIT_PCT = 0.1
STEP_RANGE = (0.38, 0.42)
TAIL_LIMIT_PCT = 0.01
SETTLE_FROM = 25e-9
TAIL_WINDOW = 10e-9
AMPLIFY_WINDOW = 25e-9
PD_WINDOW = 5e-9
END_MARGIN = 50e-12
GAIN = -4.0
DVIN = 0.1
SYMBOLS = {"+": -1, "0": 0, "-": 1}
FULL = ("+", "-")
SIZED = re.compile(r"[+-](\d*\.)?\d+")
RUN = 5
COLUMNS = ("time", "v(vout)", "v(vin)", "v(az)", "v(en)", "isup")
SUPPLY_COLUMN = "v(vdd)"
RIPPLE_TOLERANCE = 0.01
SCALES = {"meg": 1e6, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


class MeasureError(Exception):
    pass


# pattern

def sized_step(word):
    """The output step in volts of a sized word such as +0.05 or -0.2, exactly as written."""
    if not SIZED.fullmatch(word):
        raise MeasureError(f"'{word}' is not an output step (+, 0, - or a signed size in volts such as -0.05)")
    step = decimal.Decimal(word)
    if step == 0:
        raise MeasureError(f"'{word}' is a zero output step, which the pattern writes as 0")
    if abs(step) > decimal.Decimal(str(STEP_V)):
        raise MeasureError(f"'{word}' is larger than the full output step of {STEP_V} V")
    return step


def vin_step(word):
    """The VIN step in volts that a pattern word asks for."""
    if word in SYMBOLS:
        return SYMBOLS[word] * DVIN
    return float(sized_step(word)) / GAIN


def read_pattern(deck_text):
    """The warm-up, measured and wake lines of a bench deck, as lists of words."""
    found = {}
    for line in deck_text.splitlines():
        for key in ("warm-up", "measured", "wake"):
            prefix = f"* {key}:"
            if line.startswith(prefix):
                if key in found:
                    raise MeasureError(f"the deck has two '{key}' lines")
                found[key] = line[len(prefix):].split()
    for key in ("warm-up", "measured"):
        if key not in found:
            raise MeasureError(f"the deck has no '* {key}:' line")
    for word in found["warm-up"] + found["measured"]:
        vin_step(word)
    wake = found.get("wake", [])
    if len(wake) % 2:
        raise MeasureError("the wake line must hold pairs of power-down length and step")
    pairs = []
    for length, symbol in zip(wake[::2], wake[1::2]):
        vin_step(symbol)
        pairs.append((length, symbol))
    return found["warm-up"], found["measured"], pairs


def read_supply(deck_text):
    """The sine that a supply deck puts on VDD, as (amplitude in volts, frequency in hertz), or None."""
    found = [line[len("* supply:"):].split() for line in deck_text.splitlines() if line.startswith("* supply:")]
    if not found:
        return None
    if len(found) > 1:
        raise MeasureError("the deck has two 'supply' lines")
    if len(found[0]) != 2:
        raise MeasureError("the supply line must hold the sine's amplitude and frequency, such as 10m 37meg")
    amplitude = spice_value(found[0][0], "a voltage")
    frequency = spice_value(found[0][1], "a frequency")
    if amplitude <= 0 or frequency <= 0:
        raise MeasureError("the sine on VDD needs a positive amplitude and frequency")
    return amplitude, frequency


def required_histories():
    names = []
    for step in "+-":
        opposite = "-" if step == "+" else "+"
        for before in "-0+":
            names.append(f"{step} after {before}")
        names.append(f"{step} after {RUN} {opposite}")
    names.append("0 measured")
    return names


def histories(warmup, measured):
    """The histories that the measured cycles cover, named as required_histories() names them."""
    sequence = warmup + measured
    covered = set()
    for index in range(len(warmup), len(sequence)):
        step = sequence[index]
        if step == "0":
            covered.add("0 measured")
            continue
        if index == 0:
            continue
        covered.add(f"{step} after {sequence[index - 1]}")
        opposite = "-" if step == "+" else "+"
        if index >= RUN and all(word == opposite for word in sequence[index - RUN:index]):
            covered.add(f"{step} after {RUN} {opposite}")
    return covered


def missing_histories(warmup, measured):
    covered = histories(warmup, measured)
    return [name for name in required_histories() if name not in covered]


# waveforms

def read_data(path, extra=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in COLUMNS + tuple(extra) if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values where {len(names)} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at * 1e9:.3f} ns lies outside the simulated time")
    index = bisect.bisect_left(time, at)
    if time[index] == at:
        return values[index]
    t0, t1 = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def window(time, values, start, stop):
    """The points from start to stop, with both ends interpolated."""
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points = [value_at(time, values, start)] + values[first:last] + [value_at(time, values, stop)]
    times = [start] + time[first:last] + [stop]
    return times, points


def largest_deviation(time, values, start, stop, target):
    return max(abs(value - target) for value in window(time, values, start, stop)[1])


def mean(time, values, start, stop):
    times, points = window(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], points, points[1:]))
    return area / (stop - start)


def last_excursion(time, values, start, stop, target, band):
    """The last time in [start, stop] at which VOUT is more than band from target, or start."""
    times, points = window(time, values, start, stop)
    for index in range(len(points) - 1, -1, -1):
        if abs(points[index] - target) > band:
            if index == len(points) - 1:
                return times[index]
            # cross back into the band between this point and the next
            v0, v1 = points[index] - target, points[index + 1] - target
            edge = band if v0 > 0 else -band
            return times[index] + (times[index + 1] - times[index]) * (v0 - edge) / (v0 - v1)
    return start


def crossings(time, values, level, rising):
    found = []
    for index in range(1, len(time)):
        v0, v1 = values[index - 1], values[index]
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            t0, t1 = time[index - 1], time[index]
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def cycles(data):
    """(EN rising, AZ falling, EN falling) of every complete cycle."""
    time = data["time"]
    level = max(data["v(en)"]) / 2
    if level <= 0:
        raise MeasureError("EN never rises")
    en_rise = crossings(time, data["v(en)"], level, True)
    en_fall = crossings(time, data["v(en)"], level, False)
    az_fall = crossings(time, data["v(az)"], level, False)
    found = []
    for rise in en_rise:
        fall = next((t for t in en_fall if t > rise), None)
        amplify = next((t for t in az_fall if t > rise), None)
        if fall is None or amplify is None or amplify > fall:
            break
        found.append((rise, amplify, fall))
    return found


def fit_line(xs, ys):
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("the measured cycles need at least two different input steps")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


# figures

def cycle_figures(data, edges, symbol, index):
    """End value, input step and currents of one cycle, checked against its pattern symbol."""
    time = data["time"]
    vout = data["v(vout)"]
    rise, edge, fall = edges
    end = fall - END_MARGIN
    vin_edge = value_at(time, data["v(vin)"], edge)
    step = value_at(time, data["v(vin)"], (edge + end) / 2) - vin_edge
    expected = vin_step(symbol)
    if abs(step - expected) > 0.01 * (abs(expected) or DVIN):
        raise MeasureError(f"cycle {index + 1}: VIN steps {step * 1e3:.1f} mV where the pattern "
                           f"'{symbol}' asks {expected * 1e3:.1f} mV")
    if end - edge < max(SETTLE_FROM, AMPLIFY_WINDOW, TAIL_WINDOW):
        raise MeasureError(f"cycle {index + 1}: the amplify phase is shorter than {SETTLE_FROM * 1e9:.0f} ns")
    return {
        "symbol": symbol,
        "rise": rise, "edge": edge, "end": end,
        "x": step,
        "start": value_at(time, vout, edge),
        "y": value_at(time, vout, end),
        "current": mean(time, data["isup"], edge, edge + AMPLIFY_WINDOW),
        "az_current": mean(time, data["isup"], rise, edge),
        "tail": largest_deviation(time, vout, end - TAIL_WINDOW, end, value_at(time, vout, end)),
    }


def checked_cycles(data, sequence):
    """cycle_figures() of every complete cycle, which must be as many as the pattern has."""
    edges = cycles(data)
    if len(edges) != len(sequence):
        raise MeasureError(f"the run holds {len(edges)} complete cycles where the pattern has {len(sequence)}")
    return [cycle_figures(data, e, s, i) for i, (e, s) in enumerate(zip(edges, sequence))]


def line_through(chosen):
    return fit_line([c["x"] for c in chosen], [c["y"] for c in chosen])


def on_line(cycle, line):
    return line[0] + line[1] * cycle["x"]


def deviation(data, cycle, line):
    """Largest distance in volts of VOUT from the line, from SETTLE_FROM after the amplify edge to the end."""
    return largest_deviation(data["time"], data["v(vout)"], cycle["edge"] + SETTLE_FROM, cycle["end"],
                             on_line(cycle, line))


def error_of(data, cycle, line):
    last = last_excursion(data["time"], data["v(vout)"], cycle["edge"], cycle["end"], on_line(cycle, line),
                          LIMIT_PCT / 100 * STEP_V)
    return 100 * deviation(data, cycle, line) / STEP_V, 1e9 * (last - cycle["edge"])


def history_spread(cycles_measured):
    groups = {}
    for cycle in cycles_measured:
        groups.setdefault(cycle["symbol"], []).append(cycle["y"])
    spreads = [max(ys) - min(ys) for ys in groups.values() if len(ys) > 1]
    if not spreads:
        raise MeasureError("no input step is measured twice, so no history spread")
    return 1e3 * max(spreads)


def pd_current(data, cycle):
    return mean(data["time"], data["isup"], cycle["rise"] - END_MARGIN - PD_WINDOW, cycle["rise"] - END_MARGIN)


def settle_figures(data, warmup, measured):
    chosen = checked_cycles(data, warmup + measured)[len(warmup):]
    line = line_through(chosen)
    figures = []
    settled = True
    for cycle in chosen:
        error, settle = error_of(data, cycle, line)
        cycle["error"], cycle["settle"] = error, settle
        figures.append(("error_pct", error))
        settled = settled and error <= LIMIT_PCT
    for cycle in chosen:
        if cycle["symbol"] in FULL:
            step = abs(cycle["y"] - cycle["start"])
            figures.append(("step_v", step))
            settled = settled and STEP_RANGE[0] <= step <= STEP_RANGE[1]
    for cycle in chosen:
        if cycle["symbol"] in FULL:
            figures.append(("settle_ns", cycle["settle"]))
    tail = max(100 * c["tail"] / STEP_V for c in chosen)
    figures.append(("tail_pct", tail))
    settled = settled and tail <= TAIL_LIMIT_PCT
    figures.append(("gain_error_pct", 100 * abs(line[1] / GAIN - 1)))
    figures.append(("history_mv", history_spread(chosen)))
    figures.extend(("current_ua", 1e6 * c["current"]) for c in chosen)
    figures.extend(("az_current_ua", 1e6 * c["az_current"]) for c in chosen)
    figures.extend(("pd_current_ua", 1e6 * pd_current(data, c)) for c in chosen)
    figures.append(("settled", 1 if settled else 0))
    return figures


def spice_value(text, what):
    """A number with an optional scale suffix of SPICE, such as 10u, 1m or 37meg."""
    suffix = next(suffix for suffix in SCALES if text.endswith(suffix))
    try:
        value = float(text[:len(text) - len(suffix)]) * SCALES[suffix]
    except ValueError:
        raise MeasureError(f"'{text}' is not {what}") from None
    if not math.isfinite(value):
        raise MeasureError(f"'{text}' is not {what}")
    return value


def seconds(text):
    return spice_value(text, "a time")


def wake_figures(data, warmup, measured, wakes):
    """Errors of the first conversion after each long power-down, against the steady-state line."""
    every = checked_cycles(data, warmup + measured + [symbol for _, symbol in wakes])
    steady = every[len(warmup):len(warmup) + len(measured)]
    woken = every[len(warmup) + len(measured):]
    line = line_through(steady)
    time, vout = data["time"], data["v(vout)"]
    figures = []
    for cycle in steady + woken:
        figures.append(("error_pct", error_of(data, cycle, line)[0]))
    for cycle in steady + woken:
        if cycle["symbol"] in FULL:
            figures.append(("step_v", abs(cycle["y"] - cycle["start"])))
    for index, ((length, _), cycle) in enumerate(zip(wakes, woken)):
        before = every[len(warmup) + len(measured) + index - 1]
        idle = cycle["rise"] - (before["end"] + END_MARGIN)
        if abs(idle - seconds(length)) > 0.01 * seconds(length):
            raise MeasureError(f"the power-down before wake {index + 1} lasts {idle:.3g} s, not {length}")
        held = before["y"]
        figures.append(("hold_mv", 1e3 * abs(value_at(time, vout, before["end"] + 100e-9) - held)))
        figures.append(("idle_hold_mv", 1e3 * abs(value_at(time, vout, cycle["rise"] - 1e-9) - held)))
        figures.append(("pd_current_ua", 1e6 * pd_current(data, cycle)))
    return figures


def ripple(data):
    """Amplitude and frequency of the sine on VDD, from its extremes and its rising mid-level crossings."""
    vdd = data[SUPPLY_COLUMN]
    high, low = max(vdd), min(vdd)
    rising = crossings(data["time"], vdd, (high + low) / 2, True)
    if len(rising) < 2:
        raise MeasureError("VDD carries no sine")
    return (high - low) / 2, (len(rising) - 1) / (rising[-1] - rising[0])


def supply_figures(data, warmup, measured, supply):
    """The settle pattern's largest distance from the line, over the amplitude of the sine on VDD."""
    amplitude, frequency = supply
    found = ripple(data)
    if abs(found[0] / amplitude - 1) > RIPPLE_TOLERANCE or abs(found[1] / frequency - 1) > RIPPLE_TOLERANCE:
        raise MeasureError(f"VDD carries {found[0] * 1e3:.3g} mV at {found[1] * 1e-6:.4g} MHz where the deck "
                           f"names {amplitude * 1e3:.3g} mV at {frequency * 1e-6:.4g} MHz")
    chosen = checked_cycles(data, warmup + measured)[len(warmup):]
    line = line_through(chosen)
    return [("vout_per_vdd", max(deviation(data, cycle, line) for cycle in chosen) / amplitude)]


def report(name, compute):
    """Prints the figures that compute() returns; an error prints none and gives status 1."""
    try:
        figures = compute()
    except (MeasureError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for label, value in figures:
        print(f"{label} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="the bench deck, for its pattern")
    parser.add_argument("data", nargs="?",
                        help="the wrdata file (default: settle.dat, wake.dat or supply.dat in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def compute():
        with open(args.deck) as handle:
            text = handle.read()
        warmup, measured, wakes = read_pattern(text)
        supply = read_supply(text)
        if wakes and supply:
            raise MeasureError("the deck has both a wake and a supply line")
        default = "wake.dat" if wakes else "supply.dat" if supply else "settle.dat"
        path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), default)
        if wakes:
            return wake_figures(read_data(path), warmup, measured, wakes)
        if supply:
            return supply_figures(read_data(path, extra=(SUPPLY_COLUMN,)), warmup, measured, supply)
        return settle_figures(read_data(path), warmup, measured)
    return report("measure", compute)


if __name__ == "__main__":
    sys.exit(main())
