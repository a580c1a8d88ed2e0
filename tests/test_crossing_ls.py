import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import crossing_ls  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "crossing_ls", "flips.log")


def case_values():
    with open(CASE) as handle:
        return crossing_ls.figures(handle.read())


def test_known_ratio_and_delays():
    lines, failed = crossing_ls.judge(case_values())
    assert not failed
    assert "ratio 4.07" in lines[1]
    assert "396.4 uA" in lines[1] and "97.4 uA" in lines[1]
    phi3 = next(line for line in lines if line.split()[0] == "phi3").split()
    assert phi3[1] == "yes"
    assert float(phi3[4]) == pytest.approx(527.22, abs=0.01)
    assert float(phi3[2]) == pytest.approx(0.79, abs=0.01)


def test_low_ratio_fails():
    values = case_values()
    values["ratio"] = 1.9
    _, failed = crossing_ls.judge(values)
    assert failed
    values["ratio"] = 2.1
    _, failed = crossing_ls.judge(values)
    assert not failed


def test_phase_that_does_not_flip():
    values = case_values()
    values["phi2b_low"] = 2.6
    lines, failed = crossing_ls.judge(values)
    assert failed
    assert next(line for line in lines if line.split()[0] == "phi2").split()[1] == "NO"


def test_phase_without_an_edge_time():
    values = case_values()
    del values["t_phi4_off"]
    lines, failed = crossing_ls.judge(values)
    assert failed
    assert "none" in next(line for line in lines if line.split()[0] == "phi4")


def test_garbled_value_fails():
    with pytest.raises(crossing_ls.CrossingError):
        crossing_ls.figures("ratio = 4.0.7\n")


def test_missing_ratio_fails():
    values = case_values()
    del values["ratio"]
    with pytest.raises(crossing_ls.CrossingError):
        crossing_ls.judge(values)


def test_truncated_log_fails():
    with open(CASE) as handle:
        text = "".join(handle.readlines()[:3])
    with pytest.raises(crossing_ls.CrossingError):
        crossing_ls.judge(crossing_ls.figures(text))
