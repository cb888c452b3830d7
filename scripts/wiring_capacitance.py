#!/usr/bin/env python3
"""Wiring capacitance of chosen nets in a netlist extracted by Magic, from its C cards."""
import argparse
import re
import sys
from collections import defaultdict

VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
RAILS = {"vdd", "vss", "0", "gnd"}


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"cannot read capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()[:1]]


def capacitors(path):
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 4 and fields[0][0] in "Cc":
                yield fields[1].lower(), fields[2].lower(), farads(fields[3])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--pairs", action="store_true",
                        help="also list each net's capacitance to every other signal net")
    args = parser.parse_args(argv)

    to_rails = defaultdict(float)
    to_signals = defaultdict(float)
    pairs = defaultdict(float)
    for a, b, value in capacitors(args.netlist):
        for net, other in ((a, b), (b, a)):
            if other in RAILS:
                to_rails[net] += value
            else:
                to_signals[net] += value
                pairs[net, other] += value

    print(f"{'net':8} {'total fF':>9} {'to rails':>9} {'to nets':>9}")
    for net in args.nets:
        key = net.lower()
        rails = to_rails[key] * 1e15
        signals = to_signals[key] * 1e15
        print(f"{net:8} {rails + signals:9.1f} {rails:9.1f} {signals:9.1f}")

    if args.pairs:
        print(f"\n{'net':8} {'other':8} {'fF':>9}")
        for net in args.nets:
            key = net.lower()
            others = sorted(((value, other) for (name, other), value in pairs.items() if name == key), reverse=True)
            for value, other in others:
                print(f"{net:8} {other:8} {value * 1e15:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
