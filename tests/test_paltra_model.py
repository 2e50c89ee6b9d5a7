"""Tests of the filter model's equations."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import measure  # noqa: E402
from model.paltra_model import BOLTZMANN, CELSIUS, Filter, Otra, String, band_pass, ideal_centre, input_noise  # noqa: E402

UNIT = 6250.0


def ideal_otra():
    pins = np.eye(2) * 1e3
    return Otra(rm0=1e12, pole1=1e6, pole2=1e15, alpha=1.0, alpha_lag=0.0, pin_conductance=pins,
                pin_susceptance=np.zeros((2, 2)))


def ideal_filter(code_conductance):
    string = lambda units: String(units, UNIT, 0.0)  # noqa: E731
    return Filter(rin=string(16), r2=string(8), ra=string(20), rq=string(90), rb=string(11), rc=string(11),
                  rx1=string(21), rx2=string(11), c1=12e-12, c2=12e-12, ca=0.0, cx1=7e-12, cx2=6e-12, crc=0.0,
                  clead1=0.0, clead2=0.0, bank_transfer=tuple((g, 0.0) for g in code_conductance),
                  bank_self=tuple((1e-4, 0.0) for _ in code_conductance), otra1=ideal_otra(), otra2=ideal_otra(),
                  otra3=ideal_otra(), temperature=27.0)


@pytest.mark.parametrize("code", [0, 1])
def test_ideal_filter_meets_its_equations(code):
    filter_ = ideal_filter([0.0, 2e-5])
    frequency = np.geomspace(100e3, 700e3, 4000)
    centre, bandwidth, peak = measure.centre_and_bandwidth(frequency, band_pass(filter_, code, frequency))
    ra, rq, r2, rin = (s.resistance for s in (filter_.ra, filter_.rq, filter_.r2, filter_.rin))
    assert centre == pytest.approx(ideal_centre(filter_, code), rel=2e-3)
    assert bandwidth == pytest.approx(1 / (2 * math.pi * rq * filter_.c1), rel=5e-3)
    assert peak == pytest.approx(rq / ra * r2 / rin, rel=2e-3)


def test_bank_conductance_raises_f0():
    filter_ = ideal_filter([0.0, 2e-5])
    gb, ga, g2 = (1 / s.resistance for s in (filter_.rb, filter_.ra, filter_.r2))
    ratio = ideal_centre(filter_, 1) / ideal_centre(filter_, 0)
    assert ratio == pytest.approx(math.sqrt(1 + ga * 2e-5 / (g2 * gb)), rel=1e-9)


def test_input_resistor_noise_is_its_own_voltage_noise():
    filter_ = ideal_filter([0.0, 2e-5])
    band = np.geomspace(150e3, 400e3, 2000)
    sweep = np.geomspace(100e3, 700e3, 4000)
    centre_gain = np.abs(band_pass(filter_, 1, sweep)).max()
    noise, shares = input_noise(filter_, 1, band, centre_gain)
    four_kt = 4 * BOLTZMANN * (27 + CELSIUS)
    expected = four_kt * filter_.rin.resistance * np.trapezoid(np.abs(band_pass(filter_, 1, band)) ** 2, band)
    assert shares["rin"] == pytest.approx(expected, rel=1e-6)
    assert noise ** 2 * centre_gain ** 2 == pytest.approx(sum(shares.values()), rel=1e-9)
