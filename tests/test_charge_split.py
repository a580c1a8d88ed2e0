import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("charge_split", ROOT / "tools" / "charge_split.py")
charge_split = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(charge_split)

# Hold cap gets -10 fC, source cap -2 fC, and the resistor returns +28 fC into the source node,
# so the source side took -30 fC and the hold share of -40 fC is exactly 1/4.
KNOWN = (-10e-15, -2e-15, 28e-15)


def write_log(path, rows):
    text = ["Circuit: charge split of a lone switch, tt", "Note: Simulation executed from .control section"]
    text += [f"split {fall} {level} {hold:.6e} {cap:.6e} {res:.6e}" for fall, level, hold, cap, res in rows]
    path.write_text("\n".join(text) + "\n")


def full_grid(values=KNOWN):
    return [(fall, level, *values) for level in charge_split.LEVELS for fall in charge_split.FALL_TIMES_NS]


# FRACTION

def test_known_split():
    assert charge_split.alpha(*KNOWN) == pytest.approx(0.25, rel=1e-12)


def test_sides_not_swapped():
    hold, source, total = charge_split.split(*KNOWN)
    assert hold == pytest.approx(-10e-15)
    assert source == pytest.approx(-30e-15)
    assert total == pytest.approx(-40e-15)


def test_imbalance():
    assert charge_split.imbalance(*KNOWN) == pytest.approx(10e-15)


def test_even_split():
    assert charge_split.alpha(5e-15, 1e-15, -4e-15) == pytest.approx(0.5)


def test_no_charge_fails():
    with pytest.raises(charge_split.SplitDataError):
        charge_split.alpha(0.0, 1e-15, 1e-15)


# PARSER

def test_parse_full_grid(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, full_grid())
    records = charge_split.parse_log(log)
    assert len(records) == len(charge_split.LEVELS) * len(charge_split.FALL_TIMES_NS)
    assert charge_split.alpha(*records[(1.0, 0.5)]) == pytest.approx(0.25)


def test_missing_file_fails(tmp_path):
    with pytest.raises(charge_split.SplitDataError):
        charge_split.parse_log(tmp_path / "absent.log")


def test_missing_point_fails(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, full_grid()[:-1])
    with pytest.raises(charge_split.SplitDataError):
        charge_split.parse_log(log)


def test_garbled_value_fails(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, full_grid())
    log.write_text(log.read_text().replace("2.800000e-14", "2.8000O0e-14", 1))
    with pytest.raises(charge_split.SplitDataError):
        charge_split.parse_log(log)


def test_short_record_fails(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, full_grid())
    log.write_text(log.read_text() + "split 1 0.5 -1e-14\n")
    with pytest.raises(charge_split.SplitDataError):
        charge_split.parse_log(log)


def test_failed_measure_fails(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, full_grid())
    log.write_text(log.read_text().replace("2.800000e-14", "$&q_source_res", 1))
    with pytest.raises(charge_split.SplitDataError):
        charge_split.parse_log(log)


def test_empty_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: unknown subckt: sky130_fd_pr__nfet_g5v0d10v5\n")
    with pytest.raises(charge_split.SplitDataError):
        charge_split.parse_log(log)
