#!/usr/bin/env python3
"""Sets the settle bench's warm-up count from runs at the slowest corner.

The settle deck is run with several warm-up counts W, each warm-up being a mixed prefix and five
'-' outputs, so that the measured pattern sees the same history. The count is the smallest W for
which W + 2 warm-up cycles change no measured error_pct by more than 0.005 %, plus two cycles of
margin. The runs use reltol = 1e-5 and 0.05 ns steps, because the bench's own settings leave
about 0.005 % of solver noise between runs, as much as the rule resolves.
"""
import argparse
import concurrent.futures
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from ringsize import benches  # noqa: E402
from ringsize import measure  # noqa: E402

TOLERANCE_PCT = 0.005
MARGIN = 2
MIX = "+ - 0 + - 0 + - 0 + - 0 + - 0"


def warmup_pattern(count):
    if count < measure.RUN or count - measure.RUN > len(MIX.split()):
        raise measure.MeasureError(f"no warm-up pattern of {count} cycles")
    return " ".join(MIX.split()[:count - measure.RUN] + ["-"] * measure.RUN)


def warmup_count(errors):
    """errors: warm-up count -> measured error_pct list. Returns the count the rule sets."""
    counts = sorted(errors)
    for count in counts:
        if count + 2 not in errors:
            continue
        change = max(abs(a - b) for a, b in zip(errors[count], errors[count + 2], strict=True))
        if change <= TOLERANCE_PCT:
            return count + MARGIN
    raise measure.MeasureError(
        f"no count of {', '.join(map(str, counts))} is followed by a change within {TOLERANCE_PCT} %")


def run(folder, header, cells, count):
    deck = benches.settle_deck(warmup=warmup_pattern(count))
    fine = deck.replace("reltol=1e-4", "reltol=1e-5")
    fine = re.sub(r"^\.tran 0\.1n", ".tran 0.05n", fine, flags=re.M)
    benches.run_on_extraction(folder, header, cells, fine)
    warmup, measured, _ = measure.read_pattern(deck)
    data = measure.read_data(folder / "settle.dat")
    return [value for name, value in measure.settle_figures(data, warmup, measured) if name == "error_pct"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", help="a signoff sim run folder of the settle bench (run.sp, cells.spice)")
    parser.add_argument("--counts", type=int, nargs="+", default=[9, 11, 13, 15])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/warmup")
    args = parser.parse_args(argv)
    corner = pathlib.Path(args.corner)
    try:
        header, cells = benches.extraction_run(corner)
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            jobs = {count: pool.submit(run, pathlib.Path(args.out) / f"w{count}", header, cells, count)
                    for count in args.counts}
            errors = {count: job.result() for count, job in jobs.items()}
        for count in sorted(errors):
            print(f"warm-up {count:2d}: " + " ".join(f"{value:.4f}" for value in errors[count]))
        chosen = warmup_count(errors)
    except (OSError, measure.MeasureError) as error:
        print(f"warmup_record: {error}", file=sys.stderr)
        return 1
    print(f"warm-up count = {chosen}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
