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


def check_command(args):
    from . import check
    started = time.monotonic()
    kind = "extraction" if args.extracted else "schematic"
    out = args.out or f"build/check/{args.kit}/ringamp/{kind}"
    found = check.run(args.kit, args.design, args.corner, args.netlist, args.extracted, out, args.root, args.tables,
                      args.jobs)
    print(f"ringsize check: {args.kit}, {args.design} against ngspice on {args.netlist} ({kind})\n")
    print(check.report(found))
    print(f"\nringsize check: {len(found)} corners in {time.monotonic() - started:.0f} s; runs in {out}")
    return 0


def candidates_command(args):
    from . import candidates
    started = time.monotonic()
    scores = candidates.run(args.kit, candidates.CANDIDATES, args.root, args.tables, args.out, args.jobs)
    print(candidates.report(scores))
    print(f"ringsize candidates: {len(scores)} scored in {time.monotonic() - started:.0f} s")
    return 0


def size_command(args):
    from . import sizing
    if args.block != "ringamp":
        raise sizing.SizingError(f"ringsize size knows the block ringamp, not {args.block}")
    started = time.monotonic()
    found = sizing.size(args.kit, args.spec, args.root, args.tables, args.jobs)
    out = args.out or f"design/{args.kit}/ringamp.json"
    sizing.write(out, found)
    print(f"ringsize size: {found['about']}")
    print(f"ringsize size: wrote {out} in {time.monotonic() - started:.0f} s")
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
    held = commands.add_parser("check", help="the loop model against ngspice around the settled point")
    held.add_argument("--kit", required=True, help="sky130")
    held.add_argument("design", help="design/KIT/ringamp.json")
    held.add_argument("--netlist", default="build/netlist/sky130/ringamp.spice", help="the filled schematic, or an "
                      "extracted netlist with --extracted")
    held.add_argument("--extracted", action="store_true", help="the netlist is an extraction; the model reads it too")
    held.add_argument("--corner", action="append", help="a corner of signoff/ringamp_KIT.limits.toml (default: all)")
    held.add_argument("--out", help="folder for the ngspice runs (default build/check/KIT/ringamp/KIND)")
    held.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    held.add_argument("--tables", default="build/tables")
    held.add_argument("--root", default=".")
    score = commands.add_parser("candidates", help="the four stage supplies, sized to one budget and scored by the model")
    score.add_argument("--kit", action="append", required=True, help="sky130 or sg13g2 (may repeat)")
    score.add_argument("--out", default="build/candidates", help="folder that receives KIT/CANDIDATE.json")
    score.add_argument("--jobs", type=int, default=cores(), help="model runs at once")
    score.add_argument("--tables", default="build/tables")
    score.add_argument("--root", default=".")
    sizer = commands.add_parser("size", help="size a block from its specification, the tables and the model")
    sizer.add_argument("--kit", required=True, help="sky130")
    sizer.add_argument("block", help="ringamp")
    sizer.add_argument("--spec", default="spec/ringamp.yaml")
    sizer.add_argument("--out", help="the design file to write (default design/KIT/BLOCK.json)")
    sizer.add_argument("--jobs", type=int, default=cores(), help="model runs at once")
    sizer.add_argument("--tables", default="build/tables")
    sizer.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    from .check import CheckError
    from .sizing import SizingError
    from .ngloop import LoopError
    from .ringamp import ModelError
    try:
        if args.command == "loop":
            return loop_command(args)
        if args.command == "check":
            return check_command(args)
        if args.command == "candidates":
            return candidates_command(args)
        if args.command == "size":
            return size_command(args)
        return tables_command(args)
    except (kits.KitError, TableError, CircuitError, ModelError, CheckError, LoopError, SizingError) as error:
        print(f"ringsize: {error}", file=sys.stderr)
        return 1
