"""Tests of the mismatch sweep summary."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import mismatch  # noqa: E402
from model.measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "mismatch")


def read_cases(names):
    samples = {}
    for name in names:
        with open(os.path.join(CASES, name + ".log")) as handle:
            samples[name] = handle.read()
    return samples


@pytest.mark.parametrize("order", [["tt_sample_1", "tt_sample_2"], ["tt_sample_2", "tt_sample_1"]])
def test_worst_sample_in_both_orders(order):
    result = mismatch.summary(read_cases(order))
    assert result["worst_trim"][0] == "tt_sample_2"
    assert result["worst_trim"][1]["f0_trim_err_pct"] == pytest.approx(3.4)
    assert result["worst_step"][1]["f0_step_max_pct"] == pytest.approx(4.6)
    assert result["trimmed_pct"] == pytest.approx(50)
    assert result["not_monotonic"] == ["tt_sample_2"]


def test_failed_sample_is_listed_and_not_trimmed():
    result = mismatch.summary(read_cases(["tt_sample_1", "tt_sample_3"]))
    assert list(result["failed"]) == ["tt_sample_3"]
    assert result["trimmed_pct"] == pytest.approx(50)


def test_no_samples_fails():
    with pytest.raises(MeasureError):
        mismatch.summary({})


def test_missing_figure_fails_the_sample():
    result = mismatch.summary({"tt_sample_4": "best_code = 8\nf0_trim_err_pct = 0.1\n"})
    assert "tt_sample_4" in result["failed"]
