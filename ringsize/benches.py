"""Writes the ring amplifier's settle, wake, residue and supply benches from their patterns."""
import argparse
import decimal
import pathlib
import subprocess
import sys

from . import kits
from .measure import GAIN, SYMBOLS, MeasureError, missing_histories, read_supply, seconds, sized_step

# The warm-up count comes from the recorded run at ss_cold in doc/ringamp_sky130_notes.md: the
# smallest count after which two more cycles change no error_pct by more than 0.005 %, plus two.
WARMUP = "+ - - - - - -"
MEASURED = "+ + + + + - - 0 + - + 0 -"
LINE = "+ 0 - - 0 +"
WAKES = "10u - 10u + 1m - 1m +"
RESIDUES = "- +0.02 - +0.05 - +0.1 - +0.2 + -0.02 + -0.05 + -0.1 + -0.2"
SUPPLY = "10m 37meg"
AMPLIFY = "40n"
POWERDOWN = "10n"
# the settle pattern again after the power-downs that an ADC keeps between conversions
LONG_POWERDOWNS = ("45n", "500n")

def reference_line(kit_name):
    """The bench's reference resistor, of the kit's deadzone type, from the kit's own reference."""
    kit = kits.kit(kit_name)
    name, width, length, _ = kit.reference
    return kit.resistor_line("REF", "r06", "rsense", kit.passive(name), width, length)


# the kits whose benches are written; the SG13G2 amplifier has no bench yet
BENCH_KITS = ("sky130",)

HEADER = """\
.param tstart=15n tpd={powerdown} taz=15n tamp={amplify} tvin=1n tret=5n
.param tcyc={{tpd+taz+tamp}} vcm={{vdd/2}} dvin=0.1

VDD vdd 0 {vdd_source}
VSS vss 0 0
VCM vcm 0 {{vcm}}

* reference current: 0.6 V across a resistor of RDZ's type, mirrored into the IREF pin
VR06 r06 0 0.6
{resistor}
VRSENSE rsense 0 0
VIRSUP irsup 0 {{vdd}}
FIREF irsup irefpin VRSENSE 1
VIREF irefpin iref 0
"""

# The DC point is taken with EN and AZ high, as a block that has been powered, so that the held
# lines start from their sources and not from wherever ngspice leaves a floating node.
PHASES = "* phases: auto-zero from the DC point until tstart, then the cycles"

FOOTER = """\
XDUT vdd vss vin vout vcm iref en az ringamp
CL vout 0 1p

.option method=gear reltol=1e-4 {options}klu
.tran {tran}

.control
run
let isup = -i(VDD) + i(VIREF)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {data} v(vout) v(vin) v(az) v(en) isup{probes}
.endc
.end
"""


def vin_level(symbol):
    """VIN through amplify, or None for a zero step."""
    if symbol not in SYMBOLS:
        return f"{{vcm{sized_step(symbol) / decimal.Decimal(GAIN):+f}}}"
    sign = SYMBOLS[symbol]
    if sign == 0:
        return None
    return "{vcm+dvin}" if sign > 0 else "{vcm-dvin}"


def vin_lines(starts, pds, symbols):
    """VIN steps 1 ns after each amplify edge and returns to VCM 5 ns into the next auto-zero."""
    lines = ["VIN vin 0 pwl(0 {vcm}"]
    for index, symbol in enumerate(symbols):
        level = vin_level(symbol)
        if level is None:
            continue
        step = f"{starts[index]}+{pds[index]}+taz+tvin"
        back = f"{starts[index + 1]}+{pds[index + 1]}+tret" if index + 1 < len(starts) else None
        points = [f"{{{step}}} {{vcm}}", f"{{{step}+50p}} {level}"]
        if back:
            points += [f"{{{back}}} {level}", f"{{{back}+50p}} {{vcm}}"]
        lines.append("+ " + " ".join(points))
    lines[-1] += ")"
    return lines


def phase_lines(name, starts, pds, high):
    """A PWL phase, high until tstart, then rising after each cycle's power-down for 'high'."""
    lines = [f"{name} {name[1:].lower()} 0 pwl(0 {{vdd}} {{tstart}} {{vdd}} {{tstart+50p}} 0"]
    for start, pd in zip(starts, pds):
        rise = f"{start}+{pd}"
        lines.append(f"+ {{{rise}}} 0 {{{rise}+50p}} {{vdd}} {{{rise}+{high}}} {{vdd}} {{{rise}+{high}+50p}} 0")
    lines[-1] += ")"
    return lines


def check(warmup, measured):
    missing = missing_histories(warmup, measured)
    if missing:
        raise MeasureError("the pattern misses the histories: " + ", ".join(missing))


def settle_deck(kit="sky130", warmup=WARMUP, measured=MEASURED, amplify=AMPLIFY, probes=(), powerdown=POWERDOWN):
    warmup, measured = warmup.split(), measured.split()
    check(warmup, measured)
    title = [
        "* ringamp settle bench in periodic steady state, gain of 4 into 1 pF; written by ringsize/benches.py",
        f"* Each cycle is {nanoseconds(powerdown)} ns powered down, 15 ns of power-on and auto-zero and {amplify[:-1]} ns of"
        " amplify. The",
        "* steps are output steps of 0.4 V, VIN moving 0.1 V the other way. ringsize/measure.py reads",
        "* settle.dat and prints the figures.",
        "* warm-up: " + " ".join(warmup),
        "* measured: " + " ".join(measured),
    ]
    return periodic_deck(title, kit, warmup + measured, amplify, probes, powerdown=powerdown)


def nanoseconds(length):
    """A power-down length such as 45n or 1u in nanoseconds, as the title line gives it."""
    value = seconds(length)
    if value <= 0:
        raise MeasureError(f"'{length}' is no power-down length")
    return f"{value * 1e9:g}"


def residue_deck(kit="sky130", warmup=WARMUP, measured=RESIDUES, amplify=AMPLIFY, probes=()):
    warmup, measured = warmup.split(), measured.split()
    title = [
        "* ringamp residue bench: small steps after full outputs of the other sign; written by ringsize/benches.py",
        f"* Cycles as in the settle bench ({amplify[:-1]} ns of amplify). A word such as -0.05 is an output",
        "* step in volts, VIN moving a quarter of it the other way, and + and - are the full 0.4 V steps.",
        "* ringsize/measure.py reads settle.dat and prints the figures.",
        "* warm-up: " + " ".join(warmup),
        "* measured: " + " ".join(measured),
    ]
    return periodic_deck(title, kit, warmup + measured, amplify, probes)


def supply_deck(kit="sky130", warmup=WARMUP, measured=MEASURED, amplify=AMPLIFY, supply=SUPPLY, probes=()):
    warmup, measured = warmup.split(), measured.split()
    check(warmup, measured)
    amplitude, frequency = read_supply("* supply: " + supply)
    title = [
        "* ringamp supply bench: the settle bench with a sine on VDD; written by ringsize/benches.py",
        f"* Cycles as in the settle bench ({amplify[:-1]} ns of amplify), with a {amplitude * 1e3:g} mV sine at "
        f"{frequency * 1e-6:g} MHz on VDD from t = 0",
        "* and every other source as there. ringsize/measure.py reads supply.dat and prints the figure.",
        "* warm-up: " + " ".join(warmup),
        "* measured: " + " ".join(measured),
        "* supply: " + supply,
    ]
    return periodic_deck(title, kit, warmup + measured, amplify, probes, supply)


def periodic_deck(title, kit, symbols, amplify, probes, supply=None, powerdown=POWERDOWN):
    """Cycles back to back, each after a power-down of tpd, into settle.dat, or supply.dat with a sine on VDD."""
    starts = [f"tstart+{index}*tcyc" for index in range(len(symbols))]
    vdd_source, data, columns = "{vdd}", "settle.dat", probe_text(probes)
    if supply:
        vdd_source, data, columns = f"sin({{vdd}} {supply})", "supply.dat", " v(vdd)" + columns
    footer = FOOTER.format(tran=f"0.1n {{tstart+{len(symbols)}*tcyc+1n}}", options="", data=data, probes=columns)
    return deck_text(title, kit, amplify, [], starts, ["tpd"] * len(symbols), symbols, footer, vdd_source, powerdown)


def deck_text(title, kit, amplify, params, starts, pds, symbols, footer, vdd_source="{vdd}", powerdown=POWERDOWN):
    """Title, supplies and reference, any extra parameters, the phases, VIN and the footer."""
    text = [
        *title,
        "",
        HEADER.format(amplify=amplify, resistor=reference_line(kit), vdd_source=vdd_source, powerdown=powerdown),
        *params,
        PHASES,
        *phase_lines("VEN", starts, pds, "taz+tamp"),
        *phase_lines("VAZ", starts, pds, "taz"),
        "",
        "* input, one line a cycle with a step",
        *vin_lines(starts, pds, symbols),
        "",
        footer,
    ]
    return "\n".join(text)


def wake_deck(kit="sky130", warmup=WARMUP, line=LINE, wakes=WAKES, amplify=AMPLIFY, probes=()):
    warmup, line, wakes = warmup.split(), line.split(), wakes.split()
    pairs = list(zip(wakes[::2], wakes[1::2]))
    for length, symbol in pairs:
        seconds(length)
        vin_level(symbol)
    lengths = sorted({length for length, _ in pairs}, key=seconds)
    names = {length: f"tidle{index + 1}" for index, length in enumerate(lengths)}
    symbols = warmup + line + [symbol for _, symbol in pairs]
    steady = len(warmup) + len(line)
    pds = ["tpd"] * steady + [names[length] for length, _ in pairs]
    starts = [f"tstart+{index}*tcyc" for index in range(steady)] + [f"twake{index + 1}" for index in range(len(pairs))]
    # each wake cycle starts where the one before ends, and waits its idle time powered down
    wake_params = [f"twake1={{tstart+{steady}*tcyc}}"]
    for index in range(1, len(pairs) + 1):
        wake_params.append(f"twake{index + 1}={{twake{index}+{pds[steady + index - 1]}+taz+tamp}}")
    params = " ".join(f"{name}={length}" for length, name in names.items())
    title = [
        "* ringamp wake bench: the first conversion after long power-downs; written by ringsize/benches.py",
        f"* Warm-up and steady cycles as in the settle bench ({amplify[:-1]} ns of amplify), then each wake pair: VOUT",
        "* held for the power-down length, and the conversion that follows. ringsize/measure.py reads",
        "* wake.dat and prints the figures.",
        "* warm-up: " + " ".join(warmup),
        "* measured: " + " ".join(line),
        "* wake: " + " ".join(wakes),
    ]
    # The step may grow through the long power-downs. trtol=0.3 keeps the active cycles within
    # 0.007 % of a run held to 0.1 ns steps throughout, where the default trtol was 0.15 % off.
    footer = FOOTER.format(tran=f"0.1n {{twake{len(pairs) + 1}+1n}} 0 1u", options="trtol=0.3 ", data="wake.dat",
                           probes=probe_text(probes))
    extra = [f".param {params}", *(f".param {param}" for param in wake_params), ""]
    return deck_text(title, kit, amplify, extra, starts, pds, symbols, footer)


def extraction_run(folder):
    """The model header of a signoff sim run folder, up to its cells, and the extracted cells."""
    folder = pathlib.Path(folder)
    source = (folder / "run.sp").read_text()
    mark = ".include cells.spice"
    if mark not in source:
        raise MeasureError(f"{folder / 'run.sp'} does not include cells.spice")
    return source[:source.index(mark) + len(mark)], (folder / "cells.spice").read_text()


def run_on_extraction(folder, header, cells, deck):
    """Runs a bench deck, its title line dropped, under a run folder's header and cells, one thread."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(header + "\n" + deck.split("\n", 1)[1])
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed in {folder}")


def probe_text(probes):
    return "".join(f" v(xdut.{node})" for node in probes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="sky130", choices=BENCH_KITS)
    parser.add_argument("--out", default="benches", help="folder that receives KIT/ringamp_tb_*.spice")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out) / args.kit
    try:
        decks = {
            "ringamp_tb_settle.spice": settle_deck(args.kit),
            "ringamp_tb_wake.spice": wake_deck(args.kit),
            "ringamp_tb_residue.spice": residue_deck(args.kit),
            "ringamp_tb_supply.spice": supply_deck(args.kit),
            **{f"ringamp_tb_settle_pd{nanoseconds(length)}.spice": settle_deck(args.kit, powerdown=length)
               for length in LONG_POWERDOWNS},
        }
    except MeasureError as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in decks.items():
        (folder / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
