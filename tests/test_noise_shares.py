"""Tests of the noise share measurement."""
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_shares  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
GROUPS = os.path.join(CASES, "noise_groups.txt")
RENUMBERED = os.path.join(CASES, "noise_contributions.txt")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "noise_shares.py")


def read_case(path=GROUPS):
    with open(path) as handle:
        return handle.readlines()


def run_script(folder, lines, gain="2.0"):
    (folder / "noise_contributions.txt").write_text("".join(lines))
    (folder / "centre_gain.txt").write_text(f"centre = {gain}\n")
    return subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


# known groups
def test_known_group_shares():
    result = noise_shares.shares(noise_shares.device_totals(read_case()))
    assert result["mirror"] == pytest.approx(7e-6, rel=1e-9)
    assert result["sources"] == pytest.approx(13e-6, rel=1e-9)
    assert result["sinks"] == pytest.approx(10e-6, rel=1e-9)
    assert result["fold"] == pytest.approx(5e-6, rel=1e-9)
    assert result["inputs"] == pytest.approx(6e-6, rel=1e-9)
    assert result["output"] == pytest.approx(17e-6, rel=1e-9)
    assert result["bias"] == pytest.approx(7e-6, rel=1e-9)
    assert result["otra"] == pytest.approx(math.sqrt(49 + 169 + 100 + 25 + 36 + 289 + 49) * 1e-6, rel=1e-9)
    assert result["filter_resistors"] == pytest.approx(10e-6, rel=1e-9)
    assert result["other"] == pytest.approx(1e-6, rel=1e-9)
    assert result["bench"] == pytest.approx(2e-6, rel=1e-9)


def test_device_names_inside_an_otra():
    assert noise_shares.share("m.xdut.xotra1.xnsink4.msky130_fd_pr__nfet_01v8") == "mirror"
    assert noise_shares.share("m.xdut.xotra1.xnsinkp4.msky130_fd_pr__nfet_01v8") == "sinks"
    assert noise_shares.share("r.xdut.xotra2.xrsourcen3.rbody") == "sources"
    assert noise_shares.share("r.xdut.xotra2.xrbias1.rhead") == "bias"
    assert noise_shares.share("r.xdut.xrq1.rbody") == "filter_resistors"
    assert noise_shares.share("rsig") == "bench"


# grouping by function
def test_mirror_takes_its_cascodes_and_degeneration():
    for device in ("xnmirror1", "xnmirrorc2", "xnsink1", "xnsinkc2"):
        assert noise_shares.share(f"m.xdut.xotra1.{device}.msky130_fd_pr__nfet_01v8") == "mirror"
    for device in ("xrmirror", "xrsink"):
        assert noise_shares.share(f"r.xdut.xotra1.{device}.rbody") == "mirror"


def test_sources_take_their_degeneration():
    assert noise_shares.share("m.xdut.xotra3.xpsourcep7.msky130_fd_pr__pfet_01v8") == "sources"
    assert noise_shares.share("r.xdut.xotra3.xrsrcp.rbody") == "sources"
    assert noise_shares.share("r.xdut.xotra3.xrsrcn.rhead") == "sources"


def test_fold_inputs_and_bias_lines_apart():
    assert noise_shares.share("m.xdut.xotra2.xpfoldp3.msky130_fd_pr__pfet_01v8") == "fold"
    assert noise_shares.share("m.xdut.xotra2.xpfoldn1.msky130_fd_pr__pfet_01v8") == "fold"
    assert noise_shares.share("m.xdut.xotra2.xnp5.msky130_fd_pr__nfet_01v8") == "inputs"
    assert noise_shares.share("m.xdut.xotra2.xnn7.msky130_fd_pr__nfet_01v8") == "inputs"
    for device in ("xnref", "xnncas", "xnncasbot", "xppcas", "xpnbias1", "xpsrcdiode", "xnsrcbias"):
        assert noise_shares.share(f"m.xdut.xotra2.{device}.msky130_fd_pr__nfet_01v8") == "bias"
    assert noise_shares.share("r.xdut.xotra3.xrsrcunit.rbody") == "bias"


def test_bias_block_resistor_is_not_a_filter_resistor():
    assert noise_shares.share("r.xdut.xbias.xrcasc.rbody") == "other"
    assert noise_shares.share("r.xdut.rw_fb1") == "filter_resistors"


def test_schematic_names_are_recognised():
    assert noise_shares.schematic_names(noise_shares.device_totals(read_case()))


def test_parts_are_not_counted_twice():
    totals = noise_shares.device_totals(read_case())
    assert not any(name.endswith(("_thermal", "_1overf")) for name in totals)
    assert not any(name.endswith((".rd", ".id", ".1overf")) for name in totals)


def test_order_does_not_matter():
    lines = read_case()
    forward = noise_shares.shares(noise_shares.device_totals(lines))
    backward = noise_shares.shares(noise_shares.device_totals(lines[::-1]))
    assert forward == pytest.approx(backward)


# renumbered devices, as an extracted OTRA has
def test_renumbered_devices_keep_the_classes():
    totals = noise_shares.device_totals(read_case(RENUMBERED))
    assert not noise_shares.schematic_names(totals)
    result = noise_shares.shares(totals)
    assert result["otra"] == pytest.approx(5e-6, rel=1e-9)
    assert result["filter_resistors"] == pytest.approx(math.sqrt(2) * 6e-6, rel=1e-9)
    assert result["other"] == pytest.approx(1e-6, rel=1e-9)
    assert result["bench"] == pytest.approx(2e-6, rel=1e-9)


def test_an_otra_without_a_group_fails():
    lines = [line for line in read_case() if "xotra2.xnsinkn7" not in line]
    with pytest.raises(ValueError, match="sinks"):
        noise_shares.schematic_names(noise_shares.device_totals(lines))


# broken input
def test_garbled_line_fails():
    with pytest.raises(ValueError):
        noise_shares.device_totals(["onoise_total.m.xdut.xotra1.xm1.msky130_fd_pr__nfet_01v8 = oops\n"])


def test_unknown_source_fails():
    with pytest.raises(ValueError):
        noise_shares.device_totals(["onoise_total.d.xdut.xotra1.xd1.d1 = 1e-6\n"])


def test_empty_input_fails():
    with pytest.raises(ValueError):
        noise_shares.device_totals([])


def test_missing_gain_fails():
    with pytest.raises(ValueError):
        noise_shares.centre_gain(["something = 1\n"])


# the command
def test_command_scales_by_gain(tmp_path):
    run = run_script(tmp_path, read_case())
    assert run.returncode == 0, run.stderr
    assert "vn_mirror_uvrms = 3.5\n" in run.stdout
    assert "vn_sources_uvrms = 6.5\n" in run.stdout
    assert "vn_sinks_uvrms = 5\n" in run.stdout
    assert "vn_fold_uvrms = 2.5\n" in run.stdout
    assert "vn_inputs_uvrms = 3\n" in run.stdout
    assert "vn_output_uvrms = 8.5\n" in run.stdout
    assert "vn_bias_uvrms = 3.5\n" in run.stdout
    assert "vn_filter_resistors_uvrms = 5\n" in run.stdout
    assert "vn_bench_uvrms = 1\n" in run.stdout


def test_command_without_schematic_names_says_so(tmp_path):
    run = run_script(tmp_path, read_case(RENUMBERED))
    assert run.returncode == 0, run.stderr
    assert "vn_otra_uvrms = 2.5\n" in run.stdout
    assert "vn_mirror_uvrms" not in run.stdout
    assert "vn_fold_uvrms" not in run.stdout
    assert "vn_bias_uvrms" not in run.stdout
    assert "note: " in run.stdout


def test_command_fails_on_a_truncated_file(tmp_path):
    lines = read_case()
    run = run_script(tmp_path, lines[:-3] + ["onoise_total_rsig = \n"])
    assert run.returncode != 0


def test_command_fails_without_files(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
