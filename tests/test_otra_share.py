"""Tests of the OTRA share measurement."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "share"))
import otra_share  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "ac_codes.log")


def read_case():
    with open(CASE) as handle:
        return handle.readlines()


def scaled(figures, f0_factor, bw_factor):
    return {
        "f0": {code: value * f0_factor for code, value in figures["f0"].items()},
        "bw": {code: value * bw_factor for code, value in figures["bw"].items()},
    }


def test_reads_every_code():
    figures = otra_share.read_codes(read_case())
    assert figures["f0"][0] == pytest.approx(200)
    assert figures["f0"][15] == pytest.approx(350)
    assert figures["bw"][15] == pytest.approx(26.5)


def test_share_is_transistor_over_ideal():
    ideal = otra_share.read_codes(read_case())
    transistor = scaled(ideal, 0.9, 1.2)
    share = otra_share.ratios(transistor, ideal)
    assert share["f0"][7] == pytest.approx(0.9)
    assert share["bw"][3] == pytest.approx(1.2)


def test_worst_shift_keeps_sign_in_both_orders():
    reference = {"f0": [1.0] * 16, "bw": [1.0] * 16}
    low = {"f0": [1.0] * 15 + [0.97], "bw": [1.01] + [1.0] * 15}
    assert otra_share.worst_shift(low, reference)["f0"] == pytest.approx(-3.0)
    assert otra_share.worst_shift(low, reference)["bw"] == pytest.approx(1.0)
    high = {"f0": [0.97] + [1.0] * 15, "bw": [1.0] * 15 + [1.01]}
    assert otra_share.worst_shift(high, reference)["f0"] == pytest.approx(-3.0)
    assert otra_share.worst_shift(high, reference)["bw"] == pytest.approx(1.0)


def test_missing_code_fails():
    lines = [line for line in read_case() if not line.startswith("f0_code9_")]
    with pytest.raises(ValueError, match="codes \\[9\\]"):
        otra_share.read_codes(lines)


def test_garbled_figure_fails():
    lines = [line.replace("bw_code4_khz = 25.4", "bw_code4_khz = nan") for line in read_case()]
    with pytest.raises(ValueError, match="bad figure"):
        otra_share.read_codes(lines)


def test_flatness_is_largest_departure_from_mean():
    assert otra_share.flatness([99.0, 100.0, 101.0]) == pytest.approx(1.0)
    assert otra_share.flatness([20.0] * 16) == pytest.approx(0.0)
