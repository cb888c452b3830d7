"""The ringsize command."""
import argparse
import json
import os
import pathlib
import sys
import time

from . import kits, tables
from .circuit import CircuitError
from .lookup import TableError


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def tables_command(args):
    kit = kits.kit(args.kit)
    known = kits.corners(args.root, kit.name)
    chosen = args.corner or sorted(known)
    unknown = [name for name in chosen if name not in known]
    if unknown:
        raise kits.KitError(f"kit {kit.name} has no corner {', '.join(unknown)}; its corners are {', '.join(sorted(known))}")
    written, seconds = tables.build(kit, {name: known[name] for name in chosen}, args.out, args.jobs)
    for path in written:
        print(path)
    print(f"ringsize tables: {len(written)} tables for {kit.name} at {len(chosen)} corners "
          f"in {seconds:.0f} s with {args.jobs} jobs")
    return 0


def loop_command(args):
    from . import ringamp
    started = time.monotonic()
    results = ringamp.run(args.kit, args.design, args.corner, args.root, args.tables, netlist=args.netlist)
    text = ringamp.report(args.kit, args.design, ringamp.AS_BUILT, results)
    if args.json:
        path = pathlib.Path(args.json)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(ringamp.figures(results), indent=1) + "\n")
    print(text)
    print(f"\nringsize loop: {len(results)} corners in {time.monotonic() - started:.1f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ringsize", description="Sizing tool of the modest-ring blocks.")
    commands = parser.add_subparsers(dest="command", required=True)
    measure = commands.add_parser("tables", help="measure the gm/ID and bipolar tables of a kit with ngspice")
    measure.add_argument("--kit", required=True, help="sky130 or sg13g2")
    measure.add_argument("--corner", action="append", help="a corner of signoff/*_KIT.limits.toml (default: all)")
    measure.add_argument("--out", default="build/tables", help="folder that receives KIT/DEVICE_CORNER.npz")
    measure.add_argument("--jobs", type=int, default=cores(), help="ngspice runs at once, one thread each")
    measure.add_argument("--root", default=".", help="the project, for its signoff limits files")
    model = commands.add_parser("loop", help="the small-signal loop of a ring amplifier design at every corner")
    model.add_argument("--kit", required=True, help="sky130 or sg13g2")
    model.add_argument("design", help="design/KIT/ringamp.json")
    model.add_argument("--corner", action="append", help="a corner of signoff/ringamp_KIT.limits.toml (default: all)")
    model.add_argument("--tables", default="build/tables", help="folder that holds KIT/DEVICE_CORNER.npz")
    model.add_argument("--root", default=".", help="the project, for its limits files and templates")
    model.add_argument("--json", help="also write the predictions per corner to this file")
    model.add_argument("--netlist", help="an extracted netlist of the design, read in place of its template, "
                                          "with its wiring capacitance")
    args = parser.parse_args(argv)
    from .ringamp import ModelError
    try:
        if args.command == "loop":
            return loop_command(args)
        return tables_command(args)
    except (kits.KitError, TableError, CircuitError, ModelError) as error:
        print(f"ringsize: {error}", file=sys.stderr)
        return 1
