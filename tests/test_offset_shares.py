import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import offset_shares  # noqa: E402
from offset_shares import Device, ShareError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "offset_shares"
PATHS = ["xin.xmnfh", "xout.xmpta"]
DEVICES = [Device("xin.xmnfh", "n", 30, 2), Device("xout.xmpta", "p", 47.25, 9)]


# COMBINING

def test_group_shares_known_answer():
    shares = offset_shares.device_shares({"a1": -0.3, "a2": 0.4, "b1": 1.2}, {"a1": 1.0, "a2": 1.0, "b1": 1.0})
    ranked, total = offset_shares.group_shares(shares, {"first": ["a1", "a2"], "second": ["b1"]})
    assert total == pytest.approx(1.3, abs=1e-12)
    assert [name for name, _, _ in ranked] == ["second", "first"]
    assert ranked[0][1] == pytest.approx(1.2, abs=1e-12)
    assert ranked[1][1] == pytest.approx(0.5, abs=1e-12)
    assert ranked[0][2] == pytest.approx(100 * 1.44 / 1.69, abs=1e-9)
    assert ranked[1][2] == pytest.approx(100 * 0.25 / 1.69, abs=1e-9)


def test_device_share_scales_with_sigma():
    shares = offset_shares.device_shares({"a": -0.5}, {"a": 2.0})
    assert shares["a"] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("order", [["small", "large"], ["large", "small"]])
def test_groups_sorted_largest_first_in_either_order(order):
    values = {"small": 0.2, "large": 0.9}
    groups = {name: [name] for name in order}
    ranked, _ = offset_shares.group_shares(values, groups)
    assert [name for name, _, _ in ranked] == ["large", "small"]
    assert ranked[0][2] > ranked[1][2]


def test_groups_must_hold_every_device_once():
    with pytest.raises(ShareError):
        offset_shares.group_shares({"a": 1.0, "b": 1.0}, {"one": ["a"]})
    with pytest.raises(ShareError):
        offset_shares.group_shares({"a": 1.0}, {"one": ["a"], "two": ["a"]})


def test_central_difference_sign_and_scale():
    assert offset_shares.central_difference(0.6e-3, -0.4e-3, 1e-3) == pytest.approx(0.5, abs=1e-12)
    assert offset_shares.central_difference(-0.4e-3, 0.6e-3, 1e-3) == pytest.approx(-0.5, abs=1e-12)


def test_rebuild_known_answer():
    offset = offset_shares.rebuild(0.1, {"a": 0.5, "b": -2.0}, {"a": 0.0, "b": 1.0}, {"a": 2.0, "b": 0.5})
    assert offset == pytest.approx(2.1, abs=1e-12)


def test_standard_deviation_known_answer():
    assert offset_shares.standard_deviation([1.0, 3.0]) == pytest.approx(2 ** 0.5, abs=1e-12)
    with pytest.raises(ShareError):
        offset_shares.standard_deviation([1.0])


# INPUTS

def test_samples_read():
    samples = offset_shares.read_samples(CASES / "samples", PATHS, count=2)
    assert [offset for offset, _ in samples] == [1.5, -0.5]
    assert samples[0][1] == {"xin.xmnfh": 0.5, "xout.xmpta": -1.25}
    assert samples[1][1]["xin.xmnfh"] == -2.0


def test_samples_garbled_fail():
    with pytest.raises(ShareError, match="tt_sample_2"):
        offset_shares.read_samples(CASES / "samples_garbled", PATHS, count=2)


def test_sample_with_ngspice_error_fails():
    text = (CASES / "samples" / "tt_sample_1" / "run.log").read_text()
    with pytest.raises(ShareError, match="ngspice says"):
        offset_shares.read_sample(text + "Error: no such vector offset_mv\n", PATHS, "case")


def test_samples_missing_fail(tmp_path):
    with pytest.raises(ShareError):
        offset_shares.read_samples(tmp_path / "absent", PATHS, count=2)
    with pytest.raises(ShareError):
        offset_shares.read_samples(CASES / "samples", PATHS, count=3)
    with pytest.raises(ShareError):
        offset_shares.read_samples(CASES / "samples", PATHS + ["xbias.xmnr"], count=2)
    copy = tmp_path / "samples"
    shutil.copytree(CASES / "samples", copy)
    (copy / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(ShareError, match="missing"):
        offset_shares.read_samples(copy, PATHS, count=2)


def test_sensitivity_log_read():
    nominal, found = offset_shares.read_sensitivity_log((CASES / "sensitivity.log").read_text(), DEVICES, "case")
    assert nominal == pytest.approx(1e-5)
    runs = found["xout.xmpta"][1]
    assert offset_shares.central_difference(runs["gate"][1], runs["gate"][-1]) == pytest.approx(-1.55, abs=1e-9)
    assert offset_shares.central_difference(runs["threshold"][1], runs["threshold"][-1]) == pytest.approx(1.62, abs=1e-9)
    runs = found["xin.xmnfh"][1]
    assert offset_shares.central_difference(runs["threshold"][1], runs["threshold"][-1]) == pytest.approx(-0.53, abs=1e-9)


def test_sensitivity_log_garbled_or_short_fails():
    with pytest.raises(ShareError, match="can't read"):
        offset_shares.read_sensitivity_log((CASES / "sensitivity_garbled.log").read_text(), DEVICES, "case")
    lines = (CASES / "sensitivity.log").read_text().splitlines()
    with pytest.raises(ShareError, match="incomplete"):
        offset_shares.read_sensitivity_log("\n".join(lines[:-2]), DEVICES, "case")
    with pytest.raises(ShareError, match="ngspice says"):
        offset_shares.read_sensitivity_log("\n".join(lines + ["Error: no such vector offset"]), DEVICES, "case")


def test_cell_gates_get_probe_sources():
    devices, text = offset_shares.cell_devices((CASES / "cell.sp").read_text(), "xdut", "cell.sp")
    assert [(device.path, device.polarity, device.width, device.length) for device in devices] == [
        ("xdut.xmn", "n", 10.0, 2.0), ("xdut.xmp", "p", 20.0, 5.0)]
    lines = text.splitlines()
    assert lines[lines.index("vg_xmn g_xmn a dc 0") - 1].split()[:5] == ["xmn", "out", "g_xmn", "vss", "vss"]
    assert "vg_xmp g_xmp b dc 0" in lines


def test_cell_unknown_line_fails():
    text = (CASES / "cell.sp").read_text()
    with pytest.raises(ShareError):
        offset_shares.cell_devices(text.replace("xc out", "rc out"), "xdut", "cell.sp")
    with pytest.raises(ShareError):
        offset_shares.cell_devices(text.replace("ps=40.58", "ps=40.58 m=2"), "xdut", "cell.sp")
    with pytest.raises(ShareError):
        offset_shares.cell_devices(text.replace("cout out vss 12f", "cout out vss"), "xdut", "cell.sp")
    with pytest.raises(ShareError):
        offset_shares.cell_devices(text.replace("cout out vss 12f", "cout out vss 12 f"), "xdut", "cell.sp")


def test_kit_coefficients():
    text = "+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ; note\n+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02\n"
    assert offset_shares.kit_coefficients(text) == pytest.approx({"n": 8.2, "p": 12.0})
    with pytest.raises(ShareError):
        offset_shares.kit_coefficients(text.splitlines()[0])
