"""Synthetic stand-ins for the amplifier, to drive a bench's own measurements."""
import math
import re

EDGES = {"up": 275e-9, "down": 400e-9}


def waveform(vcm, shapes, end=500e-9, step=0.1e-9):
    """VOUT as PWL points: VCM until each measured edge, then that cycle's shape."""
    times = []
    values = []
    for index in range(int(round(end / step)) + 1):
        t = index * step
        value = vcm
        for name, edge in EDGES.items():
            if edge <= t <= edge + 105e-9 and name in shapes:
                value = vcm + shapes[name](t - edge)
        times.append(t)
        values.append(value)
    return " ".join(f"{time:.5e} {value:.9f}" for time, value in zip(times, values))


def exponential(final, tau):
    return lambda t: final * (1 - math.exp(-t / tau))


def with_bump(final, tau, bump, at, width=1e-9):
    """Settles, then deviates by bump volts for a nanosecond at the given time."""
    base = exponential(final, tau)

    def shape(t):
        extra = bump if at <= t < at + width else 0.0
        return base(t) + extra
    return shape


def frozen():
    return lambda t: 0.0


def synthetic_deck(deck_text, vout_pwl, supply_ua=150.0, stop=None):
    """The bench with its DUT replaced by a PWL output, a fixed supply load and an ideal reference resistor."""
    lines = []
    for line in deck_text.splitlines():
        if line.startswith("XDUT "):
            lines.append(f"VOUTX vout 0 pwl({vout_pwl})")
            lines.append(f"ILOAD vdd 0 {supply_ua}u")
            lines.append("RIREF iref 0 1k")
            continue
        if line.startswith("XRREF "):
            lines.append("RREF r06 rsense 120k")
            continue
        if stop is not None and line.startswith(".tran"):
            line = re.sub(r"^\.tran (\S+) (\S+)", rf".tran \1 {stop}", line)
        lines.append(line)
    lines.insert(1, ".param vdd=1.8")
    return "\n".join(lines) + "\n"
