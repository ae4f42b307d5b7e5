"""Excursions beyond the rails and voltages across devices, from records with known answers."""

import numpy as np
import pytest

from nowel_tally import rails
from nowel_tally.measure import MeasureError


def write_raw(path, names, rows):
    """A binary raw file as ngspice's write command makes it."""
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "current" if name.startswith("i(") else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + rows.tobytes())


def record(tmp_path, low, high):
    time = np.linspace(0, 10e-9, 11)
    inner = np.full_like(time, 1.5)
    inner[4] = low
    inner[7] = high
    names = ["time", "v(vdda)", "v(x1p)", "v(vinp_src)", "v(n.xm1.nsg13_hv_nmos#gp)"]
    columns = [time, np.full_like(time, 3.3), inner, np.full_like(time, 4.0), np.full_like(time, -1.0)]
    write_raw(tmp_path / "nodes.raw", names, np.column_stack(columns))
    return rails.read_raw(tmp_path / "nodes.raw")


def test_excursion_below_ground_leaves_sources_and_model_nodes_out(tmp_path):
    vectors, kinds = record(tmp_path, -0.45, 3.4)
    nodes = rails.node_voltages(vectors, kinds)
    assert set(nodes) == {"vdda", "x1p"}
    assert rails.excursion(vectors["vdda"], nodes) == (pytest.approx(0.45), "x1p")


def test_excursion_above_the_rail_in_either_order(tmp_path):
    vectors, kinds = record(tmp_path, -0.1, 3.9)
    assert rails.excursion(vectors["vdda"], rails.node_voltages(vectors, kinds))[0] == pytest.approx(0.6)
    vectors, kinds = record(tmp_path, -0.6, 3.4)
    assert rails.excursion(vectors["vdda"], rails.node_voltages(vectors, kinds))[0] == pytest.approx(0.6)


def test_excursion_within_rails_is_zero(tmp_path):
    vectors, kinds = record(tmp_path, 0.2, 3.0)
    assert rails.excursion(vectors["vdda"], rails.node_voltages(vectors, kinds)) == (0.0, "")


def test_after_drops_the_earlier_points(tmp_path):
    vectors, kinds = record(tmp_path, -0.45, 3.4)
    later = rails.after(vectors, 5e-9)
    assert later["time"][0] == pytest.approx(5e-9)
    assert rails.excursion(later["vdda"], rails.node_voltages(later, kinds))[0] == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        rails.after(vectors, 20e-9)


def test_device_voltage_takes_the_worst_device_in_either_order(tmp_path):
    vectors, _ = record(tmp_path, -0.45, 3.4)
    listing = tmp_path / "devices.txt"
    listing.write_text("  12 : n.xa.nsg13_hv_nmos x1p vdda 0 0 w=1u\n"
                       "  13 : n.xb.nsg13_hv_pmos vdda x1p vdda vdda w=1u\n")
    devices = rails.read_devices(listing)
    volts, device = rails.device_voltage(devices, vectors)
    assert volts == pytest.approx(3.3 + 0.45)
    assert device in {"xa", "xb"}


def test_rejects_missing_garbled_and_cut_files(tmp_path):
    with pytest.raises(MeasureError):
        rails.read_raw(tmp_path / "none.raw")
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        rails.read_raw(tmp_path / "bad.raw")
    record(tmp_path, -0.1, 3.0)
    text = (tmp_path / "nodes.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(text[:-16])
    with pytest.raises(MeasureError):
        rails.read_raw(tmp_path / "cut.raw")
    (tmp_path / "empty.txt").write_text("no devices here\n")
    with pytest.raises(MeasureError):
        rails.read_devices(tmp_path / "empty.txt")


def test_node_names_as_the_save_command_takes_them(tmp_path):
    record(tmp_path, 0.2, 3.0)
    assert rails.node_names(tmp_path / "nodes.raw") == ["vdda", "x1p"]
