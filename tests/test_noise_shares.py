"""Tests of the noise share measurement."""
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_shares  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "noise_contributions.txt")


def read_case():
    with open(CASE) as handle:
        return handle.readlines()


def test_known_shares():
    totals = noise_shares.device_totals(read_case())
    result = noise_shares.shares(totals)
    assert result["otra"] == pytest.approx(5e-6, rel=1e-9)
    assert result["resistor"] == pytest.approx(math.sqrt(2) * 6e-6, rel=1e-9)
    assert result["other"] == pytest.approx(1e-6, rel=1e-9)
    assert result["bench"] == pytest.approx(2e-6, rel=1e-9)


def test_parts_are_not_counted_twice():
    totals = noise_shares.device_totals(read_case())
    assert not any(name.endswith("_thermal") for name in totals)
    assert not any(name.endswith(".rd") for name in totals)


def test_order_does_not_matter():
    lines = read_case()
    forward = noise_shares.shares(noise_shares.device_totals(lines))
    backward = noise_shares.shares(noise_shares.device_totals(lines[::-1]))
    assert forward == pytest.approx(backward)


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        noise_shares.device_totals(["onoise_total.m.xdut.xotra1.xm1.msky130_fd_pr__nfet_01v8 = oops\n"])


def test_empty_input_fails():
    with pytest.raises(ValueError):
        noise_shares.device_totals([])


def test_missing_gain_fails():
    with pytest.raises(ValueError):
        noise_shares.centre_gain(["something = 1\n"])


def test_command_scales_by_gain(tmp_path):
    (tmp_path / "noise_contributions.txt").write_text("".join(read_case()))
    (tmp_path / "centre_gain.txt").write_text("centre = 2.0\n")
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "noise_shares.py")
    run = subprocess.run([sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, check=True)
    assert "vn_otra_uvrms = 2.5" in run.stdout


def test_command_fails_without_files(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "noise_shares.py")
    run = subprocess.run([sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
