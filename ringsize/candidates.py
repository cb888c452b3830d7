"""The four stage-supply candidates of the ring amplifier, sized to one current budget and scored by the model.

Each candidate keeps the fourth cut's input network, output stage, bias and switches, and changes
stages 1 and 2 and what feeds them. Stage currents are multiples of IREF (16 and 14 on the fourth
cut), and one scale on both multiples brings the model's supply current at ff_hot to the budget.
On SG13G2 the candidates are ports of the SKY130 sizes (every MOS to an sg13_lv device at the
nearest table length, every capacitor and resistor to the same value at tt), so that the stage supply
is compared on both kits; they are not SG13G2 designs.
"""
import concurrent.futures
import copy
import json
import math
import pathlib

from . import kits
from .lookup import PassiveTable
from .ringamp import AS_BUILT, ModelError, Stage, Topology, analyse, ringamp_corners

BUDGET = 270e-6
BUDGET_CORNER = "ff_hot"
MULTIPLES = (16.0, 14.0)
ZETA_REQUIRED = 0.6
ZETA_CHOSEN = 0.7
# a candidate's knobs are taken only where its linear settling stays within the stretch row's 20 ns
SETTLE_LIMIT = 20.0
COPY_SPREAD = 0.10

COMMON_SATURATED = ("MNREF", "MNC1", "MPB", "MPC1", "MNR", "MNC2", "MPR", "MPC2", "MNC3", "MPS", "MNS")

# the architecture's four, and the mixed stage the settle runs of the first four asked for
CANDIDATES = ("current-fed rails", "split gates", "regulated rails", "common source", "mixed")

TEMPLATES = {
    "current-fed rails": "netlist/candidates/ringamp_current_fed_rails.spice",
    "split gates": "netlist/candidates/ringamp_split_gates.spice",
    "regulated rails": "netlist/candidates/ringamp_regulated_rails.spice",
    "common source": "netlist/candidates/ringamp_common_source.spice",
    "mixed": "netlist/candidates/ringamp_mixed.spice",
}

TOPOLOGIES = {
    "current-fed rails": AS_BUILT,
    "split gates": Topology(
        name="split gates",
        stages=(Stage("1", ("X1P", "X1N"), "O1", ("M1P", "M1N"), "MENP1", (), ("M1P", "M1N", "MPB1")),
                Stage("2", ("X2P", "X2N"), "O2", ("M2P", "M2N"), "MENP2", (), ("M2P", "M2N", "MPB2"))),
        output_devices=AS_BUILT.output_devices, output_current=AS_BUILT.output_current, small=AS_BUILT.small,
        drivers={"O1": "VDD", "O2": "VDD", "VOUT": "VDD"}, powerdown={"O2": "VRI"},
        saturated=COMMON_SATURATED + ("MNB1", "MPB1", "MNB2", "MPB2", "MRL", "MRN", "M1P", "M1N", "M2P", "M2N")),
    "regulated rails": Topology(
        name="regulated rails",
        stages=(Stage("1", ("X1",), "O1", ("M1P", "M1N"), "MENP1", ("VDDA1",), ("MF1", "M1P", "M1N")),
                Stage("2", ("X2",), "O2", ("M2P", "M2N"), "MENP2", ("VDDA2",), ("MF2", "M2P", "M2N"))),
        output_devices=AS_BUILT.output_devices, output_current=AS_BUILT.output_current, small=AS_BUILT.small,
        drivers={"O1": "VDDA1", "O2": "VDDA2", "VOUT": "VDD"}, powerdown={"O2": "VRI"},
        saturated=COMMON_SATURATED + ("MNC4", "MPG", "MRC1", "MFR1", "MRC2", "MFR2", "MF1", "MF2",
                                      "M1P", "M1N", "M2P", "M2N")),
    "common source": Topology(
        name="common source",
        stages=(Stage("1", ("X1",), "O1", ("M1N",), "MENP1", (), ("M1L", "M1N")),
                Stage("2", ("X2",), "O2", ("M2N",), "MENP2", (), ("M2L", "M2N"))),
        output_devices=AS_BUILT.output_devices, output_current=AS_BUILT.output_current, small=AS_BUILT.small,
        drivers={"O1": "VDD", "O2": "VDD", "VOUT": "VDD"}, powerdown={"O2": "VRI"},
        saturated=COMMON_SATURATED + ("MNC4", "MPG", "MRL", "MRN", "M1L", "M1N", "M2L", "M2N")),
    "mixed": Topology(
        name="mixed",
        stages=(Stage("1", ("X1",), "O1", ("M1N",), "MENP1", (), ("M1L", "M1N")),
                Stage("2", ("X2P", "X2N"), "O2", ("M2P", "M2N"), "MENP2", (), ("M2P", "M2N", "MPB2"))),
        output_devices=AS_BUILT.output_devices, output_current=AS_BUILT.output_current, small=AS_BUILT.small,
        drivers={"O1": "VDD", "O2": "VDD", "VOUT": "VDD"}, powerdown={"O2": "VRI"},
        saturated=COMMON_SATURATED + ("MNC4", "MPG", "M1L", "M1N", "MNB2", "MPB2", "MRL", "MRN", "M2P", "M2N")),
}

# what each candidate adds to the fourth cut, or takes away from it
ADDS = {
    "current-fed rails": "two pass devices with the held gate PG, two rail capacitors",
    "split gates": "two auto-zero capacitors and two sampling gates more than the fourth cut, two bias "
                   "diodes; no rails, pass devices or rail capacitors",
    "regulated rails": "two followers with replica stages and two decoupling capacitors in place of the "
                       "pass devices",
    "common source": "no rails or pass devices; the loads are copies on the held gate PG",
    "mixed": "no rails or pass devices; stage 1's load a copy on the held gate PG, stage 2's PMOS gate on its "
             "own auto-zero capacitor with a bias diode and a sampling gate",
}


# the narrowest finger that the SKY130 tables hold
NARROWEST = 0.42


def mos(kind, width, length, fingers=1):
    return {"type": kind, "W": round(max(width, NARROWEST * fingers), 4), "L": length, "nf": fingers, "m": 1}


def copies(kind, unit, multiple, length):
    """A copy of a diode of one finger of width unit: multiple fingers of the same width, so that the
    ratio is a ratio of equal fingers."""
    fingers = max(1, round(multiple))
    return {"type": kind, "W": round(unit * multiple, 4), "L": length, "nf": fingers, "m": 1}


def sized(base, name, factor):
    entry = dict(base["mos"][name])
    entry["W"] = round(max(entry["W"] * factor, NARROWEST * entry.get("nf", 1)), 4)
    return entry


def nmos_loads(sizes, base, multiples, load, load2, removed):
    """Remove the devices a candidate does without and make each stage's load one NMOS diode, as wide as
    the fourth cut's PMOS and NMOS diodes together per unit of current, times load and load2."""
    for device in removed:
        sizes.pop(device)
    diode = base["mos"]["MLP1"]["W"] + base["mos"]["MLN1"]["W"]
    sizes["MLN1"] = mos("nfet_01v8_lvt", diode * multiples[0] / MULTIPLES[0] * load, 0.15)
    sizes["MLN2"] = mos("nfet_01v8_lvt", diode / MULTIPLES[0] * multiples[1] * load2, 0.15)
    sizes.pop("MLP2")


def gated_copy(found, base, stage, multiple):
    """A stage whose PMOS is a copy of multiple units of IREF on its own sampled gate, with the gate's
    bias pair, its two sampling switches and the stage's auto-zero capacitor split in two."""
    sizes, mims = found["mos"], found["mim"]
    sizes[f"MNB{stage}"] = dict(base["mos"]["MNC1"])
    sizes[f"MPB{stage}"] = mos("pfet_01v8_lvt", 2.0, 1.0)
    sizes[f"M{stage}P"] = copies("pfet_01v8_lvt", 2.0, multiple, 1.0)
    sizes[f"S{stage}PN"] = dict(base["mos"]["SPN"])
    sizes[f"S{stage}PP"] = dict(base["mos"]["SPP"])
    mims[f"CAZ{stage}N"] = dict(base["mim"][f"CAZ{stage}"])
    mims[f"CAZ{stage}P"] = dict(base["mim"][f"CAZ{stage}"])
    mims.pop(f"CAZ{stage}")


def replica(sizes, multiples, kind):
    """The replica of stage 2 at three units of IREF, so that its NMOS is no narrower than the kit allows."""
    sizes["MRL"] = copies(kind, 2.0, 3, 1.0)
    sizes["MRN"] = mos("nfet_01v8_lvt", 3 * sizes["M2N"]["W"] / multiples[1], 0.15)


def design(name, multiples, base, load=1.0, load2=0.5, width=1.0):
    """A SKY130 design of a candidate with stage currents of multiples x IREF, its stage-1 diode load at
    load times the fourth cut's width per unit of current, its stage-2 load at load2 times that, and its
    input devices width times the fourth cut's per unit of current."""
    first, second = multiples[0] / MULTIPLES[0], multiples[1] / MULTIPLES[1]
    found = copy.deepcopy(base)
    found["about"] = f"stage-supply candidate '{name}', written by ringsize candidates; not a signed-off design"
    found["template"] = TEMPLATES[name]
    found["stage_multiples"] = {"1": multiples[0], "2": multiples[1]}
    found["stage_load"] = {"1": load, "2": load2}
    sizes = found["mos"]
    for stage, factor, names in (("1", first, ("MENP1", "MENN1", "MPMS1")), ("2", second, ("MENP2", "MENN2", "MPMS2"))):
        for device in names:
            sizes[device] = sized(base, device, factor)
    for stage, factor, names in (("1", first, ("M1P", "M1N")), ("2", second, ("M2P", "M2N"))):
        for device in names:
            sizes[device] = sized(base, device, factor * width)
    for device in ("MLP1", "MLN1"):
        sizes[device] = sized(base, device, first * load)
    for device in ("MLP1", "MLN1"):
        entry = dict(base["mos"][device])
        entry["W"] = round(max(entry["W"] / MULTIPLES[0] * multiples[1] * load2, NARROWEST), 4)
        sizes[device.replace("1", "2")] = entry
    if name == "current-fed rails":
        sizes["MPM1"] = copies("pfet_01v8", 8.0, multiples[0], 0.5)
        sizes["MPM2"] = copies("pfet_01v8", 8.0, multiples[1], 0.5)
        return found

    for device in ("MPM1", "MPMS1", "MPM2", "MPMS2", "MPRP"):
        sizes.pop(device)
    if name == "split gates":
        # the PMOS copies are 1 um long, so that they keep their ratio at the stage's own VSD
        nmos_loads(sizes, base, multiples, load, load2, ("CDA1", "CDA2", "MLP1", "MNC4", "MPG", "SPGN", "SPGP",
                                                         "CPG", "MRP"))
        for stage, multiple in (("1", multiples[0]), ("2", multiples[1])):
            gated_copy(found, base, stage, multiple)
        replica(sizes, multiples, "pfet_01v8_lvt")
    elif name == "mixed":
        nmos_loads(sizes, base, multiples, load, load2, ("CDA1", "CDA2", "MLP1", "M1P", "MRP"))
        sizes["MPG"] = mos("pfet_01v8", 2.0, 1.0)
        sizes["M1L"] = copies("pfet_01v8", 2.0, multiples[0], 1.0)
        gated_copy(found, base, "2", multiples[1])
        replica(sizes, multiples, "pfet_01v8_lvt")
    elif name == "common source":
        nmos_loads(sizes, base, multiples, load, load2, ("CDA1", "CDA2", "MLP1", "M1P", "M2P", "MRP"))
        # 2 um a unit of IREF, 1 um long, so that a copy keeps its ratio at its own VSD
        sizes["MPG"] = mos("pfet_01v8", 2.0, 1.0)
        sizes["M1L"] = copies("pfet_01v8", 2.0, multiples[0], 1.0)
        sizes["M2L"] = copies("pfet_01v8", 2.0, multiples[1], 1.0)
        replica(sizes, multiples, "pfet_01v8")
    elif name == "regulated rails":
        for stage, multiple, factor in (("1", multiples[0], first), ("2", multiples[1], second)):
            pmos = sizes[f"M{stage}P"]["W"] + sizes[f"MLP{stage}"]["W"]
            nmos = sizes[f"M{stage}N"]["W"] + sizes[f"MLN{stage}"]["W"]
            sizes[f"MRC{stage}"] = mos("pfet_01v8", 8.0, 0.5)
            sizes[f"MFR{stage}"] = mos("nfet_01v8_lvt", 2.0, 0.15)
            sizes[f"MF{stage}"] = copies("nfet_01v8_lvt", 2.0, multiple, 0.15)
            sizes[f"MRP{stage}"] = mos("pfet_01v8_lvt", pmos / multiple, 0.35)
            sizes[f"MRN{stage}"] = mos("nfet_01v8_lvt", nmos / multiple, 0.15)
            sizes[f"CREG{stage}"] = mos("nfet_01v8", 10.0, 10.0)
    return found


# SG13G2 port

DEVICES = {"nfet_01v8": "lv_nmos", "nfet_01v8_lvt": "lv_nmos", "pfet_01v8": "lv_pmos", "pfet_01v8_lvt": "lv_pmos"}


def port(found, tables):
    """The same candidate on SG13G2, for scoring the stage supply."""
    kit = kits.kit("sg13g2")
    ported = copy.deepcopy(found)
    ported["kit"] = "sg13g2"
    lengths = kit.device("lv_nmos").lengths
    for name, entry in ported["mos"].items():
        entry["type"] = DEVICES[entry["type"]]
        if entry["L"] <= max(lengths):
            # the shortest length of the kit stands in for SKY130's short devices, and the nearest
            # longer table length for the others
            entry["L"] = lengths[0] if entry["L"] < 0.5 else min(length for length in lengths if length >= entry["L"])
    mim = PassiveTable.load(tables, "sky130", "cap_mim_m3_1", "tt", "capacitor")
    cmim = PassiveTable.load(tables, "sg13g2", "cap_cmim", "tt", "capacitor")
    for entry in ported["mim"].values():
        target = mim.value(entry["W"], entry["L"])
        side = bisect(lambda value: cmim.value(value, value) - target, 2.0, 30.0)
        entry.update(type="cap_cmim", W=round(side, 3), L=round(side, 3))
    xhigh = PassiveTable.load(tables, "sky130", "res_xhigh_po", "tt", "resistor")
    rhigh = PassiveTable.load(tables, "sg13g2", "rhigh", "tt", "resistor")
    for entry in ported["resistor"].values():
        target = xhigh.value(entry["W"], entry["L"])
        length = bisect(lambda value: rhigh.value(0.5, value) - target, 1.0, 40.0)
        entry.update(type="rhigh", W=0.5, L=round(length, 3))
    return ported


def bisect(function, low, high, steps=60):
    if function(low) * function(high) > 0:
        raise ModelError(f"no root between {low:g} and {high:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# budget and score

KNOBS = {"load": (0.5, 1.0, 1.5, 2.0), "load2": (0.25, 0.5, 1.0, 2.0), "split": (0.6, 0.875, 1.2), "width": (1.0, 2.0)}
DEFAULT_KNOBS = (1.0, 0.25, MULTIPLES[1] / MULTIPLES[0], 1.0)


def build(kit_name, name, scale, base, tables, knobs=DEFAULT_KNOBS):
    load, load2, split, width = knobs
    found = design(name, (MULTIPLES[0] * scale, MULTIPLES[0] * split * scale), base, load, load2, width)
    return port(found, tables) if kit_name == "sg13g2" else found


def template_text(root, found):
    return (pathlib.Path(root) / found["template"]).read_text()


def supply_at(kit_name, name, scale, base, root, tables, corner, knobs):
    kit = kits.kit(kit_name)
    settings = kits.corners(root, kit.name)[corner]
    found = build(kit_name, name, scale, base, tables, knobs)
    result = analyse(template_text(root, found), found, kit, corner, settings, tables, TOPOLOGIES[name],
                     extremes=False)
    return result.supply_current


def budget(kit_name, name, base, root=".", tables="build/tables", knobs=DEFAULT_KNOBS, target=BUDGET):
    """The scale on the stage multiples that draws target at ff_hot, by bisection on the model."""
    low, high = 0.2, 3.0
    for _ in range(12):
        middle = math.sqrt(low * high)
        if supply_at(kit_name, name, middle, base, root, tables, BUDGET_CORNER, knobs) > target:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def evaluate(kit_name, name, base, root, tables, knobs):
    """The candidate at the budget with these knobs: its scale, design, results and failures."""
    kit = kits.kit(kit_name)
    known = kits.corners(root, kit.name)
    try:
        scale = budget(kit_name, name, base, root, tables, knobs)
    except Exception as error:  # no operating point at the budget corner
        return {"knobs": knobs, "scale": float("nan"), "design": None, "results": {},
                "failures": {BUDGET_CORNER: str(error).splitlines()[0]}}
    found = build(kit_name, name, scale, base, tables, knobs)
    text = template_text(root, found)
    results, failures = {}, {}
    for corner in ringamp_corners(root, kit.name, known):
        try:
            results[corner] = analyse(text, found, kit, corner, known[corner], tables, TOPOLOGIES[name])
        except Exception as error:  # a corner without an operating point fails requirement 3
            failures[corner] = str(error).splitlines()[0]
    return {"knobs": knobs, "scale": scale, "design": found, "results": results, "failures": failures}


def least_damping(found):
    if found["failures"]:
        return -1.0
    zetas = [result.zeta for result in found["results"].values()]
    zetas += [other.zeta for result in found["results"].values() for other in result.extremes.values()]
    return min(zetas)


def score(kit_name, name, base, root=".", tables="build/tables", reference=None, jobs=1):
    """The candidate at its most damped knobs within the budget, and its verdict on each requirement."""
    combinations = [(load, load2, split, width) for load in KNOBS["load"] for load2 in KNOBS["load2"]
                    for split in KNOBS["split"] for width in KNOBS["width"]]
    if jobs > 1:
        with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
            tried = list(pool.map(evaluate, *zip(*[(kit_name, name, base, root, tables, knobs)
                                                    for knobs in combinations])))
    else:
        tried = [evaluate(kit_name, name, base, root, tables, knobs) for knobs in combinations]
    def slowest(found):
        return max((result.settle_ns for result in found["results"].values()), default=float("inf"))

    fast = [found for found in tried if slowest(found) <= SETTLE_LIMIT and least_damping(found) > 0]
    best = max(fast, key=least_damping) if fast else min(tried, key=slowest)
    best.update(name=name, kit=kit_name, tried=[(found["knobs"], least_damping(found), slowest(found)) for found in tried])
    best["verdict"] = verdict(name, best["design"], best["results"], best["failures"], reference)
    return best


FRONTIER = (15.0, 20.0, 25.0, 30.0)


def frontier(tried):
    """For each settling limit, the most damping any tried knobs reach while every corner settles within it."""
    found = {}
    for limit in FRONTIER:
        within = [zeta for _, zeta, slowest in tried if slowest <= limit and zeta > 0]
        found[limit] = max(within) if within else None
    return found


def verdict(name, found, results, failures, reference):
    """The six requirements: (met, figure text) each."""
    if found is None:
        return {requirement: (False, "no operating point at the budget corner") for requirement in
                ("current", "quiet trip point", "headroom", "held nodes", "damping", "supply")}
    multiples = found["stage_multiples"]
    copies = []
    for result in results.values():
        for stage in result.stages:
            copies.append(stage["current"] / (multiples[stage["name"]] * result.iref))
    spread = (min(copies), max(copies)) if copies else (float("nan"), float("nan"))
    couplings = [abs(value) for result in results.values() for value in result.output_trip.values()]
    zetas = [result.zeta for result in results.values()]
    zetas += [other.zeta for result in results.values() for other in result.extremes.values()]
    stacks = [device for stage in TOPOLOGIES[name].stages for device in stage.saturated]
    rooms = [min(result.headroom[device][1] for device in stacks) for result in results.values()]
    held = [entry for result in results.values() for entry in result.held if not entry["inside"]]
    ripple = max((result.ripple_v_per_v for result in results.values()), default=float("nan"))
    complete = not failures
    return {
        "current": (complete and spread[0] >= 1 - COPY_SPREAD and spread[1] <= 1 + COPY_SPREAD,
                    f"{spread[0]:.2f} to {spread[1]:.2f} of the multiple"),
        "quiet trip point": (complete and max(couplings, default=0.0) < 0.01,
                             f"{max(couplings, default=0.0):.3f} V/V"),
        "headroom": (complete and min(rooms, default=-1.0) >= 0.0,
                     f"{min(rooms, default=float('nan')):.3f} V over the knee in the stage stacks"
                     + (f"; no operating point at {', '.join(failures)}" if failures else "")),
        "held nodes": (complete and not held,
                       "inside" if not held else ", ".join(sorted({f"{entry['node']} ({entry['phase']})" for entry in held}))),
        "damping": (complete and min(zetas, default=0.0) >= ZETA_REQUIRED, f"{min(zetas, default=float('nan')):.3f}"),
        "supply": (complete and reference is not None and ripple <= reference,
                   f"{ripple:.3f} V/V against {reference:.3f} V/V of the fourth cut"),
    }


def report(scores):
    lines = []
    for found in scores:
        if found["design"] is None:
            lines += [f"{found['kit']} {found['name']}: no operating point at the budget corner", ""]
            continue
        lines.append(f"{found['kit']} {found['name']}: stage multiples "
                     f"{found['design']['stage_multiples']['1']:.1f} and {found['design']['stage_multiples']['2']:.1f}, "
                     f"diode loads x{found['knobs'][0]:g} and x{found['knobs'][1]:g}, inputs x{found['knobs'][3]:g}, "
                     f"for {BUDGET * 1e6:.0f} uA at {BUDGET_CORNER}")
        for requirement, (met, text) in found["verdict"].items():
            lines.append(f"  {requirement:17s} {'met' if met else 'MISSED':7s} {text}")
        header = f"  {'corner':8s} {'stage uA':>11s} {'supply':>7s} {'fc MHz':>7s} {'zeta':>6s} {'zeta less/more':>14s} " \
                 f"{'settle':>7s} {'VDD V/V':>8s} {'room V':>7s}"
        lines.append(header)
        for corner, result in found["results"].items():
            room = min(value[1] for value in result.headroom.values())
            extremes = "/".join(f"{result.extremes[label].zeta:.3f}" for label in ("less", "more"))
            currents = "/".join(f"{stage['current'] * 1e6:.1f}" for stage in result.stages)
            lines.append(f"  {corner:8s} {currents:>11s} "
                         f"{result.supply_current * 1e6:7.1f} {result.crossover_hz / 1e6:7.1f} {result.zeta:6.3f} "
                         f"{extremes:>14s} {result.settle_ns:7.2f} {result.ripple_v_per_v:8.3f} {room:7.3f}")
        for corner, error in found["failures"].items():
            lines.append(f"  {corner:8s} no operating point: {error}")
        reach = frontier(found.get("tried", []))
        lines.append("  most damping tried within a linear settling of " + ", ".join(
            f"{limit:g} ns: " + (f"{zeta:.3f}" if zeta is not None else "none") for limit, zeta in reach.items()))
        lines.append(f"  adds: {ADDS[found['name']]}")
        lines.append("")
    return "\n".join(lines)


def fourth_cut(base, root, tables):
    """The fourth cut's worst VOUT ripple per volt on VDD, by the same model: the figure to keep."""
    kit = kits.kit("sky130")
    known = kits.corners(root, kit.name)
    text = (pathlib.Path(root) / "netlist/sky130/ringamp.spice").read_text()
    return max(analyse(text, base, kit, corner, known[corner], tables, AS_BUILT).ripple_v_per_v
               for corner in ringamp_corners(root, kit.name, known))


def run(kits_chosen, names=CANDIDATES, root=".", tables="build/tables", out=None, jobs=1):
    base = json.loads((pathlib.Path(root) / "design/sky130/ringamp.json").read_text())
    reference = fourth_cut(base, root, tables)
    scores = []
    for kit_name in kits_chosen:
        for name in names:
            found = score(kit_name, name, base, root, tables, reference, jobs)
            scores.append(found)
            if out and found["design"] is not None:
                folder = pathlib.Path(out) / kit_name
                folder.mkdir(parents=True, exist_ok=True)
                (folder / f"{name.replace(' ', '_').replace('-', '_')}.json").write_text(
                    json.dumps(found["design"], indent=1) + "\n")
    return scores
