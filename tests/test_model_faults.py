"""The model's DWA tests against planted pointer slips, each applied to a copy."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DWA_TESTS = "dwa or code_two or loop"
PATCHES = ["model_dwa_modulo8.patch", "model_dwa_code_plus_one.patch"]


def copy_tree(folder):
    shutil.copytree(ROOT / "nowel_tally", folder / "nowel_tally", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests").mkdir()
    shutil.copy(ROOT / "tests" / "test_model.py", folder / "tests" / "test_model.py")


def run_dwa_tests(folder):
    """pytest's exit code and output for the DWA tests of the copy, importing the copy's model."""
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-k", DWA_TESTS,
                           "tests/test_model.py"], cwd=folder, capture_output=True, text=True,
                          env={"PYTHONPATH": str(folder), "PATH": "/usr/bin:/bin"}, timeout=600)
    return done.returncode, done.stdout + done.stderr


def test_dwa_tests_pass_on_a_clean_copy(tmp_path):
    copy_tree(tmp_path)
    code, output = run_dwa_tests(tmp_path)
    print(output.strip().splitlines()[-1])
    assert code == 0, output
    assert " passed" in output and "deselected" in output


@pytest.mark.parametrize("patch", PATCHES)
def test_dwa_tests_fail_on_a_pointer_slip(tmp_path, patch):
    text = (ROOT / "tests" / "faults" / patch).read_text()
    assert text.startswith("Deliberate test bug")
    copy_tree(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], input=text, cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    code, output = run_dwa_tests(tmp_path)
    failed = [line for line in output.splitlines() if line.startswith("FAILED")]
    print(f"{patch}: {len(failed)} DWA tests fail")
    for line in failed:
        print("  " + line)
    assert code == 1, output
    assert any("test_constant_code_two_advances_two_units_and_wraps" in line for line in failed)
