"""The ring amplifier's loop around its settled point, from ngspice: currents, gm, loop gain and closed-loop poles."""
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass

import numpy

from . import kits

ROOT = pathlib.Path(__file__).resolve().parent.parent

HELD = ("vg", "x1", "x2", "o2p", "o2n", "o2ps", "o2ns", "pg")
FREE = ("o1", "o2", "vdda1", "vdda2", "s1p", "s1n", "s2p", "s2n", "pgd", "vri", "vbn", "vbp", "vbns", "vbps")
# The bias lines are still settling through their sampling switches at the end of amplify (VBP 2.6 to
# 3 mV from its DC level on the extraction) and reach the loop only through switches that are off in
# amplify, so they are printed but kept out of the 1 mV check.
BIAS_LINES = ("vbn", "vbp", "vbns", "vbps")
DEADZONE = ("vgr", "vbng", "vbpg", "vgp")
OUTPUT_GATES = ("o2p", "o2n", "o2ps", "o2ns")
PLATE = "cfplate"

# role: device type, gate net, drain and source nets in either order
ROLES = {
    "m1p": ("pfet_01v8_lvt", "x1", ("o1", "s1p")),
    "m1n": ("nfet_01v8_lvt", "x1", ("o1", "s1n")),
    "menp1": ("pfet_01v8_lvt", "enib", ("vdda1", "s1p")),
    "menp2": ("pfet_01v8_lvt", "enib", ("vdda2", "s2p")),
    "mps": ("pfet_01v8_lvt", "o2ps", ("vout", "sop")),
    "mns": ("nfet_01v8_lvt", "o2ns", ("vout", "son")),
    "mpl": ("pfet_01v8", "o2p", ("vout", "sop")),
    "mnl": ("nfet_01v8", "o2n", ("vout", "son")),
    "menpo": ("pfet_01v8", "enob", ("vdd", "sop")),
}

# The held nodes hang on 1e12 ohm. The smallest of them (O2PS and O2NS, about 50 fF) puts the
# resistor's pole at a few Hz, far below the 1 kHz the sweeps start at. What a node leaks in DC
# (junctions, off switches, gmin) is a few pA, so volts across 1e12 ohm: it is measured first with
# the node on an ideal source, and the resistor's source is offset by that current times 1e12 ohm.
HOLD_OHMS = 1e12
# In DC nothing closes the loop (the auto-zero capacitors block every path from X1), so VOUT is the
# output stage's balance at high gain. The four output gates move together by this much per volt of
# VOUT error. Behind the resistors VOUT still ended 0.6 mV off at tt, so the servo stays in the
# resistive decks too, where it sees VOUT through a 1e9 s low-pass and is gone from every AC sweep.
SERVO_GAIN = 100.0
FILTER_SECONDS = 1e9
OP_LIMIT = 1e-3

SWEEP = (1e3, 1e10, 40)
FIT_BAND = (1e5, 1e10)
SUPPLY_HZ = 37e6
WEIGHT_LIMIT = 1e-3
SETTLE_BAND = 1e-3
FIT_ORDERS = range(2, 21)
FIT_TOLERANCE = 1e-5
FIT_ITERATIONS = 30

NUMBER = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


class LoopError(Exception):
    pass


# bench writer

def bench_modules():
    """The measure and the bench writer."""
    from . import benches, measure
    return measure, benches


# netlist

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple


@dataclass
class Netlist:
    lines: list
    start: int
    stop: int
    devices: list

    def nets(self):
        return {net for device in self.devices for net in device.nets}


def read_netlist(path):
    """The ringamp subcircuit of a schematic or extracted netlist, with its X devices."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LoopError(f"cannot read the netlist {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", "ringamp"]), None)
    if start is None:
        raise LoopError(f"{path} has no .subckt ringamp")
    stop = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if stop is None:
        raise LoopError(f"{path}: the ringamp subcircuit has no .ends")

    devices = []
    for line in lines[start + 1:stop]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 3:
            raise LoopError(f"{path}: cannot read the device line '{line}'")
        devices.append(Device(words[0], positional[-1].lower(), tuple(net.lower() for net in positional[:-1])))
    if not devices:
        raise LoopError(f"{path}: the ringamp subcircuit holds no devices")
    return Netlist(lines, start, stop, devices)


def exposed_nodes():
    return HELD + FREE + DEADZONE


def probe_copy(netlist, path):
    """Writes a copy in which CF's VOUT plate is a pin of its own and every probed node is a pin."""
    feedback = [device for device in netlist.devices
                if device.model.endswith("cap_mim_m3_1") and sorted(device.nets) == ["vg", "vout"]]
    if len(feedback) != 1:
        raise LoopError(f"found {len(feedback)} MIM capacitors between VG and VOUT where CF is exactly one")
    known = netlist.nets()
    missing = [node for node in exposed_nodes() if node not in known]
    if missing:
        raise LoopError(f"the netlist has no net {', '.join(missing)}")
    if PLATE in known:
        raise LoopError(f"the netlist already has a net {PLATE}")

    lines = list(netlist.lines)
    lines[netlist.start] = lines[netlist.start].rstrip() + " " + " ".join((PLATE,) + exposed_nodes())
    # The extraction also couples VOUT to VG by 13 fF of wiring beside CF. Left on VOUT it would be a
    # second feedback path that the probe does not open, and at tt it cut the measured loop gain from
    # 334 to 18, so its VOUT end moves to the plate with CF's.
    for index in range(netlist.start + 1, netlist.stop):
        words = lines[index].split()
        nodes = [word.lower() for word in words[1:3]]
        if words and (words[0] == feedback[0].name or (words[0][0] in "cC" and sorted(nodes) == ["vg", "vout"])):
            lines[index] = " ".join(PLATE if position in (1, 2) and word.lower() == "vout" else word
                                    for position, word in enumerate(words))
    path.write_text("\n".join(lines) + "\n")


def find_roles(kit, netlist):
    """Role -> [(device, Mos)] of every instance, finger or copy, that plays it."""
    found = {}
    for role, (kind, gate, channel) in ROLES.items():
        mos = kit.device(kind)
        model = f"sky130_fd_pr__{kind}"
        matches = [device for device in netlist.devices if device.model == model and len(device.nets) == 4
                   and device.nets[1] == gate and sorted((device.nets[0], device.nets[2])) == sorted(channel)]
        if not matches:
            raise LoopError(f"no {kind} with gate {gate.upper()} between "
                            f"{' and '.join(net.upper() for net in channel)} ({role.upper()})")
        found[role] = [(device, mos) for device in matches]
    return found


def vector(kit, device, mos, quantity):
    # kit.values names a device inside X<instance>, and ours sit inside XDUT
    return kit.values(f"dut.{device.name.lower()}", mos, quantity)[0].lower()


# ngspice

def header(kit, settings):
    return [*kit.models(settings), ".option seed=1", f".temp {settings['temp']}", f".param vdd={settings['vdd']}"]


def run(kit, folder, deck_name, text):
    """One ngspice run on one thread in its folder, its output kept as DECK.log."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", *kit.spiceinit()]
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    (folder / deck_name).write_text(text)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise LoopError("ngspice is not on PATH")
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk()))
    result = subprocess.run([ngspice, "-b", deck_name], cwd=folder, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    log = folder / f"{pathlib.Path(deck_name).stem}.log"
    log.write_text(output)
    if result.returncode != 0:
        raise LoopError(f"ngspice ended with {result.returncode} on {folder / deck_name}, see {log}")
    errors = [line.strip() for line in output.splitlines() if line.strip().lower().startswith("error")]
    if errors:
        raise LoopError(f"ngspice: {errors[0]} ({log})")
    return output


def printed(output, names, where):
    """The values of a print command's 'name = value' lines, every name asked for."""
    values = {}
    for line in output.splitlines():
        match = NUMBER.match(line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise LoopError(f"{where}: not a number: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise LoopError(f"{where} prints no {', '.join(missing[:3])}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise LoopError(f"{where}: {bad[0]} is {values[bad[0]]}")
    return values


def read_sweep(path, names, first, last):
    """Frequencies and complex columns, by vector name, of a wrdata file from an AC sweep."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise LoopError(f"{path} holds no sweep")
    heading = lines[0].lower().split()
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if heading != expected:
        raise LoopError(f"{path}: columns {' '.join(heading)} where {' '.join(expected)} were expected")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(expected):
            raise LoopError(f"{path}:{number}: {len(words)} values where {len(expected)} were expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number") from None
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise LoopError(f"{path}: a value is not finite")
    frequency = table[:, 0]
    if numpy.any(numpy.diff(frequency) <= 0):
        raise LoopError(f"{path}: the frequency does not increase")
    if not (math.isclose(frequency[0], first, rel_tol=1e-6) and math.isclose(frequency[-1], last, rel_tol=1e-6)):
        raise LoopError(f"{path} runs from {frequency[0]:g} to {frequency[-1]:g} Hz "
                        f"where {first:g} to {last:g} Hz was swept")
    columns = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}
    return frequency, columns


# transient

def transient(kit, corner, settings, netlist_path, folder):
    """The settle bench's cycles and one zero residue after them; every probed node just before EN falls."""
    _, settle_bench = bench_modules()
    measured = settle_bench.MEASURED + " 0"
    body = settle_bench.settle_deck(kit.name, measured=measured, probes=HELD + FREE)
    text = "\n".join([f"* ngloop transient at {corner}: the settle bench ending in a zero residue",
                      *header(kit, settings), f".include {pathlib.Path(netlist_path).resolve()}", body])
    run(kit, folder, "transient.spice", text)
    count = len(settle_bench.WARMUP.split()) + len(measured.split())
    return end_values(folder / "settle.dat", count)


def end_values(path, count):
    settle_measure, _ = bench_modules()
    try:
        data = settle_measure.read_data(path)
        found = settle_measure.cycles(data)
    except settle_measure.MeasureError as error:
        raise LoopError(str(error)) from None
    if len(found) != count:
        raise LoopError(f"{path} holds {len(found)} complete cycles where {count} were simulated")
    at = found[-1][2] - settle_measure.END_MARGIN
    values = {}
    for node in HELD + FREE + ("vout", "vin"):
        column = f"v({node})" if node in ("vout", "vin") else f"v(xdut.{node})"
        if column not in data:
            raise LoopError(f"{path} has no column {column}")
        values[node] = settle_measure.value_at(data["time"], data[column], at)
    return values


# operating point

def amplify_deck(kit, corner, settings, probe_path, ended, holders, control):
    _, settle_bench = bench_modules()
    pins = " ".join((PLATE,) + exposed_nodes())
    lines = [
        f"* ngloop amplify phase at {corner}, held at the transient's end",
        *header(kit, settings),
        f".include {probe_path.resolve()}",
        settle_bench.HEADER.format(amplify=settle_bench.AMPLIFY, resistor=settle_bench.reference_line(kit.name),
                                   vdd_source="{vdd}", powerdown=settle_bench.POWERDOWN),
        "VEN en 0 {vdd}",
        "VAZ az 0 0",
        f"VIN vin 0 DC {ended['vin']:.12g} AC 0",
        f"XDUT vdd vss vin vout vcm iref en az {pins} ringamp",
        "CL vout 0 1p",
        "",
        "* Tian's probe in the wire from VOUT to CF",
        f"VPROBE vout {PLATE} DC 0 AC 0",
        "IPROBE 0 vout DC 0 AC 0",
        "",
        "* held nodes",
        *holders,
        "",
        ".control",
        "set numdgt=12",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ideal_holders(ended):
    lines = []
    for node in HELD:
        lines.append(f"VH{node} {node} {node}_source DC 0")
        if node in OUTPUT_GATES:
            servo = f"{SERVO_GAIN:g}*(v(vout)-{ended['vout']:.12g})"
            lines.append(f"B{node}_hold {node}_source 0 V={ended[node]:.12g}+{servo}")
        else:
            lines.append(f"V{node}_hold {node}_source 0 DC {ended[node]:.12g}")
    return lines


def resistive_holders(ideal):
    lines = [
        "Bvout_in vout_in 0 V=v(vout)",
        f"Rvout_filter vout_in vout_low {FILTER_SECONDS:g}",
        "Cvout_filter vout_low 0 1",
    ]
    for node in HELD:
        # the node sent i(vh) into its ideal source, so through the resistor its source sits i R below it
        source = f"{ideal[f'v({node})'] - ideal[f'i(vh{node})'] * HOLD_OHMS:.12g}"
        if node in OUTPUT_GATES:
            source += f"+{SERVO_GAIN:g}*(v(vout_low)-{ideal['v(vout)']:.12g})"
        lines.append(f"B{node}_hold {node}_source 0 V={source}")
        lines.append(f"R{node}_hold {node} {node}_source {HOLD_OHMS:g}")
    return lines


def node_names():
    return exposed_nodes() + ("vout",)


def ideal_point(kit, corner, settings, probe_path, ended, folder):
    """The DC point with every held node on an ideal source, and what each node sends into it."""
    names = [f"v({node})" for node in node_names()] + [f"i(vh{node})" for node in HELD]
    control = ["op", "print " + " ".join(names)]
    text = amplify_deck(kit, corner, settings, probe_path, ended, ideal_holders(ended), control)
    return printed(run(kit, folder, "ideal.spice", text), names, folder / "ideal.log")


def operating_point(kit, corner, settings, probe_path, ended, ideal, roles, folder):
    """The DC point behind the resistors: node voltages, sources, and id and gm of every role's devices."""
    names = [f"v({node})" for node in node_names()] + [f"v({node}_source)" for node in HELD]
    names += [vector(kit, device, mos, quantity) for matches in roles.values() for device, mos in matches
              for quantity in ("id", "gm")]
    control = ["op", "print " + " ".join(names)]
    text = amplify_deck(kit, corner, settings, probe_path, ended, resistive_holders(ideal), control)
    return printed(run(kit, folder, "operating.spice", text), names, folder / "operating.log")


def check_operating_point(values, ended, limit=OP_LIMIT):
    """(node, offset) of the probed node furthest from its transient value; raises past the limit."""
    offsets = {node: values[f"v({node})"] - ended[node] for node in HELD + FREE + ("vout",)
               if node not in BIAS_LINES}
    node = max(sorted(offsets), key=lambda name: abs(offsets[name]))
    if abs(offsets[node]) > limit:
        raise LoopError(f"the operating point moved: {node.upper()} is {offsets[node] * 1e3:+.3f} mV from its "
                        f"transient value ({values[f'v({node})']:.6f} V against {ended[node]:.6f} V)")
    return node, offsets[node]


# AC

def sweeps(kit, corner, settings, probe_path, ended, ideal, folder):
    """Closed loop VIN to VOUT, VDD to VOUT at SUPPLY_HZ, and the loop gain from Tian's two injections."""
    start, stop, points = SWEEP
    sweep = f"ac dec {points} {start:g} {stop:g}"
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "alter vin acmag=1",
        sweep,
        "wrdata closed.dat v(vout)",
        "alter vin acmag=0",
        "alter vdd acmag=1",
        f"ac lin 1 {SUPPLY_HZ:g} {SUPPLY_HZ:g}",
        "wrdata supply.dat v(vout)",
        "alter vdd acmag=0",
        "alter vprobe acmag=1",
        sweep,
        "wrdata voltage.dat v(vout) i(vprobe)",
        "alter vprobe acmag=0",
        "alter iprobe acmag=1",
        sweep,
        "wrdata current.dat v(vout) i(vprobe)",
    ]
    text = amplify_deck(kit, corner, settings, probe_path, ended, resistive_holders(ideal), control)
    run(kit, folder, "sweeps.spice", text)
    frequency, closed = read_sweep(folder / "closed.dat", ["v(vout)"], start, stop)
    _, supply = read_sweep(folder / "supply.dat", ["v(vout)"], SUPPLY_HZ, SUPPLY_HZ)
    injected = [read_sweep(folder / name, ["v(vout)", "i(vprobe)"], start, stop)
                for name in ("voltage.dat", "current.dat")]
    if any(not numpy.array_equal(frequency, other) for other, _ in injected):
        raise LoopError(f"the sweeps in {folder} have different frequencies")
    (_, voltage), (_, current) = injected
    loop = tian(voltage["v(vout)"], voltage["i(vprobe)"], current["v(vout)"], current["i(vprobe)"])
    return frequency, closed["v(vout)"], abs(supply["v(vout)"][0]), loop


def tian(voltage_v, voltage_i, current_v, current_i):
    """Loop gain from a series voltage and a shunt current injection (Tian et al., 2001)."""
    both = 2 * (voltage_i * current_v - voltage_v * current_i) + voltage_v + current_i
    return both / (1 - both)


def loop_figures(frequency, loop):
    """|T| at the first frequency, the unity crossing and the phase margin there."""
    magnitude = numpy.abs(loop)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    if abs(phase[0]) > 45:
        raise LoopError(f"the loop gain's phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, "
                        "so the feedback is not negative")
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz")
    falls = [index for index in range(1, len(frequency)) if magnitude[index - 1] > 1 >= magnitude[index]]
    rises = [index for index in range(1, len(frequency)) if magnitude[index - 1] <= 1 < magnitude[index]]
    if not falls:
        raise LoopError(f"the loop gain does not fall to one by {frequency[-1]:g} Hz")
    if len(falls) + len(rises) > 1:
        raise LoopError("the loop gain crosses one more than once, near "
                        + ", ".join(f"{frequency[index]:.4g} Hz" for index in sorted(falls + rises)))

    index = falls[0]
    share = math.log(magnitude[index - 1]) / math.log(magnitude[index - 1] / magnitude[index])
    crossover = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
    margin = 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
    return {"loop_gain": float(magnitude[0]), "loop_gain_hz": float(frequency[0]),
            "crossover_hz": float(crossover), "phase_margin_deg": float(margin)}


# vector fitting

def upper(poles):
    """Real poles, and complex poles once with their positive imaginary part."""
    return [pole for pole in poles if pole.imag >= 0]


def basis(s, poles):
    columns = []
    for pole in upper(poles):
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return numpy.array(columns).T


def state_matrices(poles):
    blocks = upper(poles)
    size = sum(1 if pole.imag == 0 else 2 for pole in blocks)
    matrix = numpy.zeros((size, size))
    column = numpy.zeros(size)
    index = 0
    for pole in blocks:
        if pole.imag == 0:
            matrix[index, index] = pole.real
            column[index] = 1
            index += 1
        else:
            matrix[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            column[index:index + 2] = [2, 0]
            index += 2
    return matrix, column


def least_squares(rows, right):
    norms = numpy.linalg.norm(rows, axis=0)
    norms[norms == 0] = 1
    return numpy.linalg.lstsq(rows / norms, right, rcond=None)[0] / norms


def real_rows(rows):
    return numpy.vstack([rows.real, rows.imag])


def relocate(s, response, weight, poles):
    """One step of relaxed vector fitting: the zeros of the fitted weighting function become the poles."""
    phi = basis(s, poles)
    count, order = phi.shape
    rows = numpy.hstack([phi, numpy.ones((count, 1)), -response[:, None] * phi, -response[:, None]])
    rows = real_rows(rows * weight[:, None])
    scale = numpy.linalg.norm(weight * response) / count
    relaxation = numpy.concatenate([numpy.zeros(order + 1), phi.real.sum(axis=0), [count]]) * scale
    right = numpy.concatenate([numpy.zeros(2 * count), [count * scale]])
    solution = least_squares(numpy.vstack([rows, relaxation]), right)
    sigma_residues = solution[order + 1:2 * order + 1]
    sigma_constant = solution[-1]
    if abs(sigma_constant) < 1e-8:
        sigma_constant = math.copysign(1e-8, sigma_constant)
    matrix, column = state_matrices(poles)
    moved = numpy.linalg.eigvals(matrix - numpy.outer(column, sigma_residues) / sigma_constant)
    # unstable poles are mirrored into the left half plane
    moved = numpy.where(moved.real > 0, -moved.real + 1j * moved.imag, moved)
    return numpy.sort_complex(moved)


def residues(s, response, weight, poles):
    """(pole, residue) for every pole, conjugates included, and the constant term."""
    phi = basis(s, poles)
    rows = real_rows(numpy.hstack([phi, numpy.ones((len(s), 1))]) * weight[:, None])
    solution = least_squares(rows, real_rows((response * weight)[:, None])[:, 0])
    terms = []
    index = 0
    for pole in upper(poles):
        if pole.imag == 0:
            terms.append((complex(pole.real), complex(solution[index])))
            index += 1
        else:
            residue = complex(solution[index], solution[index + 1])
            terms += [(complex(pole), residue), (complex(pole).conjugate(), residue.conjugate())]
            index += 2
    return terms, float(solution[-1])


def starting_poles(frequency, order):
    low, high = 2 * math.pi * frequency[0], 2 * math.pi * frequency[-1]
    poles = []
    for beta in numpy.geomspace(low, high, order // 2):
        poles += [complex(-beta / 100, beta), complex(-beta / 100, -beta)]
    if order % 2:
        poles.append(complex(-math.sqrt(low * high), 0))
    return numpy.array(poles)


@dataclass
class Fit:
    terms: list
    constant: float
    error: float = 0.0

    def poles(self):
        return [pole for pole, _ in self.terms]

    def response(self, s):
        return self.constant + sum(residue / (s - pole) for pole, residue in self.terms)

    def final(self):
        return (self.constant - sum(residue / pole for pole, residue in self.terms)).real


def fit_order(frequency, response, order, iterations=FIT_ITERATIONS):
    s = 2j * math.pi * frequency
    weight = 1 / numpy.abs(response)
    poles = starting_poles(frequency, order)
    for _ in range(iterations):
        poles = relocate(s, response, weight, poles)
    model = Fit(*residues(s, response, weight, poles))
    model.error = float(numpy.sqrt(numpy.mean(numpy.abs(model.response(s) / response - 1) ** 2)))
    return model


def fit(frequency, response, orders=FIT_ORDERS, tolerance=FIT_TOLERANCE):
    """The lowest order whose rms relative error is within the tolerance."""
    errors = []
    for order in orders:
        model = fit_order(frequency, response, order)
        if model.error <= tolerance:
            return model
        errors.append(model.error)
    raise LoopError(f"no fit of order {orders[0]} to {orders[-1]} comes within {tolerance:g}, "
                    f"the least error being {min(errors):.3g}")


def weights(model):
    """(pole, amplitude of its term in the step response over the final value), each pair once."""
    final = model.final()
    if final == 0:
        raise LoopError("the fitted model's final value is zero")
    found = []
    for pole, residue in model.terms:
        if pole.imag >= 0:
            amplitude = abs(residue / pole) * (2 if pole.imag > 0 else 1)
            found.append((pole, amplitude / abs(final)))
    return found


def settling_poles(model, lowest_hz, limit=WEIGHT_LIMIT):
    """The final settling pair, least |Re p| among weighted pairs, and the weighted real poles slower than it."""
    weighted = [pole for pole, weight in weights(model) if weight > limit]
    below = [pole for pole in weighted if abs(pole) < 2 * math.pi * lowest_hz]
    if below:
        raise LoopError(f"the fit puts a weighted pole at {abs(below[0]) / (2 * math.pi):.3g} Hz, "
                        f"below the {lowest_hz:g} Hz it was fitted from")
    pairs = [pole for pole in weighted if pole.imag > 0]
    if not pairs:
        raise LoopError(f"the fit has no complex pair weighing more than {limit:g}")
    pair = min(pairs, key=lambda pole: abs(pole.real))
    slower = sorted((pole for pole in weighted if pole.imag == 0 and abs(pole.real) < abs(pair.real)), key=abs)
    return pair, slower


def step_error(model, times):
    """The fitted step response less its final value."""
    total = numpy.zeros(len(times))
    for pole, residue in model.terms:
        total += ((residue / pole) * numpy.exp(pole * times)).real
    return total


def settling_time(model, band=SETTLE_BAND, points=20001):
    """The last time the fitted step response is further than band times its final value from it."""
    if any(pole.real >= 0 for pole in model.poles()):
        raise LoopError("the fitted model has a pole in the right half plane")
    limit = band * abs(model.final())

    def envelope(at):
        return sum(abs(residue / pole) * math.exp(pole.real * at) for pole, residue in model.terms)

    # past this time the envelopes together stay inside the band
    stop = 1 / min(abs(pole.real) for pole in model.poles())
    for _ in range(100):
        if envelope(stop) <= limit:
            break
        stop *= 2
    else:
        raise LoopError("the fitted step response does not settle")

    times = numpy.linspace(0, stop, points)
    outside = numpy.nonzero(numpy.abs(step_error(model, times)) > limit)[0]
    if len(outside) == 0:
        return 0.0
    early, late = times[outside[-1]], times[outside[-1] + 1]
    for _ in range(60):
        middle = (early + late) / 2
        if abs(step_error(model, numpy.array([middle]))[0]) > limit:
            early = middle
        else:
            late = middle
    return late


def pole_figures(frequency, closed):
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if band.sum() < 20:
        raise LoopError("the closed-loop sweep holds fewer than 20 points in the fit band")
    model = fit(frequency[band], closed[band])
    pair, slower = settling_poles(model, FIT_BAND[0])
    return {
        "fit_order": len(model.terms),
        "fit_error": model.error,
        "poles": [[pole.real, pole.imag] for pole in model.poles()],
        "closed_gain": model.final(),
        "pair_hz": abs(pair) / (2 * math.pi),
        "zeta": -pair.real / abs(pair),
        "settle_ns": settling_time(model) * 1e9,
        "slow_real_hz": [abs(pole) / (2 * math.pi) for pole in slower],
    }


# one corner

def device_figures(kit, values, roles):
    def total(role, quantity):
        return sum(values[vector(kit, device, mos, quantity)] for device, mos in roles[role])

    figures = {
        "stage1_ua": abs(total("menp1", "id")) * 1e6,
        "stage2_ua": abs(total("menp2", "id")) * 1e6,
        "output_ua": abs(total("menpo", "id")) * 1e6,
        "gm1_us": (total("m1p", "gm") + total("m1n", "gm")) * 1e6,
    }
    for role in ("mps", "mns", "mpl", "mnl"):
        figures[f"gm_{role}_us"] = total(role, "gm") * 1e6
    figures["gm3_us"] = sum(figures[f"gm_{role}_us"] for role in ("mps", "mns", "mpl", "mnl"))
    figures["vdz_n_mv"] = (values["v(vgr)"] - values["v(vbng)"]) * 1e3
    figures["vdz_p_mv"] = (values["v(vbpg)"] - values["v(vgp)"]) * 1e3
    return figures


def measure(kit, corner, settings, netlist_path, folder):
    """Every figure of one corner, also written to FOLDER/figures.json."""
    began = time.monotonic()
    folder = pathlib.Path(folder)
    netlist = read_netlist(netlist_path)
    roles = find_roles(kit, netlist)
    folder.mkdir(parents=True, exist_ok=True)
    probe_path = folder / "ringamp_probe.spice"
    probe_copy(netlist, probe_path)

    ended = transient(kit, corner, settings, netlist_path, folder)
    ideal = ideal_point(kit, corner, settings, probe_path, ended, folder)
    values = operating_point(kit, corner, settings, probe_path, ended, ideal, roles, folder)
    node, offset = check_operating_point(values, ended)
    frequency, closed, supply, loop = sweeps(kit, corner, settings, probe_path, ended, ideal, folder)

    figures = {"corner": corner, "netlist": str(netlist_path)}
    figures.update(device_figures(kit, values, roles))
    figures.update(loop_figures(frequency, loop))
    figures.update(pole_figures(frequency, closed))
    figures["supply_vv"] = float(supply)
    figures["op_node"] = node
    figures["op_offset_mv"] = offset * 1e3
    figures["bias_offset_mv"] = max((values[f"v({name})"] - ended[name] for name in BIAS_LINES), key=abs) * 1e3
    figures["hold_source_v"] = max(abs(values[f"v({name}_source)"] - ended[name]) for name in HELD)
    figures["seconds"] = time.monotonic() - began
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


# command

COLUMNS = (
    ("corner", "corner", 1, "{}"),
    ("I1 uA", "stage1_ua", 1, "{:.1f}"),
    ("I2 uA", "stage2_ua", 1, "{:.1f}"),
    ("Iq uA", "output_ua", 1, "{:.2f}"),
    ("gm1 mS", "gm1_us", 1e-3, "{:.3f}"),
    ("gm MPS uS", "gm_mps_us", 1, "{:.1f}"),
    ("gm MNS uS", "gm_mns_us", 1, "{:.1f}"),
    ("gm MPL uS", "gm_mpl_us", 1, "{:.2f}"),
    ("gm MNL uS", "gm_mnl_us", 1, "{:.2f}"),
    ("gm3 uS", "gm3_us", 1, "{:.1f}"),
    ("VDZ N mV", "vdz_n_mv", 1, "{:.1f}"),
    ("VDZ P mV", "vdz_p_mv", 1, "{:.1f}"),
    ("T at 1 kHz", "loop_gain", 1, "{:.0f}"),
    ("crossover MHz", "crossover_hz", 1e-6, "{:.1f}"),
    ("PM deg", "phase_margin_deg", 1, "{:.1f}"),
    ("pair MHz", "pair_hz", 1e-6, "{:.1f}"),
    ("zeta", "zeta", 1, "{:.3f}"),
    ("settling ns", "settle_ns", 1, "{:.2f}"),
    ("slower real MHz", "slow_real_hz", 1e-6, "{:.1f}"),
    ("VOUT/VDD 37 MHz", "supply_vv", 1, "{:.3f}"),
    ("op offset mV", "op_offset_mv", 1, "{:+.3f}"),
    ("op node", "op_node", 1, "{}"),
    ("s", "seconds", 1, "{:.0f}"),
)


def row(figures):
    cells = []
    for _, key, scale, form in COLUMNS:
        value = figures[key]
        if isinstance(value, list):
            cells.append(" ".join(form.format(item * scale) for item in value) or "-")
        elif isinstance(value, str):
            cells.append(form.format(value.upper() if key == "op_node" else value))
        else:
            cells.append(form.format(value * scale))
    return "| " + " | ".join(cells) + " |"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ringsize.ngloop", description=__doc__)
    parser.add_argument("--netlist", required=True, help="filled schematic or extracted netlist of ringamp")
    parser.add_argument("--corner", action="append", required=True, help="a corner of signoff/*_KIT.limits.toml")
    parser.add_argument("--out", required=True, help="folder that receives one run folder per corner")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", default=".", help="the project, for its signoff limits files")
    args = parser.parse_args(argv)
    try:
        kit = kits.kit(args.kit)
        known = kits.corners(args.root, kit.name)
        unknown = [name for name in args.corner if name not in known]
        if unknown:
            raise LoopError(f"kit {kit.name} has no corner {', '.join(unknown)}")
        if not pathlib.Path(args.netlist).is_file():
            raise LoopError(f"the netlist {args.netlist} is missing")
        print("| " + " | ".join(title for title, _, _, _ in COLUMNS) + " |")
        print("|" + "---|" * len(COLUMNS))
        for name in args.corner:
            print(row(measure(kit, name, known[name], args.netlist, pathlib.Path(args.out) / name)), flush=True)
    except (LoopError, kits.KitError) as error:
        print(f"ngloop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
