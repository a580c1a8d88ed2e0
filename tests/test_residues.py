import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402
import residues  # noqa: E402

E0 = 1e-6
END = E0 + 5.75e-6


def synthetic(level=4.25, track=-0.2e-3, pedestal=-8e-3, offset=1e-3, copy=0.1e-3,
              charge_sw3=0.4e-3, residue=0.3e-3, column=-0.05e-3, drift=0.0, drift_after=0.0,
              settle=0.0):
    time = np.arange(0, 8e-6, 0.5e-9)
    step = lambda at: (time >= at).astype(float)  # noqa: E731
    opening, copy_start, copy_end, reform = E0 + 30e-9, E0 + 140e-9, E0 + 2.64e-6, E0 + 3.64e-6
    phi2 = 5 * (1 - step(opening) + step(reform))
    ramp = np.clip((time - copy_end) / 0.7e-6, 0, 1)
    phi3 = 5 * step(copy_start) * (1 - ramp)
    phi1 = 5 * step(E0) * (1 - step(E0 + 40e-9))
    held = level + track + settle + drift + 0.5 * (offset + copy + charge_sw3 + drift_after) + residue
    h = np.where(time < opening, level + track, level + track + pedestal)
    h = h + settle * np.clip((time - opening - 10e-9) / 50e-9, 0, 1)
    h = h + drift * np.clip((time - copy_start) / 1e-6, 0, 1) + drift_after * step(copy_end + 0.3e-6)
    h = np.where(time >= reform, held, h)
    near = np.where(time < reform, h + offset, held + offset)
    copied = level + track + pedestal + settle + drift + offset + copy
    a = np.where(time < copy_end, near + copy, copied + charge_sw3 * step(copy_end + 0.7e-6))
    far = near + column
    vin = np.full_like(time, level)
    return np.column_stack([time, vin, h, a, near, far, phi1, phi2, phi3])


def waves(table):
    return dict(zip(residues.COLUMNS, table.T))


def test_ledger_known_shares():
    pedestal, shares, error = residues.ledger(waves(synthetic()), 4.25, E0, END)
    values = list(shares.values())
    assert pedestal == pytest.approx(-8e-3, abs=1e-9)
    assert values[0] == pytest.approx(-0.2e-3, abs=1e-9)
    assert values[1] == pytest.approx(0.5e-3, abs=1e-9)
    assert values[2] == pytest.approx(0.05e-3, abs=1e-9)
    assert values[3] == pytest.approx(0.2e-3, abs=1e-9)
    assert values[4] == pytest.approx(0.0, abs=1e-9)
    assert values[5] == pytest.approx(0.0, abs=1e-9)
    assert values[6] == pytest.approx(0.0, abs=1e-9)
    assert values[7] == pytest.approx(0.3e-3, abs=1e-9)
    assert values[8] == pytest.approx(1e-3, abs=1e-9)
    assert values[9] == pytest.approx(-0.05e-3, abs=1e-9)
    assert sum(values) == pytest.approx(error, abs=1e-12)


def test_ledger_sign_of_offset_follows_the_buffer():
    _, shares, _ = residues.ledger(waves(synthetic(offset=-2e-3)), 4.25, E0, END)
    assert shares["buffer offset and gain at the output"] == pytest.approx(-2e-3, abs=1e-9)
    assert shares["buffer offset copied onto C1"] == pytest.approx(-1e-3, abs=1e-9)


def test_ledger_separates_hold_node_drift():
    table = synthetic(settle=0.5e-3, drift=-0.8e-3, drift_after=0.6e-3)
    pedestal, shares, error = residues.ledger(waves(table), 4.25, E0, END)
    values = list(shares.values())
    assert pedestal == pytest.approx(-8e-3, abs=1e-9)
    assert values[4] == pytest.approx(0.5e-3, abs=1e-9)
    assert values[5] == pytest.approx(-0.8e-3, abs=1e-9)
    assert values[6] == pytest.approx(0.3e-3, abs=1e-9)
    assert values[7] == pytest.approx(0.3e-3, abs=1e-9)
    assert sum(values) == pytest.approx(error, abs=1e-12)


def test_ledger_settling_and_drift_in_either_order_of_size():
    for settle, drift in ((-1.2e-3, 0.2e-3), (0.2e-3, -1.2e-3)):
        _, shares, _ = residues.ledger(waves(synthetic(settle=settle, drift=drift)), 4.25, E0, END)
        values = list(shares.values())
        assert values[4] == pytest.approx(settle, abs=1e-9)
        assert values[5] == pytest.approx(drift, abs=1e-9)


def test_ledger_output_slew_counts_until_the_output_settles():
    table = synthetic(drift=-0.6e-3)
    time = table[:, 0]
    copy_start = E0 + 140e-9
    bump = np.where((time >= copy_start) & (time < copy_start + 0.8e-6), 1.0, 0.0)
    table[:, 4] += 50e-3 * bump
    table[:, 2] += -1.5e-3 * bump
    _, shares, error = residues.ledger(waves(table), 4.25, E0, END)
    values = list(shares.values())
    assert values[4] == pytest.approx(-0.6e-3 * 0.8, abs=2e-6)
    assert values[5] == pytest.approx(-0.6e-3 * 0.2, abs=2e-6)
    assert sum(values) == pytest.approx(error, abs=1e-12)


def test_ledger_output_never_settled_fails():
    table = synthetic()
    time = table[:, 0]
    copy_end = E0 + 2.64e-6
    table[:, 4] += np.clip((time - E0 - 1e-6) / (copy_end - E0 - 1e-6), 0, 1) * 0.1
    with pytest.raises(measure.MeasureError):
        residues.ledger(waves(table), 4.25, E0, END)


def test_ledger_without_compensation_fails():
    table = synthetic()
    table[:, 8] = 0.0
    with pytest.raises(measure.MeasureError):
        residues.ledger(waves(table), 4.25, E0, END)


def test_report_on_garbled_file_fails(tmp_path):
    path = tmp_path / "channel.dat"
    path.write_text("0 1 2 3\n")
    with pytest.raises(measure.MeasureError):
        residues.report(str(path))
