import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import follower_probe  # noqa: E402
from measure import MeasureError  # noqa: E402

E0 = 1e-6
END = E0 + 5.75e-6
CASES = os.path.join(os.path.dirname(__file__), "cases")


def synthetic(level=4.25, track=-0.7e-3, drift=-2e-3, drain=-0.3, kick=0.02, vsg=1.0, relax=-0.01):
    time = np.arange(0, 8e-6, 0.5e-9)
    step = lambda at: (time >= at).astype(float)  # noqa: E731
    opening, copy_start, copy_end = E0 + 30e-9, E0 + 140e-9, E0 + 2.64e-6
    window = np.clip((time - opening - 2e-9) / (copy_end - opening - 2e-9), 0, 1)
    phi2 = 5 * (1 - step(opening))
    ramp = np.clip((time - copy_end) / 0.7e-6, 0, 1)
    phi3 = 5 * step(copy_start) * (1 - ramp)
    vin = np.full_like(time, level)
    h = level + track + drift * window
    sph = h + vsg + relax * window
    snh = h - 1.2
    dph = 0.9 + drain * window
    dnh = np.full_like(time, 3.6)
    pb = 3.49 + kick * step(E0 + 5e-9) * np.exp(-np.clip(time - E0 - 5e-9, 0, None) / 1e-6)
    nb = np.full_like(time, 0.93)
    other = np.zeros_like(time)
    columns = {"time": time, "far": h, "near": h, "vin": vin, "h": h, "a": h, "sph": sph, "dph": dph,
               "snh": snh, "dnh": dnh, "spf": sph, "dpf": dph, "snf": snh, "dnf": dnh, "phi2": phi2,
               "phi3": phi3, "phi4": other, "pb": pb, "nb": nb, "tn": other, "tp": other}
    return {name: columns[name] for name in follower_probe.COLUMNS}


def test_known_movements():
    result = follower_probe.line(synthetic(), 4.25, E0, END)
    assert result["h against vin before SW2 opens"] == pytest.approx(-0.7e-3, abs=1e-6)
    assert result["h drift, SW2 off to the copy's end"] == pytest.approx(-2e-3, abs=2e-5)
    assert result["P follower drain dph, same window"] == pytest.approx(-0.3, abs=3e-3)
    assert result["N follower drain dnh, same window"] == pytest.approx(0.0, abs=1e-9)
    assert result["P follower Vsg (sph - h), same window"] == pytest.approx(-0.01, abs=1e-4)
    assert result["pb, largest move from e0 to the copy's end"] == pytest.approx(0.02, abs=2e-4)


def test_signs_follow_the_waveforms():
    result = follower_probe.line(synthetic(track=0.5e-3, drift=1e-3, drain=0.2, kick=-0.03), 4.25, E0, END)
    assert result["h against vin before SW2 opens"] == pytest.approx(0.5e-3, abs=1e-6)
    assert result["h drift, SW2 off to the copy's end"] == pytest.approx(1e-3, abs=1e-5)
    assert result["P follower drain dph, same window"] == pytest.approx(0.2, abs=2e-3)
    assert result["pb, largest move from e0 to the copy's end"] == pytest.approx(-0.03, abs=3e-4)


def test_excursion_keeps_the_larger_move_in_either_order():
    time = np.linspace(0, 4, 401)
    up_then_down = np.interp(time, [0, 1, 2, 3, 4], [0, 0.02, 0, -0.05, 0])
    down_then_up = np.interp(time, [0, 1, 2, 3, 4], [0, -0.05, 0, 0.02, 0])
    assert follower_probe.excursion(time, up_then_down, 0, 4) == pytest.approx(-0.05)
    assert follower_probe.excursion(time, down_then_up, 0, 4) == pytest.approx(-0.05)
    small_then_large = np.interp(time, [0, 1, 2, 3, 4], [0, -0.02, 0, 0.05, 0])
    assert follower_probe.excursion(time, small_then_large, 0, 4) == pytest.approx(0.05)


def test_line_without_sw2_opening_fails():
    waves = synthetic()
    waves["phi2"] = np.full_like(waves["time"], 5.0)
    with pytest.raises(MeasureError):
        follower_probe.line(waves, 4.25, E0, END)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        follower_probe.report(str(tmp_path / "absent.dat"))


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        follower_probe.report(os.path.join(CASES, "follower_probe_garbled.dat"))


def test_short_file_fails():
    with pytest.raises(MeasureError):
        follower_probe.report(os.path.join(CASES, "follower_probe_short.dat"))
