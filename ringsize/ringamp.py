"""The ring amplifier's loop model at one corner: operating points, stages, loop, supply and held nodes.

The block is solved at the end of auto-zero with every switch closed, then in amplify with the held
nodes keeping that charge and VIN at VCM, which is the settled point of a zero residue. The loop is
linearised there with the bench's 1 pF load. The loop gain is the return ratio of CF's coupling from
VOUT back to VG, and the final settling is read from the closed loop's step response.
"""
import json
import math
import pathlib
from dataclasses import dataclass, field

import numpy

from . import circuit as circuits
from . import kits
from .loop import (Network, LoopError, crossover, describe, feedback_gain, poles, settling_pair, settling_time,
                   step)

LOAD = 1e-12
RIPPLE_HERTZ = 37e6
RIPPLE_VOLTS = 0.01
SIGMAS = 3.0
# from 25 ns after the amplify edge to the end of the 40 ns amplify phase
SETTLE_WINDOW = (25e-9, 40e-9)
THRESHOLD_CURRENT = 1e-7
STEP_WINDOW = 400e-9
# the loop gain from 10 kHz, above the held nodes' leakage corners, to 100 GHz
HERTZ = numpy.logspace(4, 11, 561)


class ModelError(Exception):
    pass


# phase logic of the ringamp template, from EN and AZ in steady state; the candidate templates still
# sample PG in power-down too, which only their held-node table would see
LOGIC = ("EN", "AZ", "ENB", "D1", "D2", "D3", "END", "ENDB", "ENO", "ENOB", "ENI", "ENIB", "BEN", "BENB",
         "AZNB", "AZI", "AZIB", "AZB", "PGS", "PGSB", "SHX", "SH", "SHB")
LOGIC_INSIDE = ("G1M", "G2M", "G3M", "G4M", "G5M")
PHASES = {"autozero": (1, 1), "amplify": (1, 0), "powerdown": (0, 0)}


def levels(en, az):
    """Every phase net of the ringamp at EN and AZ, as 0 or 1."""
    sampling = az and en
    return {
        "EN": en, "AZ": az, "ENB": 1 - en, "D1": en, "D2": 1 - en, "D3": en, "END": 1 - en, "ENDB": en,
        "ENO": en, "ENOB": 1 - en, "ENI": en, "ENIB": 1 - en, "BEN": en, "BENB": 1 - en,
        "AZNB": 1 - sampling, "AZI": sampling, "AZIB": 1 - sampling, "AZB": 1 - az,
        "PGS": sampling, "PGSB": 1 - sampling,
        "SHX": 1 - sampling, "SH": sampling, "SHB": 1 - sampling,
    }


@dataclass
class Stage:
    name: str
    inputs: tuple
    output: str
    gm: tuple
    current: str
    rails: tuple = ()
    saturated: tuple = ()


@dataclass
class Topology:
    """What the model must know of a cut beyond its devices: the roles of its nets and devices."""
    name: str
    stages: tuple
    output_devices: tuple
    output_current: str
    small: dict
    drivers: dict
    powerdown: dict
    saturated: tuple


AS_BUILT = Topology(
    name="current-fed rails",
    stages=(
        Stage("1", ("X1",), "O1", ("M1P", "M1N"), "MENP1", ("VDDA1",), ("MPM1", "M1P", "M1N")),
        Stage("2", ("X2",), "O2", ("M2P", "M2N"), "MENP2", ("VDDA2",), ("MPM2", "M2P", "M2N")),
    ),
    output_devices=("MPS", "MNS", "MPL", "MNL"),
    output_current="MENPO",
    small={"MNS": "MNR", "MPS": "MPR"},
    drivers={"O1": "VDDA1", "O2": "VDDA2", "VOUT": "VDD"},
    powerdown={"O2": "VRI"},
    saturated=("MNREF", "MNC1", "MPB", "MPC1", "MNR", "MNC2", "MPR", "MPC2", "MNC3", "MNC4", "MPG", "MPM1",
               "MPM2", "MPRP", "M1P", "M1N", "M2P", "M2N", "MPS", "MNS"),
)


@dataclass
class Result:
    corner: str
    vdd: float
    iref: float
    voltages: dict
    stages: list
    gm3: float
    gm3_devices: dict
    quiescent: float
    supply_current: float
    loop_gain_low: float
    crossover_hz: float
    phase_margin: float
    open_poles: list
    closed_poles: list
    pair_hz: float
    zeta: float
    slower: list
    settle_ns: float
    ripple_v_per_v: float
    trip: dict
    headroom: dict
    held: list
    offsets: dict = field(default_factory=dict)
    extremes: dict = field(default_factory=dict)
    ripple_amplify: float = float("nan")
    output_trip: dict = field(default_factory=dict)


def reference_current(kit, settings, tables):
    """The bench's IREF: 0.6 V across the reference resistor, mirrored into the pin."""
    name, width, length, volts = kit.reference
    table = circuits.PassiveTable.load(tables, kit.name, name, settings["name"], "resistor")
    return volts / table.value(width, length)


def build(template, design, kit, corner, tables, extracted=None, extra=()):
    logic = set(LOGIC) | set(LOGIC_INSIDE) | {"VDD", "VSS"}
    sizes = design.get("mos", {})
    drop = set()
    for line in template.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) == 6:
            name = words[-1].strip("{}")
            if name in sizes and all(node.upper() in logic for node in words[1:5]):
                drop.add(name)
    if extracted is None:
        found = circuits.parse(template, design, kit, corner, tables, drop=drop)
    else:
        found = circuits.parse_extracted(extracted, template, design, kit, corner, tables, drop=drop)
        # fingers that match no template device are phase logic when every terminal is a phase net
        found.elements = [element for element in found.elements if not (
            isinstance(element, circuits.Mos) and element.name.startswith("X")
            and all(node in logic for node in circuits.terminals(element)))]
        # wiring to the phase logic's own nets changes nothing in the loop
        found.elements = [element for element in found.elements if not (
            isinstance(element, circuits.Capacitor) and element.name.startswith("CW_")
            and all(node in logic for node in circuits.terminals(element)))]
    found.elements.append(circuits.Capacitor("CL", "VOUT", "VSS", LOAD))
    # capacitors added from elsewhere, such as another layout's wiring
    found.elements.extend(extra)
    return found


def fixed_nodes(phase, vdd):
    en, az = PHASES[phase]
    fixed = {name: level * vdd for name, level in levels(en, az).items()}
    fixed.update(VDD=vdd, VSS=0.0, VCM=vdd / 2, VIN=vdd / 2)
    return fixed


def operating_points(block, vdd, iref):
    block.elements = [element for element in block.elements if element.name != "IREFIN"]
    block.elements.append(circuits.CurrentSource("IREFIN", "VDD", "IREF", iref))
    autozero = circuits.solve(block, fixed_nodes("autozero", vdd), vdd)
    amplify = circuits.solve(block, fixed_nodes("amplify", vdd), vdd, guess=autozero.voltages, reference=autozero)
    return autozero, amplify


def network_at(block, solution, fixed):
    nodes, conductance, capacitance = circuits.small_signal(block, solution)
    return Network(nodes, conductance, capacitance, [node for node in nodes if node in fixed])


def supply_sources(fixed, vdd):
    """AC levels for a unit ripple on VDD: VDD and every phase net that sits at VDD."""
    return {node: 1.0 for node, level in fixed.items() if node == "VDD" or (node in LOGIC and level == vdd)}


def stage_figures(block, solution, network, stage):
    biases = solution.biases
    gm = sum(biases[name].values["gm"] for name in stage.gm)
    current = biases[stage.current].values["id"]
    opened = network.forcing(stage.inputs)
    values = opened.solve(0.0, {node: 1.0 for node in stage.inputs})
    gain = -values[stage.output].real
    return {"name": stage.name, "current": current, "gm": gm, "gain": gain}


def trip_sensitivity(network, stage, supplies):
    """d(trip point)/d(supply) of a stage, with its output held: the supply's short-circuit current over gm's."""
    held = network.forcing(list(stage.inputs) + [stage.output]
                           + [node for node in supplies if node not in network.forced])
    found = {}
    through_input = held.current_into(stage.output, 0.0, held.solve(0.0, {node: 1.0 for node in stage.inputs}))
    for supply, levels_of in supplies.items():
        values = held.solve(0.0, levels_of)
        found[supply] = -(held.current_into(stage.output, 0.0, values) / through_input).real
    return found


def output_trip(network, stage, sensitivity):
    """How far a stage's trip point moves per volt of its own output, through the supply nodes that follow it."""
    held = network.forcing(list(stage.inputs) + [stage.output])
    values = held.solve(0.0, {stage.output: 1.0})
    return sum(value * values[node].real for node, value in sensitivity.items() if node in values and node != "VDD")


def headroom(solution, names):
    """VDS over the knee 2 / (gm/ID) of each device meant to be saturated."""
    found = {}
    for name in names:
        values = solution.biases[name]
        current = values.values["id"]
        if current <= 0 or values.values["gm"] <= 0:
            found[name] = (values.vds, float("nan"))
            continue
        knee = 2 * current / values.values["gm"]
        found[name] = (values.vds, values.vds - knee)
    return found


def driver_ranges(block, solution, topology, fixed, vdd):
    """The range of each stage output when its inputs go to either rail, from DC solves in amplify; VOUT
    and any driver that no stage names swing from VSS to the level its topology gives."""
    found = {}
    for stage in topology.stages:
        if stage.output not in topology.drivers:
            continue
        levels = []
        for level in (0.0, vdd):
            forced = dict(fixed, **{node: level for node in stage.inputs})
            try:
                levels.append(circuits.solve(block, forced, vdd, guess=solution.voltages, reference=solution,
                                             strict=False).voltages[stage.output])
            except circuits.CircuitError:
                top = topology.drivers[stage.output]
                levels = [0.0, vdd if top == "VDD" else solution.voltages[top]]
                break
        found[stage.output] = (min(levels), max(levels))
    for driver, top in topology.drivers.items():
        found.setdefault(driver, (0.0, vdd if top == "VDD" else solution.voltages[top]))
    return found


def held_excursions(block, solution, network, topology, fixed, vdd, powerdown_levels):
    """Each held node's swing when its driver goes from rest to each end of its range, and its limits."""
    held = solution.held
    if not held:
        return []
    capacitance, index = network.capacitance, network.index
    rows = [index[node] for node in held]
    inverse = numpy.linalg.inv(capacitance[numpy.ix_(rows, rows)])
    ranges = driver_ranges(block, solution, topology, fixed, vdd)
    found = []
    for node in held:
        switches = []
        for element in block.mos():
            if element.gate in fixed and node in (element.drain, element.source) and not element.is_capacitor:
                group = block.groups[(element.device, element.length)]
                polarity = int(group.table.data["polarity"])
                threshold = group.threshold(THRESHOLD_CURRENT)
                # an NMOS with its gate low conducts once the node falls a threshold below it, a PMOS
                # with its gate high once the node rises a threshold above it
                limit = (fixed[element.gate] - threshold) if polarity > 0 else (fixed[element.gate] + threshold)
                switches.append((element.name, polarity, limit))
        couplings = {}
        for driver in topology.drivers:
            column = capacitance[numpy.ix_(rows, [index[driver]])][:, 0]
            couplings[driver] = float(-(inverse @ column)[held.index(node)])
        driver = max(couplings, key=lambda name: abs(couplings[name]))
        ratio = couplings[driver]
        rest = solution.voltages[node]
        low, top = ranges[driver]
        if abs(ratio) < 1e-3:
            driver = "none"
        swings = {"amplify": [(driver, low), (driver, top)] if driver != "none" else []}
        for name, source in topology.powerdown.items():
            if name in couplings:
                swings.setdefault("powerdown", []).append((name, powerdown_levels.get(source, solution.voltages[name])))
        for phase, ends in swings.items():
            moves = [couplings[name] * (level - solution.voltages[name]) for name, level in ends if name in couplings]
            found.append(dict(excursion(rest, moves, vdd, [(polarity, limit) for _, polarity, limit in switches]),
                              node=node, phase=phase, driver=driver, ratio=ratio))
    return found


def excursion(rest, moves, vdd, switches):
    """Range of a held node at rest that each move shifts, against the rails and its switches.

    switches are (polarity, limit): an NMOS half conducts below its limit, a PMOS half above it.
    """
    low = min([rest] + [rest + move for move in moves])
    high = max([rest] + [rest + move for move in moves])
    margins = [(limit - high) if polarity < 0 else (low - limit) for polarity, limit in switches]
    return {"rest": rest, "low": low, "high": high, "to_vdd": vdd - high, "to_vss": low,
            "to_switch": min(margins) if margins else float("nan"),
            "inside": low >= 0.0 and high <= vdd and all(margin >= 0.0 for margin in margins)}


def powerdown_levels(block, vdd, amplify):
    """VRI and the other power-down sources, from a solve with the stages off and their nodes left."""
    fixed = fixed_nodes("powerdown", vdd)
    off = circuits.switched_off(block, fixed, vdd)
    reached = circuits.connected(block, fixed, off)
    floating = {node: amplify.voltages[node] for node in block.nodes() if node not in reached and node not in fixed}
    fixed.update(floating)
    solution = circuits.solve(block, fixed, vdd, guess=amplify.voltages)
    return solution.voltages


def analyse(template, design, kit, corner, settings, tables, topology=AS_BUILT, extremes=True, extracted=None,
            extra=()):
    """The model at one corner, and its loop again at the extremes of the small branch's offset."""
    block = build(template, design, kit, corner, tables, extracted, extra)
    iref = reference_current(kit, dict(settings, name=corner), tables)
    result = analyse_block(block, settings, iref, topology, full=extremes)
    if not extremes:
        return result
    shifts = mismatch_offsets(kit, design, topology)
    # a negative threshold shift gives the small branch more current than its replica
    for label, sign in (("more", -1.0), ("less", 1.0)):
        for name, size in shifts.items():
            block.find(name).shift = sign * size
        result.extremes[label] = analyse_block(block, settings, iref, topology, full=False)
    for name in shifts:
        block.find(name).shift = 0.0
    result.offsets = shifts
    return result


def analyse_block(block, settings, iref, topology, full):
    corner, vdd = block.corner, settings["vdd"]
    autozero, amplify = operating_points(block, vdd, iref)
    fixed = fixed_nodes("amplify", vdd)
    network = network_at(block, amplify, fixed)

    stages = [stage_figures(block, amplify, network, stage) for stage in topology.stages]
    gm3_devices = {name: amplify.biases[name].values["gm"] for name in topology.output_devices}
    quiescent = amplify.biases[topology.output_current].values["id"]
    supply_current = supply_draw(block, amplify, vdd) + iref

    gain = feedback_gain(network, "VOUT", "VG", HERTZ)
    times = numpy.linspace(0.0, STEP_WINDOW, 40001)
    try:
        crossing, margin = crossover(HERTZ, gain)
        response, final, modes = step(network, "VIN", "VOUT", times)
        pair, slower = settling_pair(modes, final)
        settle = settling_time(times, response, final)
    except LoopError as error:
        raise ModelError(f"{corner}: {error}") from None
    pair_hz, zeta = describe(pair)
    result = Result(corner, vdd, iref, amplify.voltages, stages, sum(gm3_devices.values()), gm3_devices,
                    quiescent, supply_current, abs(gain[0]), crossing, margin, [], [], pair_hz, zeta,
                    [describe(pole)[0] for pole in slower], settle * 1e9, float("nan"), {}, {}, [])
    if not full:
        return result

    opened = network.forcing(["VOUT"])
    result.open_poles = poles(opened)
    result.closed_poles = poles(network)
    result.ripple_v_per_v, result.ripple_amplify = supply_ripple(block, autozero, amplify, network, vdd)
    for stage in topology.stages:
        supplies = {"VDD": supply_sources(fixed, vdd)}
        for rail in stage.rails:
            supplies[rail] = {rail: 1.0}
        result.trip[stage.name] = trip_sensitivity(network, stage, supplies)
        result.output_trip[stage.name] = output_trip(network, stage, result.trip[stage.name])
    result.headroom = headroom(amplify, topology.saturated)
    down = powerdown_levels(block, vdd, amplify)
    result.held = held_excursions(block, amplify, network, topology, fixed, vdd, down)
    return result


def supply_ripple(block, autozero, amplify, network, vdd, hertz=RIPPLE_HERTZ, window=SETTLE_WINDOW):
    """|VOUT| per volt of a sine on VDD over the settle window, the sampled part included.

    In auto-zero the held nodes follow the sine and keep the charge they had as AZ falls. In amplify
    VOUT carries the sine through the loop (H) and the settled response to those charges (b), so a
    cycle that samples at phase p ends at Re[(H exp(j w tau) + b) exp(j p)] a time tau after the
    edge. The cycles meet the sine at every phase, so the figure is the largest |H exp(j w tau) + b|
    over the window.
    """
    omega = 2 * math.pi * hertz
    fixed_on = fixed_nodes("autozero", vdd)
    sampling = network_at(block, autozero, fixed_on)
    sampled = sampling.solve(1j * omega, supply_sources(fixed_on, vdd))
    nodes = sampling.nodes
    index = sampling.index
    vector = numpy.array([sampled[node] for node in nodes])
    matrix = circuits.held_charges(block, autozero, fixed_nodes("amplify", vdd), amplify.held, index)
    charges = matrix @ vector
    slow = 2j * math.pi * 1e6
    injections = {node: slow * charges[index[node]] for node in amplify.held}
    offset = network.solve(slow, {}, injections)["VOUT"]
    through = network.solve(1j * omega, supply_sources(fixed_nodes("amplify", vdd), vdd))["VOUT"]
    taus = numpy.linspace(window[0], window[1], 61)
    return float(numpy.max(numpy.abs(through * numpy.exp(1j * omega * taus) + offset))), abs(through)


def supply_draw(block, solution, vdd):
    """Current drawn from VDD by the block's elements at an operating point."""
    index = {node: number for number, node in enumerate(block.nodes())}
    current, _ = circuits.kcl(block, solution.voltages, index)
    return float(current[index["VDD"]]) - sum(element.value for element in block.elements
                                              if isinstance(element, circuits.CurrentSource) and element.a == "VDD")


def mismatch_offsets(kit, design, topology, sigmas=SIGMAS):
    """Threshold shifts of the small branch against its replicas at +/- sigmas, both sides together."""
    sizes = design["mos"]
    found = {}
    for small, replica in topology.small.items():
        spread = 0.0
        for name in (small, replica):
            entry = sizes[name]
            spread += kit.vth_sigma(entry["type"], float(entry["W"]), float(entry["L"]), int(entry.get("m", 1))) ** 2
        found[small] = sigmas * math.sqrt(spread)
    return found


def load_design(path):
    path = pathlib.Path(path)
    try:
        design = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    if not isinstance(design, dict) or "mos" not in design:
        raise ModelError(f"{path} holds no devices")
    return design


# report

def megahertz(value):
    return f"{value / 1e6:.1f}"


def report(kit_name, path, topology, results):
    """The model's table: a summary over the corners, then each corner's detail."""
    lines = [f"ringsize loop: {kit_name}, {path} ({topology.name})", ""]
    header = ("corner", "IREF uA", "supply uA", "stage uA", "gm1 mS", "A1", "A2", "gm3 uS", "T0", "fc MHz",
              "PM deg", "pair MHz", "zeta", "zeta less/more", "settle ns", "VDD->VOUT")
    rows = []
    for result in results:
        extremes = result.extremes
        rows.append((
            result.corner, f"{result.iref * 1e6:.2f}", f"{result.supply_current * 1e6:.1f}",
            "/".join(f"{stage['current'] * 1e6:.1f}" for stage in result.stages),
            f"{result.stages[0]['gm'] * 1e3:.3f}", f"{result.stages[0]['gain']:.2f}",
            f"{result.stages[1]['gain']:.2f}", f"{result.gm3 * 1e6:.1f}", f"{result.loop_gain_low:.0f}",
            megahertz(result.crossover_hz), f"{result.phase_margin:.1f}", megahertz(result.pair_hz),
            f"{result.zeta:.3f}",
            "/".join(f"{extremes[label].zeta:.3f}" for label in ("less", "more")) if extremes else "",
            f"{result.settle_ns:.2f}", f"{result.ripple_v_per_v:.3f}"))
    lines += table(header, rows)
    least = min(results, key=lambda result: result.zeta)
    slowest = max(results, key=lambda result: result.settle_ns)
    lines += ["", f"least damped: {least.corner} (zeta {least.zeta:.3f}); slowest: {slowest.corner} "
                  f"({slowest.settle_ns:.2f} ns to 0.1 %)"]
    lines += ["zeta less/more is the damping with the small branch 3 sigma off its replicas towards less and "
              "more current; VDD->VOUT is the VOUT ripple per volt of a 37 MHz sine on VDD, the part that the "
              "held nodes keep at the end of auto-zero included"]
    for result in results:
        lines += [""] + detail(result)
    return "\n".join(lines)


def detail(result):
    lines = [f"{result.corner} at {result.vdd:.2f} V:"]
    for stage in result.stages:
        lines.append(f"  stage {stage['name']}: {stage['current'] * 1e6:.1f} uA, gm {stage['gm'] * 1e3:.3f} mS, "
                     f"gain {stage['gain']:.2f}")
    lines.append("  gm3 " + ", ".join(f"{name} {value * 1e6:.2f}" for name, value in result.gm3_devices.items())
                 + f" uS; quiescent output current {result.quiescent * 1e6:.2f} uA")
    for label, shift in (("less", 1.0), ("more", -1.0)):
        other = result.extremes.get(label)
        if other:
            shifts = ", ".join(f"{name} {shift * value * 1e3:+.1f} mV" for name, value in result.offsets.items())
            lines.append(f"  offset {shifts}: gm3 {other.gm3 * 1e6:.1f} uS, crossover "
                         f"{megahertz(other.crossover_hz)} MHz, pair {megahertz(other.pair_hz)} MHz, "
                         f"zeta {other.zeta:.3f}, settling {other.settle_ns:.2f} ns")
    lines.append("  open-loop poles MHz: " + poles_text(result.open_poles))
    lines.append("  closed-loop poles MHz (zeta): " + poles_text(result.closed_poles, damping=True))
    if result.slower:
        lines.append("  real poles slower than the pair MHz: " + ", ".join(megahertz(value) for value in result.slower))
    for name, found in result.trip.items():
        lines.append(f"  stage {name} trip point per supply V/V: "
                     + ", ".join(f"{supply} {value:+.3f}" for supply, value in found.items()))
    lines.append(f"  VOUT ripple for {RIPPLE_VOLTS * 1e3:.0f} mV at {RIPPLE_HERTZ / 1e6:.0f} MHz on VDD: "
                 f"{result.ripple_v_per_v * RIPPLE_VOLTS * 1e3:.3f} mV")
    room = result.headroom
    tight = sorted(room, key=lambda name: room[name][1])
    lines.append("  headroom over the knee V: " + ", ".join(f"{name} {room[name][1]:.3f}" for name in tight))
    lines.append("  held nodes (phase, driver, coupling, rest, low, high, to VSS, to VDD, to switch):")
    for entry in result.held:
        flag = "" if entry["inside"] else "  LEAVES THE RAILS"
        lines.append(f"    {entry['node']:5s} {entry['phase']:9s} {entry['driver']:5s} {entry['ratio']:+.3f} "
                     f"{entry['rest']:.3f} {entry['low']:.3f} {entry['high']:.3f} {entry['to_vss']:+.3f} "
                     f"{entry['to_vdd']:+.3f} {entry['to_switch']:+.3f}{flag}")
    return lines


def poles_text(found, damping=False):
    shown = []
    for pole in found:
        if pole.imag < -1e-6 * abs(pole):
            continue
        frequency, zeta = describe(pole)
        shown.append(f"{frequency / 1e6:.1f}" + (f" ({zeta:.2f})" if damping and zeta < 0.999 else ""))
    return ", ".join(shown[:14]) + (" ..." if len(shown) > 14 else "")


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    return ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)) for row in (header, *rows)]


def run(kit_name, path, corners, root=".", tables="build/tables", topology=AS_BUILT, netlist=None):
    """Every named corner (all of the kit's limits files by default), checked before anything is read."""
    kit = kits.kit(kit_name)
    design = load_design(path)
    if design.get("kit") != kit.name:
        raise ModelError(f"{path} is a design for kit {design.get('kit')!r}, not {kit.name}")
    known = kits.corners(root, kit.name)
    chosen = corners or ringamp_corners(root, kit.name, known)
    unknown = [name for name in chosen if name not in known]
    if unknown:
        raise ModelError(f"kit {kit.name} has no corner {', '.join(unknown)}")
    template_path = pathlib.Path(root) / design.get("template", f"netlist/{kit.name}/{design.get('cell', 'ringamp')}.spice")
    try:
        template = template_path.read_text()
    except OSError as error:
        raise ModelError(f"{template_path}: {error.strerror}") from None
    extracted = None
    if netlist:
        try:
            extracted = pathlib.Path(netlist).read_text()
        except OSError as error:
            raise ModelError(f"{netlist}: {error.strerror}") from None
    return [analyse(template, design, kit, name, known[name], tables, topology, extracted=extracted) for name in chosen]


def ringamp_corners(root, kit_name, known):
    """The corners of the amplifier's own limits file, in its order."""
    import tomllib
    path = pathlib.Path(root) / "signoff" / f"ringamp_{kit_name}.limits.toml"
    try:
        spec = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    return [corner["name"] for corner in spec.get("corner", [])]


def figures(results):
    """The predictions per corner, as the comparison with ngspice reads them."""
    found = {}
    for result in results:
        entry = {
            "vdd": result.vdd, "iref_ua": result.iref * 1e6, "supply_ua": result.supply_current * 1e6,
            "quiescent_ua": result.quiescent * 1e6, "gm3_us": result.gm3 * 1e6,
            "loop_gain": result.loop_gain_low, "crossover_mhz": result.crossover_hz / 1e6,
            "phase_margin_deg": result.phase_margin, "pair_mhz": result.pair_hz / 1e6, "zeta": result.zeta,
            "settle_ns": result.settle_ns, "supply_v_per_v": result.ripple_v_per_v,
            "supply_amplify_v_per_v": result.ripple_amplify,
            "stages": {stage["name"]: {"current_ua": stage["current"] * 1e6, "gm_ms": stage["gm"] * 1e3,
                                       "gain": stage["gain"]} for stage in result.stages},
            "gm3_devices_us": {name: value * 1e6 for name, value in result.gm3_devices.items()},
            "extremes": {label: {"gm3_us": other.gm3 * 1e6, "crossover_mhz": other.crossover_hz / 1e6,
                                 "pair_mhz": other.pair_hz / 1e6, "zeta": other.zeta, "settle_ns": other.settle_ns}
                         for label, other in result.extremes.items()},
            "offsets_mv": {name: value * 1e3 for name, value in result.offsets.items()},
            "held_inside": all(entry["inside"] for entry in result.held),
            "vdz_n_mv": 1e3 * (result.voltages.get("VGR", float("nan")) - result.voltages.get("VBNG", float("nan"))),
            "vdz_p_mv": 1e3 * (result.voltages.get("VBPG", float("nan")) - result.voltages.get("VGP", float("nan"))),
            "least_headroom_v": min((value[1] for value in result.headroom.values()), default=float("nan")),
        }
        found[result.corner] = entry
    return found


def damping_sensitivity(template, design, kit, corner, settings, tables, topology=AS_BUILT, factor=1.25,
                        extracted=None):
    """The change of the final settling's damping when each MOS is made factor times wider, or each
    capacitor (drawn or wiring) factor times larger, one at a time.

    Returns the unchanged damping and (name, damping, change) from the largest change. A capacitor
    leaves the operating point as it is, so only the loop is solved again for it.
    """
    block = build(template, design, kit, corner, tables, extracted)
    iref = reference_current(kit, dict(settings, name=corner), tables)
    vdd = settings["vdd"]
    autozero, amplify = operating_points(block, vdd, iref)
    fixed = fixed_nodes("amplify", vdd)
    times = numpy.linspace(0.0, STEP_WINDOW, 40001)

    def damping(solution):
        network = network_at(block, solution, fixed)
        _, final, modes = step(network, "VIN", "VOUT", times)
        return describe(settling_pair(modes, final)[0])[1]

    base = damping(amplify)
    found = []
    for element in list(block.elements):
        if element.name == "CL" or element.name == "IREFIN":
            continue
        if isinstance(element, circuits.Capacitor):
            element.value *= factor
            try:
                found.append((element.name, damping(amplify)))
            finally:
                element.value /= factor
        elif isinstance(element, circuits.Mos) and not element.is_capacitor:
            element.width *= factor
            try:
                _, changed = operating_points(block, vdd, iref)
                found.append((element.name, damping(changed)))
            except Exception as error:  # a change without an operating point is reported, not hidden
                found.append((element.name, float("nan")))
            finally:
                element.width /= factor
    found = [(name, zeta, zeta - base) for name, zeta in found]
    found.sort(key=lambda entry: -abs(entry[2]) if entry[2] == entry[2] else 0.0)
    return base, found
