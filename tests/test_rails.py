"""Excursions beyond the rails, read from binary raw files with known answers."""

import numpy as np
import pytest

from nowel_tally import rails
from nowel_tally.measure import MeasureError


def write_raw(path, names, rows):
    """A binary raw file as ngspice's write command makes it."""
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(rows.tobytes())


def record(tmp_path, low, high):
    time = np.linspace(0, 10e-9, 11)
    vdda = np.full_like(time, 3.3)
    inner = np.full_like(time, 1.5)
    inner[4] = low
    inner[7] = high
    names = ["time", "v(vdda)", "v(x1p)", "v(mid)"]
    write_raw(tmp_path / "nodes.raw", names, np.column_stack([time, vdda, inner, np.full_like(time, 2.0)]))
    return rails.read_raw(tmp_path / "nodes.raw")


def test_excursion_below_ground(tmp_path):
    names, data = record(tmp_path, -0.45, 3.4)
    volts, node, at = rails.excursion(names, data, "v(vdda)")
    assert volts == pytest.approx(0.45)
    assert node == "v(x1p)"
    assert at == pytest.approx(4e-9)


def test_excursion_above_the_rail_in_either_order(tmp_path):
    names, data = record(tmp_path, -0.1, 3.9)
    assert rails.excursion(names, data, "v(vdda)")[0] == pytest.approx(0.6)
    names, data = record(tmp_path, -0.6, 3.4)
    assert rails.excursion(names, data, "v(vdda)")[0] == pytest.approx(0.6)


def test_excursion_within_rails_is_zero(tmp_path):
    names, data = record(tmp_path, 0.2, 3.0)
    assert rails.excursion(names, data, "v(vdda)") == (0.0, "", 0.0)


def test_excursion_from_a_later_start(tmp_path):
    names, data = record(tmp_path, -0.45, 3.4)
    volts, node, at = rails.excursion(names, data, "v(vdda)", start=5e-9)
    assert volts == pytest.approx(0.1)
    assert at == pytest.approx(7e-9)


def test_widest_span_counts_ground(tmp_path):
    names, data = record(tmp_path, -0.45, 3.4)
    span, at = rails.widest_span(names, data)
    assert span == pytest.approx(3.3 + 0.45)
    assert at == pytest.approx(4e-9)


def test_rejects_missing_garbled_and_cut_files(tmp_path):
    with pytest.raises(MeasureError):
        rails.read_raw(tmp_path / "none.raw")
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        rails.read_raw(tmp_path / "bad.raw")
    names, data = record(tmp_path, -0.1, 3.0)
    text = (tmp_path / "nodes.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(text[:-16])
    with pytest.raises(MeasureError):
        rails.read_raw(tmp_path / "cut.raw")
    with pytest.raises(MeasureError):
        rails.excursion(names, data, "v(vddd)")


def test_node_names_leave_out_inner_nodes(tmp_path):
    names = ["time", "v(vdda)", "v(n.xm1.nsg13_hv_nmos#gp)", "i(vvdda)", "v(xmod.x1p)"]
    write_raw(tmp_path / "names.raw", names, np.zeros((2, len(names))))
    assert rails.node_names(tmp_path / "names.raw") == ["vdda", "xmod.x1p"]
