"""Logic testbenches in Icarus Verilog."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nowel_tally.measure import MeasureError
from loading import load_script

ROOT = Path(__file__).resolve().parent.parent
RTL = ["nowel_tally_logic.sv", "sequencer.sv", "dwa.sv", "decimator.sv"]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    return load_script(name, path)


@pytest.fixture(scope="module")
def bench():
    return load("logic_bench", ROOT / "benches" / "logic.py")


@pytest.fixture(scope="module")
def generator():
    return load("make_logic_cases", CASES / "make_logic_cases.py")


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


def run_logic(*arguments):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=600)
    print(done.stdout, done.stderr)
    return done


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return int(found[0])


def rows(name):
    lines = (CASES / f"{name}.txt").read_text().splitlines()
    return [line.split() for line in lines if line and not line.startswith("#")]


def test_conversion_weights_and_handshake(tmp_path):
    passed, failed = run_bench("conversion_tb", tmp_path)
    assert failed == 0
    assert passed == 8


# the command bench

def test_bench_passes_on_product(bench, tmp_path):
    done = run_logic("--work", tmp_path)
    assert done.returncode == 0
    assert figure(done.stdout, "failures") == 0
    assert figure(done.stdout, "unknown_outputs") == 0
    passed = re.findall(r"^case (\w+): \d+ cycles, \d+ checks, 0 failed", done.stdout, re.M)
    assert passed == bench.case_names(CASES)


def test_bench_catches_modulo8_pointer(tmp_path):
    assert shutil.which("patch"), "patch is not installed"
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "dwa_modulo8.patch"
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    done = run_logic("--rtl", tmp_path / "rtl", "--work", tmp_path / "work")
    assert done.returncode == 0
    assert figure(done.stdout, "failures") > 0
    assert re.search(r"^FAIL constant_two cycle \d+ DAC_SEL: ", done.stdout, re.M)


def test_bench_without_rtl_fails(tmp_path):
    done = run_logic("--rtl", tmp_path / "none", "--work", tmp_path / "work")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_bench_with_garbled_case_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    path = tmp_path / "cases" / "constant_two.txt"
    path.write_text(path.read_text().replace(" 0000011 ", " 00000x1 ", 1))
    done = run_logic("--cases", tmp_path / "cases", "--work", tmp_path / "work")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_missing_tool_fails(bench, monkeypatch, tmp_path):
    monkeypatch.setattr(bench.shutil, "which", lambda name: None)
    monkeypatch.setattr(sys, "argv", ["logic.py", "--work", str(tmp_path)])
    assert bench.main() != 0


# summary parsers

def test_case_summary_is_read(bench):
    text = "FAIL dc cycle 9 DATA: 1, expected 2\ncase dc: cycles = 147, checks = 1029, failures = 3\n"
    assert bench.parse_case(text, "dc") == (147, 1029, 3)


@pytest.mark.parametrize("text", [
    "",
    "case dc: cycles = 147, checks = 1029\n",
    "case dc: cycles = 147, checks = 1029, failures = x\n",
    "case other: cycles = 147, checks = 1029, failures = 0\n",
    "case dc: cycles = 147, checks = 1022, failures = 0\n",
    "case dc: cycles = 147, checks = 1029, failures = 0\ncase dc: cycles = 147, checks = 1029, failures = 0\n",
])
def test_bad_case_summary_fails(bench, text):
    with pytest.raises(MeasureError):
        bench.parse_case(text, "dc")


def test_reset_summary_is_read(bench):
    text = "unknown DATA[3] at 1.5 ns\nunknown VALID at 1.5 ns\nreset: scans = 33040, unknown_outputs = 2\n"
    assert bench.parse_reset(text) == 2


@pytest.mark.parametrize("text", [
    "",
    "reset: scans = 33040\n",
    "reset: scans = 0, unknown_outputs = 0\n",
    "reset: scans = 33040, unknown_outputs = -1\n",
])
def test_bad_reset_summary_fails(bench, text):
    with pytest.raises(MeasureError):
        bench.parse_reset(text)


def test_case_files_are_read(bench, tmp_path):
    assert bench.case_cycles(CASES / "constant_two.txt") == len(rows("constant_two"))
    with pytest.raises(MeasureError):
        bench.case_cycles(tmp_path / "missing.txt")
    path = tmp_path / "short.txt"
    path.write_text((CASES / "constant_two.txt").read_text().replace("\n4 1 0 0 1 ", "\n4 1 0 0 ", 1))
    with pytest.raises(MeasureError):
        bench.case_cycles(path)
    path.write_text("0 1 0 0 1 0000001 0 0 0 0 1 0\n")
    with pytest.raises(MeasureError):
        bench.case_cycles(path)
    with pytest.raises(MeasureError):
        bench.case_names(tmp_path)


# generated cases

def test_cases_match_generator(generator, tmp_path):
    generator.write(tmp_path)
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == sorted(path.name for path in CASES.glob("*.txt"))
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} differs from its generator"


def test_cases_hold_known_answers():
    def results(name):
        return [(int(row[6]), int(row[7])) for row in rows(name) if row[8] == "1"]

    assert results("all_sevens") == [(19803392, 1), (320320, 0)]
    for name, weight in (("first_code_raised_fast", 2080), ("first_code_raised_precise", 32896)):
        (base, _), (higher, _) = results(name)
        assert higher - base == weight
    equal = results("equal_results")
    assert len(equal) == 2 and equal[0] == equal[1]
    masks = [row[5] for row in rows("constant_two") if row[4] == "2" and row[11] == "0" and row[10] == "0"]
    assert masks[:5] == ["0000011", "0001100", "0110000", "1000001", "0000110"]
