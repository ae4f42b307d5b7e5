#!/usr/bin/env python3
"""Input range and SNDR against input level from the behavioural model."""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nowel_tally import fit as model_fit  # noqa: E402
from nowel_tally import input_range, model  # noqa: E402
from nowel_tally.measure import MeasureError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, help="parameters.json of a model run")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "input_range",
                        help="folder for levels.csv and range.csv")
    parser.add_argument("--conversions", type=int, default=input_range.LEVEL_CONVERSIONS)
    args = parser.parse_args(argv)

    try:
        params, _ = model_fit.read_parameters(args.parameters)
    except MeasureError as error:
        print(f"input_range: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)

    # find the range at both speeds
    rows = []
    for mode in model.CYCLES:
        negative, positive, ordered = input_range.dc_range(params, mode)
        sine = input_range.sine_range(params, mode)
        print(f"input_range: {mode}: DC {negative:+.3f} to {positive:+.3f} V, sine {sine:.3f} V, "
              f"code {'monotonic' if ordered else 'NOT monotonic'}", file=sys.stderr)
        rows.append([mode, f"{negative:.4f}", f"{positive:.4f}", f"{sine:.4f}", int(ordered)])
    with open(args.out / "range.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mode", "dc_negative_v", "dc_positive_v", "sine_amplitude_v", "monotonic"])
        writer.writerows(rows)

    # sweep the sine's level past full scale
    table = {}
    for mode in model.CYCLES:
        table[mode] = input_range.sndr_against_level(params, mode, conversions=args.conversions)
        print(f"input_range: {mode}: SNDR at {len(input_range.LEVELS_DBFS)} levels done", file=sys.stderr)
    with open(args.out / "levels.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level_dbfs"] + [f"sndr_{mode}_db" for mode in model.CYCLES])
        for index, level in enumerate(input_range.LEVELS_DBFS):
            writer.writerow([level] + [f"{table[mode][index]:.3f}" for mode in model.CYCLES])
    print(f"input_range: wrote {args.out / 'range.csv'} and {args.out / 'levels.csv'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
