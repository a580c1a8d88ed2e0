import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

LEVELS = np.linspace(0.5, 4.25, 9)


# ENDPOINT FIT

def test_inl_known_bump():
    held = LEVELS + 0.002 + 0.001 * LEVELS
    held[4] += 0.002
    _, deviation = measure.endpoint_inl(LEVELS, held)
    assert measure.worst(deviation) == pytest.approx(0.002, abs=1e-9)
    assert np.delete(deviation, 4) == pytest.approx(np.zeros(8), abs=1e-12)


def test_inl_sign_kept():
    held = LEVELS.copy()
    held[3] -= 0.0015
    _, deviation = measure.endpoint_inl(LEVELS, held)
    assert measure.worst(deviation) == pytest.approx(-0.0015, abs=1e-9)


def test_inl_order_of_levels_does_not_matter():
    held = LEVELS + 0.0005 * np.sin(LEVELS)
    order = np.array([0, 8, 1, 7, 2, 6, 3, 5, 4])
    _, forward = measure.endpoint_inl(LEVELS, held)
    _, shuffled = measure.endpoint_inl(LEVELS[order], held[order])
    assert shuffled == pytest.approx(forward, abs=1e-12)


def test_worst_in_both_orders():
    assert measure.worst([0.001, -0.003]) == pytest.approx(-0.003)
    assert measure.worst([-0.003, 0.001]) == pytest.approx(-0.003)
    assert measure.worst([0.004, -0.002]) == pytest.approx(0.004)
    assert measure.worst([-0.002, 0.004]) == pytest.approx(0.004)


def test_inl_rejects_short_or_repeated_levels():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_inl([0.5, 4.25], [0.5, 4.25])
    with pytest.raises(measure.MeasureError):
        measure.endpoint_inl([0.5, 0.5, 4.25], [0.5, 0.5, 4.25])


# SETTLING

def exponential(tau=0.5e-6, amplitude=0.1, final=4.25, start=1e-6, stop=10e-6):
    time = np.linspace(0, stop, 200001)
    wave = np.where(time < start, final - amplitude,
                    final - amplitude * np.exp(-(time - start) / tau))
    return time, wave


def test_settle_known_exponential():
    time, wave = exponential()
    settle, final = measure.settle_time(time, wave, 1e-6, 10e-6, 5e-3, 300e-9)
    assert final == pytest.approx(4.25, abs=1e-6)
    assert settle == pytest.approx(0.5e-6 * np.log(0.1 / 5e-3), rel=0.01)


def test_settle_falling_step_same_time():
    time, wave = exponential()
    mirrored = 2 * 4.25 - wave
    settle, _ = measure.settle_time(time, mirrored, 1e-6, 10e-6, 5e-3, 300e-9)
    assert settle == pytest.approx(0.5e-6 * np.log(0.1 / 5e-3), rel=0.01)


def test_settle_already_inside_is_zero():
    time, wave = exponential(amplitude=0.004)
    settle, _ = measure.settle_time(time, wave, 1e-6, 10e-6, 5e-3, 300e-9)
    assert settle == 0.0


def test_settle_never_settled_fails():
    time, wave = exponential(tau=20e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, wave, 1e-6, 10e-6, 1e-3, 300e-9)


def test_crossings_direction():
    time = np.linspace(0, 4, 401)
    wave = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert measure.crossings(time, wave, 0.5, rising=True) == pytest.approx([1.005], abs=0.006)
    assert measure.crossings(time, wave, 0.5, rising=False) == pytest.approx([2.995], abs=0.006)


# FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.dat"), 2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "levels.dat"
    path.write_text("0.5 0.5012\n0.96875 0.97x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), 2)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "levels.dat"
    path.write_text("0.5 0.5012 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), 2)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "levels.dat"
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), 2)


def test_post_inl_prints_figure(tmp_path):
    held = LEVELS.copy()
    held[2] += 0.003
    (tmp_path / "levels.dat").write_text("".join(f"{x} {y}\n" for x, y in zip(LEVELS, held)))
    script = os.path.join(os.path.dirname(__file__), "..", "tools", "measure.py")
    result = subprocess.run([sys.executable, script, "inl", "levels.dat"], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    assert "inl_mv = 3.0000" in result.stdout


def test_post_without_data_exits_nonzero(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "tools", "measure.py")
    result = subprocess.run([sys.executable, script, "settle", "settle.dat"], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_run_report_hands_the_file_to_the_report():
    seen = []
    measure.run_report(seen.append, ["tool.py", "a.dat"], "FILE")
    assert seen == ["a.dat"]


def test_run_report_without_a_file_exits_with_usage():
    with pytest.raises(SystemExit) as stop:
        measure.run_report(lambda path: None, ["tool.py"], "FILE")
    assert "usage: tool.py FILE" in str(stop.value.code)


def test_run_report_on_a_garbled_file_exits_nonzero(tmp_path):
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("not a number\n")

    def report(path):
        measure.read_table(path, 3)

    with pytest.raises(SystemExit) as stop:
        measure.run_report(report, ["tool.py", str(garbled)], "FILE")
    assert str(stop.value.code).startswith("tool: ")
