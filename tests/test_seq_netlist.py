import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "seq_netlist.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
           "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def run_tool(netlist, output, kit=CASES / "seq_netlist_kit.spice", top="small"):
    return subprocess.run(
        [sys.executable, str(TOOL), str(netlist), str(output), "--top", top,
         "--subckt", "small_cells", "--kit", str(kit)],
        capture_output=True, text=True)


def instances(text):
    """{cell type: nodes} of every X line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            found[words[-1]] = words[1:-1]
    return found


@pytest.fixture
def small(tmp_path):
    output = tmp_path / "small_cells.sp"
    result = run_tool(CASES / "seq_netlist_small.json", output)
    assert result.returncode == 0, result.stderr
    return output.read_text()


def test_subckt_ports_follow_module_then_supplies(small):
    first = small.splitlines()[0].split()
    assert first == [".subckt", "small_cells", "clk", "rst_n", "d", "q", "qn", "vddl", "vss"]
    assert small.splitlines()[-1].split() == [".ends", "small_cells"]


def test_pins_in_kit_order(small):
    cells = instances(small)
    assert cells["sky130_fd_sc_hd__inv_1"] == ["d", "vss", "vss", "vddl", "vddl", "d_inverted"]
    assert cells["sky130_fd_sc_hd__dfrtp_1"] == ["clk", "d", "rst_n", "vss", "vss", "vddl", "vddl", "q"]


def test_supplies_constants_and_open_outputs(small):
    nodes = instances(small)["sky130_fd_sc_hd__dfbbn_1"]
    assert nodes[:4] == ["clk", "d_inverted", "vddl", "rst_n"]
    assert nodes[4:8] == ["vss", "vss", "vddl", "vddl"]
    assert nodes[8] == "qn"
    assert nodes[9].startswith("nc_")


def test_pin_order_matches_installed_kit(tmp_path):
    if not KIT.exists():
        pytest.skip("the sky130_fd_sc_hd SPICE library is not installed")
    output = tmp_path / "small_cells.sp"
    result = run_tool(CASES / "seq_netlist_small.json", output, kit=KIT)
    assert result.returncode == 0, result.stderr
    reference = tmp_path / "reference.sp"
    assert run_tool(CASES / "seq_netlist_small.json", reference).returncode == 0
    assert instances(output.read_text()) == instances(reference.read_text())


def test_garbled_netlist_fails(tmp_path):
    output = tmp_path / "garbled.sp"
    result = run_tool(CASES / "seq_netlist_garbled.json", output)
    assert result.returncode != 0
    assert "seq_netlist:" in result.stderr
    assert not output.exists()


def test_missing_module_fails(tmp_path):
    result = run_tool(CASES / "seq_netlist_small.json", tmp_path / "out.sp", top="absent")
    assert result.returncode != 0


def test_cell_missing_from_kit_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    result = run_tool(CASES / "seq_netlist_small.json", tmp_path / "out.sp", kit=kit)
    assert result.returncode != 0
    assert "dfrtp_1" in result.stderr
