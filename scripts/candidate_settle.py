#!/usr/bin/env python3
"""The settle bench on the schematic of a stage-supply candidate, at one corner, with signoff's figures.

The candidate's design file (from ringsize candidates) fills its template, and the settle deck runs
on it with the kit's models for the corner, one ngspice thread in its own folder. The figures are
the measure's, as signoff's post script prints them.
"""
import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import fill_netlist  # noqa: E402
from ringsize import benches, kits, measure, ngloop  # noqa: E402


def settle(design_path, corner, folder, root=ROOT):
    design = json.loads(pathlib.Path(design_path).read_text())
    kit = kits.kit(design["kit"])
    settings = kits.corners(root, kit.name)[corner]
    source = design.get("template", f"netlist/{kit.name}/ringamp.spice")
    template = (pathlib.Path(root) / source).read_text()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ringamp.spice"
    netlist.write_text(f"* filled from {source} and {design_path}\n" + fill_netlist.fill(template, design))
    text = "\n".join([f"* candidate settle run at {corner}", *ngloop.header(kit, settings),
                      f".include {netlist.resolve()}", benches.settle_deck(kit.name)])
    ngloop.run(kit, folder, "settle.spice", text)
    warmup, measured = benches.WARMUP.split(), benches.MEASURED.split()
    return measure.settle_figures(measure.read_data(folder / "settle.dat"), warmup, measured)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("design", help="a candidate's design file")
    parser.add_argument("corner")
    parser.add_argument("out", help="run folder")
    args = parser.parse_args(argv)
    return measure.report("candidate_settle", lambda: settle(args.design, args.corner, args.out))


if __name__ == "__main__":
    sys.exit(main())
