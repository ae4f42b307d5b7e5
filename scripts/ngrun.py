#!/usr/bin/env python3
"""Run an ngspice deck by hand at one corner of the limits file."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "nowel_tally.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def corner_table():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


def header(corner_name, corner=None, seed=None):
    """Model and parameter lines of a corner of the limits file, or of one given.

    With a seed, the kit's mismatch libraries are used, as signoff does for
    its samples.
    """
    if corner is None:
        corners = corner_table()
        if corner_name not in corners:
            raise SystemExit(f"ngrun: unknown corner {corner_name}, known: {', '.join(corners)}")
        corner = corners[corner_name]
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    mismatch = "" if seed is None else "_mismatch"
    lines = [
        f"* {corner_name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{mismatch}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{mismatch}",
        f".lib {MODELS}/cornerRES.lib res_{res}{mismatch}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{mismatch}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}{mismatch}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n", corner


def environment(run_dir, corner_name, corner):
    """Give ngspice the kit's init file and the variables signoff would set."""
    init_dir = run_dir / "spiceinit"
    init_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, init_dir / ".spiceinit")
    env = dict(os.environ)
    env.update({
        "PDK": "ihp-sg13g2",
        "PDK_ROOT": str(PDK_ROOT),
        "SPICE_USERINIT_DIR": str(init_dir),
        "SIGNOFF_CORNER": corner_name,
        "SIGNOFF_PROCESS": corner["process"],
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]),
        "SIGNOFF_DIR": str(run_dir),
    })
    for name, value in corner.get("params", {}).items():
        env[f"SIGNOFF_{name.upper()}"] = str(value)
    return env


def absolute_includes(text, base):
    def repl(match):
        path = Path(match.group(2))
        # a bare name is left to the kit's sourcepath
        if not path.is_absolute() and (base / path).exists():
            path = (base / path).resolve()
        return f"{match.group(1)}{path}"
    return re.sub(r"(?im)^(\s*\.include\s+)(\S+)", repl, text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", type=Path, help="run folder (default build/ngrun/DECK/CORNER)")
    parser.add_argument("--post", type=Path, help="script that reads the run folder and prints more figures")
    args = parser.parse_args()

    deck = args.deck.resolve()
    run_dir = args.dir or ROOT / "build" / "ngrun" / deck.stem / args.corner
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    text, corner = header(args.corner)
    (run_dir / "header.spice").write_text(text)

    # keep the title line first
    lines = deck.read_text().splitlines(keepends=True)
    body = absolute_includes("".join(lines[1:]), deck.parent)
    (run_dir / "run.sp").write_text(lines[0] + text + body)

    env = environment(run_dir, args.corner, corner)
    print(f"ngrun: {deck.name} at {args.corner} in {run_dir}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "run.log").write_text(result.stdout)
    figures = [line for line in result.stdout.splitlines() if re.match(r"^\s*\w+\s*=\s*\S+\s*$", line)]
    print("\n".join(figures))
    failed = result.returncode != 0 or re.search(r"(?m)^(Error|.*simulation interrupted|.*fatal)", result.stdout, re.I)
    if failed:
        print(f"ngrun: ngspice failed, see {run_dir / 'run.log'}", file=sys.stderr)
        sys.exit(1)

    # run the post script in the project root
    if args.post:
        post = subprocess.run([sys.executable, str(args.post.resolve())], cwd=ROOT, env=env)
        if post.returncode != 0:
            print(f"ngrun: {args.post} failed", file=sys.stderr)
            sys.exit(1)


if __name__ == "__main__":
    main()
