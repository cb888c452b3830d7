#!/usr/bin/env python3
"""Which elements set the damping of the final settling at one corner, by the loop model.

Each MOS is made 1.25 times wider and each capacitor 1.25 times larger, one at a time. With an
extracted netlist the wiring capacitance is also taken out, all of it and then node by node.
"""
import argparse
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from ringsize import circuit, kits, ringamp  # noqa: E402
from ringsize.loop import describe, settling_pair, step  # noqa: E402

NODES = ("VG", "X1", "O1", "X2", "O2", "O2P", "O2N", "O2PS", "O2NS", "VOUT", "VDDA1", "VDDA2", "PG")


def wiring(template, design, kit, corner, settings, tables, extracted):
    """Damping and pair frequency as extracted, without any wiring, and without the wiring at each node."""
    block = ringamp.build(template, design, kit, corner, tables, extracted)
    iref = ringamp.reference_current(kit, dict(settings, name=corner), tables)
    _, amplify = ringamp.operating_points(block, settings["vdd"], iref)
    fixed = ringamp.fixed_nodes("amplify", settings["vdd"])
    times = numpy.linspace(0.0, ringamp.STEP_WINDOW, 40001)
    wires = [element for element in block.elements
             if isinstance(element, circuit.Capacitor) and element.name.startswith("CW_")]

    def pair():
        _, final, modes = step(ringamp.network_at(block, amplify, fixed), "VIN", "VOUT", times)
        return describe(settling_pair(modes, final)[0])

    def without(chosen):
        kept = [(wire, wire.value) for wire in wires if chosen(wire)]
        for wire, _ in kept:
            wire.value = 0.0
        try:
            return pair()
        finally:
            for wire, value in kept:
                wire.value = value

    found = [("as extracted", pair()), ("no wiring", without(lambda wire: True))]
    found += [(f"no wiring at {node}", without(lambda wire, node=node: node in (wire.a, wire.b))) for node in NODES]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--design", default="design/sky130/ringamp.json")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--netlist", help="an extracted netlist, read with its wiring")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--top", type=int, default=12, help="how many elements to print")
    args = parser.parse_args(argv)
    kit = kits.kit(args.kit)
    design = ringamp.load_design(args.design)
    settings = kits.corners(".", kit.name)[args.corner]
    template = pathlib.Path(design.get("template", f"netlist/{kit.name}/ringamp.spice")).read_text()
    extracted = pathlib.Path(args.netlist).read_text() if args.netlist else None
    base, found = ringamp.damping_sensitivity(template, design, kit, args.corner, settings, args.tables,
                                              extracted=extracted)
    print(f"zeta at {args.corner}: {base:.3f}")
    for name, zeta, change in found[:args.top]:
        print(f"{name:20s} {zeta:.3f} {change:+.3f}")
    if extracted:
        for label, (frequency, zeta) in wiring(template, design, kit, args.corner, settings, args.tables, extracted):
            print(f"{label:20s} zeta {zeta:.3f}, pair {frequency / 1e6:.1f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
