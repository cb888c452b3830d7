"""Small-signal loop of a circuit around an operating point: responses, poles, loop gain and settling."""
import math

import numpy

# modes slower than this are the held charges and leakage, frozen over an amplify phase
SLOW = 2 * math.pi * 1e5
FAST = 2 * math.pi * 200e9
WEIGHT = 1e-3
SETTLE_BAND = 1e-3


class LoopError(Exception):
    pass


class Network:
    """G and C over every node, split into the unknown nodes and the forced ones."""

    def __init__(self, nodes, conductance, capacitance, forced):
        self.nodes = list(nodes)
        self.index = {node: number for number, node in enumerate(self.nodes)}
        self.conductance = conductance
        self.capacitance = capacitance
        self.forced = [node for node in self.nodes if node in set(forced)]
        self.unknown = [node for node in self.nodes if node not in set(forced)]
        self.rows = numpy.array([self.index[node] for node in self.unknown])
        self.columns = numpy.array([self.index[node] for node in self.forced])

    def without(self, entries):
        """A copy with some conductance entries (row node, column node, value) taken out."""
        conductance = self.conductance.copy()
        for row, column, value in entries:
            conductance[self.index[row], self.index[column]] -= value
        return Network(self.nodes, conductance, self.capacitance, self.forced)

    def forcing(self, also):
        return Network(self.nodes, self.conductance, self.capacitance, list(self.forced) + list(also))

    def solve(self, s, sources, injections=None):
        """Every node voltage for forced-node values (sources) and currents pushed into nodes."""
        matrix = self.conductance + s * self.capacitance
        system = matrix[numpy.ix_(self.rows, self.rows)]
        drive = numpy.array([sources.get(node, 0.0) for node in self.forced], dtype=complex)
        right = -matrix[numpy.ix_(self.rows, self.columns)] @ drive
        for node, current in (injections or {}).items():
            right[self.unknown.index(node)] += current
        found = numpy.linalg.solve(system, right)
        values = dict(zip(self.unknown, found))
        values.update(zip(self.forced, drive))
        return values

    def current_into(self, node, s, values):
        """The current that the elements push into a node, for node voltages values."""
        matrix = self.conductance + s * self.capacitance
        row = matrix[self.index[node]]
        return -sum(row[self.index[other]] * values[other] for other in self.nodes)

    def state_space(self):
        """A, and the input vectors of a forced node, after the nodes without capacitance are folded in."""
        conductance = self.conductance[numpy.ix_(self.rows, self.rows)]
        capacitance = self.capacitance[numpy.ix_(self.rows, self.rows)]
        scale = numpy.max(numpy.abs(numpy.diag(capacitance)))
        bare = numpy.abs(numpy.diag(capacitance)) < 1e-9 * scale
        if numpy.any(bare):
            names = [node for node, flag in zip(self.unknown, bare) if flag]
            raise LoopError(f"the nodes {', '.join(names)} have no capacitance")
        inverse = numpy.linalg.inv(capacitance)
        return -inverse @ conductance, inverse


def poles(network):
    """Natural frequencies of the network with its forced nodes at AC ground, slow charge modes left out."""
    system, _ = network.state_space()
    found = numpy.linalg.eigvals(system)
    return sorted((pole for pole in found if SLOW < abs(pole) < FAST), key=lambda pole: (abs(pole), pole.imag))


def step(network, source, output, times):
    """Output for a unit step on a forced node, from rest, and the modes with their weights."""
    system, inverse = network.state_space()
    rows, columns = network.rows, network.columns
    column = network.forced.index(source)
    conductance_in = network.conductance[numpy.ix_(rows, columns)][:, column]
    capacitance_in = network.capacitance[numpy.ix_(rows, columns)][:, column]
    direct = -inverse @ capacitance_in
    drive = -inverse @ conductance_in
    values, vectors = numpy.linalg.eig(system)
    weights = numpy.linalg.solve(vectors, system @ direct + drive)
    pick = network.unknown.index(output)
    jump = direct[pick].real
    kept = [(value, vectors[pick, number] * weights[number]) for number, value in enumerate(values)
            if SLOW < abs(value) < FAST]
    final = jump - sum((term / value) for value, term in kept).real
    response = numpy.full(len(times), jump, dtype=complex)
    for value, term in kept:
        response += term * (numpy.exp(value * times) - 1) / value
    modes = [(value, term / value) for value, term in kept]
    return response.real, final, modes


def settling_pair(modes, final):
    """The complex pair with the smallest decay rate among the modes that weigh above WEIGHT of the
    final value, and the real poles slower than it. Without such a pair the slowest real pole stands in,
    which describe() gives a damping of 1."""
    scale = abs(final) or 1.0
    heavy = [value for value, weight in modes if abs(weight) > WEIGHT * scale]
    if not heavy:
        raise LoopError("no mode weighs in the step response")
    pairs = [value for value in heavy if value.imag > 1e-6 * abs(value)]
    real = [value for value in heavy if abs(value.imag) <= 1e-6 * abs(value)]
    if not pairs:
        return max(real, key=lambda value: value.real), []
    pair = max(pairs, key=lambda value: (value.real, -value.imag))
    slower = [value for value in real if value.real > pair.real]
    return pair, slower


def settling_time(times, response, final, band=SETTLE_BAND):
    """Time after which the response stays within band of its final value; an unsettled window fails."""
    error = numpy.abs(response - final)
    limit = band * abs(final)
    outside = numpy.flatnonzero(error > limit)
    if len(outside) == 0:
        return float(times[0])
    last = int(outside[-1])
    if last == len(times) - 1:
        raise LoopError(f"the step has not settled to {100 * band:g} % within {times[-1] * 1e9:.0f} ns")
    e0, e1 = error[last] - limit, error[last + 1] - limit
    return float(times[last] + (times[last + 1] - times[last]) * e0 / (e0 - e1))


def loop_gain(network, injection, node, hertz):
    """Return ratio of a set of transconductances: injection is [(drain, source, gm)] driven by node."""
    opened = network.without([(row, node, sign * gm) for drain, source, gm in injection
                              for row, sign in ((drain, 1.0), (source, -1.0))])
    found = []
    for frequency in hertz:
        s = 2j * math.pi * frequency
        currents = {}
        for drain, source, gm in injection:
            # the controlled current leaves the drain node and enters the source node
            currents[drain] = currents.get(drain, 0.0) - gm
            currents[source] = currents.get(source, 0.0) + gm
        currents = {name: value for name, value in currents.items() if name in opened.unknown}
        values = opened.solve(s, {}, currents)
        found.append(-values[node])
    return numpy.array(found)


def feedback_gain(network, output, summing, hertz):
    """Return ratio of the capacitive coupling from output to summing node (CF), the loop broken there.

    The coupling's current into the summing node is taken as a source driven by a test voltage in
    place of the output, so every path from the summing node round to the output counts, whatever the
    first stage's gates are.
    """
    coupling = -network.capacitance[network.index[summing], network.index[output]]
    if coupling <= 0:
        raise LoopError(f"no capacitance couples {output} to {summing}")
    capacitance = network.capacitance.copy()
    capacitance[network.index[summing], network.index[output]] = 0.0
    opened = Network(network.nodes, network.conductance, capacitance, network.forced)
    found = []
    for frequency in hertz:
        s = 2j * math.pi * frequency
        values = opened.solve(s, {}, {summing: s * coupling})
        found.append(-values[output])
    return numpy.array(found)


def crossover(hertz, gain):
    """First frequency where |T| falls through 1, by log interpolation, and the phase margin there."""
    magnitude = numpy.abs(gain)
    below = numpy.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(below) == 0:
        raise LoopError("the loop gain never falls through 1 in the swept band")
    k = int(below[0])
    x0, x1 = math.log(hertz[k]), math.log(hertz[k + 1])
    y0, y1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    share = (x - x0) / (x1 - x0)
    step = numpy.angle(gain[k + 1] / gain[k])
    phase = math.degrees(numpy.angle(gain[k]) + share * step)
    phase = (phase + 180.0) % 360.0 - 180.0
    # T is positive at low frequency, so the margin is the phase left before -180 degrees
    margin = 180.0 + phase if phase <= 0 else phase - 180.0
    return math.exp(x), margin


def describe(pole):
    """Frequency (Hz) and damping of a pole."""
    size = abs(pole)
    return size / (2 * math.pi), (-pole.real / size if size else 0.0)
