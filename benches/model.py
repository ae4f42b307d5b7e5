#!/usr/bin/env python3
"""Model parameters from block simulations, and the model's SNDR."""

import argparse
import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nowel_tally import fit as model_fit  # noqa: E402
from nowel_tally import model, noise  # noqa: E402
from nowel_tally.hand_run import corner_inputs  # noqa: E402
from nowel_tally.measure import MeasureError  # noqa: E402

# Noise terms, each with where it comes from
NOISE_PRINTS = (
    ("int1_total_noise_v", "first integrator per sample at the input, .noise estimate from 1 kHz"),
    ("int1_noise_v", "its part above half the clock, white per sample"),
    ("int2_noise_v", "second integrator at its input, kT/C estimate"),
    ("adder_noise_v", "adder at its output, kT/C estimate"),
    ("preamplifier_noise_v", "comparator preamplifier at the adder output, .noise estimate"),
    ("latch_noise_v", "comparator latch at the adder output, kT/C estimate"),
)

# A 0.9 V sine with 17 periods in 1024 conversions
SINE_AMPLITUDE_V = 0.9
SINE_PERIODS = 17
SINE_CONVERSIONS = 1024


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=["fast", "precise", "both"], default="both")
    parser.add_argument("--corner", default="tt", help="hand runs only; signoff sets its own")
    parser.add_argument("--dir", type=Path, help="hand runs only: run folder")
    args = parser.parse_args()
    header, netlist, run_dir, env = corner_inputs(args.corner, args.dir or ROOT / "build" / "model" / args.corner)

    try:
        fit = model_fit.loop_filter(header, netlist, run_dir, env)
        print("model: noise of the first integrator and a comparator, kT/C of the rest", file=sys.stderr)
        terms = noise.noise_estimates(header, netlist, run_dir / "noise", env)
        area = model_fit.unit_size_um2(netlist.read_text())
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
        sigma = model_fit.cmim_sigma(models)
        unit_sigma = sigma / np.sqrt(area)
    except (MeasureError, OSError) as error:
        sys.exit(f"model: {error}")

    for name in ("b1", "input_gain", "offset_v", "leak1", "fit_rms_v", "b2", "leak2", "offset2_v", "cubic2_per_v2",
                 "fit2_rms_v", "adder_scale_v", "adder_x1", "adder_x2", "adder_offset_v", "adder_fit_rms_v"):
        print(f"model: {name} = {fit[name]:.6g}", file=sys.stderr)
    print("model: thresholds = " + " ".join(f"{value:+.4f}" for value in fit["thresholds"]), file=sys.stderr)
    print(f"model: DAC unit {area:.1f} um2, sigma {100 * unit_sigma:.3f} % from the kit's cap_cmim", file=sys.stderr)
    for name, source in NOISE_PRINTS:
        print(f"model: {name} = {1e6 * terms[name]:.2f} uV rms, {source}", file=sys.stderr)

    # keep the parameters beside the figures, for the datasheet's plots
    params = model_fit.parameters(fit, terms, unit_sigma)
    record = {name: value for name, value in dataclasses.asdict(params).items() if name != "source"}
    record["unit_sigma"] = unit_sigma
    (run_dir / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    # convert a slow sine conversion by conversion
    modes = ["fast", "precise"] if args.mode == "both" else [args.mode]
    for mode in modes:
        hertz = model.sine_frequency_hz(mode, SINE_PERIODS, SINE_CONVERSIONS)
        print(f"model: {mode}, a {SINE_AMPLITUDE_V} V sine of {hertz:.1f} Hz, {SINE_PERIODS} periods in "
              f"{SINE_CONVERSIONS} conversions; noise terms are estimates", file=sys.stderr)
        for dwa in (True, False):
            record = model.sine_record(params, mode, SINE_AMPLITUDE_V, SINE_PERIODS, SINE_CONVERSIONS, dwa)
            sndr = model.sndr_db(record, SINE_PERIODS)
            suffix = "" if dwa else "_nodwa"
            print(f"model: {mode}, {'with' if dwa else 'without'} DWA: {sndr:.2f} dB", file=sys.stderr)
            print(f"sndr_{mode}{suffix}_db = {sndr:.3f}")
    print(f"gain_error_pct = {100 * (fit['input_gain'] - 1):.4f}")
    print(f"offset_mv = {1e3 * fit['offset_v']:.4f}")
    print(f"leak1 = {fit['leak1']:.6f}")
    print(f"leak2 = {fit['leak2']:.6f}")
    print(f"offset2_mv = {1e3 * fit['offset2_v']:.4f}")
    print(f"int1_noise_uv = {1e6 * terms['int1_total_noise_v']:.2f}")
    print(f"int1_white_uv = {1e6 * terms['int1_noise_v']:.2f}")
    print(f"int2_noise_uv = {1e6 * terms['int2_noise_v']:.2f}")
    print(f"adder_noise_uv = {1e6 * terms['adder_noise_v']:.2f}")
    print(f"comparator_noise_uv = {1e6 * terms['comparator_noise_v']:.2f}")
    print(f"unit_sigma_pct = {100 * unit_sigma:.4f}")
    print(f"retried_runs = {fit['retried_runs']}")


if __name__ == "__main__":
    main()
