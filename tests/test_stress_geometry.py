import os
import subprocess
import sys

import klayout.db as db
import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import stress_geometry  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "stress")
EXT = os.path.join(CASES, "flat.ext")
MAGIC = os.path.join(CASES, "flat.spice")
LOG = os.path.join(CASES, "extract.log")
NETLIST = os.path.join(CASES, "netlist.spice")

# Island A holds three gates (W 2 um) and island B one (W 3 um), all in x. SA and SB are
# measured to the island's far edges, through the other gates.
ISLANDS = [(0.0, 0.0, 10.0, 2.0), (20.0, 0.0, 22.6, 3.0)]
GATES = [(1.0, 1.5, 2.0), (3.0, 5.0, 2.0), (8.2, 8.7, 2.0), (20.42, 20.92, 3.0)]
EXPECTED = [(1.0, 8.5), (3.0, 5.0), (8.2, 1.3), (0.42, 1.68)]


def drawing(path, islands=ISLANDS, gates=GATES, extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    diff, poly = layout.layer(65, 20), layout.layer(66, 20)
    for box in islands:
        top.shapes(diff).insert(db.DBox(*box))
    for left, right, height in gates:
        top.shapes(poly).insert(db.DBox(left, -0.5, right, height + 0.5))
    for box in extra:
        top.shapes(poly).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def values(line):
    words = dict(word.split("=") for word in line.split() if "=" in word)
    return float(words["sa"]), float(words["sb"])


# DRAWN GATES
def test_gates_known_answer(tmp_path):
    gates = sorted(stress_geometry.read_gates(drawing(tmp_path / "tiny.gds")), key=lambda gate: gate.box.left)
    assert [(gate.sa, gate.sb) for gate in gates] == [pytest.approx(pair, abs=1e-6) for pair in EXPECTED]
    assert [(gate.width, gate.length) for gate in gates] == [pytest.approx(pair, abs=1e-6)
                                                             for pair in [(2, 0.5), (2, 2), (2, 0.5), (3, 0.5)]]


def test_gate_across_y(tmp_path):
    path = drawing(tmp_path / "vertical.gds", islands=[(30.0, 0.0, 31.0, 5.0)], gates=[],
                   extra=[(29.5, 1.0, 31.5, 1.5)])
    [gate] = stress_geometry.read_gates(path)
    assert (gate.sa, gate.sb, gate.width, gate.length) == pytest.approx((1.0, 3.5, 1.0, 0.5), abs=1e-6)


def test_gate_at_island_end_fails(tmp_path):
    path = drawing(tmp_path / "end.gds", islands=[(0.0, 0.0, 3.0, 2.0)], gates=[(2.5, 3.5, 2.0)])
    with pytest.raises(stress_geometry.StressError, match="channel direction"):
        stress_geometry.read_gates(path)


# ANNOTATED NETLIST
def test_annotate(tmp_path):
    lines = stress_geometry.annotate(drawing(tmp_path / "tiny.gds"), EXT, MAGIC, LOG, NETLIST)
    with open(NETLIST) as netlist:
        original = netlist.read().splitlines()
    assert [line for line in lines if " sa=" not in line] == [line for line in original if "fet" not in line]
    found = {line.split()[0]: values(line) for line in lines if " sa=" in line}
    assert found["X3"] == pytest.approx(EXPECTED[1], abs=1e-6)
    assert found["X1"] == pytest.approx(EXPECTED[3], abs=1e-6)
    assert sorted([found["X0"], found["X4"]]) == [pytest.approx(EXPECTED[0], abs=1e-6), pytest.approx(EXPECTED[2], abs=1e-6)]


def test_main_writes_netlist(tmp_path):
    for name in ("flat.ext", "flat.spice", "extract.log"):
        (tmp_path / name).write_text(open(os.path.join(CASES, name)).read())
    output = tmp_path / "out.spice"
    argv = ["stress_geometry.py", drawing(tmp_path / "tiny.gds"), str(tmp_path), NETLIST, str(output)]
    assert stress_geometry.main(argv) == 0
    assert sum(" sa=" in line for line in output.read_text().splitlines()) == 4


# REFUSED INPUTS
def test_missing_file(tmp_path):
    with pytest.raises(stress_geometry.StressError, match="no such file"):
        stress_geometry.read_gates(tmp_path / "none.gds")
    with pytest.raises(stress_geometry.StressError):
        stress_geometry.annotate(drawing(tmp_path / "tiny.gds"), tmp_path / "none.ext", MAGIC, LOG, NETLIST)


def test_missing_file_exits_nonzero(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(TOOLS, "stress_geometry.py"), str(tmp_path / "none.gds"),
                           CASES, NETLIST, str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_garbled_device_line(tmp_path):
    with pytest.raises(stress_geometry.StressError, match="unreadable device line"):
        stress_geometry.annotate(drawing(tmp_path / "tiny.gds"), os.path.join(CASES, "garbled.ext"), MAGIC, LOG, NETLIST)


def test_device_with_no_drawn_gate(tmp_path):
    with pytest.raises(stress_geometry.StressError, match="0 drawn gates"):
        stress_geometry.annotate(drawing(tmp_path / "tiny.gds"), os.path.join(CASES, "no_gate.ext"), MAGIC, LOG, NETLIST)


def test_extra_drawn_gate(tmp_path):
    path = drawing(tmp_path / "extra.gds", islands=ISLANDS + [(30.0, 0.0, 31.0, 5.0)], extra=[(29.5, 1.0, 31.5, 1.5)])
    with pytest.raises(stress_geometry.StressError, match="4 MOS devices extracted, 5 gates drawn"):
        stress_geometry.annotate(path, EXT, MAGIC, LOG, NETLIST)


def test_two_devices_on_one_gate(tmp_path):
    ext = tmp_path / "flat.ext"
    ext.write_text(open(EXT).read().replace(" 1650 10 1651 11 ", " 220 10 221 11 "))
    with pytest.raises(stress_geometry.StressError, match="another device"):
        stress_geometry.annotate(drawing(tmp_path / "tiny.gds"), ext, MAGIC, LOG, NETLIST)
