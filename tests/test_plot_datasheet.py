import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import plot_datasheet  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(HERE, "cases", "datasheet")
RESULTS = os.path.join(CASES, "results")
GARBLED = os.path.join(CASES, "garbled")
SCRIPT = os.path.join(HERE, "..", "tools", "plot_datasheet.py")


def levels_file(root, corner):
    return os.path.join(root, "spec", "levels", corner, "levels.dat")


# LEVELS

def test_levels_sorted_with_known_errors():
    levels, held = plot_datasheet.read_levels(levels_file(RESULTS, "tt"))
    assert levels == pytest.approx(np.linspace(0.5, 4.25, 9))
    errors = (held - levels) * 1e3
    assert errors[0] == pytest.approx(-1.2, abs=1e-3)
    assert errors[4] == pytest.approx(-2.0, abs=1e-3)
    assert errors[8] == pytest.approx(0.3, abs=1e-3)


def test_levels_garbled_or_short_fail():
    with pytest.raises(MeasureError):
        plot_datasheet.read_levels(levels_file(GARBLED, "tt"))
    with pytest.raises(MeasureError):
        plot_datasheet.read_levels(levels_file(GARBLED, "ss_hot"))


def test_levels_repeated_level_fails(tmp_path):
    path = tmp_path / "levels.dat"
    text = open(levels_file(RESULTS, "tt")).read().replace("4.25 ", "0.5 ")
    path.write_text(text)
    with pytest.raises(MeasureError):
        plot_datasheet.read_levels(str(path))


def test_levels_plot_with_model(tmp_path):
    target = tmp_path / "held_error.png"
    plot_datasheet.plot_levels(RESULTS, ["tt", "ss_hot"], str(target))
    assert target.stat().st_size > 1000


def test_levels_plot_missing_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="ff_hot"):
        plot_datasheet.plot_levels(RESULTS, ["tt", "ff_hot"], str(tmp_path / "held_error.png"))
    assert not (tmp_path / "held_error.png").exists()


# SETTLING

def test_worst_corner_in_both_orders():
    assert plot_datasheet.worst_corner({"tt": 0.15, "ss_hot": 0.19}) == "ss_hot"
    assert plot_datasheet.worst_corner({"ss_hot": 0.19, "tt": 0.15}) == "ss_hot"
    assert plot_datasheet.worst_corner({"tt": 0.21, "ss_hot": 0.19}) == "tt"
    assert plot_datasheet.worst_corner({"ss_hot": 0.19, "tt": 0.21}) == "tt"


def test_settle_lines_known_steps():
    path = os.path.join(RESULTS, "spec", "settle", "ss_hot", "settle.dat")
    lines = plot_datasheet.settle_lines(*plot_datasheet.read_settle(path))
    assert len(lines) == 2
    assert lines[0]["start"] == pytest.approx(0.5, abs=1e-4)
    assert lines[0]["final"] == pytest.approx(4.25, abs=1e-4)
    assert lines[1]["start"] == pytest.approx(4.25, abs=1e-4)
    assert lines[1]["final"] == pytest.approx(0.5, abs=1e-4)
    assert lines[0]["sample"] == pytest.approx(11.52e-6, abs=50e-9)
    assert lines[0]["step6"] == pytest.approx(15.27e-6, abs=50e-9)


def test_settle_plot_takes_worst_corner(tmp_path):
    # Only ss_hot, the corner with the larger settle_us, has a waveform here.
    target = tmp_path / "settling.png"
    plot_datasheet.plot_settle(RESULTS, ["tt", "ss_hot"], str(target))
    assert target.stat().st_size > 1000


def test_settle_figure_not_finite_fails():
    with pytest.raises(MeasureError):
        plot_datasheet.read_figure(os.path.join(GARBLED, "spec", "settle", "tt", "post.log"), "settle_us")


def test_settle_without_sequences_fails(tmp_path):
    time = np.linspace(0, 10e-6, 500)
    path = tmp_path / "settle.dat"
    path.write_text("".join(f"{t} 0.5 4.75\n" for t in time))
    with pytest.raises(MeasureError):
        plot_datasheet.settle_lines(*plot_datasheet.read_settle(str(path)))


# LOOP GAIN

def analytic_margin(p2):
    def loop(f):
        return 1e5 / ((1 + 1j * f / 20) * (1 + 1j * f / p2))
    unity = brentq(lambda f: abs(loop(f)) - 1, 1e3, 1e8)
    return unity, 180 - np.degrees(np.arctan(unity / 20) + np.arctan(unity / p2))


def test_loop_crossover_known_answer():
    loop = plot_datasheet.read_loop(os.path.join(RESULTS, "spec", "stability", "tt", "loop_2v375.dat"))
    for prefix, p2 in (("column", 3e6), ("one", 6e6)):
        unity, margin = plot_datasheet.crossover(loop["frequency"], loop[f"{prefix}_db"],
                                                 loop[f"{prefix}_deg"])
        expected_unity, expected_margin = analytic_margin(p2)
        assert unity == pytest.approx(expected_unity, rel=0.01)
        assert margin == pytest.approx(expected_margin, abs=0.3)


def test_loop_without_crossing_fails():
    frequency = np.logspace(0, 9, 100)
    with pytest.raises(MeasureError):
        plot_datasheet.crossover(frequency, np.full(100, 10.0), np.full(100, -90.0))


def test_loop_wrong_columns_fail():
    with pytest.raises(MeasureError):
        plot_datasheet.read_loop(os.path.join(GARBLED, "spec", "stability", "tt", "loop_2v375.dat"))


def test_loop_plot(tmp_path):
    target = tmp_path / "loop_gain.png"
    plot_datasheet.plot_loop(RESULTS, "tt", str(target))
    assert target.stat().st_size > 1000


# LINEARITY

def test_linearity_known_error():
    data = plot_datasheet.read_linearity(os.path.join(CASES, "linearity"), ["tt", "ss_hot"])
    levels, held = data["ss_hot"]
    assert len(levels) == 256
    error = held - levels
    assert error[0] == pytest.approx(-1.5e-3 * np.sin(0.5), abs=2e-6)
    assert error[-1] == pytest.approx(-1.5e-3 * np.sin(4.25), abs=2e-6)
    assert error[0] < 0 < error[-1]


def test_linearity_missing_names_each_file(tmp_path):
    folder = tmp_path / "linearity"
    folder.mkdir()
    shutil.copy(os.path.join(CASES, "linearity", "tt.dat"), folder)
    with pytest.raises(MeasureError) as caught:
        plot_datasheet.read_linearity(str(folder), ["tt", "ss_hot", "ff_hot"])
    assert "ss_hot.dat" in str(caught.value) and "ff_hot.dat" in str(caught.value)
    assert "tt.dat," not in str(caught.value)
    assert "make linearity" in str(caught.value)


def test_linearity_short_file_fails():
    with pytest.raises(MeasureError):
        plot_datasheet.read_linearity(os.path.join(CASES, "linearity_short"), ["tt"])


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def test_command_draws_every_plot(tmp_path):
    result = run("--results", RESULTS, "--linearity", os.path.join(CASES, "linearity"),
                 "--out", str(tmp_path), "--corners", "tt,ss_hot")
    assert result.returncode == 0, result.stderr
    for name in ("held_error", "settling", "loop_gain", "linearity"):
        assert (tmp_path / f"{name}.png").stat().st_size > 1000


def test_command_without_linearity_exits_nonzero(tmp_path):
    result = run("--results", RESULTS, "--linearity", str(tmp_path / "absent"),
                 "--out", str(tmp_path), "--corners", "tt,ss_hot")
    assert result.returncode != 0
    assert "make linearity" in result.stderr
    assert not (tmp_path / "linearity.png").exists()


def test_command_garbled_results_exit_nonzero(tmp_path):
    result = run("--results", GARBLED, "--out", str(tmp_path), "--corners", "tt",
                 "--only", "levels,loop")
    assert result.returncode != 0
    assert not (tmp_path / "held_error.png").exists()
    assert not (tmp_path / "loop_gain.png").exists()
