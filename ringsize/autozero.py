"""How fast the shorted stages and the VG reset settle in auto-zero, from the natural modes at its end.

The block is solved with every switch closed and linearised there. Each set of nets (a stage's input
and output, or VG) is kicked with a charge on one of its nets at a time, and a mode counts for the set
when its amplitude on any of the set's nets reaches SHARE of the kicked net's jump. The set's time
constant is that of the slowest mode that counts.
"""
import math
from dataclasses import dataclass, field

import numpy

from . import circuit as circuits
from .ringamp import AS_BUILT, ModelError, build, fixed_nodes, network_at, reference_current

AUTOZERO = 15e-9
FRACTION = 1e-3
SHARE = 0.01
RESET = ("VG",)


@dataclass
class Modes:
    """Poles and mode shapes of a network with its forced nodes at AC ground."""
    nodes: list
    poles: numpy.ndarray
    shapes: numpy.ndarray
    capacitance: numpy.ndarray
    bare: list = field(default_factory=list)


@dataclass
class Settling:
    name: str
    nets: tuple
    tau: float
    pole: complex
    share: float
    kicked: str
    shares: list

    @property
    def settle(self):
        return settle_time(self.tau)


def natural_modes(network):
    """Generalised eigenvalues of G and C over the unknown nodes; nodes without capacitance are folded in."""
    rows = network.rows
    conductance = network.conductance[numpy.ix_(rows, rows)]
    capacitance = network.capacitance[numpy.ix_(rows, rows)]
    diagonal = numpy.abs(numpy.diag(capacitance))
    bare = diagonal < 1e-9 * numpy.max(diagonal)
    nodes = list(network.unknown)
    if numpy.any(bare):
        keep = ~bare
        inner = conductance[numpy.ix_(bare, bare)]
        conductance = (conductance[numpy.ix_(keep, keep)]
                       - conductance[numpy.ix_(keep, bare)] @ numpy.linalg.solve(inner, conductance[numpy.ix_(bare, keep)]))
        capacitance = capacitance[numpy.ix_(keep, keep)]
        nodes = [node for node, flag in zip(nodes, bare) if not flag]
    poles, shapes = numpy.linalg.eig(-numpy.linalg.solve(capacitance, conductance))
    return Modes(nodes, poles, shapes, capacitance,
                 [node for node, flag in zip(network.unknown, bare) if flag])


def kick_shares(modes, nets, kicked):
    """Each mode's largest amplitude on nets after a charge on the net kicked, over that net's jump."""
    index = {node: number for number, node in enumerate(modes.nodes)}
    for net in list(nets) + [kicked]:
        if net not in index:
            where = "has no capacitance" if net in modes.bare else "is not an unknown net of the block"
            raise ModelError(f"net {net} {where}")
    start = numpy.linalg.solve(modes.capacitance, numpy.eye(len(modes.nodes))[:, index[kicked]])
    weights = numpy.linalg.solve(modes.shapes, start)
    rows = [index[net] for net in nets]
    amplitudes = numpy.abs(modes.shapes[rows, :] * weights[None, :])
    return numpy.max(amplitudes, axis=0) / abs(start[index[kicked]])


def time_constant(modes, nets, name=None, kicked=None, share=SHARE):
    """The slowest mode that reaches share of a kick on any of nets (or on the nets in kicked) on any of them.

    A mode that grows gives an infinite time constant. Returns a Settling with every counted mode as
    (pole, share, kicked net), slowest first.
    """
    nets = tuple(nets)
    name = name or "/".join(nets)
    if not nets:
        raise ModelError(f"{name}: no nets")
    counted = []
    for net in (kicked or nets):
        found = kick_shares(modes, nets, net)
        counted += [(modes.poles[number], float(found[number]), net) for number in numpy.flatnonzero(found >= share)]
    if not counted:
        raise ModelError(f"{name}: no mode reaches {share:g} of a kick on {', '.join(nets)}")
    counted.sort(key=lambda entry: (-entry[0].real, -entry[1]))
    pole, largest, net = counted[0]
    tau = math.inf if pole.real >= 0 else -1.0 / pole.real
    return Settling(name, nets, tau, complex(pole), largest, net, counted)


def settle_time(tau, fraction=FRACTION):
    """Time for a mode of time constant tau to fall to fraction of its start."""
    if not 0 < fraction < 1:
        raise ModelError(f"a settling fraction of {fraction} is not between 0 and 1")
    return tau * math.log(1.0 / fraction)


def settles(tau, window=AUTOZERO, fraction=FRACTION):
    return settle_time(tau, fraction) <= window


def autozero_point(block, vdd, iref):
    """The block's operating point at the end of auto-zero and its network there."""
    block.elements = [element for element in block.elements if element.name != "IREFIN"]
    block.elements.append(circuits.CurrentSource("IREFIN", "VDD", "IREF", iref))
    fixed = fixed_nodes("autozero", vdd)
    try:
        solution = circuits.solve(block, fixed, vdd)
    except circuits.CircuitError as error:
        raise ModelError(f"{block.corner}: auto-zero: {error}") from None
    return solution, network_at(block, solution, fixed)


def net_sets(topology=AS_BUILT, reset=RESET):
    """Stage name -> its input and output nets, and the reset nodes under their own names."""
    found = {stage.name: tuple(stage.inputs) + (stage.output,) for stage in topology.stages}
    found.update({node: (node,) for node in reset})
    return found


def time_constants(block, vdd, iref, topology=AS_BUILT, sets=None, share=SHARE):
    """Settling of each stage and of VG in auto-zero, for a built block at its corner."""
    sets = sets or net_sets(topology)
    nodes = set(block.nodes())
    for name, nets in sets.items():
        missing = [net for net in nets if net not in nodes]
        if missing:
            raise ModelError(f"{block.corner}: {name}: the block has no net {', '.join(missing)}")
    solution, network = autozero_point(block, vdd, iref)
    modes = natural_modes(network)
    found = {}
    for name, nets in sets.items():
        try:
            found[name] = time_constant(modes, nets, name, share=share)
        except ModelError as error:
            raise ModelError(f"{block.corner}: {error}") from None
    return found


def corner_time_constants(template, design, kit, corner, settings, tables, topology=AS_BUILT, sets=None,
                          extracted=None):
    """time_constants() for a template and design file at one corner of the kit."""
    block = build(template, design, kit, corner, tables, extracted)
    iref = reference_current(kit, dict(settings, name=corner), tables)
    return time_constants(block, settings["vdd"], iref, topology, sets)


def kick_settle_time(settling, fraction=FRACTION):
    """Time for the kick of each net to fall to fraction on the set's nets, counting every mode that reaches
    the share with its own amplitude; the slowest kicked net counts."""
    worst = 0.0
    for net in {kicked for _, _, kicked in settling.shares}:
        terms = [(share, -1.0 / pole.real if pole.real < 0 else math.inf)
                 for pole, share, kicked in settling.shares if kicked == net]
        if any(tau == math.inf for _, tau in terms):
            return math.inf

        def left(time):
            return sum(share * math.exp(-time / tau) for share, tau in terms)
        low, high = 0.0, max(tau for _, tau in terms) * math.log(max(1.0, sum(s for s, _ in terms)) / fraction) + 1e-15
        if left(low) <= fraction:
            continue
        for _ in range(80):
            middle = (low + high) / 2
            if left(middle) > fraction:
                low = middle
            else:
                high = middle
        worst = max(worst, high)
    return worst


def refused(found, window=AUTOZERO, fraction=FRACTION):
    """The names whose settling to fraction takes longer than the auto-zero window."""
    return [name for name, settling in found.items() if not settles(settling.tau, window, fraction)]
