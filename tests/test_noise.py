"""Noise estimates against spectra with known answers."""

import math

import numpy as np
import pytest

from nowel_tally import model
from nowel_tally import noise
from nowel_tally.measure import MeasureError

BOLTZMANN = 1.380649e-23


def band():
    low, high = noise.BAND_HZ
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * noise.POINTS_PER_DECADE)) + 1)


def one_pole(freq, density, pole):
    return density / (1 + (freq / pole) ** 2)


def write_spectrum(path, freq, psd):
    np.savetxt(path, np.column_stack([freq, np.sqrt(psd)]))


def write_gain(path, gain):
    np.savetxt(path, np.column_stack([[noise.BAND_HZ[0]], [gain]]))


def write_int1_op(path, values):
    row = [3.3] + [values[name] for name in ("x1p", "x1n", "topp", "topn", "botp", "botn")]
    np.savetxt(path, np.array([row]))


GOOD_OPS = {
    "phi1": {"x1p": 1.49, "x1n": 1.49, "topp": 1.5, "topn": 1.5, "botp": 1.5, "botn": 1.5},
    "phi2": {"x1p": 1.49, "x1n": 1.49, "topp": 1.49, "topn": 1.49, "botp": 2.0, "botn": 1.0},
}


def write_runs(folder, phi1=(1e-16, 1e8, 1.0), phi2=(2e-16, 5e7, 0.5), comparator=(1e-14, 1e8, 4.0)):
    """Files of both decks: each spectrum one pole, as (density, pole, gain)."""
    int1_dir = folder / "noise_int1"
    comparator_dir = folder / "noise_comparator"
    int1_dir.mkdir(parents=True)
    comparator_dir.mkdir(parents=True)
    freq = band()
    for config, (density, pole, gain) in (("phi1", phi1), ("phi2", phi2)):
        write_int1_op(int1_dir / f"op_{config}.txt", GOOD_OPS[config])
        write_spectrum(int1_dir / f"noise_{config}.txt", freq, one_pole(freq, density, pole))
        write_gain(int1_dir / f"gain_{config}.txt", gain)
    density, pole, gain = comparator
    np.savetxt(comparator_dir / "op_comparator.txt", np.array([[3.3, 1.65, 1.65]]))
    write_spectrum(comparator_dir / "noise_comparator.txt", freq, one_pole(freq, density, pole))
    write_gain(comparator_dir / "gain_comparator.txt", gain)
    return int1_dir, comparator_dir


def test_one_pole_integrates_to_half_pi_pole_density():
    print("one pole at 10 MHz over the band")
    freq = band()
    variance = noise.integrated_variance(freq, one_pole(freq, 3e-16, 1e7))
    assert variance == pytest.approx(math.pi / 2 * 1e7 * 3e-16, rel=5e-3)


def test_integral_scales_with_density_and_pole():
    print("doubling the density or the pole doubles the variance")
    freq = band()
    base = noise.integrated_variance(freq, one_pole(freq, 1e-16, 1e7))
    assert noise.integrated_variance(freq, one_pole(freq, 2e-16, 1e7)) == pytest.approx(2 * base, rel=1e-3)
    assert noise.integrated_variance(freq, one_pole(freq, 1e-16, 2e7)) == pytest.approx(2 * base, rel=5e-3)


def test_resistor_and_capacitor_give_kt_over_c():
    print("1.5 kohm sampling 0.7 pF at 300 K")
    resistance, capacitance, temperature = 1.5e3, 0.7e-12, 300.0
    freq = band()
    pole = 1 / (2 * math.pi * resistance * capacitance)
    variance = noise.integrated_variance(freq, one_pole(freq, 4 * BOLTZMANN * temperature * resistance, pole))

    # the band ends 66 times above the pole, which leaves out 1 %
    low, high = noise.BAND_HZ
    in_band = 2 / math.pi * (math.atan(high / pole) - math.atan(low / pole))
    assert variance == pytest.approx(BOLTZMANN * temperature / capacitance * in_band, rel=2e-3)
    assert in_band == pytest.approx(0.99, abs=0.002)


def test_gain_divides_the_referred_noise():
    print("a gain of 2 halves the referred rms")
    assert noise.referred_rms(4e-8, 1.0) == pytest.approx(2e-4)
    assert noise.referred_rms(4e-8, 2.0) == pytest.approx(1e-4)
    assert noise.referred_rms(4e-8, 0.5) == pytest.approx(4e-4)


@pytest.mark.parametrize("variance, gain", [(0.0, 1.0), (-1e-8, 1.0), (1e-8, 0.0), (1e-8, -0.5), (math.nan, 1.0)])
def test_referral_rejects_bad_values(variance, gain):
    with pytest.raises(MeasureError):
        noise.referred_rms(variance, gain)


def test_spectrum_that_has_not_rolled_off_fails():
    print("a pole one decade below the top of the band and a flat spectrum")
    freq = band()
    with pytest.raises(MeasureError, match="rolled off"):
        noise.integrated_variance(freq, one_pole(freq, 1e-16, noise.BAND_HZ[1] / 10))
    with pytest.raises(MeasureError, match="rolled off"):
        noise.integrated_variance(freq, np.full_like(freq, 1e-16))
    noise.integrated_variance(freq, one_pole(freq, 1e-16, noise.BAND_HZ[1] / 100))


@pytest.mark.parametrize("fault", ["falling", "negative", "nan", "short", "zero"])
def test_bad_spectrum_arrays_fail(fault):
    freq = band()
    psd = one_pole(freq, 1e-16, 1e7)
    if fault == "falling":
        freq = freq[::-1]
    elif fault == "negative":
        psd[5] = -1e-17
    elif fault == "nan":
        psd[5] = math.nan
    elif fault == "short":
        freq, psd = freq[:1], psd[:1]
    else:
        psd = np.zeros_like(psd)
    with pytest.raises(MeasureError):
        noise.integrated_variance(freq, psd)


def test_figures_refer_each_phase_by_its_own_gain(tmp_path):
    print("phi1 at unity gain, phi2 at b1 = 0.5, comparator at 4")
    int1_dir, comparator_dir = write_runs(tmp_path)
    result = noise.figures(int1_dir, comparator_dir, 3.3)
    phi1 = math.pi / 2 * 1e8 * 1e-16
    phi2 = math.pi / 2 * 5e7 * 2e-16 / 0.5 ** 2
    assert result["int1_total_noise_v"] == pytest.approx(math.sqrt(phi1 + phi2), rel=5e-3)
    assert result["preamplifier_noise_v"] == pytest.approx(math.sqrt(math.pi / 2 * 1e8 * 1e-14) / 4, rel=5e-3)


def test_figures_follow_the_phase_that_changes(tmp_path):
    print("quadrupling either phase's density moves the sum the right way")
    base = noise.figures(*write_runs(tmp_path / "base"), 3.3)
    louder_phi1 = noise.figures(*write_runs(tmp_path / "phi1", phi1=(4e-16, 1e8, 1.0)), 3.3)
    louder_phi2 = noise.figures(*write_runs(tmp_path / "phi2", phi2=(8e-16, 5e7, 0.5)), 3.3)
    phi1 = math.pi / 2 * 1e8 * 1e-16
    phi2 = math.pi / 2 * 5e7 * 2e-16 / 0.25
    assert base["int1_total_noise_v"] ** 2 == pytest.approx(phi1 + phi2, rel=5e-3)
    assert louder_phi1["int1_total_noise_v"] ** 2 == pytest.approx(4 * phi1 + phi2, rel=5e-3)
    assert louder_phi2["int1_total_noise_v"] ** 2 == pytest.approx(phi1 + 4 * phi2, rel=5e-3)


@pytest.mark.parametrize("name", ["noise_int1/noise_phi1.txt", "noise_int1/noise_phi2.txt",
                                  "noise_int1/gain_phi2.txt", "noise_int1/op_phi1.txt",
                                  "noise_comparator/noise_comparator.txt", "noise_comparator/gain_comparator.txt",
                                  "noise_comparator/op_comparator.txt"])
def test_missing_output_fails(tmp_path, name):
    int1_dir, comparator_dir = write_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        noise.figures(int1_dir, comparator_dir, 3.3)


@pytest.mark.parametrize("text", ["", "1e4 2e-8\n1.1e4 garbled\n", "1e4 2e-8 3\n", "1e4 nan\n1.2e4 1e-8\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    int1_dir, comparator_dir = write_runs(tmp_path)
    (int1_dir / "noise_phi2.txt").write_text(text)
    with pytest.raises(MeasureError):
        noise.figures(int1_dir, comparator_dir, 3.3)


@pytest.mark.parametrize("config, gain", [("phi1", 0.5), ("phi1", 2.0), ("phi2", 1.0), ("phi2", 0.25)])
def test_gain_of_a_wrong_configuration_fails(tmp_path, config, gain):
    print(f"{config} with a gain of {gain}")
    int1_dir, comparator_dir = write_runs(tmp_path)
    write_gain(int1_dir / f"gain_{config}.txt", gain)
    with pytest.raises(MeasureError, match="gain"):
        noise.figures(int1_dir, comparator_dir, 3.3)


@pytest.mark.parametrize("config, node, value", [
    ("phi1", "x1p", 3.2), ("phi1", "x1n", 0.1), ("phi1", "botp", 2.0),
    ("phi2", "botp", 1.0), ("phi2", "botn", 2.0), ("phi2", "x1p", 1.3)])
def test_operating_point_away_from_its_levels_fails(tmp_path, config, node, value):
    print(f"{config} with {node} at {value} V")
    int1_dir, comparator_dir = write_runs(tmp_path)
    values = dict(GOOD_OPS[config], **{node: value})
    write_int1_op(int1_dir / f"op_{config}.txt", values)
    with pytest.raises(MeasureError):
        noise.figures(int1_dir, comparator_dir, 3.3)


@pytest.mark.parametrize("xpre, ypre", [(1.65, 1.55), (1.55, 1.65), (3.25, 3.25), (0.05, 0.05)])
def test_comparator_operating_point_fails_off_balance_or_at_a_rail(tmp_path, xpre, ypre):
    int1_dir, comparator_dir = write_runs(tmp_path)
    np.savetxt(comparator_dir / "op_comparator.txt", np.array([[3.3, xpre, ypre]]))
    with pytest.raises(MeasureError):
        noise.figures(int1_dir, comparator_dir, 3.3)


def test_netlist_without_a_needed_cell_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in noise.INT1_CELLS))
    with pytest.raises(MeasureError, match="comparator"):
        noise.noise_estimates(header, netlist, tmp_path, {})
    with pytest.raises(MeasureError, match="no such file"):
        noise.noise_estimates(tmp_path / "absent.spice", netlist, tmp_path, {})


@pytest.mark.parametrize("text, separator", [
    (".subckt int1 a\n.ends\n.subckt int1_switches a\n.ends\n", "."),
    (".subckt int1 a\nX1 xswitches_hold0 p1 xswitches_lat0 vssa sg13_hv_nmos\n.ends\n", "_")])
def test_inner_names_follow_the_netlist(text, separator):
    assert noise.inner_separator(text) == separator


def test_inner_names_need_int1():
    with pytest.raises(MeasureError):
        noise.inner_separator(".subckt int1_switches a\n.ends\n")
    with pytest.raises(MeasureError):
        noise.inner_separator(".subckt int1 a\n.ends\n")


def test_split_keeps_the_table_below_the_corner_and_the_rest_as_variance():
    print("one pole at 10 MHz, split at half the clock")
    freq = band()
    psd = one_pole(freq, 1e-16, 1e7)
    corner = model.CLOCK_HZ / 2
    low_hz, low_psd, white = noise.split_spectrum(freq, psd, corner)
    assert low_hz[-1] < corner <= freq[low_hz.size]
    assert np.array_equal(low_psd, psd[:low_hz.size])
    expected = 1e-16 * 1e7 * (math.pi / 2 - math.atan(freq[low_hz.size] / 1e7))
    assert white == pytest.approx(expected, rel=5e-3)
    with pytest.raises(MeasureError):
        noise.split_spectrum(freq, psd, freq[1])


def test_figures_hand_the_model_a_spectrum_below_half_the_clock(tmp_path):
    result = noise.figures(*write_runs(tmp_path), 3.3)
    assert max(result["int1_spectrum_hz"]) < model.CLOCK_HZ / 2
    assert len(result["int1_spectrum_hz"]) == len(result["int1_spectrum_v2_hz"])
    low = np.trapezoid(result["int1_spectrum_v2_hz"], result["int1_spectrum_hz"])
    assert low + result["int1_noise_v"] ** 2 == pytest.approx(result["int1_total_noise_v"] ** 2, rel=0.01)


def test_hand_estimates_are_kt_over_c():
    print("85 C, preamplifier gain 4")
    kt = BOLTZMANN * (85 + 273.15)
    terms = noise.hand_estimates(85.0, 4.0)
    assert terms["int2_noise_v"] == pytest.approx(math.sqrt(4 * kt / 0.35e-12), rel=1e-9)
    assert terms["adder_noise_v"] == pytest.approx(math.sqrt(4 * kt / noise.ADDER_NODE_F), rel=1e-9)
    assert terms["latch_noise_v"] == pytest.approx(math.sqrt(2 * kt / 10e-15) / 4, rel=1e-9)
    assert noise.hand_estimates(85.0, 2.0)["latch_noise_v"] == pytest.approx(2 * terms["latch_noise_v"])
    cold = noise.hand_estimates(-40.0, 4.0)
    assert cold["int2_noise_v"] < terms["int2_noise_v"]
    for temperature, gain in ((math.nan, 4.0), (85.0, 0.0), (85.0, -3.0), (-300.0, 4.0)):
        with pytest.raises(MeasureError):
            noise.hand_estimates(temperature, gain)


def test_comparator_term_adds_the_latch_to_the_preamplifier(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.0\n.temp 85\n")
    terms = noise.model_terms(header, {"preamplifier_noise_v": 3e-4, "preamplifier_gain": 3.7})
    assert terms["comparator_noise_v"] == pytest.approx(math.hypot(3e-4, terms["latch_noise_v"]))
    header.write_text(".param vdd=3.0\n")
    with pytest.raises(MeasureError, match="temperature"):
        noise.model_terms(header, {"preamplifier_noise_v": 3e-4, "preamplifier_gain": 3.7})


def test_limiters_are_left_out_and_nothing_else():
    text = (".subckt int1_switches a\n"
            "xlimpa sump sump outn vssa sg13_hv_nmos w=2u l=0.5u\n"
            "xlimpb outn outn sump vssa sg13_hv_nmos w=2u l=0.5u\n"
            "xmref ib ib vssa vssa sg13_hv_nmos w=2u l=2u ng=1\n"
            "xmabp2 abp abp abp1 vdda sg13_hv_pmos w=2.5u l=0.5u ng=1\n"
            "xrsp sump rst outn vssa sg13_hv_nmos w=2u l=0.45u\n"
            "X12 x1n x1n sumn vssa sg13_hv_nmos w=2u l=0.5u\n"
            ".ends\n")
    kept, removed = noise.without_limiters(text)
    assert removed == 3
    assert "xlimpa" not in kept and "xlimpb" not in kept and "X12" not in kept
    assert "xmref" in kept and "xmabp2" in kept and "xrsp" in kept
