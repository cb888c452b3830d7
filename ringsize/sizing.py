"""`ringsize size`: the ring amplifier's stages, loads and rails from its specification, the tables and
the loop model."""
import concurrent.futures
import copy
import itertools
import json
import math
import pathlib
from dataclasses import dataclass

import yaml

from . import kits
from .lookup import MosTable, PassiveTable, TableError
from .circuit import Capacitor
from .ringamp import AS_BUILT, ModelError, analyse, build, figures, ringamp_corners

GENERATOR = "ringsize size --kit {kit} ringamp"
# the second cut's template until a sized cut replaces the fourth cut's in netlist/KIT/ringamp.spice
TEMPLATE = "netlist/candidates/ringamp_current_fed_rails.spice"
PARTS = "design/{kit}/ringamp_parts.json"
# the wiring of an earlier cut's extraction, added to the template's nets (scripts/wiring_estimate.py)
WIRING = "design/{kit}/ringamp_wiring.json"

# the corner the widths are read at, and the grid every finger is drawn on
SIZING_CORNER = "tt"
GRID = 0.01
FINGER = 5.0
NARROWEST = 0.42

# stage devices: input lengths of the fourth cut, the enable switches' drop at the weakest corner
LENGTHS = {"nmos": 0.15, "pmos": 0.35, "pass": 0.5}
DEVICES = {"nmos": "nfet_01v8_lvt", "pmos": "pfet_01v8_lvt", "pass": "pfet_01v8", "enable": "pfet_01v8_lvt",
           "enable_n": "nfet_01v8", "rail_switch": "pfet_01v8"}
ENABLE_DROP = 0.01

# what the search tries, in this order; the first of equals wins
CHOICES = {
    "gm_id_n1": (18.0,),
    "gm_id_n2": (20.0,),
    "gm_id_p": (7.5,),
    "load1": (0.2,),
    "load2": (0.14,),
    "split": (0.875,),
    "gm_id_pass": (16.0,),
    "deadzone_n": (3.0,),
    "deadzone_p": (5.0,),
    "rail": (0.95,),
    "replica": (2,),
    "small_n": (0.75,),
    "small_p": (2.0,),
    "gm_id_p2": (6.0,),
    "reset": (1.5,),
    "couple_n": (2.0,),
    "couple_p": (3.5,),
    "small_i": (4.0,),
    "load2_n": (0.3,),
}
# each large output device against the small one on its side
LARGE_BRANCH = {"MNL": "MNS", "MPL": "MPS"}
# the output devices and their gate nodes on each side, for the slew currents
OUTPUT_SIDES = {"down": (("MNL", "O2N"), ("MNS", "O2NS")), "up": (("MPL", "O2P"), ("MPS", "O2PS"))}

# corners that refuse most settings, solved first so that a refused setting stops early
SCREEN = ("ss_hot", "ss_cold", "ff_hot")

SPEC_FIELDS = {
    "amplifier": ("gain", "load_pf", "step_v", "settle_ns", "settle_error_pct", "autozero_ns", "amplify_ns",
                  "iref_ua"),
    "current": ("limit_ua", "corner"),
    "targets": ("zeta", "supply_v_per_v", "large_branch", "slew_ns"),
}


class SizingError(Exception):
    pass


# specification

def read_spec(path, kit_name):
    path = pathlib.Path(path)
    try:
        spec = yaml.safe_load(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise SizingError(f"{path} is not YAML: {error}") from None
    if not isinstance(spec, dict):
        raise SizingError(f"{path} holds no mapping")
    for section, names in SPEC_FIELDS.items():
        block = spec.get(section)
        if not isinstance(block, dict):
            raise SizingError(f"{path}: no section {section}")
        for name in names:
            if name not in block:
                raise SizingError(f"{path}: {section}.{name} is missing")
            value = block[name]
            if name == "corner":
                if not isinstance(value, str):
                    raise SizingError(f"{path}: {section}.{name} is not a corner name")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SizingError(f"{path}: {section}.{name} = {value!r} is not a positive number")
    supplies = spec.get("supplies")
    if not isinstance(supplies, dict) or kit_name not in supplies:
        raise SizingError(f"{path}: supplies name no range for kit {kit_name}")
    supply = supplies[kit_name]
    if not (isinstance(supply, dict) and all(isinstance(supply.get(end), (int, float)) for end in ("min", "max"))
            and 0 < supply["min"] < supply["max"]):
        raise SizingError(f"{path}: supplies.{kit_name} is not a range min < max")
    return spec


def check_spec(spec, parts, known, corners, kit_name):
    """The parts and the corners must be those the specification describes."""
    amplifier = spec["amplifier"]
    gain = parts["mim"]["CIN"]["m"] / parts["mim"]["CF"]["m"]
    if abs(gain - amplifier["gain"]) > 1e-9:
        raise SizingError(f"the parts give a gain of {gain:g} (CIN over CF), the specification {amplifier['gain']:g}")
    if abs(amplifier["load_pf"] - 1.0) > 1e-9:
        raise SizingError(f"the loop model and the benches drive 1 pF, the specification {amplifier['load_pf']:g} pF")
    supply = spec["supplies"][kit_name]
    for name in corners:
        vdd = known[name]["vdd"]
        if not supply["min"] - 1e-9 <= vdd <= supply["max"] + 1e-9:
            raise SizingError(f"corner {name} runs at {vdd:g} V, outside the supply range "
                              f"{supply['min']:g} to {supply['max']:g} V")
    if spec["current"]["corner"] not in corners:
        raise SizingError(f"the current limit names corner {spec['current']['corner']}, which the limits file lacks")


# sizes

@dataclass(frozen=True)
class Knobs:
    gm_id_n1: float
    gm_id_n2: float
    gm_id_p: float
    load1: float
    load2: float
    split: float
    gm_id_pass: float
    deadzone_n: float
    deadzone_p: float
    rail: float
    replica: float
    small_n: float = 1.0
    small_p: float = 1.0
    gm_id_p2: float = 0.0
    reset: float = 1.0
    couple_n: float = 0.0
    couple_p: float = 0.0
    small_i: float = 1.0
    load2_n: float = 1.0
    scale: float = 1.0


def fingers(kind, width, length, most=FINGER):
    """A device of at least width in equal fingers on the grid, none wider than most."""
    count = max(1, math.ceil(width / most - 1e-9))
    finger = max(NARROWEST, math.ceil(width / count / GRID - 1e-9) * GRID)
    return {"type": kind, "W": round(finger * count, 4), "L": length, "nf": count, "m": 1}


def copies(kind, unit, count, length):
    """count fingers of the unit finger, so that a ratio is a ratio of equal fingers."""
    finger = max(NARROWEST, round(unit / GRID) * GRID)
    return {"type": kind, "W": round(finger * count, 4), "L": length, "nf": count, "m": 1}


class Widths:
    """Widths from the tables at the sizing corner."""

    def __init__(self, kit, tables, vdd_low):
        def table(device, corner=SIZING_CORNER):
            return MosTable.load(tables, kit.name, device, corner)
        self.nmos = table(DEVICES["nmos"])
        self.pmos = table(DEVICES["pmos"])
        self.passing = table(DEVICES["pass"])
        self.enable = table(DEVICES["enable"], "ss_cold")
        self.enable_n = table(DEVICES["enable_n"], "ss_cold")
        self.rail_switch = table(DEVICES["rail_switch"], "ss_cold")
        self.vdd_low = vdd_low

    def inverter(self, current, gm_id_n, gm_id_p):
        """Input widths of an inverter that carries current at its trip point, each device at half the rail."""
        rail = 1.0
        for _ in range(4):
            vgs_n = self.nmos.vgs(gm_id_n, LENGTHS["nmos"], rail / 2)
            vsg_p = self.pmos.vgs(gm_id_p, LENGTHS["pmos"], rail / 2)
            rail = vgs_n + vsg_p
        width_n = current / self.nmos.density(gm_id_n, LENGTHS["nmos"], rail / 2)
        width_p = current / self.pmos.density(gm_id_p, LENGTHS["pmos"], rail / 2)
        return width_n, width_p, rail

    def switch(self, table, current, length):
        """Width of a switch at full gate drive that drops ENABLE_DROP at current, at the weakest corner."""
        per_width = table.current(self.vdd_low, ENABLE_DROP, length) / table.width
        return abs(current) / abs(per_width)

    def pass_unit(self, current, gm_id, rail):
        return current / self.passing.density(gm_id, LENGTHS["pass"], max(0.1, self.vdd_low - rail))


def design(parts, knobs, widths, iref, multiple=16.0):
    """The design of one knob setting: the parts with the stages, loads, enables and rails sized."""
    found = copy.deepcopy(parts)
    sizes = found["mos"]
    multiples = (multiple * knobs.scale, multiple * knobs.split * knobs.scale)
    counts = [max(1, round(value)) for value in multiples]
    rails = []
    # a gm/ID of 0 for the stage-2 PMOS takes stage 1's
    gm_id_p2 = knobs.gm_id_p2 or knobs.gm_id_p
    for stage, count, load, gm_id_n, gm_id_p in (("1", counts[0], knobs.load1, knobs.gm_id_n1, knobs.gm_id_p),
                                                 ("2", counts[1], knobs.load2, knobs.gm_id_n2, gm_id_p2)):
        current = count * iref
        width_n, width_p, rail = widths.inverter(current, gm_id_n, gm_id_p)
        rails.append(rail)
        sizes[f"M{stage}N"] = fingers(DEVICES["nmos"], width_n, LENGTHS["nmos"])
        sizes[f"M{stage}P"] = fingers(DEVICES["pmos"], width_p, LENGTHS["pmos"])
        # a weaker stage-2 NMOS diode lets O2 rise further, which the large NMOS needs to slew
        share = knobs.load2_n if stage == "2" else 1.0
        sizes[f"MLN{stage}"] = fingers(DEVICES["nmos"], load * share * width_n, LENGTHS["nmos"])
        sizes[f"MLP{stage}"] = fingers(DEVICES["pmos"], load * width_p, LENGTHS["pmos"])
        enable = widths.switch(widths.enable, current, LENGTHS["pmos"])
        sizes[f"MENP{stage}"] = fingers(DEVICES["enable"], enable, LENGTHS["pmos"])
        sizes[f"MPMS{stage}"] = fingers(DEVICES["rail_switch"], widths.switch(widths.rail_switch, current, 0.15), 0.15)
        sizes[f"MENN{stage}"] = fingers(DEVICES["enable_n"], widths.switch(widths.enable_n, current, 0.15), 0.15)
    unit = widths.pass_unit(iref, knobs.gm_id_pass, max(rails))
    sizes["MPG"] = copies(DEVICES["pass"], unit, 1, LENGTHS["pass"])
    sizes["MPRP"] = copies(DEVICES["pass"], unit, 1, LENGTHS["pass"])
    sizes["MPM1"] = copies(DEVICES["pass"], unit, counts[0], LENGTHS["pass"])
    sizes["MPM2"] = copies(DEVICES["pass"], unit, counts[1], LENGTHS["pass"])
    # the rail capacitors: the parts' MOS capacitors at this share of their width
    for name in ("CDA1", "CDA2"):
        entry = sizes[name]
        entry["W"] = round(max(NARROWEST, math.floor(entry["W"] * knobs.rail / GRID) * GRID), 4)

    # more IREF copies into the NMOS replica raise its gate, and a narrower small branch keeps its current
    base = parts["iref_copies"]["MPC1"]
    unit = parts["mos"]["MPC1"]["W"] / parts["mos"]["MPC1"]["nf"]
    count = int(knobs.replica)
    sizes["MPC1"] = copies(parts["mos"]["MPC1"]["type"], unit, count, parts["mos"]["MPC1"]["L"])
    found["iref_copies"] = dict(parts["iref_copies"], MPC1=count)
    small = sizes["MNS"]
    small["W"] = round(max(NARROWEST, round(parts["mos"]["MNS"]["W"] * knobs.small_n * base / count / GRID) * GRID), 4)
    sizes["MNR"]["W"] = round(max(NARROWEST, round(parts["mos"]["MNR"]["W"] * knobs.small_n / GRID) * GRID), 4)

    # the PMOS small branch and its replica longer and wider alike, for less offset at the same current
    for name in ("MPS", "MPR"):
        sizes[name]["W"] = round(parts["mos"][name]["W"] * knobs.small_p, 4)
        sizes[name]["L"] = round(parts["mos"][name]["L"] * knobs.small_p, 4)

    # the VG reset switch and its dummy, the dummy at half the switch
    sizes["SVGN"] = copies(parts["mos"]["SVGN"]["type"], parts["mos"]["SVGN"]["W"] * knobs.reset / 2, 2,
                           parts["mos"]["SVGN"]["L"])
    sizes["SVGD"] = copies(parts["mos"]["SVGD"]["type"], parts["mos"]["SVGN"]["W"] * knobs.reset / 2, 1,
                           parts["mos"]["SVGD"]["L"])

    # the small branch's current against its replica's: the small devices alone widened by small_i
    for name in ("MNS", "MPS"):
        sizes[name]["W"] = round(max(NARROWEST, round(sizes[name]["W"] * knobs.small_i / GRID) * GRID), 4)

    # the large branch's gate capacitors, square MIM of this side (0 keeps the parts'): a smaller one
    # couples less of O2's swing into O2N or O2P, so that the held node stays inside the rails
    for name, side in (("CAZN", knobs.couple_n), ("CAZP", knobs.couple_p)):
        if side:
            found["mim"][name] = dict(found["mim"][name], W=side, L=side, m=1)

    # the deadzone strings: IREF through xhigh_po of the parts' width and these lengths
    found["resistor"]["RDZN"]["L"] = knobs.deadzone_n
    found["resistor"]["RDZP"]["L"] = knobs.deadzone_p
    found["stage_multiples"] = {"1": counts[0], "2": counts[1]}
    found["vdda_pass_ratio"] = {"MPM1": counts[0], "MPM2": counts[1], "MPRP": 1}
    return found


# model

def read_wiring(root, kit_name):
    """The wiring estimate as (net, net, farads); a missing or garbled file is an error."""
    path = pathlib.Path(root) / WIRING.format(kit=kit_name)
    try:
        entries = json.loads(path.read_text())["wires"]
        wires = [(str(a).upper(), str(b).upper(), float(value) * 1e-15) for a, b, value in entries]
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: no wiring estimate ({error})") from None
    if not wires or any(not value > 0 for _, _, value in wires):
        raise SizingError(f"{path}: the wiring estimate holds no positive capacitance")
    return wires


def wiring_on(text, found, kit, corner, tables, wires):
    """The estimate's capacitors whose two nets the template has."""
    nets = set(build(text, found, kit, corner, tables).nodes())
    return [Capacitor(f"CW_{a}_{b}", a, b, value) for a, b, value in wires if a in nets and b in nets]


def evaluate(kit, parts, knobs, widths, iref, root, tables, known, corners, extremes=True, wires=()):
    found = design(parts, knobs, widths, iref)
    text = (pathlib.Path(root) / TEMPLATE.format(kit=kit.name)).read_text()
    results = {}
    extra = wiring_on(text, found, kit, corners[0], tables, wires) if wires else ()
    for corner in corners:
        results[corner] = analyse(text, found, kit, corner, known[corner], tables, AS_BUILT, extremes=extremes,
                                  extra=extra)
    return found, results


def current_estimate(result, spec):
    """The mean current over the amplify window: the model's quiescent draw from VDD and IREF with every
    copy at its own drain voltage, and the load's charge for a full step spread over the window."""
    amplifier = spec["amplifier"]
    charge = amplifier["load_pf"] * 1e-12 * amplifier["step_v"] / (amplifier["settle_ns"] * 1e-9)
    return result.supply_current + charge


def slew_load(parts, kit, tables, corner, spec):
    """What the output drives while it slews: the load and CF in series with CIN."""
    values = {}
    for name in ("CF", "CIN"):
        entry = parts["mim"][name]
        table = PassiveTable.load(tables, kit.name, entry["type"], corner, "capacitor")
        values[name] = table.value(entry["W"], entry["L"]) * entry.get("m", 1)
    series = values["CF"] * values["CIN"] / (values["CF"] + values["CIN"])
    return spec["amplifier"]["load_pf"] * 1e-12 + series


def slew_currents(result, found, kit, tables, corner, spec):
    """The current each side's output devices carry with their gates where O2's full swing takes them:
    the NMOS at the top of O2N and O2NS into an output a step below VCM, the PMOS at the bottom of O2P
    and O2PS into one a step above."""
    vdd, step = result.vdd, spec["amplifier"]["step_v"]
    levels = {entry["node"]: entry for entry in result.held if entry["phase"] == "amplify"}
    currents = {}
    for side, devices in OUTPUT_SIDES.items():
        total = 0.0
        for name, node in devices:
            if node not in levels:
                raise SizingError(f"no held-node figure for {node} at {corner}")
            entry = found["mos"][name]
            table = MosTable.load(tables, kit.name, entry["type"], corner)
            if side == "down":
                drive, drain = levels[node]["high"], vdd / 2 - step
            else:
                drive, drain = vdd - levels[node]["low"], vdd - (vdd / 2 + step)
            drive = min(max(drive, 0.0), vdd)
            total += abs(table.current(drive, drain, entry["L"])) * entry["W"] / table.width
        currents[side] = total
    return currents


def corner_figures(result, spec, taus=None, slew=None, need=float("nan")):
    """What the refusals read of one corner's model results."""
    stacks = [name for stage in AS_BUILT.stages for name in stage.saturated]
    zetas = [("nominal", result.zeta)] + [(f"small branch {label}", other.zeta)
                                          for label, other in result.extremes.items()]
    return {
        "vdd": result.vdd,
        "zeta": zetas,
        "settle_ns": result.settle_ns,
        "headroom": {name: result.headroom[name][1] for name in stacks if name in result.headroom},
        "held": [dict(entry) for entry in result.held],
        "supply_v_per_v": result.ripple_v_per_v,
        "current_ua": current_estimate(result, spec) * 1e6,
        "autozero_ns": dict(taus or {}),
        "slew_ua": {side: 1e6 * current for side, current in (slew or {}).items()},
        "slew_need_ua": 1e6 * need,
        "large_branch": {large: result.gm3_devices[large] / result.gm3_devices[small]
                         for large, small in LARGE_BRANCH.items()
                         if large in result.gm3_devices and result.gm3_devices.get(small, 0) > 0},
    }


def refusals(corners, spec):
    """Every refusal of the sizing for the figures of each corner, each naming the device or node, the
    corner and the figure; the worst corner of each rule and name comes first."""
    amplifier, targets = spec["amplifier"], spec["targets"]
    found = []

    def worst(rule, pick, key):
        """For each name, the corner where key is worst (largest), if it breaks the rule."""
        named = {}
        for corner, figures_of in corners.items():
            for name, value, text in pick(corner, figures_of):
                if name not in named or key(value) > key(named[name][0]):
                    named[name] = (value, text)
        return [(rule, name, text) for name, (value, text) in sorted(named.items()) if text is not None]

    def autozero(corner, values):
        for name, (tau, needed) in values["autozero_ns"].items():
            label = f"stage {name}" if name.isdigit() else name
            text = (f"{label} takes {needed:.1f} ns in auto-zero to settle a kick to {amplifier['settle_error_pct']:g} % "
                    f"at {corner} (slowest mode {tau:.2f} ns), past the {amplifier['autozero_ns']:g} ns auto-zero"
                    if not needed <= amplifier["autozero_ns"] else None)
            yield label, needed, text
    found += worst("autozero", autozero, lambda value: value)

    def headroom(corner, values):
        for name, margin in values["headroom"].items():
            bad = not margin >= 0.0
            yield name, -margin if margin == margin else math.inf, \
                (f"{name} has {margin:.3f} V over its knee at {corner}" if bad else None)
    found += worst("headroom", headroom, lambda value: value)

    def damping(corner, values):
        for label, zeta in values["zeta"]:
            yield "zeta", -zeta, (f"zeta {zeta:.3f} at {corner} ({label}), below {targets['zeta']:g}"
                                  if not zeta >= targets["zeta"] else None)
    found += worst("damping", damping, lambda value: value)

    def settling(corner, values):
        slow = values["settle_ns"]
        yield "linear settling", slow, (f"linear settling to 0.1 % takes {slow:.1f} ns at {corner}, past "
                                        f"{amplifier['settle_ns']:g} ns" if not slow <= amplifier["settle_ns"] else None)
    found += worst("settling", settling, lambda value: value)

    def held(corner, values):
        vdd = values["vdd"]
        for entry in values["held"]:
            outside = max(entry["high"] - vdd, -entry["low"], -entry["to_switch"] if entry["to_switch"] == entry["to_switch"] else 0.0)
            text = None
            if not entry["inside"]:
                parts = []
                if entry["high"] > vdd:
                    parts.append(f"rises to {entry['high']:.3f} V, {entry['high'] - vdd:.3f} V above VDD")
                if entry["low"] < 0.0:
                    parts.append(f"falls to {entry['low']:.3f} V, {-entry['low']:.3f} V below VSS")
                if entry["to_switch"] < 0.0:
                    parts.append(f"turns its sampling switch on by {-entry['to_switch']:.3f} V")
                text = (f"held node {entry['node']} {' and '.join(parts) or 'leaves its bounds'} in "
                        f"{entry['phase']} when {entry['driver']} swings fully, at {corner}")
            yield f"{entry['node']} ({entry['phase']})", outside, text
    found += worst("held node", held, lambda value: value)

    def supply(corner, values):
        ripple = values["supply_v_per_v"]
        yield "VOUT ripple", ripple, (f"VOUT ripple of {ripple:.3f} V/V for a sine on VDD at {corner}, above "
                                      f"{targets['supply_v_per_v']:g} V/V" if not ripple <= targets["supply_v_per_v"] else None)
    found += worst("supply", supply, lambda value: value)

    def large_branch(corner, values):
        for name, ratio in values["large_branch"].items():
            yield name, ratio, (f"large branch {name} conducts at rest at {corner}: its gm is {ratio:.2f} of the "
                                f"small branch's, above {targets['large_branch']:g}"
                                if not ratio <= targets["large_branch"] else None)
    found += worst("large branch", large_branch, lambda value: value)

    def slewing(corner, values):
        need = values.get("slew_need_ua", float("nan"))
        for side in OUTPUT_SIDES:
            carried = values.get("slew_ua", {}).get(side, float("nan"))
            short = not carried >= need
            devices = " and ".join(name for name, _ in OUTPUT_SIDES[side])
            yield (f"{side} step", need - carried if carried == carried and need == need else math.inf,
                   (f"{devices} carry {carried:.1f} uA on a full {side} step at {corner}, with their gates where "
                    f"O2's full swing takes them, short of the {need:.1f} uA that slews the step in "
                    f"{targets['slew_ns']:g} ns" if short else None))
    found += worst("slewing", slewing, lambda value: value)

    limit, at = spec["current"]["limit_ua"], spec["current"]["corner"]
    if at not in corners:
        found.append(("current", "mean current", f"no model figure at {at}, where the current limit is set"))
    else:
        current = corners[at]["current_ua"]
        if not current <= limit:
            found.append(("current", "mean current", f"mean current of {current:.1f} uA at {at}, over {limit:g} uA"))
    return found


# search

def budget(kit, parts, knobs, widths, iref, root, tables, known, spec, steps=8, wires=()):
    """The largest scale on the stage currents whose current estimate stays within the limit."""
    corner = spec["current"]["corner"]
    limit = spec["current"]["limit_ua"] * 1e-6

    def draw(scale):
        _, results = evaluate(kit, parts, Knobs(**{**knobs.__dict__, "scale": scale}), widths, iref, root, tables,
                              known, [corner], extremes=False, wires=wires)
        return current_estimate(results[corner], spec)
    low, high = 0.3, 3.0
    if draw(low) > limit:
        raise SizingError(f"even {low:g} of the stage currents draws over {limit * 1e6:g} uA at {corner}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if draw(middle) > limit:
            high = middle
        else:
            low = middle
    return low


def attempt(kit_name, parts, knobs, root, tables, spec):
    """One knob setting at the budget: its design, figures per corner and refusals."""
    from .autozero import corner_time_constants, kick_settle_time
    kit = kits.kit(kit_name)
    known = kits.corners(root, kit.name)
    corners = ringamp_corners(root, kit.name, known)
    iref = spec["amplifier"]["iref_ua"] * 1e-6
    fraction = spec["amplifier"]["settle_error_pct"] / 100.0
    widths = Widths(kit, tables, spec["supplies"][kit.name]["min"])
    try:
        wires = read_wiring(root, kit.name)
        scale = budget(kit, parts, knobs, widths, iref, root, tables, known, spec, wires=wires)
        knobs = Knobs(**{**knobs.__dict__, "scale": scale})
        text = (pathlib.Path(root) / TEMPLATE.format(kit=kit.name)).read_text()
        results, figures_of = {}, {}
        screen = [corner for corner in SCREEN if corner in corners]
        for group in (screen, [corner for corner in corners if corner not in screen]):
            found, solved = evaluate(kit, parts, knobs, widths, iref, root, tables, known, group, wires=wires)
            results.update(solved)
            for corner in group:
                settling = corner_time_constants(text, found, kit, corner, known[corner], tables)
                slew = slew_currents(results[corner], found, kit, tables, corner, spec)
                need = (slew_load(found, kit, tables, corner, spec) * spec["amplifier"]["step_v"]
                        / (spec["targets"]["slew_ns"] * 1e-9))
                figures_of[corner] = corner_figures(
                    results[corner], spec, {name: (1e9 * entry.tau, 1e9 * kick_settle_time(entry, fraction))
                                            for name, entry in settling.items()}, slew, need)
            refused = refusals(figures_of, spec)
            if refused:
                break
    except (ModelError, TableError, SizingError) as error:
        return {"knobs": knobs, "design": None, "results": {}, "figures": {},
                "refusals": [("model", "operating point", str(error).splitlines()[0])]}
    return {"knobs": knobs, "design": found, "results": results, "figures": figures_of, "refusals": refused}


def settings():
    names = list(CHOICES)
    return [Knobs(**dict(zip(names, values))) for values in itertools.product(*(CHOICES[name] for name in names))]


def choose(tried):
    """The setting without refusals that settles fastest at its slowest corner, or None."""
    clean = [found for found in tried if not found["refusals"]]
    if not clean:
        return None
    return min(clean, key=lambda found: max(values["settle_ns"] for values in found["figures"].values()))


def closest(tried):
    """The setting with the fewest refusals, for the refusal message."""
    return min(tried, key=lambda found: (len(found["refusals"]), found["design"] is None))


def size(kit_name, spec_path, root=".", tables="build/tables", jobs=1):
    kit = kits.kit(kit_name)
    spec = read_spec(pathlib.Path(root) / spec_path if not pathlib.Path(spec_path).is_absolute() else spec_path, kit.name)
    parts_path = pathlib.Path(root) / PARTS.format(kit=kit.name)
    try:
        parts = json.loads(parts_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SizingError(f"{parts_path}: {error}") from None
    known = kits.corners(root, kit.name)
    corners = ringamp_corners(root, kit.name, known)
    check_spec(spec, parts, known, corners, kit.name)
    tried_settings = settings()
    if jobs > 1:
        with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
            tried = list(pool.map(attempt, *zip(*[(kit.name, parts, knobs, root, tables, spec) for knobs in tried_settings])))
    else:
        tried = [attempt(kit.name, parts, knobs, root, tables, spec) for knobs in tried_settings]
    chosen = choose(tried)
    if chosen is None:
        best = closest(tried)
        lines = [f"ringsize size refuses every one of {len(tried)} settings; the closest "
                 f"({describe(best['knobs'])}) is refused for:"]
        lines += [f"  {rule}: {text}" for rule, _, text in best["refusals"]]
        raise SizingError("\n".join(lines))
    return finish(chosen, kit.name, spec_path, tried)


def describe(knobs):
    return (f"NMOS inputs at gm/ID {knobs.gm_id_n1:g} and {knobs.gm_id_n2:g} /V, PMOS inputs at {knobs.gm_id_p:g} /V, "
            f"diode loads {knobs.load1:g} and {knobs.load2:g} of the inputs, stage 2 at {knobs.split:g} of stage 1's "
            f"current, pass devices at {knobs.gm_id_pass:g} /V, deadzone strings "
            f"{knobs.deadzone_n:g} and {knobs.deadzone_p:g} um long, rail capacitors at {knobs.rail:g} of the parts' width, {knobs.replica:g} IREF copies into the NMOS replica, "
            f"NMOS small branch and replica at {knobs.small_n:g} of the parts' width, PMOS small branch and "
            f"replica x{knobs.small_p:g} in width and length, small devices alone x{knobs.small_i:g} in width, stage-2 NMOS diode x{knobs.load2_n:g}, stage-2 PMOS at gm/ID {knobs.gm_id_p2 or knobs.gm_id_p:g} /V, "
            f"VG reset at {knobs.reset:g} of the parts' width, "
            f"CAZN {side(knobs.couple_n)} and CAZP {side(knobs.couple_p)}, currents x{knobs.scale:.3f}")


def side(value):
    return f"{value:g} um square" if value else "as in the parts"


def significant(value, digits=3):
    if isinstance(value, dict):
        return {key: significant(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [significant(item, digits) for item in value]
    if isinstance(value, float):
        if value == 0 or not math.isfinite(value):
            return value if math.isfinite(value) else None
        return float(f"{value:.{digits}g}")
    return value


def finish(chosen, kit_name, spec_path, tried):
    found = chosen["design"]
    passing = sum(1 for entry in tried if not entry["refusals"])
    predictions = figures(list(chosen["results"].values()))
    for corner, values in chosen["figures"].items():
        predictions[corner]["autozero_tau_ns"] = {name: tau for name, (tau, _) in values["autozero_ns"].items()}
        predictions[corner]["autozero_settle_ns"] = {name: time for name, (_, time) in values["autozero_ns"].items()}
        predictions[corner]["current_estimate_ua"] = values["current_ua"]
    head = {
        "generator": GENERATOR.format(kit=kit_name) + f", from {spec_path} and the tables; regenerate, do not edit",
        "about": f"Sized by ringsize size: of {len(tried)} settings, {passing} without refusal; this one settles fastest at its "
                 f"slowest corner ({describe(chosen['knobs'])}). The logic, switches, capacitors, bias and output "
                 f"stage come from {PARTS.format(kit=kit_name)}.",
    }
    body = {key: value for key, value in found.items() if key not in ("about", "generator")}
    body["template"] = TEMPLATE.format(kit=kit_name)
    # the deadzones and the VG reset's time constant as the model gives them, for the checks that read them
    typical = predictions.get(SIZING_CORNER, {})
    body["vdz_v"] = {"RDZN": round(typical.get("vdz_n_mv", float("nan")) / 1e3, 4),
                     "RDZP": round(typical.get("vdz_p_mv", float("nan")) / 1e3, 4)}
    body["vdz_note"] = f"IREF x RDZ at {SIZING_CORNER} by the loop model's operating point"
    if "ss_cold" in predictions:
        body["az_tau_ns"] = {"ss_cold": round(predictions["ss_cold"]["autozero_tau_ns"]["VG"], 3)}
        body["az_tau_note"] = "the VG reset's slowest mode at ss_cold by ringsize.autozero"
    body["knobs"] = significant(chosen["knobs"].__dict__, 4)
    body["predictions"] = significant(predictions)
    return {**head, **body}


def write(path, found):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found, indent=1) + "\n")
