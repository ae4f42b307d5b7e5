#!/usr/bin/env python3
"""Noise terms of the behavioural model from .noise runs."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nowel_tally.hand_run import corner_inputs  # noqa: E402
from nowel_tally.measure import MeasureError  # noqa: E402
from nowel_tally.noise import noise_estimates  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="hand runs only: tt, ss_cold, ss_hot or ff_cold")
    parser.add_argument("--dir", type=Path, help="hand runs only: run folder (default build/model_noise/CORNER)")
    parser.add_argument("--netlist", type=Path,
                        help="hand runs only: cells to simulate (default the schematic leaf cells)")
    args = parser.parse_args()

    # take the corner from signoff, or make one for a hand run
    header, netlist, run_dir, env = corner_inputs(
        args.corner, args.dir or ROOT / "build" / "model_noise" / args.corner, args.netlist)

    try:
        estimates = noise_estimates(header, netlist, run_dir, env)
    except MeasureError as error:
        sys.exit(f"model_noise: {error}")
    for name, value in estimates.items():
        if name.endswith("_v"):
            print(f"{name} = {value:.4e}")


if __name__ == "__main__":
    main()
