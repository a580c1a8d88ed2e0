import itertools
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "uniform_history")
TOOL = os.path.join(ROOT, "tools", "uniform_history.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import uniform_history  # noqa: E402
from measure import MeasureError  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


# KNOWN ANSWERS

def test_errors_of_every_line_in_order(capsys):
    uniform_history.report(case("known.dat"))
    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if line.startswith("error_mv")] == [
        f"error_mv = {value:.4f}" for value in (1.0, -0.5, -2.0, 0.0, 1.0, -0.5, 3.0, 2.0)]


def test_history_is_the_spread_over_the_judged_lines():
    # The 0.5 V line after 2.375 V (+3 mV) is not judged as history.
    spreads = uniform_history.history_mv(uniform_history.lines(case("known.dat")))
    assert [level for level, _ in spreads] == [0.5, 2.375, 4.25]
    assert [spread for _, spread in spreads] == pytest.approx([1.5, 2.5, 2.0], abs=1e-9)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_spread_in_every_order(order):
    errors = [1.0, -0.5, 2.0]
    previous = [4.25, 2.375, 0.5]
    rows = [[0.5, 4.25, 0.0], [0.5, 0.5, 0.0], [4.25, 0.5, 0.0], [4.25, 4.25, 0.0]]
    rows += [[2.375, previous[index], errors[index]] for index in order]
    spreads = dict(uniform_history.history_mv(rows))
    assert spreads[2.375] == pytest.approx(2.5, abs=1e-9)


def test_report_prints_one_history_a_level(capsys):
    uniform_history.report(case("known.dat"))
    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if line.startswith("history_mv")] == [
        "history_mv = 1.5000", "history_mv = 2.5000", "history_mv = 2.0000"]


# BAD INPUT

@pytest.mark.parametrize("name, message", [
    ("no_line_after_low.dat", "no line at 2.375 V after 0.5 V"),
    ("garbled.dat", "not a number"),
    ("repeated.dat", "twice"),
    ("absent.dat", "no such file"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        uniform_history.report(case(name))


@pytest.mark.parametrize("name", ["garbled.dat", "absent.dat"])
def test_command_exits_non_zero(name):
    result = subprocess.run([sys.executable, TOOL, case(name)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "history_mv" not in result.stdout


def test_command_without_a_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, TOOL, "uniform.dat"], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
