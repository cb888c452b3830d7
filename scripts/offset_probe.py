#!/usr/bin/env python3
"""Node levels of the zero-residue cycles of the settle bench, at the end of auto-zero and of amplify."""
import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import fill_netlist  # noqa: E402
from ringsize import benches, kits, measure, ngloop  # noqa: E402

NODES = ("vg", "x1", "o1", "x2", "o2", "vdda1", "vdda2", "s1p", "s1n", "s2p", "s2n", "pg",
         "o2p", "o2n", "o2ps", "o2ns", "vbp", "vbn", "vbps", "vbns", "vri")
# read this long before AZ falls, ahead of the phase buffers' delay
AZ_MARGIN = 0.2e-9
# An ngspice sw element's hard edge stalls the timestep when it meets a MOS switch on the same node,
# so the ideal switch is a conductance with a tanh edge 50 mV wide, 50 ohm on.
SWITCH = "B{name} {drain} {source} I=V({drain},{source})*(1e-12+0.01*(1+tanh((V({plus},{minus})-0.8)/0.05)))"


def switch_lines(text, names):
    """The filled netlist with the named switch devices (every XS* device for 'all') made ideal.

    A MOS switch becomes a conductance between its drain and source, on when its gate is past 0.8 V
    from its bulk (VSS for NMOS, VDD for PMOS), so the same phase net drives it. A dummy (drain on
    source) has no ideal counterpart and is dropped.
    """
    lines, changed = [], []
    for line in text.splitlines():
        words = line.split()
        name = words[0][1:] if words and words[0].upper().startswith("XS") else None
        if name is None or not (names == "all" or name in names):
            lines.append(line)
            continue
        drain, gate, source, bulk, device = words[1:6]
        changed.append(name)
        if drain == source:
            lines.append(f"* {name} dropped: dummy")
            continue
        if "pfet" in device:
            plus, minus = bulk, gate
        elif "nfet" in device:
            plus, minus = gate, bulk
        else:
            raise ValueError(f"{name} is not a MOS switch: {device}")
        lines.append(SWITCH.format(name=name, drain=drain, source=source, plus=plus, minus=minus))
    if names != "all":
        missing = sorted(set(names) - set(changed))
        if missing:
            raise ValueError("no switch named " + ", ".join(missing))
    return "\n".join(lines) + "\n", changed


def levels(data, sequence, nodes=NODES):
    """Each zero cycle's node levels at the end of auto-zero and of amplify, and the cycles' VOUT ends."""
    found = measure.cycles(data)
    if len(found) != len(sequence):
        raise measure.MeasureError(f"{len(found)} complete cycles where the pattern has {len(sequence)}")
    time = data["time"]
    zeros = []
    for index, ((rise, edge, fall), symbol) in enumerate(zip(found, sequence)):
        if symbol != "0":
            continue
        row = {"cycle": index + 1}
        for node in ("vout",) + tuple(nodes):
            column = "v(vout)" if node == "vout" else f"v(xdut.{node})"
            row[node] = (measure.value_at(time, data[column], edge - AZ_MARGIN),
                         measure.value_at(time, data[column], fall - measure.END_MARGIN))
        zeros.append(row)
    ends = [(symbol, measure.value_at(time, data["v(vout)"], edge),
             measure.value_at(time, data["v(vout)"], fall - measure.END_MARGIN))
            for (rise, edge, fall), symbol in zip(found, sequence)]
    return zeros, ends


def probe(design_path, corner, folder, template=None, ideal=(), netlist_path=None, root=ROOT):
    design = json.loads(pathlib.Path(design_path).read_text())
    kit = kits.kit(design["kit"])
    settings = kits.corners(root, kit.name)[corner]
    if netlist_path:
        # a netlist as it stands, such as an extraction: its switches carry no template names
        source = str(netlist_path)
        filled = pathlib.Path(netlist_path).read_text()
    else:
        source = template or design.get("template", f"netlist/{kit.name}/ringamp.spice")
        filled = fill_netlist.fill((pathlib.Path(root) / source).read_text(), design)
    changed = []
    if ideal:
        filled, changed = switch_lines(filled, "all" if "all" in ideal else set(ideal))
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ringamp.spice"
    netlist.write_text(f"* filled from {source} and {design_path}, ideal switches: {' '.join(changed) or 'none'}\n"
                       + filled)
    words = set(filled.lower().split())
    nodes = tuple(node for node in NODES if node in words)
    text = "\n".join([f"* offset probe at {corner}", *ngloop.header(kit, settings),
                      f".include {netlist.resolve()}", benches.settle_deck(kit.name, probes=nodes)])
    ngloop.run(kit, folder, "settle.spice", text)
    data = measure.read_data(folder / "settle.dat")
    warmup, measured = benches.WARMUP.split(), benches.MEASURED.split()
    zeros, ends = levels(data, warmup + measured, nodes)
    figures = measure.settle_figures(data, warmup, measured)
    steps = [value for label, value in figures if label == "step_v"]
    errors = [value for label, value in figures if label == "error_pct"]
    result = {"design": str(design_path), "template": source, "corner": corner, "vcm": settings["vdd"] / 2,
              "ideal": changed, "zeros": zeros, "ends": ends[len(warmup):],
              "step_v": [min(steps), max(steps)], "error_pct": max(errors)}
    (folder / "levels.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def table(result):
    rows = [f"# {result['design']} at {result['corner']}, ideal switches: {len(result['ideal']) or 'none'}",
            f"# step_v {result['step_v'][0]:.4f} to {result['step_v'][1]:.4f} V, VCM {result['vcm']:.3f} V",
            "node      az_end    amp_end   delta_mV"]
    for zero in result["zeros"]:
        rows.append(f"# zero residue, cycle {zero['cycle']}")
        for node, value in zero.items():
            if node == "cycle":
                continue
            start, end = value
            rows.append(f"{node:8s} {start:9.5f} {end:9.5f} {1e3 * (end - start):9.2f}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design")
    parser.add_argument("corner")
    parser.add_argument("out", help="run folder")
    parser.add_argument("--template", help="template netlist in place of the design's own")
    parser.add_argument("--netlist", help="a finished netlist, such as an extraction, in place of the filled template")
    parser.add_argument("--ideal", default="", help="switches made ideal: all, or names such as SVGN,S1N")
    args = parser.parse_args(argv)
    ideal = tuple(name for name in args.ideal.split(",") if name)
    try:
        result = probe(args.design, args.corner, args.out, args.template, ideal, args.netlist)
    except (measure.MeasureError, ngloop.LoopError, ValueError) as error:
        print(f"offset_probe: {error}", file=sys.stderr)
        return 1
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
