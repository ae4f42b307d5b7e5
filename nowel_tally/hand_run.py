"""Corner set-up for benches run by hand."""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "nowel_tally.toml"


def library_cells():
    """The leaf cells of the project's configuration."""
    with open(CONFIGURATION, "rb") as handle:
        return list(tomllib.load(handle)["library"]["cells"])


def leaf_netlist(run_dir):
    """Every leaf cell's schematic in one file, as signoff would hand them over."""
    text = "".join((ROOT / "analog" / f"{name}.spice").read_text() + "\n" for name in library_cells())
    path = Path(run_dir) / "cells.spice"
    path.write_text(text)
    return path


def corner_inputs(corner_name, run_dir, netlist=None):
    """Header, netlist, run folder and environment, from signoff or for a hand run at a corner."""
    if "SIGNOFF_HEADER" in os.environ:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), dict(os.environ))
    sys.path.insert(0, str(ROOT / "scripts"))
    import ngrun
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    text, corner = ngrun.header(corner_name)
    header = run_dir / "header.spice"
    header.write_text(text)
    netlist = Path(netlist).resolve() if netlist else leaf_netlist(run_dir)
    return header, netlist, run_dir, ngrun.environment(run_dir, corner_name, corner)
