#!/usr/bin/env python3
"""Differential and common-mode phase margins of the first OTA."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nowel_tally.measure import MeasureError, lowest, phase_margin, read_wrdata, unity_frequency

CONFIGS = ("phi1", "phi2", "reset_phi1", "reset_phi2")


def margins(run_dir, loop, label):
    """Phase margin of one loop in every configuration."""
    figures = {}
    for config in CONFIGS:
        freq, real, imag = read_wrdata(run_dir / f"{loop}_{config}.txt", columns=3)
        gain = real + 1j * imag
        figures[config] = phase_margin(freq, gain)
        crossing = unity_frequency(freq, gain)
        print(f"{label}: {loop} {config} {figures[config]:.1f} deg at {crossing / 1e6:.1f} MHz", file=sys.stderr)
    return figures


def worst_margin(run_dir, loop, label):
    """Lowest phase margin of one loop over every configuration."""
    return lowest(margins(run_dir, loop, label))[1]


def main(label="ota_loop"):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        loops = {loop: margins(run_dir, loop, label) for loop in ("dm", "cm")}
        worst = {loop: lowest(figures)[1] for loop, figures in loops.items()}
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    # Print every configuration, then the worst that the rows read
    for loop, figures in loops.items():
        for config, margin in figures.items():
            print(f"{loop}_pm_{config}_deg = {margin:.2f}")
    for loop, margin in worst.items():
        print(f"{loop}_pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
