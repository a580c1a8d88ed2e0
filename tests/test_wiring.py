import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import wiring  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "wiring", "small.spice")


def load(path=CASE):
    with open(path) as netlist:
        return netlist.read().splitlines()


def test_known_totals():
    totals, worst = wiring.table(wiring.read(load()))
    assert totals["a"] == pytest.approx(1.0)
    assert totals["h"] == pytest.approx(3.5)
    assert totals["sph"] == pytest.approx(13.0)
    assert totals["spf"] == pytest.approx(6.5)
    assert totals["dph"] == pytest.approx(19.5)
    assert totals["dnf"] == pytest.approx(13.5)
    assert worst == (pytest.approx(2.5), "dph", "dnf")


def test_twin_difference_sign():
    report = wiring.report(*wiring.table(wiring.read(load())))
    assert "sph-spf     +6.5 fF" in report
    assert "dph-dpf    +10.5 fF" in report


def test_worst_coupling_in_both_orders():
    lines = load()
    swapped = [line.replace("Cx1 xinput_dph xinput_dnf 2.5f", "Cx1 xinput_dnf xinput_dph 1.2f")
               .replace("Cx0 h xinput_spf 1.5e-15", "Cx0 xinput_spf h 1.9e-15") for line in lines]
    assert wiring.table(wiring.read(lines))[1][0] == pytest.approx(2.5)
    assert wiring.table(wiring.read(swapped))[1] == (pytest.approx(1.9), "h", "spf")


def test_coupling_within_one_side_is_not_worst():
    lines = load() + []
    lines.insert(-1, "Cx3 h xinput_sph 40e-15")
    assert wiring.table(wiring.read(lines))[1][0] == pytest.approx(2.5)


@pytest.mark.parametrize("bad", ["Cw0 a vss", "Cw0 a vss 1.2q", "Cw0 a vss -1e-15"])
def test_garbled_line_fails(bad):
    lines = load()
    lines[2] = bad
    with pytest.raises(wiring.WiringError):
        wiring.read(lines)


def test_truncated_netlist_fails():
    with pytest.raises(wiring.WiringError):
        wiring.read(load()[:-1])


def test_missing_net_fails():
    lines = [line for line in load() if " in2 " not in line]
    with pytest.raises(wiring.WiringError):
        wiring.table(wiring.read(lines))
