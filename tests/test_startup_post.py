"""Start-up post script against records with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

from nowel_tally.measure import MeasureError
from loading import load_script

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 162.76e-9
FIRST = 500e-9
VDDA = 3.3
VDDD = 1.2


def load():
    sys.path.insert(0, str(ROOT / "benches"))
    return load_script("startup_post", ROOT / "benches" / "startup_post.py")


def write_raw(path, vectors, kinds=None):
    """An ngspice binary raw file of real data: time first, then the vectors in order."""
    kinds = kinds or {}
    names = list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    for index, name in enumerate(names):
        kind = kinds.get(name, "time" if name == "time" else "current" if name.startswith("i(") else "voltage")
        label = name if name == "time" or name.startswith("i(") else f"v({name})"
        lines.append(f"\t{index}\t{label}\t{kind}")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def pulse_train(time, first, period, high, width):
    phase = np.mod(time - first, period)
    return np.where((time >= first) & (phase < width), high, 0.0)


def step_down(time, at, high):
    return np.where(time < at, high, 0.0)


def record(x1_offset=0.05, x2_offset=-0.02, idda=400e-6, ivcm=2e-6, extra=None):
    """Ten clock cycles with CM_RST falling at edge 5 and int_rst at edge 10."""
    time = np.linspace(0, FIRST + 10.5 * PERIOD, 40001)
    cm_fall = FIRST + 5 * PERIOD + 2e-9
    i0 = FIRST + 10 * PERIOD
    vcm = np.full_like(time, 1.5)
    # the outputs sit at the offset only near the I0 strobe, elsewhere 0.3 V away
    near = np.abs(time - (i0 + 3e-9)) < 20e-9
    vectors = {
        "time": time,
        "vdda": np.full_like(time, VDDA),
        "vddd": np.full_like(time, VDDD),
        "vcm": vcm,
        "clk": pulse_train(time, FIRST, PERIOD, VDDD, PERIOD / 2),
        "strobe": pulse_train(time, FIRST + 3e-9, PERIOD, VDDA, 20e-9),
        "cmrst": step_down(time, cm_fall, VDDA),
        "rst": step_down(time, i0 + 2e-9, VDDA),
        "x1p": np.where(near, 1.5 + x1_offset + 0.1, 1.8),
        "x1n": np.where(near, 1.5 + x1_offset - 0.1, 1.8),
        "x2p": np.where(near, 1.5 + x2_offset - 0.2, 1.2),
        "x2n": np.where(near, 1.5 + x2_offset + 0.2, 1.2),
        "vdda_src": np.full_like(time, VDDA + 0.5),
        "n.xa.nsg13_hv_nmos#di": np.full_like(time, 9.0),
        # a square wave on top of the mean, whole cycles in the held window
        "i(vvdda)": -idda + 1e-4 * np.where(pulse_train(time, FIRST, PERIOD, 1.0, PERIOD / 2) > 0, 1.0, -1.0),
        "i(vvcm)": np.full_like(time, -ivcm),
    }
    vectors.update(extra or {})
    return vectors


def write_devices(path, lines):
    path.write_text("\tstartup\n\n" + "".join(f"  {100 + index} : {line}\n" for index, line in enumerate(lines)))


def run(tmp_path, vectors, devices=None):
    post = load()
    write_raw(tmp_path / "startup.raw", vectors)
    write_devices(tmp_path / "startup_devices.txt", devices or [
        "n.xa.nsg13_hv_nmos x1p rst vcm 0 xa:sg13g2_hv_nmos_psp w=1e-6 l=4.5e-7",
    ])
    return post.figures(*post.read_raw(tmp_path / "startup.raw"),
                        post.read_devices(tmp_path / "startup_devices.txt"))


def test_common_mode_at_the_first_i0_strobe(tmp_path):
    result = run(tmp_path, record(x1_offset=0.05, x2_offset=-0.02))
    assert result["x1_cm_mv"] == pytest.approx(50.0, abs=0.5)
    assert result["x2_cm_mv"] == pytest.approx(-20.0, abs=0.5)
    assert result["cm_mv"] == pytest.approx(50.0, abs=0.5)


def test_common_mode_takes_the_larger_in_both_orders(tmp_path):
    result = run(tmp_path, record(x1_offset=0.01, x2_offset=-0.07))
    assert result["cm_mv"] == pytest.approx(70.0, abs=0.5)


def test_currents_while_held(tmp_path):
    result = run(tmp_path, record(idda=400e-6, ivcm=-3e-6))
    assert result["idda_held_ua"] == pytest.approx(400.0, rel=0.01)
    assert result["ivcm_held_ua"] == pytest.approx(-3.0, rel=0.01)


def test_excursion_above_and_below_in_both_orders(tmp_path):
    time = record()["time"]
    bump = np.where(np.abs(time - 1e-6) < 5e-9, 1.0, 0.0)
    high = run(tmp_path, record(extra={"a": VDDA - 1 + 1.2 * bump, "b": 1 - 1.1 * bump}))
    assert high["excursion_v"] == pytest.approx(0.2, abs=1e-6)
    low = run(tmp_path, record(extra={"a": VDDA - 1 + 1.1 * bump, "b": 1 - 1.2 * bump}))
    assert low["excursion_v"] == pytest.approx(0.2, abs=1e-6)


def test_no_excursion_reads_zero(tmp_path):
    # the source node and the model's own node are left out
    assert run(tmp_path, record())["excursion_v"] == 0.0


def test_device_voltage_takes_the_worst_device(tmp_path):
    time = record()["time"]
    vectors = record(extra={"d1": np.full_like(time, 3.0), "g1": np.zeros_like(time),
                            "d2": np.zeros_like(time), "g2": np.full_like(time, 3.5)})
    devices = ["n.x1.nsg13_hv_nmos d1 g1 0 0 m w=1", "n.x2.nsg13_hv_pmos d2 g2 vdda vdda m w=1"]
    assert run(tmp_path, vectors, devices)["device_v_max"] == pytest.approx(3.5)
    devices.reverse()
    assert run(tmp_path, vectors, devices)["device_v_max"] == pytest.approx(3.5)


def test_missing_and_garbled_records_fail(tmp_path):
    post = load()
    with pytest.raises(MeasureError):
        post.read_raw(tmp_path / "startup.raw")
    write_raw(tmp_path / "startup.raw", record())
    content = (tmp_path / "startup.raw").read_bytes()
    (tmp_path / "startup.raw").write_bytes(content[:-8])
    with pytest.raises(MeasureError):
        post.read_raw(tmp_path / "startup.raw")
    with pytest.raises(MeasureError):
        post.read_devices(tmp_path / "startup_devices.txt")
    (tmp_path / "startup_devices.txt").write_text("nothing listed\n")
    with pytest.raises(MeasureError):
        post.read_devices(tmp_path / "startup_devices.txt")


def test_missing_node_and_strobe_fail(tmp_path):
    vectors = record()
    del vectors["x2n"]
    with pytest.raises(MeasureError):
        run(tmp_path, vectors)
    vectors = record()
    vectors["strobe"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        run(tmp_path, vectors)
    vectors = record()
    vectors["rst"] = np.full_like(vectors["time"], VDDA)
    with pytest.raises(MeasureError):
        run(tmp_path, vectors)


def test_non_finite_value_fails(tmp_path):
    vectors = record()
    vectors["x1p"] = vectors["x1p"].copy()
    vectors["x1p"][100] = np.nan
    with pytest.raises(MeasureError):
        run(tmp_path, vectors)


def test_glitches_in_the_ramp_are_not_the_release(tmp_path):
    vectors = record(x1_offset=0.05)
    time = vectors["time"]
    glitch = (time > 40e-9) & (time < 60e-9)
    dip = (time > 30e-9) & (time < 40e-9)
    for name in ("rst", "cmrst", "strobe"):
        vectors[name] = np.where(dip, VDDA, np.where(glitch, 0.0, vectors[name]))
    vectors["strobe"] = np.where((time > 45e-9) & (time < 50e-9), VDDA, vectors["strobe"])
    result = run(tmp_path, vectors)
    assert result["x1_cm_mv"] == pytest.approx(50.0, abs=0.5)
    assert result["idda_held_ua"] == pytest.approx(400.0, rel=0.01)
