import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return flow.read_text(os.path.join(CASES, name))


# ROUTING VIOLATIONS

def test_drc_clean_run():
    assert flow.drc_count(case("drc_clean.rpt"), case("route_clean.log")) == 0


def test_drc_counts_report_entries_against_last_iteration():
    # The log's iterations count 18, then 16; the report holds the last one's entries.
    assert flow.drc_count(case("drc_sixteen.rpt"), case("route_sixteen.log")) == 16


def test_drc_report_and_log_must_agree():
    with pytest.raises(flow.FlowError):
        flow.drc_count(case("drc_sixteen.rpt"), case("route_clean.log"))
    with pytest.raises(flow.FlowError):
        flow.drc_count(case("drc_clean.rpt"), case("route_sixteen.log"))


def test_drc_unfinished_routing_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_count(case("drc_sixteen.rpt"), case("route_unfinished.log"))


def test_drc_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_count("", "[INFO DRT-0198] Complete detail routing.\n")


# CORNER CHECKS

def test_check_values_known_answer():
    slow = flow.check_values(case("checks_slow.log"))
    fast = flow.check_values(case("checks_fast.log"))
    assert slow == {"antenna_nets": 0, "setup_slack_ns": pytest.approx(3.959847672955821, abs=1e-12),
                    "hold_slack_ns": pytest.approx(0.17689195053867468, abs=1e-12)}
    assert fast["setup_slack_ns"] == pytest.approx(5.245782623432657, abs=1e-12)
    assert fast["hold_slack_ns"] == pytest.approx(0.0989555132511228, abs=1e-12)


def test_check_values_keep_sign():
    values = flow.check_values("antenna_nets = 3\nsetup_slack_ns = -0.25\nhold_slack_ns = -0.0125\n")
    assert values == {"antenna_nets": 3, "setup_slack_ns": -0.25, "hold_slack_ns": -0.0125}


@pytest.mark.parametrize("name", ["checks_garbled.log", "checks_no_path.log", "checks_short.log"])
def test_check_values_bad_input_fails(name):
    with pytest.raises(flow.FlowError):
        flow.check_values(case(name))


def test_check_values_twice_printed_fails():
    text = case("checks_slow.log") + "setup_slack_ns = 9.0\n"
    with pytest.raises(flow.FlowError):
        flow.check_values(text)


def test_check_values_fractional_antenna_count_fails():
    with pytest.raises(flow.FlowError):
        flow.check_values("antenna_nets = 0.5\nsetup_slack_ns = 1\nhold_slack_ns = 1\n")


def test_check_setup_warning_fails():
    flow.check_setup_clean(case("drc_clean.rpt"))
    with pytest.raises(flow.FlowError):
        flow.check_setup_clean(case("check_setup_unconstrained.rpt"))


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_text(os.path.join(CASES, "no_such_report.rpt"))


# WORST OVER CORNERS

def test_worst_figures_in_both_orders():
    # Setup is worst at one corner and hold at the other, so each figure must be picked alone.
    slow = {"antenna_nets": 0, "setup_slack_ns": 3.96, "hold_slack_ns": 0.177}
    fast = {"antenna_nets": 2, "setup_slack_ns": 5.25, "hold_slack_ns": 0.099}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        figures = flow.worst_figures(1, corners)
        assert figures == {"drc_violations": 1, "antenna_violations": 2,
                           "setup_slack_ns": 3.96, "hold_slack_ns": 0.099}


def test_worst_figures_negative_slack_wins():
    slow = {"antenna_nets": 0, "setup_slack_ns": -0.3, "hold_slack_ns": 0.2}
    fast = {"antenna_nets": 0, "setup_slack_ns": 0.1, "hold_slack_ns": -0.05}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        figures = flow.worst_figures(0, corners)
        assert figures["setup_slack_ns"] == -0.3
        assert figures["hold_slack_ns"] == -0.05


def test_worst_figures_without_corners_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_figures(0, {})


# WHOLE SCRIPT

def test_failed_step_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "WORK", str(tmp_path))
    step = [sys.executable, "-c", "import sys; print('step failed'); sys.exit(2)"]
    with pytest.raises(flow.FlowError):
        flow.run_logged(step, str(tmp_path / "step.log"))
    assert "step failed" in (tmp_path / "step.log").read_text()


def test_script_without_flow_fails_and_prints_no_figure():
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    script = os.path.join(os.path.dirname(__file__), "..", "tools", "flow.py")
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
