#!/usr/bin/env python3
"""Coordinate search of ringsize size's knobs on the least normalised margin over every refusal, by the loop model."""
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ringsize import sizing  # noqa: E402

# steps of every knob; the search moves one step at a time
STEPS = {
    "gm_id_n1": (12.0, 13.0, 14.0, 15.0, 16.0, 17.0, 18.0),
    "gm_id_n2": (17.0, 18.0, 19.0, 20.0, 21.0),
    "gm_id_p": (6.5, 7.0, 7.5, 8.0, 8.5, 9.0, 9.5, 10.0),
    "load1": (0.06, 0.08, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2, 0.22, 0.24),
    "load2": (0.04, 0.06, 0.08, 0.1, 0.12, 0.14),
    "split": (0.75, 0.8125, 0.875, 0.9375, 1.0),
    "gm_id_pass": (10.0, 12.0, 14.0, 16.0, 18.0),
    "deadzone_n": (1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0),
    "deadzone_p": (1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0),
    "rail": (0.7, 0.75, 0.8, 0.85, 0.9, 0.95),
    "replica": (2, 3, 4),
    "small_n": (0.375, 0.5, 0.625, 0.75, 1.0),
    "small_p": (0.7, 1.0, 2.0),
    "gm_id_p2": (6.0, 6.5, 7.0, 7.5, 8.0, 8.5, 9.0, 9.5, 10.0),
    "reset": (0.5, 0.75, 1.0, 1.25, 1.5),
    "couple_n": (2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 9.0),
    "couple_p": (2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 9.0),
    "small_i": (1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0),
    "load2_n": (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0),
}
START = {"gm_id_n1": 15.0, "gm_id_n2": 19.0, "gm_id_p": 8.5, "load1": 0.12, "load2": 0.08, "split": 0.875,
         "gm_id_pass": 16.0, "deadzone_n": 1.0, "deadzone_p": 2.0, "rail": 0.75, "replica": 2, "small_n": 0.5,
         "small_p": 1.0, "gm_id_p2": 8.5, "reset": 1.0, "couple_n": 9.0,
         "couple_p": 9.0, "small_i": 1.0, "load2_n": 1.0}

# what one unit of normalised margin is for each rule
SCALES = {"autozero": 15.0, "headroom": 0.1, "zeta": 0.7, "settle": 25.0, "held": 0.1, "ripple": 0.261,
          "large": 0.2, "slew": 60.0}


def margins(figures, spec):
    """The least margin of each rule over the corners solved, in units of SCALES, and where it falls."""
    amplifier, targets = spec["amplifier"], spec["targets"]
    found = {}

    def keep(rule, name, value, corner):
        key = f"{rule} {name}"
        if key not in found or value < found[key][0]:
            found[key] = (value, corner)

    for corner, values in figures.items():
        for name, (_, needed) in values["autozero_ns"].items():
            keep("autozero", name, (amplifier["autozero_ns"] - needed) / SCALES["autozero"], corner)
        for name, margin in values["headroom"].items():
            keep("headroom", name, (margin if margin == margin else -math.inf) / SCALES["headroom"], corner)
        for label, zeta in values["zeta"]:
            keep("zeta", label, (zeta - targets["zeta"]) / SCALES["zeta"], corner)
        keep("settle", "linear", (amplifier["settle_ns"] - values["settle_ns"]) / SCALES["settle"], corner)
        vdd = values["vdd"]
        for entry in values["held"]:
            switch = entry["to_switch"] if entry["to_switch"] == entry["to_switch"] else math.inf
            inside = min(vdd - entry["high"], entry["low"], switch)
            keep("held", f"{entry['node']}/{entry['phase']}", inside / SCALES["held"], corner)
        keep("ripple", "VOUT", (targets["supply_v_per_v"] - values["supply_v_per_v"]) / SCALES["ripple"], corner)
        for name, ratio in values["large_branch"].items():
            keep("large", name, (targets["large_branch"] - ratio) / SCALES["large"], corner)
        for side, carried in values["slew_ua"].items():
            keep("slew", side, (carried - values["slew_need_ua"]) / SCALES["slew"], corner)
    return found


def score(found):
    """Least margin first, then the sum of the shortfalls, so that a move that mends a second refusal counts."""
    values = [value for value, _ in found.values()]
    if not values:
        return (-math.inf, -math.inf)
    return (min(values), sum(min(0.0, value) for value in values))


def run(point, spec, parts, tables):
    knobs = sizing.Knobs(**point)
    found = sizing.attempt("sky130", parts, knobs, str(ROOT), tables, spec)
    figures = found["figures"]
    table = margins(figures, spec)
    return {
        "knobs": point,
        "scale": found["knobs"].scale,
        "refusals": [[rule, name, text] for rule, name, text in found["refusals"]],
        "margins": {key: [round(value, 4), corner] for key, (value, corner) in sorted(table.items())},
        "score": score(table),
        "figures": sizing.significant(figures, 4),
        "corners": sorted(figures),
    }


def key(point):
    return json.dumps(point, sort_keys=True)


def show(record, out):
    point = record["knobs"]
    least = sorted(record["margins"].items(), key=lambda item: item[1][0])[:4]
    line = {
        "knobs": point,
        "scale": round(record["scale"], 4),
        "score": [round(value, 4) for value in record["score"]],
        "refused": [f"{rule}: {text}" for rule, _, text in record["refusals"]],
        "least": {name: value for name, value in least},
    }
    print(json.dumps(line), flush=True)
    out.write(json.dumps(record) + "\n")
    out.flush()


def neighbours(point, names):
    for name in names:
        steps = STEPS[name]
        index = steps.index(point[name])
        for move in (-1, 1):
            if 0 <= index + move < len(steps):
                yield dict(point, **{name: steps[index + move]})


def figures_of(record, corners):
    """Least zeta, slowest linear settling and largest ripple over the corners, with the worst held node and
    the slowest auto-zero settling."""
    figures = [record["figures"][corner] for corner in corners if corner in record["figures"]]
    held = [value for name, (value, _) in record["margins"].items() if name.startswith("held")]
    autozero = [needed for values in figures for _, needed in values["autozero_ns"].values()]
    return {
        "zeta": min(zeta for values in figures for _, zeta in values["zeta"]),
        "settle_ns": max(values["settle_ns"] for values in figures),
        "ripple": max(values["supply_v_per_v"] for values in figures),
        "held_v": min(held) * SCALES["held"] if held else None,
        "autozero_ns": max(autozero) if autozero else None,
    }


def table_row(corner, values):
    named = dict(values["zeta"])
    zeta = "/".join(f"{named[label]:.3f}" for label in ("nominal", "small branch less", "small branch more"))
    held = min(values["held"], key=lambda entry: min(values["vdd"] - entry["high"], entry["low"],
                                                      entry["to_switch"] if entry["to_switch"] == entry["to_switch"]
                                                      else math.inf))
    inside = min(values["vdd"] - held["high"], held["low"],
                 held["to_switch"] if held["to_switch"] == held["to_switch"] else math.inf)
    autozero = " ".join(f"{name} {needed:.2f}" for name, (_, needed) in sorted(values["autozero_ns"].items()))
    headroom = min(values["headroom"].items(), key=lambda item: item[1])
    return (f"| {corner} | {zeta} | {values['settle_ns']:.2f} | {held['node']} ({held['phase']}) {1e3 * inside:.1f} mV "
            f"| {values['supply_v_per_v']:.3f} | {values['current_ua']:.1f} | {autozero} | {headroom[0]} {1e3 * headroom[1]:.0f} mV |")


def front(records, corners=sizing.SCREEN):
    """Records that no other betters in zeta, settling and ripple together, among those with the held nodes,
    auto-zero and headroom inside."""
    rows = []
    for record in records:
        if not record["figures"] or not all(corner in record["figures"] for corner in corners):
            continue
        others = [value for name, (value, _) in record["margins"].items()
                  if name.split()[0] in ("held", "autozero", "headroom")]
        if others and min(others) < 0:
            continue
        rows.append((figures_of(record, corners), record))

    def betters(one, other):
        pairs = ((one["zeta"], other["zeta"]), (other["settle_ns"], one["settle_ns"]), (other["ripple"], one["ripple"]))
        return all(a >= b for a, b in pairs) and any(a > b for a, b in pairs)
    kept = [(values, record) for values, record in rows if not any(betters(other, values) for other, _ in rows)]
    return sorted(kept, key=lambda row: row[0]["zeta"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--rounds", type=int, default=8)
    parser.add_argument("--start", help="JSON of knobs over the default start")
    parser.add_argument("--only", nargs="*", help="knobs the search may move")
    parser.add_argument("--points", help="a JSON list of knob settings to evaluate, no search")
    parser.add_argument("--front", action="store_true", help="print the records' front of zeta, settling and ripple")
    parser.add_argument("--corners", action="store_true", help="print every corner's figures of the best record")
    parser.add_argument("--record", default="build/search/records.jsonl")
    parser.add_argument("--tables", default=str(ROOT / "build/tables"))
    arguments = parser.parse_args()

    spec = sizing.read_spec(ROOT / "spec/ringamp.yaml", "sky130")
    parts = json.loads((ROOT / sizing.PARTS.format(kit="sky130")).read_text())
    record_path = pathlib.Path(arguments.record)
    record_path.parent.mkdir(parents=True, exist_ok=True)
    seen = {}
    if record_path.exists():
        for line in record_path.read_text().splitlines():
            entry = json.loads(line)
            seen[key(entry["knobs"])] = entry
    if arguments.front:
        for values, record in front(seen.values()):
            print(json.dumps({"figures": {name: value if value is None else round(value, 4)
                                          for name, value in values.items()},
                              "passes": not record["refusals"], "knobs": record["knobs"]}))
        return
    if arguments.corners:
        best = max(seen.values(), key=lambda record: tuple(record["score"]))
        print(json.dumps({"knobs": best["knobs"], "scale": best["scale"], "refusals": best["refusals"]}))
        for corner in sorted(best["figures"]):
            print(table_row(corner, best["figures"][corner]))
        return
    out = record_path.open("a")
    names = arguments.only or list(STEPS)

    def evaluate(points, pool):
        fresh = [point for point in points if key(point) not in seen]
        fresh = list({key(point): point for point in fresh}.values())
        jobs = [pool.submit(run, point, spec, parts, arguments.tables) for point in fresh]
        for job in concurrent.futures.as_completed(jobs):
            record = job.result()
            seen[key(record["knobs"])] = record
            show(record, out)
        return [seen[key(point)] for point in points]

    with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
        if arguments.points:
            evaluate([dict(START, **point) for point in json.loads(arguments.points)], pool)
            return
        point = dict(START, **json.loads(arguments.start or "{}"))
        best = evaluate([point], pool)[0]
        for round_number in range(arguments.rounds):
            tried = evaluate(list(neighbours(point, names)), pool)

            # the improving moves together, all of them and the best two and three
            better = sorted((record for record in tried if tuple(record["score"]) > tuple(best["score"])),
                            key=lambda record: tuple(record["score"]), reverse=True)
            moves = []
            for record in better:
                name = next(name for name in names if record["knobs"][name] != point[name])
                if name not in [move[0] for move in moves]:
                    moves.append((name, record["knobs"][name]))
            combined = [dict(point, **dict(moves[:count])) for count in (2, 3, len(moves)) if count <= len(moves)]
            tried += evaluate(combined, pool)
            leader = max(tried, key=lambda record: tuple(record["score"]))
            print(f"# round {round_number}: best neighbour {json.dumps(leader['knobs'])} score {leader['score']}, "
                  f"current {best['score']}", flush=True)
            if tuple(leader["score"]) <= tuple(best["score"]):
                break
            point, best = leader["knobs"], leader
        print(f"# end at {json.dumps(point)} score {best['score']} refusals {len(best['refusals'])}", flush=True)


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    main()
