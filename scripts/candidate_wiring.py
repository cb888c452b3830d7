#!/usr/bin/env python3
"""The loop model's damping of stage-supply candidates with the fourth cut's wiring added to their nets.

The candidates are scored on their schematic templates, which have no wiring. This study takes the
wiring capacitance of the fourth cut's extraction (each CW_ capacitor the model reads from it) and adds
every one whose two nets both exist in the candidate, then gives the least zeta and the slowest linear
settling over the corners, with the small branch's offset extremes. The wiring of a layout drawn for a
candidate's own sizes would differ, so this is an estimate of the loss of damping, not a layout's figure.
The first line is the fourth cut on its template with its own wiring added, which must come near the
model's figure on the extraction itself.
"""
import argparse
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from ringsize import circuit, kits, ringamp  # noqa: E402
from ringsize.candidates import TOPOLOGIES  # noqa: E402


def wiring_of(block):
    """The CW_ capacitors of a circuit read from an extraction; none is an error."""
    wires = [element for element in block.elements
             if isinstance(element, circuit.Capacitor) and element.name.startswith("CW_")]
    if not wires:
        raise SystemExit("candidate_wiring: the extracted netlist gives no wiring capacitance")
    return wires


def transplant(wires, nets):
    """Copies of the wires whose two nets both exist among nets."""
    return [circuit.Capacitor(wire.name, wire.a, wire.b, wire.value) for wire in wires
            if wire.a in nets and wire.b in nets]


def least_and_slowest(results):
    """From {corner: result}, the least zeta with its place (the offset extremes included) and the
    slowest linear settling with its corner."""
    if not results:
        raise SystemExit("candidate_wiring: no corner gave a figure")
    zetas = [(result.zeta, corner) for corner, result in results.items()]
    zetas += [(other.zeta, f"{corner} {label}") for corner, result in results.items()
              for label, other in result.extremes.items()]
    slowest = max((result.settle_ns, corner) for corner, result in results.items())
    return min(zetas), slowest


def scores(root, design, topology, kit, tables, wires, corners):
    """Least zeta and slowest settling over the corners that solve, how many wires were added, and the
    corners whose step the model could not solve or settle."""
    template = (pathlib.Path(root) / design.get("template", f"netlist/{kit.name}/ringamp.spice")).read_text()
    known = kits.corners(root, kit.name)
    extra = transplant(wires, set(ringamp.build(template, design, kit, corners[0], tables).nodes()))
    results, failed = {}, []
    for corner in corners:
        try:
            results[corner] = ringamp.analyse(template, design, kit, corner, known[corner], tables, topology,
                                              extra=extra)
        except ringamp.ModelError as error:
            failed.append(str(error).splitlines()[0])
    return least_and_slowest(results), len(extra), len(wires), failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the fourth cut's extracted netlist")
    parser.add_argument("candidates", nargs="+", help="NAME=DESIGN.json, NAME one of ringsize candidates'")
    parser.add_argument("--design", default="design/sky130/ringamp.json", help="the fourth cut's design file")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    kit = kits.kit("sky130")
    fourth = ringamp.load_design(args.design)
    corners = ringamp.ringamp_corners(args.root, kit.name, kits.corners(args.root, kit.name))
    template = (pathlib.Path(args.root) / fourth.get("template", "netlist/sky130/ringamp.spice")).read_text()
    extracted = pathlib.Path(args.netlist).read_text()
    wires = wiring_of(ringamp.build(template, fourth, kit, "tt", args.tables, extracted))
    rows = [("fourth cut", fourth, ringamp.AS_BUILT)]
    for entry in args.candidates:
        name, _, path = entry.partition("=")
        if name not in TOPOLOGIES or not path:
            raise SystemExit(f"candidate_wiring: '{entry}' is not NAME=DESIGN.json with a candidate's name")
        rows.append((name, json.loads(pathlib.Path(path).read_text()), TOPOLOGIES[name]))
    print("| design | wires added | least zeta | at | slowest settling (ns) | at | no figure |")
    print("|---|---|---|---|---|---|---|")
    for name, design, topology in rows:
        ((zeta, where), (settle, at)), added, total, failed = scores(args.root, design, topology, kit,
                                                                     args.tables, wires, corners)
        print(f"| {name} | {added} of {total} | {zeta:.3f} | {where} | {settle:.1f} | {at} | {'; '.join(failed) or '-'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
