#!/usr/bin/env python3
"""Worst differential and common-mode phase margin of the first OTA."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nowel_tally.measure import MeasureError, lowest, phase_margin, read_wrdata, unity_frequency

CONFIGS = ("phi1", "phi2", "reset_phi1", "reset_phi2")


def worst_margin(run_dir, loop, label):
    """Lowest phase margin of one loop over every configuration."""
    margins = {}
    for config in CONFIGS:
        freq, real, imag = read_wrdata(run_dir / f"{loop}_{config}.txt", columns=3)
        gain = real + 1j * imag
        margins[config] = phase_margin(freq, gain)
        crossing = unity_frequency(freq, gain)
        print(f"{label}: {loop} {config} {margins[config]:.1f} deg at {crossing / 1e6:.1f} MHz", file=sys.stderr)
    return lowest(margins)[1]


def main(label="ota_loop"):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        dm = worst_margin(run_dir, "dm", label)
        cm = worst_margin(run_dir, "cm", label)
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    print(f"dm_pm_deg = {dm:.2f}")
    print(f"cm_pm_deg = {cm:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
