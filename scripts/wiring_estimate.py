#!/usr/bin/env python3
"""Write the wiring capacitance of an extraction as the sizing's estimate of a cut's wiring.

Each CW_ capacitor that the loop model reads from the extracted netlist becomes one entry (two nets and
femtofarads, at the corner given). ringsize size adds every entry whose two nets its template has, so a
setting is scored with the wiring of the layout drawn for an earlier setting.
"""
import argparse
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from candidate_wiring import wiring_of  # noqa: E402
from ringsize import kits, ringamp  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the extracted netlist")
    parser.add_argument("design", help="the design file the layout was drawn from")
    parser.add_argument("--source", required=True, help="what the extraction is of, for the file's header")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    kit = kits.kit("sky130")
    design = ringamp.load_design(args.design)
    template = (pathlib.Path(args.root) / design.get("template", "netlist/sky130/ringamp.spice")).read_text()
    extracted = pathlib.Path(args.netlist).read_text()
    block = ringamp.build(template, design, kit, args.corner, args.tables, extracted)
    wires = sorted(wiring_of(block), key=lambda wire: (wire.a, wire.b))
    found = {
        "generator": f"scripts/wiring_estimate.py at {args.corner}; regenerate, do not edit",
        "source": args.source,
        "wires": [[wire.a, wire.b, round(wire.value * 1e15, 3)] for wire in wires],
    }
    lines = [json.dumps(wire) for wire in found["wires"]]
    text = (json.dumps({key: value for key, value in found.items() if key != "wires"}, indent=1)[:-2]
            + ',\n "wires": [\n  ' + ",\n  ".join(lines) + "\n ]\n}\n")
    json.loads(text)
    pathlib.Path(args.out).write_text(text)
    print(f"wiring_estimate: {len(wires)} wires, {sum(wire.value for wire in wires) * 1e15:.0f} fF in all")


if __name__ == "__main__":
    main()
