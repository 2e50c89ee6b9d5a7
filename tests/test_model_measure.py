"""Tests of the model's measurements and fits."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, CASES)
from alpha_samples import probe_lines  # noqa: E402


def band_pass(frequency, centre, quality, gain=2.0):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * centre
    return gain * (w0 / quality) * s / (s**2 + (w0 / quality) * s + w0**2)


# centre and bandwidth
def test_centre_and_bandwidth_of_a_known_band_pass():
    frequency = np.geomspace(100e3, 700e3, 1690)
    centre, bandwidth, peak = measure.centre_and_bandwidth(frequency, band_pass(frequency, 250e3, 10.0))
    assert centre == pytest.approx(250e3, rel=1e-4)
    assert bandwidth == pytest.approx(25e3, rel=1e-3)
    assert peak == pytest.approx(2.0, rel=1e-4)


def test_centre_follows_the_response_not_the_sweep():
    frequency = np.geomspace(100e3, 700e3, 1690)
    low = measure.centre_and_bandwidth(frequency, band_pass(frequency, 183e3, 7.8))
    high = measure.centre_and_bandwidth(frequency, band_pass(frequency, 326e3, 13.9))
    assert low[0] == pytest.approx(183e3, rel=1e-4)
    assert high[0] == pytest.approx(326e3, rel=1e-4)
    assert low[1] == pytest.approx(183e3 / 7.8, rel=1e-3)
    assert high[1] == pytest.approx(326e3 / 13.9, rel=1e-3)


def test_response_without_edges_fails():
    frequency = np.geomspace(100e3, 700e3, 200)
    low_pass = 1 / (1 + 1j * frequency / 50e3)
    with pytest.raises(measure.MeasureError):
        measure.centre_and_bandwidth(frequency, low_pass)


def test_garbled_response_fails():
    frequency = np.geomspace(100e3, 700e3, 200)
    gain = band_pass(frequency, 250e3, 10.0)
    gain[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.centre_and_bandwidth(frequency, gain)
    with pytest.raises(measure.MeasureError):
        measure.centre_and_bandwidth(frequency[::-1], band_pass(frequency, 250e3, 10.0))
    with pytest.raises(measure.MeasureError):
        measure.centre_and_bandwidth(frequency[:-1], band_pass(frequency, 250e3, 10.0))


# trimmed code and worst error
def test_best_code_in_both_orders():
    assert measure.best_code([240e3, 262e3], 250e3) == 0
    assert measure.best_code([262e3, 240e3], 250e3) == 1
    assert measure.trim_error_pct([240e3, 262e3], 250e3) == pytest.approx(4.0)
    assert measure.trim_error_pct([262e3, 240e3], 250e3) == pytest.approx(4.0)


def test_worst_error_in_both_orders():
    reference = [200.0, 250.0, 300.0]
    assert measure.worst_error_pct([210.0, 250.0, 303.0], reference) == pytest.approx(5.0)
    assert measure.worst_error_pct([202.0, 250.0, 285.0], reference) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_error_pct([200.0], reference)


# figures and probes
def test_read_figures_takes_each_name_once():
    text = "f0 = 250.5\nnoise = 1e-6\nother line\n"
    assert measure.read_figures(text, ["f0", "noise"]) == {"f0": 250.5, "noise": 1e-6}
    assert measure.read_figures(text + "f0 = 250.5\n", ["f0"]) == {"f0": 250.5}
    with pytest.raises(measure.MeasureError):
        measure.read_figures(text + "f0 = 251\n", ["f0"])
    with pytest.raises(measure.MeasureError):
        measure.read_figures("f0 = abc\n", ["f0"])


def test_read_probes_of_the_otra_deck():
    with open(os.path.join(CASES, "otra_probes.log")) as handle:
        probes = measure.read_probes(handle.read())
    assert len(probes) == 60
    alpha, z = measure.otra_gains(probes, "bp", 250e3)
    capacitance = 1 / (2 * math.pi * 250e3 * abs(z))
    assert 1.8e-12 < capacitance < 2.4e-12
    assert abs(alpha) == pytest.approx(1, abs=0.01)


def test_garbled_probe_line_fails():
    with open(os.path.join(CASES, "otra_probes_garbled.log")) as handle:
        text = handle.read()
    with pytest.raises(measure.MeasureError):
        measure.read_probes(text)


# OTRA fits
@pytest.mark.parametrize("alpha", [0.97, 1.03])
def test_otra_gains_and_pins_recovered(alpha):
    z = 1e9 / (1 + 1j * 250e3 / 80) / (1 + 1j * 250e3 / 6e6)
    pins = np.array([[1 / 6100 + 2e-6j, -2.2e-5], [1.5e-5 + 1e-6j, 1 / 6400 - 3e-6j]])
    voltages = [(20 + 20j, 1100 + 130j), (5600 - 280j, 4600 - 430j)]
    probes = measure.read_probes(probe_lines("bp", 250e3, z, alpha, pins, voltages))
    found_alpha, found_z = measure.otra_gains(probes, "bp", 250e3)
    assert found_alpha == pytest.approx(alpha, rel=1e-9)
    assert found_z == pytest.approx(z, rel=1e-9)
    assert np.allclose(measure.pin_admittances(probes, "bp", 250e3), pins, rtol=1e-9)


def test_missing_injection_fails():
    text = probe_lines("bp", 250e3, 1e5, 1.0, np.eye(2) / 6e3, [(1, 2), (3, 5)])
    only_n = "\n".join(line for line in text.splitlines() if " n " in line)
    with pytest.raises(measure.MeasureError):
        measure.otra_gains(measure.read_probes(only_n), "bp", 250e3)


@pytest.mark.parametrize("poles", [(66.0, 6.8e6), (620.0, 22e6)])
def test_two_poles_recovered(poles):
    rm0 = 1.1e9
    omega = 2 * math.pi * 250e3
    z = rm0 / ((1 + 1j * omega / (2 * math.pi * poles[0])) * (1 + 1j * omega / (2 * math.pi * poles[1])))
    first, second = measure.two_poles(rm0, z, 250e3)
    assert first == pytest.approx(poles[0], rel=1e-6)
    assert second == pytest.approx(poles[1], rel=1e-6)


def test_lead_is_not_two_poles():
    with pytest.raises(measure.MeasureError):
        measure.two_poles(1e9, complex(-100, 4e5), 250e3)


def test_read_columns_checks_its_rows():
    assert measure.read_columns(" 1 2 3\n 4 5 6\n", 3).shape == (2, 3)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(" 1 2 3\n 4 5\n", 3)
    with pytest.raises(measure.MeasureError):
        measure.read_columns("", 2)


# p-path gain matching
def test_alpha_spread_of_known_samples():
    with open(os.path.join(CASES, "alpha_samples.log")) as handle:
        samples = handle.read().split("\n\n")
    assert len(samples) == 3
    alphas = [measure.otra_gains(measure.read_probes(text), "bp", 250e3)[0] for text in samples]
    assert [abs(alpha) for alpha in alphas] == pytest.approx([0.98, 1.0, 1.02], rel=1e-9)
    lags = [-np.angle(alpha) / (2 * math.pi * 250e3) for alpha in alphas]
    assert lags == pytest.approx([1.2e-9] * 3, rel=1e-6)
    assert measure.spread_pct([abs(alpha) for alpha in alphas]) == pytest.approx(2.0, rel=1e-9)


def test_alpha_samples_match_their_generator():
    import alpha_samples
    with open(os.path.join(CASES, "alpha_samples.log")) as handle:
        assert handle.read() == alpha_samples.text()


def test_spread_needs_samples():
    with pytest.raises(measure.MeasureError):
        measure.spread_pct([1.0])
    with pytest.raises(measure.MeasureError):
        measure.spread_pct([1.0, float("nan")])
    with pytest.raises(measure.MeasureError):
        measure.spread_pct([-1.0, -1.1])
