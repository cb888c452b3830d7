"""Synthetic amplifier outputs, to drive the benches' measurements."""
import math

VCM = 0.9
VDD = 1.8
TSTART, TPD, TAZ, TAMP, TVIN, TRET = 15e-9, 10e-9, 15e-9, 40e-9, 1e-9, 5e-9
TCYC = TPD + TAZ + TAMP
EDGE = 50e-12
STEP = 0.1e-9
SIGN = {"+": -1, "0": 0, "-": 1}


def vin_step(symbol):
    """+, 0 and - move VIN by 0.1 V; a sized word such as +0.05 is an output step in volts."""
    if symbol in SIGN:
        return SIGN[symbol] * 0.1
    return -float(symbol) / 4


def ramp(t, at, low, high):
    """A 50 ps edge from low to high starting at 'at'."""
    if t <= at:
        return low
    if t >= at + EDGE:
        return high
    return low + (high - low) * (t - at) / EDGE


class Case:
    """One run of the settle, wake or supply bench, cycle by cycle.

    The run sits in auto-zero until TSTART. Each cycle k then has a power-down of idle[k],
    auto-zero and amplify. VOUT rests at VCM + start[k]
    through auto-zero, then settles exponentially from the VIN step on towards
    VCM + offset + gain x + memory[k], plus whatever extra(k, t) adds at t after the amplify edge.
    When vdd(t) is set, the data carry the supply bench's v(vdd) column.
    """

    def __init__(self, symbols, idle=None, gain=-4.0, offset=0.0, tau=2e-9, supply_ua=150.0):
        self.symbols = list(symbols)
        self.idle = list(idle) if idle else [TPD] * len(self.symbols)
        self.gain = gain
        self.offset = offset
        self.tau = tau
        self.memory = [0.0] * len(self.symbols)
        self.start = [0.0] * len(self.symbols)
        self.extra = lambda k, t: 0.0
        self.held = lambda k, t: 0.0
        self.supply = lambda t: supply_ua * 1e-6
        self.vdd = None
        self.starts = []
        at = TSTART
        for pd in self.idle:
            self.starts.append(at)
            at += pd + TAZ + TAMP
        self.stop = at + 1e-9

    def final(self, k):
        return VCM + self.offset + self.gain * vin_step(self.symbols[k]) + self.memory[k]

    def phase(self, t):
        """The cycle that t falls in, and the time since its amplify edge (negative before it)."""
        k = max(0, min(len(self.starts) - 1, sum(1 for s in self.starts if s <= t) - 1))
        return k, t - (self.starts[k] + self.idle[k] + TAZ)

    def vout(self, t):
        k, since = self.phase(t)
        rise = self.starts[k] + self.idle[k]
        if t < rise:
            # powered down: VOUT holds the last end value, moved by held(k, t) after EN falls
            return self.final(k - 1) + self.held(k, t - self.starts[k]) if k > 0 else VCM
        rest = VCM + self.start[k]
        if since < TVIN:
            return rest + (self.extra(k, since) if since >= 0 else 0.0)
        moving = since - TVIN
        return rest + (self.final(k) - rest) * (1 - math.exp(-moving / self.tau)) + self.extra(k, since)

    def en(self, t):
        if t < TSTART + EDGE:
            return ramp(t, TSTART, VDD, 0)
        k, _ = self.phase(t)
        rise = self.starts[k] + self.idle[k]
        return ramp(t, rise, 0, VDD) if t < rise + TAZ else ramp(t, rise + TAZ + TAMP, VDD, 0)

    def az(self, t):
        if t < TSTART + EDGE:
            return ramp(t, TSTART, VDD, 0)
        k, _ = self.phase(t)
        rise = self.starts[k] + self.idle[k]
        return ramp(t, rise, 0, VDD) if t < rise + TAZ / 2 else ramp(t, rise + TAZ, VDD, 0)

    def vin(self, t):
        k, since = self.phase(t)
        level = VCM + vin_step(self.symbols[k])
        if since >= TVIN:
            return ramp(t, self.starts[k] + self.idle[k] + TAZ + TVIN, VCM, level)
        if k > 0 and t < self.starts[k] + self.idle[k] + TRET + EDGE:
            previous = VCM + vin_step(self.symbols[k - 1])
            return ramp(t, self.starts[k] + self.idle[k] + TRET, previous, VCM)
        return VCM

    def times(self, until=None):
        """A 0.1 ns grid, with the idle stretches of long power-downs thinned out."""
        stop = until if until is not None else self.stop
        times = []
        t = 0.0
        while t <= stop:
            times.append(t)
            k, since = self.phase(t)
            rise = self.starts[k] + self.idle[k]
            inside = min(rise - t, t - self.starts[k])
            t += 1e-6 if inside > 2e-6 else 10e-9 if inside > 200e-9 else STEP
        return times

    def data(self, until=None):
        times = self.times(until)
        data = {
            "time": times,
            "v(vout)": [self.vout(t) for t in times],
            "v(vin)": [self.vin(t) for t in times],
            "v(az)": [self.az(t) for t in times],
            "v(en)": [self.en(t) for t in times],
            "isup": [self.supply(t) for t in times],
        }
        if self.vdd:
            data["v(vdd)"] = [self.vdd(t) for t in times]
        return data

    def vout_pwl(self):
        """VOUT as PWL points, 0.1 ns apart over the first 20 ns of amplify and 1 ns elsewhere."""
        points = []
        t = 0.0
        while t <= self.stop:
            points.append(f"{t:.5e} {self.vout(t):.9f}")
            _, since = self.phase(t)
            t += 0.1e-9 if 0 <= since < 20e-9 else 1e-9
        return " ".join(points)

    def write(self, path, until=None):
        data = self.data(until)
        names = list(data)
        rows = [" ".join(names)]
        for index in range(len(data["time"])):
            rows.append(" ".join(f"{data[name][index]:.9e}" for name in names))
        path.write_text("\n".join(rows) + "\n")


def figures(pairs):
    """The measure's (name, value) pairs as name -> list of values."""
    found = {}
    for name, value in pairs:
        found.setdefault(name, []).append(value)
    return found
