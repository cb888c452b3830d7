"""The loop model held against ngspice: each predicted quantity beside its simulated value and margin."""
import concurrent.futures
import json
import pathlib

from . import kits, ngloop, ringamp

# quantity, model figure, ngspice figure and its scale to the model's unit, margin, and whether the
# margin is a share of the simulated value or an absolute difference
MARGINS = (
    ("stage 1 current (uA)", "stage1_ua", "stage1_ua", 1.0, 0.10, "relative"),
    ("stage 2 current (uA)", "stage2_ua", "stage2_ua", 1.0, 0.10, "relative"),
    ("output quiescent current (uA)", "quiescent_ua", "output_ua", 1.0, 0.10, "relative"),
    ("gm1 (mS)", "gm1_ms", "gm1_us", 1e-3, 0.15, "relative"),
    ("gm3 (uS)", "gm3_us", "gm3_us", 1.0, 0.15, "relative"),
    ("VDZ N (mV)", "vdz_n_mv", "vdz_n_mv", 1.0, 10.0, "absolute"),
    ("VDZ P (mV)", "vdz_p_mv", "vdz_p_mv", 1.0, 10.0, "absolute"),
    ("loop crossover (MHz)", "crossover_mhz", "crossover_hz", 1e-6, 0.25, "relative"),
    ("zeta", "zeta", "zeta", 1.0, 0.1, "absolute"),
    ("pair frequency (MHz)", "pair_mhz", "pair_hz", 1e-6, 0.20, "relative"),
    ("settling to 0.1 % (ns)", "settle_ns", "settle_ns", 1.0, 0.30, "relative"),
)


class CheckError(Exception):
    pass


def compare(model, simulated):
    """Rows (quantity, model, ngspice, difference, margin, within) for one corner; a missing figure fails."""
    rows = []
    for quantity, model_key, simulated_key, scale, margin, kind in MARGINS:
        if model_key not in model:
            raise CheckError(f"the model gives no {model_key}")
        if simulated_key not in simulated or simulated[simulated_key] is None:
            raise CheckError(f"ngspice gives no {simulated_key}")
        predicted, measured = float(model[model_key]), float(simulated[simulated_key]) * scale
        if kind == "relative":
            if measured == 0:
                raise CheckError(f"ngspice gives {simulated_key} = 0, against which no share can be taken")
            difference = predicted / measured - 1
        else:
            difference = predicted - measured
        rows.append((quantity, predicted, measured, difference, margin, kind, abs(difference) <= margin))
    return rows


def model_figures(result):
    """The model's figures of one corner in the comparison's keys."""
    found = ringamp.figures([result])[result.corner]
    found["stage1_ua"] = found["stages"]["1"]["current_ua"]
    found["stage2_ua"] = found["stages"]["2"]["current_ua"]
    found["gm1_ms"] = found["stages"]["1"]["gm_ms"]
    return found


def measure_one(arguments):
    kit_name, corner, settings, netlist, folder = arguments
    return ngloop.measure(kits.kit(kit_name), corner, settings, netlist, folder)


def run(kit_name, design_path, corners, netlist, extracted, out, root=".", tables="build/tables", jobs=2):
    """Model and ngspice at every corner; returns {corner: rows}, also written to OUT/check.json."""
    kit = kits.kit(kit_name)
    known = kits.corners(root, kit.name)
    chosen = corners or ringamp.ringamp_corners(root, kit.name, known)
    unknown = [name for name in chosen if name not in known]
    if unknown:
        raise CheckError(f"kit {kit.name} has no corner {', '.join(unknown)}")
    if not pathlib.Path(netlist).is_file():
        raise CheckError(f"the netlist {netlist} is missing")
    results = ringamp.run(kit.name, design_path, chosen, root, tables, netlist=netlist if extracted else None)
    out = pathlib.Path(out)
    arguments = [(kit.name, name, known[name], netlist, out / name) for name in chosen]
    with concurrent.futures.ProcessPoolExecutor(max(1, jobs)) as pool:
        simulated = dict(zip(chosen, pool.map(measure_one, arguments)))
    found = {}
    for result in results:
        found[result.corner] = compare(model_figures(result), simulated[result.corner])
    out.mkdir(parents=True, exist_ok=True)
    (out / "check.json").write_text(json.dumps({corner: [list(row) for row in rows] for corner, rows in found.items()},
                                               indent=1) + "\n")
    return found


def report(found):
    lines = ["| corner | quantity | model | ngspice | difference | margin | |", "|---|---|---|---|---|---|---|"]
    misses = 0
    for corner, rows in found.items():
        for quantity, predicted, measured, difference, margin, kind, within in rows:
            shown = f"{100 * difference:+.1f} %" if kind == "relative" else f"{difference:+.3g}"
            bound = f"{100 * margin:.0f} %" if kind == "relative" else f"{margin:g}"
            misses += not within
            lines.append(f"| {corner} | {quantity} | {predicted:.4g} | {measured:.4g} | {shown} | {bound} | "
                         f"{'within' if within else 'OUTSIDE'} |")
    lines.append("")
    lines.append(f"{misses} of {sum(len(rows) for rows in found.values())} entries outside their margin")
    return "\n".join(lines)
