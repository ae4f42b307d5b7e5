#!/usr/bin/env python3
"""Long convert runs outside CI: the input sweep and the whole-converter mismatch run."""

import argparse
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "recorded_runs.rst"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SWEEP_INPUTS = [-0.95 + 0.19 * index for index in range(11)]
FULL_SCALE = 2.0

# Hand runs number their mismatch samples as signoff does, seed N for sample N.
FIRST_SEED = 1


def convert(args, folder):
    """One convert run by hand; its figures, or the reason it failed."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "benches" / "convert.py"), "--dir", str(folder)] + args
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "record.log").write_text(result.stdout + result.stderr)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    if result.returncode != 0:
        reason = (result.stderr.strip().splitlines() or ["no message"])[-1]
        return {"failed": reason, "wall_s": time.time() - started}
    return figures


def replace_section(text, name, body):
    """Put body between the markers of a section, adding the section if it is new."""
    start = f".. {name} start\n"
    end = f".. {name} end\n"
    if start in text and end in text:
        before, rest = text.split(start, 1)
        _, after = rest.split(end, 1)
        return before + start + body + end + after
    return text.rstrip("\n") + "\n\n" + start + body + end


def sweep_table(rows):
    lines = [
        "Input sweep", "-----------", "",
        "``make sweep``: fast conversions of 11 inputs, one transient each, from the",
        "schematic with the installed ngspice. Code error is (result - input) / 2 V.", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Corner", "     - Input (V)", "     - Result (V)", "     - Code error (% FS)",
        "     - Disagreements", "     - CPU (s)",
    ]
    for corner, vin, figures in rows:
        if "failed" in figures:
            cells = [corner, f"{vin:+.2f}", "failed", figures["failed"], "", ""]
        else:
            error = 100 * (figures["voltage"] - vin) / FULL_SCALE
            cells = [corner, f"{vin:+.2f}", f"{figures['voltage']:+.6f}", f"{error:+.4f}",
                     f"{figures['disagreements']:.0f}", f"{figures['cpu_s']:.0f}"]
        lines.append("   * - " + cells[0])
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n\n"


def mc_summary(values):
    """|mean| + 3 sigma of the samples that gave a figure."""
    if len(values) < 2:
        raise ValueError("a sigma needs two samples or more")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, abs(mean) + 3 * sigma


def mc_table(rows):
    offsets = [figures["offset_mv"] for _, figures in rows if "failed" not in figures]
    lines = [
        "Whole-converter mismatch", "------------------------", "",
        "``make mc``: fast conversions of 0 V at tt with the kit's mismatch libraries,",
        "sample N with seed N, from the schematic with the installed ngspice.", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Sample", "     - Offset (mV)", "     - Disagreements", "     - CPU (s)",
    ]
    for sample, figures in rows:
        if "failed" in figures:
            cells = [str(sample), "failed", figures["failed"], ""]
        else:
            cells = [str(sample), f"{figures['offset_mv']:+.3f}", f"{figures['disagreements']:.0f}",
                     f"{figures['cpu_s']:.0f}"]
        lines.append("   * - " + cells[0])
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines.append("")
    if len(offsets) >= 2:
        mean, sigma, bound = mc_summary(offsets)
        lines.append(f"{len(offsets)} of {len(rows)} samples gave a figure: mean {mean:+.2f} mV, "
                     f"sigma {sigma:.2f} mV, abs(mean) + 3 sigma {bound:.2f} mV.")
    else:
        lines.append(f"{len(offsets)} of {len(rows)} samples gave a figure, too few for a sigma.")
    return "\n".join(lines) + "\n\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["sweep", "mc"])
    parser.add_argument("--corners", default="tt,ss_cold", help="sweep only")
    parser.add_argument("--samples", type=int, default=20, help="mc only")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    # name every run and its folder
    runs = []
    if args.what == "sweep":
        for corner in args.corners.split(","):
            for vin in SWEEP_INPUTS:
                folder = ROOT / "build" / "sweep" / f"{corner}_{vin:+.2f}"
                runs.append(((corner, vin), ["--figures", "code", "--inputs", f"{vin:.4f}", "--corner", corner],
                             folder))
    else:
        for sample in range(1, args.samples + 1):
            folder = ROOT / "build" / "mc" / f"sample_{sample}"
            runs.append(((sample,), ["--figures", "offset", "--inputs", "0", "--corner", "tt",
                                     "--seed", str(FIRST_SEED + sample - 1)], folder))

    # run them a few at a time
    def one(run):
        key, command, folder = run
        print(f"record: {args.what} {key} started", flush=True)
        figures = convert(command, folder)
        print(f"record: {args.what} {key}: {figures}", flush=True)
        return key, figures

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, runs))

    # write the record
    text = RECORD.read_text()
    if args.what == "sweep":
        body = sweep_table([(key[0], key[1], figures) for key, figures in results])
    else:
        body = mc_table([(key[0], figures) for key, figures in results])
    RECORD.write_text(replace_section(text, args.what, body))
    print(body)
    failed = [key for key, figures in results if "failed" in figures]
    if failed:
        print(f"record: {len(failed)} runs failed: {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
