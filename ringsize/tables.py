"""Measures the MOS and bipolar tables of one kit with ngspice, one deck and one thread per corner."""
import concurrent.futures
import os
import pathlib
import shutil
import subprocess
import tempfile
import time

import numpy

from .kits import QUANTITIES, KitError
from .lookup import TableError

VGS_STEP = 0.025
# VDS in three sweeps: fine steps where a switch sits, through triode and the knee, coarse ones in
# saturation
VDS_SEGMENTS = ((0.01, 0.04, 0.01), (0.05, 0.3, 0.05), (0.4, None, 0.1))
VDS_FIRST = VDS_SEGMENTS[0][0]
# a stage PMOS on an internal rail sits up to about 0.6 V above its bulk, and the weak half of a
# transmission gate up to a threshold from the far rail
VSB_STEPS = (0.0, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.6, 2.0)
LOG_CURRENT = (-8.0, -4.0, 0.05)
TEMPERATURES = (-40.0, -20.0, 0.0, 27.0, 50.0, 85.0, 125.0)
PASSIVE_VOLTS = 0.1
CHUNK = 60
PASSIVE_HERTZ = 1e6


def vds_segments(kit):
    """(first, last, step) of each VDS sweep, the last reaching the kit's vmax."""
    found = []
    for first, last, step in VDS_SEGMENTS:
        if last is None:
            last = first + step * numpy.ceil((kit.vmax - first) / step - 1e-9)
        found.append((first, round(float(last), 6), step))
    return found


def vds_grid(kit):
    return numpy.concatenate([grid(*segment) for segment in vds_segments(kit)])


def vsb_grid(kit):
    steps = [value for value in VSB_STEPS if value < kit.vmax - 1e-9]
    return numpy.array(steps + [kit.vmax])


def grid(first, last, step):
    """first, first + step, ... up to last, never beyond it."""
    count = int(numpy.floor((last - first) / step + 1e-9)) + 1
    return numpy.round(first + step * numpy.arange(count), 6)


def instances(kit):
    """(instance name, device, length) of every MOS in the deck."""
    found = []
    for index, mos in enumerate(kit.mos):
        for number, length in enumerate(mos.lengths):
            found.append((f"m{index}l{number}", mos, length))
    return found


def width_instances(kit):
    """(instance name, device, length, width) of every MOS in the width deck."""
    found = []
    for index, mos in enumerate(kit.mos):
        for number, length in enumerate(mos.lengths):
            for step, width in enumerate(kit.widths):
                found.append((f"w{index}l{number}x{step}", mos, length, width))
    return found


def width_deck(kit, corner, settings):
    """Every device at each finger width of the kit, at VSB = 0, on every other VGS of the tables."""
    vgs = grid(0.0, kit.vmax, 2 * VGS_STEP)
    lines = [f"* ringsize tables: {kit.name} {corner}, widths", *kit.models(settings), f".temp {settings['temp']}", "",
             "VG g 0 0", f"VD d 0 {VDS_FIRST}", "EGP gp 0 g 0 -1", "EDP dp 0 d 0 -1"]
    values = []
    for instance, mos, length, width in width_instances(kit):
        nodes = "d g 0 0" if mos.polarity > 0 else "dp gp 0 0"
        lines.append(kit.mos_line(instance, nodes, mos, length, width))
        for quantity in QUANTITIES:
            values += kit.values(instance, mos, quantity)
    # ngspice drops what follows a few thousand characters of a control line, so the vectors are
    # saved and written in chunks
    chunks = [values[start:start + CHUNK] for start in range(0, len(values), CHUNK)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "save v(g) v(d)"]
    lines += ["save " + " ".join(chunk) for chunk in chunks]
    for part, (first, last, step) in enumerate(vds_segments(kit)):
        lines.append(f"dc VG {vgs[0]} {vgs[-1]} {2 * VGS_STEP} VD {first} {last} {step}")
        lines += [f"wrdata width_{part}_{number}.dat v(g) v(d) " + " ".join(chunk)
                  for number, chunk in enumerate(chunks)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), values


def passives(kit):
    """(passive, width, length) of every resistor and every capacitor in the deck."""
    resistors = [(passive, width, length) for passive in kit.resistors
                 for width in passive.widths for length in passive.lengths]
    capacitors = [(passive, width, length) for passive in kit.capacitors
                  for width in passive.widths for length in passive.lengths]
    return resistors, capacitors


def passive_values(folder, kit):
    """Resistance (ohm) and capacitance (F) of every passive in the deck, in deck order."""
    resistors, capacitors = passives(kit)
    found = {}
    if resistors:
        rows = read_columns(folder / "res.dat", [f"i(VR{index})" for index in range(len(resistors))])
        if rows.shape[0] != 1:
            raise TableError(f"{folder}/res.dat holds {rows.shape[0]} rows, not one operating point")
        found["resistor"] = [PASSIVE_VOLTS / abs(current) for current in rows[0]]
    if capacitors:
        names = []
        for index in range(len(capacitors)):
            names += [f"i(VC{index})", f"i(VC{index})"]
        rows = read_columns(folder / "cap.dat", names)
        if rows.shape[0] != 1:
            raise TableError(f"{folder}/cap.dat holds {rows.shape[0]} rows, not one frequency")
        # the columns pair up as real and imaginary parts of each current
        found["capacitor"] = [abs(rows[0][2 * index + 1]) / (2 * numpy.pi * PASSIVE_HERTZ)
                              for index in range(len(capacitors))]
    for kind, values in found.items():
        if not all(numpy.isfinite(value) and value > 0 for value in values):
            raise TableError(f"{folder}: a {kind} value is not a positive number")
    return found


def deck(kit, corner, settings):
    vgs = grid(0.0, kit.vmax, VGS_STEP)
    lines = [f"* ringsize tables: {kit.name} {corner}", *kit.models(settings),
             f".temp {settings['temp']}", ""]
    lines += [
        "* NMOS from g, d and b; PMOS from their negatives, with the source on ground",
        "VG g 0 0", f"VD d 0 {VDS_FIRST}", "VB b 0 0",
        "EGP gp 0 g 0 -1", "EDP dp 0 d 0 -1", "EBP bp 0 b 0 -1",
    ]
    values = []
    for instance, mos, length in instances(kit):
        nodes = "d g 0 b" if mos.polarity > 0 else "dp gp 0 bp"
        lines.append(kit.mos_line(instance, nodes, mos, length))
        for quantity in QUANTITIES:
            values += kit.values(instance, mos, quantity)
    resistors, capacitors = passives(kit)
    currents = [f"i(VR{index})" for index in range(len(resistors))] + [f"i(VC{index})" for index in range(len(capacitors))]
    lines += ["", "* resistors across 0.1 V and capacitors driven in AC"]
    for index, (passive, width, length) in enumerate(resistors):
        lines += [f"VR{index} r{index} 0 {PASSIVE_VOLTS}", kit.resistor_line(index, f"r{index}", "0", passive, width, length)]
    for index, (passive, width, length) in enumerate(capacitors):
        lines += [f"VC{index} c{index} 0 dc 0 ac 1", kit.capacitor_line(index, f"c{index}", "0", passive, width, length)]
    lines += [
        "",
        "* bipolar fed with 10^v(x) A",
        "VX x 0 -6",
        "BQ 0 e I=pow(10, v(x))",
        *kit.bipolar_lines("e", settings),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(g) v(d) v(x) v(e) " + " ".join(values + currents),
    ]
    for index, vsb in enumerate(vsb_grid(kit)):
        lines.append(f"alter VB dc={-vsb}")
        for part, (first, last, step) in enumerate(vds_segments(kit)):
            lines += [
                f"dc VG {vgs[0]} {vgs[-1]} {VGS_STEP} VD {first} {last} {step}",
                f"wrdata mos{index}_{part}.dat v(g) v(d) " + " ".join(values),
            ]
    # passives at the corner's own temperature, before the bipolar sweeps change it
    if resistors:
        lines += ["op", "wrdata res.dat " + " ".join(f"i(VR{index})" for index in range(len(resistors)))]
    if capacitors:
        lines += [f"ac lin 1 {PASSIVE_HERTZ} {PASSIVE_HERTZ}",
                  "wrdata cap.dat " + " ".join(f"i(VC{index})" for index in range(len(capacitors)))]
    first, last, step = LOG_CURRENT
    for index, temperature in enumerate(TEMPERATURES):
        lines += [
            f"option temp={temperature}",
            f"dc VX {first} {last} {step}",
            f"wrdata bjt{index}.dat v(x) v(e)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), values


def read_columns(path, expected):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"ngspice wrote no {path}: {error.strerror}") from None
    names = lines[0].split() if lines else []
    if names[1:] != expected:
        raise TableError(f"{path}: columns {names[1:4]}... where {expected[:3]}... were expected")
    try:
        rows = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise TableError(f"{path}: a value is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise TableError(f"{path}: ragged rows")
    return rows[:, 1:]


def measure_corner(kit, corner, settings, folder):
    """Runs one corner's deck; returns {device: arrays} and the bipolar arrays."""
    text, values = deck(kit, corner, settings)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    width_text, width_values = width_deck(kit, corner, settings)
    (folder / "width.sp").write_text(width_text)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *kit.spiceinit()]) + "\n")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TableError("ngspice is not on PATH")
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk()))
    for name, log in (("deck.sp", "ngspice.out"), ("width.sp", "width.out")):
        result = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True, env=environment)
        (folder / log).write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise TableError(f"ngspice failed at {corner}, see {folder / log}")

    vgs = grid(0.0, kit.vmax, VGS_STEP)
    vds = vds_grid(kit)
    planes = []
    for index in range(len(vsb_grid(kit))):
        parts = []
        for part, segment in enumerate(vds_segments(kit)):
            path = folder / f"mos{index}_{part}.dat"
            rows = read_columns(path, ["v(g)", "v(d)", *values])
            shape = (len(grid(*segment)), len(vgs))
            if rows.shape[0] != shape[0] * shape[1]:
                raise TableError(f"{path} holds {rows.shape[0]} points, not {shape[0] * shape[1]}")
            parts.append(rows.reshape(shape[0], shape[1], -1))
        sweep = numpy.concatenate(parts)
        if not (numpy.allclose(sweep[0, :, 0], vgs, atol=1e-6) and numpy.allclose(sweep[:, 0, 1], vds, atol=1e-6)):
            raise TableError(f"{folder}/mos{index}_*.dat do not hold the expected VGS and VDS grid")
        planes.append(sweep[:, :, 2:])
    data = numpy.stack(planes)
    devices = {}
    column = 0
    for instance, mos, length in instances(kit):
        entry = devices.setdefault(mos.name, {"lengths": [], **{q: [] for q in QUANTITIES}})
        entry["lengths"].append(length)
        for quantity in QUANTITIES:
            parts = len(kit.values(instance, mos, quantity))
            # magnitudes, summed over the parts (intrinsic and overlap), so that NMOS and PMOS read alike
            entry[quantity].append(numpy.abs(data[:, :, :, column:column + parts]).sum(axis=3))
            column += parts

    currents = grid(*LOG_CURRENT)
    vbe = []
    for index in range(len(TEMPERATURES)):
        rows = read_columns(folder / f"bjt{index}.dat", ["v(x)", "v(e)"])
        if rows.shape[0] != len(currents) or not numpy.allclose(rows[:, 0], currents, atol=1e-6):
            raise TableError(f"{folder}/bjt{index}.dat does not hold the expected current grid")
        vbe.append(rows[:, 1])
    ratios = width_ratios(kit, folder, width_values, vgs, vds)
    return devices, numpy.array(vbe), vgs, vds, passive_values(folder, kit), ratios


def width_ratios(kit, folder, values, vgs, vds):
    """device -> array [width, length, quantity, VDS, VGS] of each quantity per um over its value at the
    table's own width, at VSB = 0. The ratios are measured on every other VGS and interpolated."""
    coarse = grid(0.0, kit.vmax, 2 * VGS_STEP)
    parts = []
    chunks = [values[start:start + CHUNK] for start in range(0, len(values), CHUNK)]
    for part, segment in enumerate(vds_segments(kit)):
        shape = (len(grid(*segment)), len(coarse))
        columns = []
        for number, chunk in enumerate(chunks):
            path = folder / f"width_{part}_{number}.dat"
            rows = read_columns(path, ["v(g)", "v(d)", *chunk])
            if rows.shape[0] != shape[0] * shape[1]:
                raise TableError(f"{path} holds {rows.shape[0]} points, not {shape[0] * shape[1]}")
            columns.append(rows if number == 0 else rows[:, 2:])
        parts.append(numpy.concatenate(columns, axis=1).reshape(shape[0], shape[1], -1))
    sweep = numpy.concatenate(parts)
    if not (numpy.allclose(sweep[0, :, 0], coarse, atol=1e-6) and numpy.allclose(sweep[:, 0, 1], vds, atol=1e-6)):
        raise TableError(f"{folder}/width_*.dat do not hold the expected VGS and VDS grid")
    data = sweep[:, :, 2:]
    found = {}
    column = 0
    for instance, mos, length, width in width_instances(kit):
        per_width = []
        for quantity in QUANTITIES:
            parts_count = len(kit.values(instance, mos, quantity))
            per_width.append(numpy.abs(data[:, :, column:column + parts_count]).sum(axis=2) / width)
            column += parts_count
        found.setdefault(mos.name, {}).setdefault(length, []).append(numpy.stack(per_width))
    ratios = {}
    for mos in kit.mos:
        if mos.width not in kit.widths:
            raise TableError(f"kit {kit.name}: the table width {mos.width} of {mos.name} is not among its widths")
        base = kit.widths.index(mos.width)
        per_length = []
        for length in mos.lengths:
            stack = numpy.stack(found[mos.name][length])
            ratio = stack / numpy.maximum(stack[base], 1e-30)
            fine = numpy.empty(ratio.shape[:-1] + (len(vgs),))
            for index in numpy.ndindex(ratio.shape[:-1]):
                fine[index] = numpy.interp(vgs, coarse, ratio[index])
            per_length.append(fine)
        ratios[mos.name] = numpy.stack(per_length, axis=1).astype(numpy.float32)
    return ratios


def save(path, **arrays):
    # written beside the target and renamed, so that a failed run leaves no table behind
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".npz")
    os.close(handle)
    try:
        numpy.savez_compressed(temporary, **arrays)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def build(kit, corners, out, jobs):
    """Measures every corner, then writes DEVICE_CORNER.npz for each MOS device and the bipolar."""
    if not corners:
        raise KitError("no corner to measure")
    started = time.monotonic()
    folder = pathlib.Path(out) / kit.name
    work = folder / "work"
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        runs = {name: pool.submit(measure_corner, kit, name, settings, work / name)
                for name, settings in sorted(corners.items())}
        results = {name: run.result() for name, run in runs.items()}
    written = []
    resistors, capacitors = passives(kit)
    for name, (devices, vbe, vgs, vds, values, ratios) in results.items():
        process, temp = corners[name]["process"], corners[name]["temp"]
        for mos in kit.mos:
            entry = devices[mos.name]
            arrays = {quantity: numpy.stack(entry[quantity]) for quantity in QUANTITIES}
            path = folder / f"{mos.name}_{name}.npz"
            save(path, kind="mos", kit=kit.name, device=mos.name, corner=name, process=process,
                 temp=temp, width=mos.width, polarity=mos.polarity, length=numpy.array(entry["lengths"]),
                 vsb=vsb_grid(kit), vds=vds, vgs=vgs, widths=numpy.array(kit.widths),
                 width_ratio=ratios[mos.name], **arrays)
            written.append(path)
        for kind, members in (("resistor", resistors), ("capacitor", capacitors)):
            for passive in {member[0] for member in members}:
                chosen = [index for index, member in enumerate(members) if member[0] == passive]
                measured = numpy.array([values[kind][index] for index in chosen])
                path = folder / f"{passive.name}_{name}.npz"
                save(path, kind=kind, kit=kit.name, device=passive.name, corner=name, process=process, temp=temp,
                     width=numpy.array(passive.widths), length=numpy.array(passive.lengths),
                     value=measured.reshape(len(passive.widths), len(passive.lengths)))
                written.append(path)
        path = folder / f"{kit.bipolar}_{name}.npz"
        save(path, kind="bipolar", kit=kit.name, device=kit.bipolar, corner=name, process=process,
             temperature=numpy.array(TEMPERATURES), log_current=grid(*LOG_CURRENT), vbe=vbe)
        written.append(path)
    return written, time.monotonic() - started
