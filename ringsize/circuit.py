"""A circuit of table devices: its DC operating point with held charges, and its small-signal matrices.

The circuit is read from a schematic template and a design file (or written by the candidate
generator in the same form). Every MOS is read from the kit's tables at its own VGS, VDS and VSB,
every resistor and capacitor from the kit's passive tables. Nets driven by the phase logic are fixed
at a rail, so the logic itself is left out. A node with no DC path to a fixed node in a phase is
held: its equation is its charge, kept from a reference solution (the end of auto-zero), in place of
its current.
"""
import re
from dataclasses import dataclass, field

import numpy

from .devices import Bank, Group
from .lookup import MosTable, PassiveTable, TableError

FIELD = re.compile(r"\{([A-Za-z][A-Za-z0-9_]*)\}")
GMIN = 1e-12


class CircuitError(Exception):
    pass


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    device: str
    length: float
    width: float
    copies: int = 1
    shift: float = 0.0
    fingers: int = 1

    @property
    def is_capacitor(self):
        return self.drain == self.source


@dataclass
class Resistor:
    name: str
    a: str
    b: str
    value: float


@dataclass
class Capacitor:
    name: str
    a: str
    b: str
    value: float


@dataclass
class CurrentSource:
    """Pushes value amperes into node b, drawn from node a."""
    name: str
    a: str
    b: str
    value: float


@dataclass
class Circuit:
    kit: str
    corner: str
    elements: list
    groups: dict = field(default_factory=dict)

    def mos(self):
        return [element for element in self.elements if isinstance(element, Mos)]

    def find(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        raise CircuitError(f"the circuit has no element {name}")

    def nodes(self):
        found = []
        for element in self.elements:
            for node in terminals(element):
                if node not in found:
                    found.append(node)
        return found


def terminals(element):
    if isinstance(element, Mos):
        return (element.drain, element.gate, element.source, element.bulk)
    return (element.a, element.b)


# reading a template

def parse(template, design, kit, corner, tables, drop=()):
    """Elements of a template filled from a design file; instances named in drop are left out."""
    mos_sizes, mim_sizes, resistor_sizes = design.get("mos", {}), design.get("mim", {}), design.get("resistor", {})
    elements = []
    for number, line in enumerate(template.splitlines(), start=1):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        match = FIELD.fullmatch(words[-1])
        if not match:
            raise CircuitError(f"template line {number}: '{line.strip()}' has no size field")
        name, nodes = match.group(1), [node.upper() for node in words[1:-1]]
        if name in drop:
            continue
        if name in mos_sizes:
            if len(nodes) != 4:
                raise CircuitError(f"template line {number}: MOS {name} needs four nodes")
            elements.append(mos_element(name, nodes, mos_sizes[name], kit))
        elif name in mim_sizes:
            entry = mim_sizes[name]
            value = passive(tables, kit, entry, corner, "capacitor").value(entry["W"], entry["L"]) * entry.get("m", 1)
            elements.append(Capacitor(name, nodes[0], nodes[1], value))
        elif name in resistor_sizes:
            entry = resistor_sizes[name]
            value = passive(tables, kit, entry, corner, "resistor").value(entry["W"], entry["L"]) / entry.get("m", 1)
            elements.append(Resistor(name, nodes[0], nodes[1], value))
        else:
            raise CircuitError(f"the design file has no device {name} (template line {number})")
    circuit = Circuit(kit.name, corner, elements)
    load_groups(circuit, kit, tables)
    return circuit


def mos_element(name, nodes, entry, kit):
    try:
        device, width, length = entry["type"], float(entry["W"]), float(entry["L"])
        copies, fingers = int(entry.get("m", 1)), int(entry.get("nf", 1))
    except (KeyError, TypeError, ValueError):
        raise CircuitError(f"{name}: the design entry needs type, W and L") from None
    kit.device(device)
    if width <= 0 or length <= 0 or fingers < 1 or copies < 1:
        raise CircuitError(f"{name}: W, L, nf and m must be positive")
    # W is the total over the fingers, and m copies sit in parallel
    return Mos(name, *nodes, device, length, width, copies, fingers=fingers)


def passive(tables, kit, entry, corner, kind):
    try:
        device = entry["type"]
    except (KeyError, TypeError):
        raise CircuitError(f"a {kind} entry has no type") from None
    kit.passive(device)
    return PassiveTable.load(tables, kit.name, device, corner, kind)


def load_groups(circuit, kit, tables):
    """One table group per device type and length; a MOS capacitor longer than the table uses the longest."""
    loaded = {}
    for element in circuit.mos():
        key = (element.device, element.length)
        if key in circuit.groups:
            continue
        if element.device not in loaded:
            loaded[element.device] = MosTable.load(tables, kit.name, element.device, circuit.corner)
        table = loaded[element.device]
        lengths = table.data["length"]
        if element.is_capacitor and element.length > float(lengths[-1]):
            circuit.groups[key] = Group(table, float(lengths[-1]))
        else:
            circuit.groups[key] = Group(table, element.length)


# operating point

@dataclass
class Bias:
    """One device's terminal voltages oriented so that VDS is not negative, and its values there."""
    drain: str
    source: str
    vgs: float
    vds: float
    vsb: float
    values: dict
    polarity: int = 1


class Devices:
    """Index arrays of a circuit's MOS devices over a node order, for evaluation in one call."""

    def __init__(self, circuit, index):
        self.mos = circuit.mos()
        keys = list(circuit.groups)
        self.bank = Bank([circuit.groups[key] for key in keys])
        self.members = numpy.array([keys.index((element.device, element.length)) for element in self.mos], dtype=int)
        self.drain = numpy.array([index[element.drain] for element in self.mos], dtype=int)
        self.gate = numpy.array([index[element.gate] for element in self.mos], dtype=int)
        self.source = numpy.array([index[element.source] for element in self.mos], dtype=int)
        self.bulk = numpy.array([index[element.bulk] for element in self.mos], dtype=int)
        self.polarity = numpy.array([int(circuit.groups[(element.device, element.length)].table.data["polarity"])
                                     for element in self.mos])
        self.scale = numpy.array([element.width * element.copies for element in self.mos])
        finger = numpy.array([element.width / element.fingers for element in self.mos])
        index, weight, inside = self.bank.width_weights(finger)
        self.finger = (index, weight)
        self.outside_width = [(element, width) for element, width, flag in zip(self.mos, finger, inside)
                              if not flag and not element.is_capacitor]
        self.capacitor = numpy.array([element.is_capacitor for element in self.mos], dtype=bool)
        # a MOS capacitor longer than the table is read at its longest length and scaled by area
        self.stretch = numpy.array([element.length / circuit.groups[(element.device, element.length)].length
                                    for element in self.mos])
        self.corner = circuit.corner

    def evaluate(self, vector, strict=False):
        shift = numpy.array([element.shift for element in self.mos])
        p = self.polarity
        swap = p * (vector[self.drain] - vector[self.source]) < 0
        drain = numpy.where(swap, self.source, self.drain)
        source = numpy.where(swap, self.drain, self.source)
        vgs = p * (vector[self.gate] - vector[source]) - shift
        vds = p * (vector[drain] - vector[source])
        vsb = p * (vector[source] - vector[self.bulk])
        if strict and self.outside_width:
            element, width = self.outside_width[0]
            widths = self.bank.widths
            raise TableError(f"{element.name}: a finger of {width:g} um lies outside the measured widths "
                             f"({widths[0]:g} to {widths[-1]:g} um) of {element.device} at {self.corner}")
        if strict:
            active = ~self.capacitor
            problem = self.bank.outside(numpy.where(active, vgs, 0.0), numpy.where(active, vds, 0.1),
                                        numpy.where(active, vsb, 0.0))
            if problem:
                number, name, value, axis = problem
                element = self.mos[number]
                table = self.bank.groups[self.members[number]].table
                raise TableError(f"{table.path}: {name} = {value:.4g} of {element.name} lies outside the table "
                                 f"({axis[0]:g} to {axis[-1]:g}) at {self.corner}")
        values = self.bank.evaluate(self.members, vgs, vds, vsb, self.finger)
        for quantity in values:
            values[quantity] = values[quantity] * self.scale
        for quantity in ("id", "gm", "gds", "gmb"):
            values[quantity] = numpy.where(self.capacitor, 0.0, values[quantity])
        area = values["cgg"] * self.stretch
        long = self.capacitor & (self.stretch > 1.0)
        values["cgg"] = numpy.where(long, area, values["cgg"])
        values["cgs"] = numpy.where(long, area / 2, values["cgs"])
        values["cgd"] = numpy.where(long, area / 2, values["cgd"])
        return drain, source, vgs, vds, vsb, values

    def stamp(self, vector, evaluated, current, jacobian):
        drain, source, _, _, _, values = evaluated
        # the table's current runs drain to source for NMOS and source to drain for PMOS
        flow = self.polarity * values["id"]
        numpy.add.at(current, drain, flow)
        numpy.add.at(current, source, -flow)
        # d(flow) = gm (dvg - dvs) + gds (dvd - dvs) + gmb (dvb - dvs), the same for both types
        gm, gds, gmb = values["gm"], values["gds"], values["gmb"]
        for row, sign in ((drain, 1.0), (source, -1.0)):
            numpy.add.at(jacobian, (row, self.gate), sign * gm)
            numpy.add.at(jacobian, (row, drain), sign * gds)
            numpy.add.at(jacobian, (row, self.bulk), sign * gmb)
            numpy.add.at(jacobian, (row, source), -sign * (gm + gds + gmb))

    def biases(self, nodes, vector, strict=False):
        drain, source, vgs, vds, vsb, values = self.evaluate(vector, strict)
        found = {}
        for number, element in enumerate(self.mos):
            entry = {quantity: float(array[number]) for quantity, array in values.items()}
            found[element.name] = Bias(nodes[drain[number]], nodes[source[number]], float(vgs[number]),
                                       float(vds[number]), float(vsb[number]), entry, int(self.polarity[number]))
        return found


def passive_stamp(circuit, vector, index, current, jacobian):
    for element in circuit.elements:
        if isinstance(element, Resistor):
            a, b = index[element.a], index[element.b]
            conductance = 1.0 / element.value
            flow = conductance * (vector[a] - vector[b])
            current[a] += flow
            current[b] -= flow
            jacobian[a, a] += conductance
            jacobian[a, b] -= conductance
            jacobian[b, a] -= conductance
            jacobian[b, b] += conductance
        elif isinstance(element, CurrentSource):
            current[index[element.a]] += element.value
            current[index[element.b]] -= element.value


def kcl(circuit, voltages, index):
    """Currents leaving every node, and their Jacobian over every node."""
    size = len(index)
    current = numpy.zeros(size)
    jacobian = numpy.zeros((size, size))
    vector = numpy.zeros(size)
    for node, number in index.items():
        vector[number] = voltages[node]
    devices = Devices(circuit, index)
    devices.stamp(vector, devices.evaluate(vector), current, jacobian)
    passive_stamp(circuit, vector, index, current, jacobian)
    return current, jacobian


def capacitance(circuit, biases, index):
    """The nodal capacitance matrix: explicit capacitors, gate, overlap and junction capacitances."""
    size = len(index)
    matrix = numpy.zeros((size, size))

    def add(a, b, value):
        if a == b or value <= 0:
            return
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value

    for element in circuit.elements:
        if isinstance(element, Capacitor):
            add(index[element.a], index[element.b], element.value)
        elif isinstance(element, Mos):
            bias = biases[element.name]
            values = bias.values
            d, g, s, b = index[bias.drain], index[element.gate], index[bias.source], index[element.bulk]
            add(g, s, values["cgs"])
            add(g, d, values["cgd"])
            add(g, b, max(values["cgg"] - values["cgs"] - values["cgd"], 0.0))
            if not element.is_capacitor:
                add(d, b, values["cdb"])
                add(s, b, values["csb"])
    return matrix


def connected(circuit, fixed, off):
    """Nodes with a DC path to a fixed node; devices named in off conduct nothing."""
    links = {}
    for element in circuit.elements:
        if isinstance(element, Mos):
            if element.is_capacitor or element.name in off:
                continue
            pair = (element.drain, element.source)
        elif isinstance(element, Resistor):
            pair = (element.a, element.b)
        else:
            continue
        links.setdefault(pair[0], set()).add(pair[1])
        links.setdefault(pair[1], set()).add(pair[0])
    reached = set(fixed)
    frontier = list(fixed)
    while frontier:
        node = frontier.pop()
        for other in links.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    return reached


def switched_off(circuit, fixed, vdd):
    """Devices whose gate is a fixed net at the level that turns them off."""
    off = set()
    for element in circuit.mos():
        if element.gate not in fixed or element.is_capacitor:
            continue
        polarity = int(circuit.groups[(element.device, element.length)].table.data["polarity"])
        level = fixed[element.gate]
        if (polarity > 0 and level <= 0.0) or (polarity < 0 and level >= vdd):
            off.add(element.name)
    return off


def held_charges(circuit, reference, fixed, held, index):
    """The capacitance matrix whose held rows give each held node's charge.

    A phase net that switched since the reference would inject through the switches' gate capacitance
    as it stands with the switch on, which overstates it many times, so charge injection and clock
    feedthrough are left out: the held nodes only follow the analog nodes.
    """
    matrix = capacitance(circuit, reference.biases, index)
    for node, level in fixed.items():
        if node in index and abs(reference.voltages.get(node, level) - level) > 1e-9:
            column = index[node]
            for row in [index[name] for name in held]:
                matrix[row, row] += matrix[row, column]
                matrix[row, column] = 0.0
    return matrix


@dataclass
class Solution:
    voltages: dict
    biases: dict
    held: list
    iterations: int


def solve(circuit, fixed, vdd, guess=None, reference=None, strict=True, limit=400):
    """DC operating point; held nodes keep the charge they had in reference (a Solution)."""
    nodes = circuit.nodes()
    unknown = [node for node in nodes if node not in fixed]
    index = {node: number for number, node in enumerate(nodes)}
    off = switched_off(circuit, fixed, vdd)
    reached = connected(circuit, fixed, off)
    held = [node for node in unknown if node not in reached]
    if held and reference is None:
        raise CircuitError(f"at {circuit.corner} the nodes {', '.join(held)} have no DC path and no reference charge")
    voltages = {node: fixed.get(node, vdd / 2) for node in nodes}
    if guess:
        voltages.update({node: value for node, value in guess.items() if node in unknown})
    rows = numpy.array([index[node] for node in unknown])
    held_rows = [index[node] for node in held]
    charge_matrix = charge = None
    if held:
        reference_vector = numpy.array([reference.voltages.get(node, voltages[node]) for node in nodes])
        charge_matrix = held_charges(circuit, reference, fixed, held, index)
        charge = charge_matrix @ reference_vector
        for node in held:
            voltages[node] = reference.voltages[node]

    devices = Devices(circuit, index)
    vector = numpy.array([voltages[node] for node in nodes])
    unknown_rows = rows

    def step_once(shunt):
        size = len(nodes)
        current = numpy.zeros(size)
        jacobian = numpy.zeros((size, size))
        devices.stamp(vector, devices.evaluate(vector), current, jacobian)
        passive_stamp(circuit, vector, index, current, jacobian)
        current = current + shunt * (vector - vdd / 2) + GMIN * vector
        jacobian = jacobian + (shunt + GMIN) * numpy.eye(size)
        if held:
            current[held_rows] = (charge_matrix @ vector - charge)[held_rows] * 1e9
            jacobian[held_rows, :] = charge_matrix[held_rows, :] * 1e9
        system = jacobian[numpy.ix_(unknown_rows, unknown_rows)]
        try:
            delta = numpy.linalg.solve(system, -current[unknown_rows])
        except numpy.linalg.LinAlgError:
            raise CircuitError(f"at {circuit.corner} the operating point has a singular system") from None
        largest = float(numpy.max(numpy.abs(delta)))
        if largest > 0.2:
            delta *= 0.2 / largest
        vector[unknown_rows] += delta
        return largest

    iterations = 0
    shunts = [0.0] if guess else [1e-3, 1e-4, 1e-5, 1e-6, 1e-7, 1e-8, 1e-9, 0.0]
    for shunt in shunts:
        for _ in range(limit):
            iterations += 1
            if step_once(shunt) < 1e-7:
                break
        else:
            raise CircuitError(f"at {circuit.corner} the operating point did not converge in {limit} steps")
    voltages = {node: float(vector[number]) for number, node in enumerate(nodes)}
    biases = devices.biases(nodes, vector, strict=strict)
    return Solution(voltages, biases, held, iterations)


# small signal

def small_signal(circuit, solution):
    """Conductance and capacitance matrices over every node, at an operating point."""
    nodes = circuit.nodes()
    index = {node: number for number, node in enumerate(nodes)}
    _, conductance = kcl(circuit, solution.voltages, index)
    conductance = conductance + GMIN * numpy.eye(len(nodes))
    return nodes, conductance, capacitance(circuit, solution.biases, index)


# reading an extracted netlist

PARAMETER = re.compile(r"(\w+)=(\S+)")


def template_devices(template, design):
    """name -> (kind, nodes, type) of every device of a template filled from a design file."""
    found = {}
    for line in template.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        match = FIELD.fullmatch(words[-1])
        if not match:
            continue
        name, nodes = match.group(1), tuple(node.upper() for node in words[1:-1])
        for kind in ("mos", "mim", "resistor"):
            if name in design.get(kind, {}):
                found[name] = (kind, nodes, design[kind][name]["type"])
    return found


def number(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise CircuitError(f"{where}: '{text}' is not a number") from None


def parse_extracted(text, template, design, kit, corner, tables, drop=()):
    """The elements of an extracted netlist, its fingers gathered under the template's device names.

    A MOS, capacitor or resistor takes the name of the template device of the same type on the same
    nets (drain and source either way round); the fingers of one device add up. Wiring capacitances
    are kept as they are, parallel ones summed.
    """
    devices = template_devices(template, design)
    prefix = f"sky130_fd_pr__" if kit.name == "sky130" else "sg13_"
    mos_found, mim_found, resistor_found, wiring = {}, {}, {}, {}
    unmatched = []
    for number_line, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        where = f"extracted line {number_line}"
        if words[0].upper().startswith("C") and len(words) >= 4:
            a, b = sorted((words[1].upper(), words[2].upper()))
            if a != b:
                wiring[(a, b)] = wiring.get((a, b), 0.0) + number(words[3], where)
            continue
        if not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.startswith(prefix)), None)
        if model is None:
            raise CircuitError(f"{where}: no {kit.name} device in '{line.strip()}'")
        nodes = [word.upper() for word in words[1:words.index(model)]]
        parameters = {key.lower(): value for key, value in PARAMETER.findall(line)}
        kind = model[len(prefix):]
        if kind.startswith("res_"):
            base, _, width = kind.rpartition("_")
            width = float(width.replace("p", ".")) if width.replace("p", "").isdigit() else number(parameters["w"], where)
            name = match_device(devices, "resistor", base, nodes[:2])
            value = PassiveTable.load(tables, kit.name, base, corner, "resistor").value(width, number(parameters["l"], where))
            resistor_found.setdefault(name, []).append((nodes, value))
            continue
        if kind.startswith("cap_"):
            if nodes[0] == nodes[1]:
                continue
            name = match_device(devices, "mim", kind, nodes[:2])
            value = PassiveTable.load(tables, kit.name, kind, corner, "capacitor").value(
                number(parameters["w"], where), number(parameters["l"], where))
            mim_found.setdefault(name, []).append((nodes, value))
            continue
        kit.device(kind)
        if len(nodes) != 4:
            raise CircuitError(f"{where}: MOS with {len(nodes)} nodes")
        name = match_device(devices, "mos", kind, nodes)
        width, length = number(parameters["w"], where), number(parameters["l"], where)
        copies = int(float(parameters.get("m", "1")))
        if name is None:
            unmatched.append(words[0])
            name = words[0]
        entry = mos_found.setdefault(name, {"nodes": nodes, "type": kind, "L": length, "W": 0.0, "fingers": 0})
        if abs(entry["L"] - length) > 1e-9:
            raise CircuitError(f"{where}: {name} has fingers of L {entry['L']:g} and {length:g}")
        entry["W"] += width * copies
        entry["fingers"] += copies
    elements = []
    for name, entry in mos_found.items():
        if name in drop:
            continue
        nodes = entry["nodes"]
        elements.append(Mos(name, *nodes, entry["type"], entry["L"], entry["W"], 1, fingers=entry["fingers"]))
    for name, parts in mim_found.items():
        elements.append(Capacitor(name, *parts[0][0][:2], sum(value for _, value in parts)))
    for name, parts in resistor_found.items():
        if len(parts) != 1:
            raise CircuitError(f"the extraction holds {len(parts)} resistors for {name}")
        elements.append(Resistor(name, *parts[0][0][:2], parts[0][1]))
    for (a, b), value in wiring.items():
        elements.append(Capacitor(f"CW_{a}_{b}", a, b, value))
    missing = [name for name, (kind, _, _) in devices.items()
               if kind == "mos" and name not in mos_found and name not in drop]
    if missing:
        raise CircuitError(f"the extraction has no device for {', '.join(sorted(missing)[:8])}")
    circuit = Circuit(kit.name, corner, elements)
    load_groups(circuit, kit, tables)
    return circuit


def match_device(devices, kind, device_type, nodes):
    """The template device of this kind and type on these nets, or None."""
    for name, (found_kind, found_nodes, found_type) in devices.items():
        if found_kind != kind or found_type != device_type:
            continue
        if kind == "mos":
            if found_nodes[1] == nodes[1] and found_nodes[3] == nodes[3] and \
                    {found_nodes[0], found_nodes[2]} == {nodes[0], nodes[2]}:
                return name
        elif set(found_nodes[:2]) == set(nodes[:2]):
            return name
    return None
