"""Logic testbenches in Icarus Verilog."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["nowel_tally_logic.sv", "sequencer.sv", "dwa.sv", "decimator.sv"]


def run_bench(name, tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    image = tmp_path / name
    sources = [str(ROOT / "tests" / "logic" / f"{name}.sv")] + [str(ROOT / "rtl" / f) for f in RTL]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert summary, "the testbench printed no summary"
    return int(summary.group(1)), int(summary.group(2))


def test_conversion_weights_and_handshake(tmp_path):
    passed, failed = run_bench("conversion_tb", tmp_path)
    assert failed == 0
    assert passed == 8
