import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import noise_estimate  # noqa: E402
from measure import MeasureError  # noqa: E402

KNOWN = os.path.join(HERE, "cases", "noise_estimate", "known")
GARBLED = os.path.join(HERE, "cases", "noise_estimate", "garbled")
SCRIPT = os.path.join(HERE, "..", "tools", "noise_estimate.py")
KT = 1.380649e-23 * 300.15


# KNOWN CASE
# C2' = C1' = 2 pF; 10 nV/rtHz flat at the far end (8 from buf_output, 6 from the column);
# 20 nV/rtHz at out through a 1 MHz single pole onto C1.

def test_known_terms():
    result = noise_estimate.estimate(KNOWN, 27.0)
    terms = result["terms"]
    assert result["share"] == pytest.approx(0.5)
    assert terms["sw2_sample"] == pytest.approx(KT / 2e-12, rel=1e-6)
    assert terms["sw3_sample"] == pytest.approx(0.25 * KT / 2e-12, rel=1e-6)
    assert terms["buffer_hold"] == pytest.approx(1e-16 * (1e9 - 60), rel=1e-3)
    copy = 0.25 * 4e-16 * 1e6 * (np.arctan(1e9 / 1e6) - np.arctan(60 / 1e6))
    assert terms["buffer_copy"] == pytest.approx(copy, rel=0.01)


def test_known_records():
    records = noise_estimate.estimate(KNOWN, 27.0)["records"]
    assert records["sw3"] == pytest.approx(1e-18 * (1e9 - 60), rel=1e-3)
    assert records["sw2n"] is None and records["sw2p"] is None


def test_known_block_shares():
    blocks = noise_estimate.estimate(KNOWN, 27.0)["blocks"]
    total = sum(blocks.values())
    assert blocks["buf_output"] / total == pytest.approx(0.64, abs=1e-3)
    assert blocks["column line"] / total == pytest.approx(0.36, abs=1e-3)


def test_temperature_scales_kt_over_c():
    cold = noise_estimate.estimate(KNOWN, -40.0)["terms"]["sw2_sample"]
    hot = noise_estimate.estimate(KNOWN, 85.0)["terms"]["sw2_sample"]
    assert hot / cold == pytest.approx(358.15 / 233.15, rel=1e-6)


def test_band_power_flat_and_edges():
    frequency = np.logspace(0, 9, 181)
    assert noise_estimate.band_power(frequency, np.full(181, 1e-8), 1e3, 1e6) == pytest.approx(
        1e-16 * (1e6 - 1e3), rel=1e-9)
    with pytest.raises(MeasureError):
        noise_estimate.band_power(frequency, np.full(181, 1e-8), 0.1, 1e6)
    negative = np.full(181, 1e-8)
    negative[50] = -1e-9
    with pytest.raises(MeasureError):
        noise_estimate.band_power(frequency, negative, 1e3, 1e6)


def test_block_names():
    assert noise_estimate.block_of("onoise.m.xcore.xinput.xmnfh.msky130_fd_pr__nfet_g5v0d10v5") == "buf_input"
    assert noise_estimate.block_of("onoise.m.xcore.x12.msky130_fd_pr__nfet_g5v0d10v5") == "acc_core"
    assert noise_estimate.block_of("onoise.m.xbias.xmnq.msky130_fd_pr__nfet_g5v0d10v5") == "bias_mirror"
    assert noise_estimate.block_of("onoise_r.xcol.r20") == "column line"
    assert noise_estimate.block_of("onoise_r.rvid") == "bench"


def test_device_totals_leave_out_sub_sources():
    columns = {"onoise_r.xcol.r1": 1, "onoise_r.xcol.r1_thermal": 1, "onoise_r.xcol.r10": 2,
               "onoise.m.xout.xmpo.msky130_fd_pr__pfet_g5v0d10v5": 3,
               "onoise.m.xout.xmpo.msky130_fd_pr__pfet_g5v0d10v5.id": 3, "onoise_spectrum": 4}
    assert sorted(noise_estimate.device_totals(columns)) == [
        "onoise.m.xout.xmpo.msky130_fd_pr__pfet_g5v0d10v5", "onoise_r.xcol.r1", "onoise_r.xcol.r10"]


# BAD INPUTS

def copy_known(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(KNOWN, folder)
    return folder


def test_garbled_spectrum_fails():
    with pytest.raises(MeasureError):
        noise_estimate.estimate(GARBLED, 27.0)


@pytest.mark.parametrize("name", ["run.log", "noise_far.dat", "noise_out.dat", "copy_gain.dat",
                                  "noise_hold_far.dat", "noise_copy_record.dat"])
def test_missing_file_fails(tmp_path, name):
    folder = copy_known(tmp_path)
    os.remove(folder / name)
    with pytest.raises(MeasureError):
        noise_estimate.estimate(str(folder), 27.0)


def test_swapped_capacitances_fail(tmp_path):
    folder = copy_known(tmp_path)
    (folder / "run.log").write_text("c2_ff = 4.0e+03\nc_merged_ff = 2.0e+03\n")
    with pytest.raises(MeasureError):
        noise_estimate.estimate(str(folder), 27.0)


def test_capacitance_printed_twice_fails(tmp_path):
    folder = copy_known(tmp_path)
    (folder / "run.log").write_text("c2_ff = 2.0e+03\nc2_ff = 2.1e+03\nc_merged_ff = 4.0e+03\n")
    with pytest.raises(MeasureError):
        noise_estimate.estimate(str(folder), 27.0)


def test_generators_not_adding_up_fail(tmp_path):
    folder = copy_known(tmp_path)
    path = folder / "noise_far.dat"
    lines = path.read_text().splitlines(True)
    header = lines[0].split()
    column = header.index("onoise_r.xcol.r1")
    body = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "1.0000000000e-09"
        body.append(" ".join(fields) + "\n")
    path.write_text(lines[0] + "".join(body))
    with pytest.raises(MeasureError):
        noise_estimate.estimate(str(folder), 27.0)


def test_command_prints_total_and_needs_temperature():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    result = subprocess.run([sys.executable, SCRIPT, KNOWN, "--temp", "27"], capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert "noise_uv_rms = 320.5" in result.stdout
    result = subprocess.run([sys.executable, SCRIPT, KNOWN], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
