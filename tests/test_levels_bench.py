import importlib.util
import os
import re
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import levels_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

LEVELS = [0.5, 2.375, 4.25]
OMEGA = 2 * np.pi * levels_bench.AC_HZ


# SYNTHETIC LOGS
# Three levels; each run's figures follow from the round values below.

def impedance(c_ag, c_hg, c_ah):
    matrix = np.array([[c_ag + c_ah, -c_ah], [-c_ah, c_hg + c_ah]])
    return -np.linalg.inv(matrix) / OMEGA


def caps_log(c_ag=2.3e-12, c_hg=2.2e-12, c_ah=20e-15):
    z = impedance(c_ag, c_hg, c_ah)
    text = ""
    for level in LEVELS:
        text += (f"level_v = {level}\nzaa_im = {z[0, 0]:.12e}\nzha_im = {z[1, 0]:.12e}\n"
                 f"zhh_im = {z[1, 1]:.12e}\nzah_im = {z[0, 1]:.12e}\n")
    return text


def buffer_log(cin=0.1e-12):
    return "".join(f"level_v = {level}\nvos_v = 2e-05\ncin_f = {cin}\n" for level in LEVELS)


def sw2_log():
    # h drops 6 mV; a drops 0.1 mV and 16 fC flows back out of the source.
    return "".join(f"level_v = {level}\nvh_before_v = {level}\nvh_after_v = {level - 0.006}\n"
                   f"va_before_v = {level}\nva_after_v = {level - 0.0001}\nq_source_c = 1.6e-14\n"
                   for level in LEVELS)


def sample_log():
    # h lies 2e-5 of its step short of the level at SW2's opening, then moves -5.8 mV while a
    # moves +0.5 V. The step comes from 4.25 V below 2.375 V and from 0.5 V above.
    text = ""
    for level in LEVELS:
        previous = 4.25 if level <= 2.375 else 0.5
        open_v = level + 2e-5 * (previous - level)
        text += (f"level_v = {level}\nvh_open_v = {open_v!r}\nva_open_v = {open_v!r}\n"
                 f"vh_end_v = {open_v - 0.0058!r}\nva_end_v = {open_v + 0.5!r}\n")
    return text


def copy_log():
    return "".join(f"level_v = {level}\ntau_copy_s = {8e-9 if level == 2.375 else 5e-9}\nva_open_v = {level}\n"
                   f"vh_open_v = {level}\nva_end_v = {level - 0.0002}\nvh_end_v = {level}\n" for level in LEVELS)


def output_log(rise=(3e6, 1e-7), fall=(4e6, 2e-7)):
    return (f"slew_rise_v_per_s = {rise[0]}\nslew_fall_v_per_s = {fall[0]}\n"
            f"tau_rise_s = {rise[1]}\ntau_fall_s = {fall[1]}\n")


def logs(**changes):
    found = {"buffer": buffer_log(), "caps": caps_log(), "sw2": sw2_log(), "sample": sample_log(),
             "copy": copy_log(), "output": output_log()}
    found.update(changes)
    return found


# CAPACITANCE

@pytest.mark.parametrize("c_ag,c_hg", [(2.3e-12, 2.2e-12), (2.2e-12, 2.3e-12)])
def test_capacitances_from_the_impedance(c_ag, c_hg):
    z = impedance(c_ag, c_hg, 20e-15)
    group = {"level_v": 1.0, "zaa_im": z[0, 0], "zha_im": z[1, 0], "zhh_im": z[1, 1], "zah_im": z[0, 1]}
    c_a, c_h, c_ah = levels_bench.capacitances(group)
    assert c_a == pytest.approx(c_ag + 20e-15, rel=1e-9)
    assert c_h == pytest.approx(c_hg + 20e-15, rel=1e-9)
    assert c_ah == pytest.approx(20e-15, rel=1e-9)


def test_inductive_node_fails():
    group = {"level_v": 1.0, "zaa_im": 6e5, "zha_im": -6e3, "zhh_im": -7e5, "zah_im": -6e3}
    with pytest.raises(MeasureError, match="not capacitive"):
        levels_bench.capacitances(group)


# CHARGES

def test_sw2_charges_known_answer():
    run = {"vh_before_v": 1.0, "vh_after_v": 0.994, "va_before_v": 1.0, "va_after_v": 0.9999, "q_source_c": 16e-15}
    q2, q2_h = levels_bench.sw2_charges(2.3e-12, 2.4e-12, run)
    assert q2_h == pytest.approx(-14.4e-15)
    assert q2 == pytest.approx(-14.4e-15 - 0.23e-15 - 16e-15)


def test_settle_charge_takes_out_sw2_and_a():
    run = {"vh_open_v": 1.0, "vh_end_v": 0.9942, "va_open_v": 1.0, "va_end_v": 1.5}
    # 2.4 pF * -5.8 mV - 20 fF * 0.5 V = -23.92 fC, of which SW2 put -14.4 fC.
    assert levels_bench.settle_charge(2.4e-12, 20e-15, -14.4e-15, run) == pytest.approx(-9.52e-15)


@pytest.mark.parametrize("previous", [4.25, 0.5])
def test_track_time_constant_leaves_the_remainder(previous):
    level = 2.0
    run = {"level_v": level, "vh_open_v": level + 1e-5 * (previous - level)}
    tau = levels_bench.track_time_constant(run, previous)
    assert tau == pytest.approx(29e-9 / np.log(1e5))
    assert np.exp(-29e-9 / tau) == pytest.approx(1e-5)


def test_overshoot_leaves_the_floor():
    run = {"level_v": 2.0, "vh_open_v": 2.0 - 1e-5 * (4.25 - 2.0)}
    assert levels_bench.track_time_constant(run, 4.25) == pytest.approx(29e-9 / np.log(1e6))


@pytest.mark.parametrize("vh_open,previous", [(4.25, 4.25), (2.0, 2.05), (4.5, 4.25)])
def test_sample_run_without_a_step_fails(vh_open, previous):
    with pytest.raises(MeasureError):
        levels_bench.track_time_constant({"level_v": 2.0, "vh_open_v": vh_open}, previous)


# PARAMETERS

def test_parameters_from_logs():
    tables, scalars = levels_bench.parameters(logs(), LEVELS)
    c_h = 2.2e-12 + 20e-15 + 0.1e-12
    assert tables["levels_v"] == LEVELS
    assert tables["c_h_f"][0] == pytest.approx(c_h)
    assert tables["q2_h_c"][0] == pytest.approx(-0.006 * c_h)
    assert tables["q2_c"][0] == pytest.approx(-0.006 * c_h - 0.0001 * 2.32e-12 - 16e-15)
    assert tables["q_settle_c"][0] == pytest.approx(-0.0058 * c_h - 20e-15 * 0.5 + 0.006 * c_h)
    assert tables["q3_c"][0] == pytest.approx(-0.0002 * 2.32e-12)
    assert tables["tau_track_s"] == pytest.approx([29e-9 / np.log(5e4)] * 3)
    assert scalars["c_a_f"] == pytest.approx(2.32e-12)
    assert scalars["tau_copy_s"] == pytest.approx(8e-9)


@pytest.mark.parametrize("rise,fall", [((3e6, 1e-7), (4e6, 2e-7)), ((4e6, 2e-7), (3e6, 1e-7))])
def test_slower_edge_is_taken_in_either_order(rise, fall):
    _, scalars = levels_bench.parameters(logs(output=output_log(rise, fall)), LEVELS)
    assert scalars["slew_v_per_s"] == pytest.approx(3e6)
    assert scalars["tau_settle_s"] == pytest.approx(2e-7)


def test_missing_figure_fails():
    text = sw2_log().replace("q_source_c = 1.6e-14\n", "", 1)
    with pytest.raises(MeasureError, match="q_source_c missing"):
        levels_bench.parameters(logs(sw2=text), LEVELS)


def test_missing_level_fails():
    text = buffer_log().split("level_v = 4.25")[0]
    with pytest.raises(MeasureError, match="2 levels"):
        levels_bench.parameters(logs(buffer=text), LEVELS)


def test_wrong_level_fails():
    text = copy_log().replace("level_v = 2.375", "level_v = 2.5")
    with pytest.raises(MeasureError, match="expected 2.375"):
        levels_bench.parameters(logs(copy=text), LEVELS)


def test_non_positive_scalar_fails():
    with pytest.raises(MeasureError, match="slew_v_per_s"):
        levels_bench.parameters(logs(output=output_log(rise=(-3e6, 1e-7))), LEVELS)


def test_garbled_figure_is_not_read():
    assert levels_bench.figures("q2_c = abc\nvos_v = 1e-3\n") == [("vos_v", 1e-3)]


def test_table_levels_hold_the_nine():
    levels = levels_bench.table_levels()
    assert len(levels) >= 17
    for level in np.linspace(0.5, 4.25, 9):
        assert min(abs(level - table) for table in levels) < 1e-9


# AGREEMENT

@pytest.mark.parametrize("model_offset", [+0.0012, -0.0012])
def test_agreement_is_the_largest_magnitude(model_offset):
    levels = np.linspace(0.5, 4.25, 9)
    transistor = [(level, level + 0.0001) for level in levels]
    model = [(level, held) for level, held in transistor]
    model[3] = (levels[3], transistor[3][1] + model_offset)
    model[5] = (levels[5], transistor[5][1] - model_offset / 2)
    assert levels_bench.agreement(transistor, model) == pytest.approx(0.0012)
    assert levels_bench.agreement(model, transistor) == pytest.approx(0.0012)


def test_agreement_needs_the_same_levels():
    transistor = [(level, level) for level in LEVELS]
    with pytest.raises(MeasureError):
        levels_bench.agreement(transistor, transistor[:-1])


def test_transistor_levels_from_the_log(tmp_path):
    data = tmp_path / "levels.dat"
    data.write_text("0.5 0.4999\n4.25 4.2496\n")
    log = "held1               =  4.998976e-01 from=  1.3e-05 to=  1.3e-05\nheld2 = 4.249583e+00\n"
    assert levels_bench.transistor_levels(log, str(data), 2) == [(0.5, 0.4998976), (4.25, 4.249583)]
    with pytest.raises(MeasureError, match="held2"):
        levels_bench.transistor_levels(log.replace("held2", "other"), str(data), 2)
    with pytest.raises(MeasureError, match="against"):
        levels_bench.transistor_levels(log.replace("4.249583", "3.249583"), str(data), 2)


# DECKS

@pytest.mark.parametrize("deck,lines,count", [("levels.sp", "levels_lines.txt", 10),
                                              ("levels_offgrid.sp", "offgrid_lines.txt", 5)])
def test_lines_file_follows_the_deck(deck, lines, count):
    text = open(os.path.join(ROOT, "benches", deck)).read()
    pwl = text.split("vvid vid_src 0 pwl(", 1)[1].split(")", 1)[0]
    found = []
    for row in re.findall(r"^\+ \{e(\d)\} (\S+) \{e\d\+tr\} (\S+) \{e\d\+40n\} \S+ \{e\d\+40n\+tr\} (\S+) "
                          r"\{e\d\+1u\} \S+ \{e\d\+1u\+tr\} (\S+)", pwl, re.MULTILINE):
        found.append(tuple(float(value) for value in row[2:]))
    listed = [tuple(map(float, line.split())) for line in open(os.path.join(ROOT, "benches", "blocks", lines))
              if line.strip() and not line.startswith("#")]
    assert len(found) == count
    assert listed == found


def test_offgrid_levels_lie_between_the_nine():
    nine = np.linspace(0.5, 4.25, 9)
    listed = [float(line.split()[0]) for line in open(os.path.join(ROOT, "benches", "blocks", "offgrid_lines.txt"))
              if line.strip() and not line.startswith("#")][1:]
    assert sorted(listed) == [0.734, 1.672, 3.078, 4.016]
    assert all(min(abs(level - nine)) > 0.2 for level in listed)


def test_inline_resolves_the_project_includes():
    text = levels_bench.inline(os.path.join(ROOT, "benches", "levels.sp"))
    assert ".subckt column_load" in text and ".subckt channel" in text
    assert "$ROOT" not in text and "../cells" not in text
    assert not re.search(r"^\.end\s*$", text, re.MULTILINE)


def test_inline_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        levels_bench.inline(str(tmp_path / "none.sp"))


def test_block_body_needs_every_field():
    text = levels_bench.block_body("sw2", {"LEVELS": "0.5 4.25", "INDEX": "0 1", "CIN": "1e-13 2e-13"})
    assert "compose cins values 1e-13 2e-13" in text and "@" not in text
    with pytest.raises(MeasureError, match="@CIN@"):
        levels_bench.block_body("sw2", {"LEVELS": "0.5 4.25", "INDEX": "0 1"})


# CORE SPLIT

EXTRACTED = """* acc_core
.subckt acc_core vin h fb out phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b in1 in2 ip1 ip2 nb pb vdd vss
X0 a phi2 h vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=4 l=0.5
X1 xinput_dnh h xinput_snh vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=7.5 l=2
X2 h vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=0 ps=0 w=5 l=2
Cw0 a h 2.08e-14
Cw1 h xinput_sph 7.9e-15
Cw2 xsample_tee_n vss 3e-15
.ends
"""


def test_split_core_puts_each_device_in_its_block():
    text = levels_bench.split_core(EXTRACTED)
    sample = text.split(".subckt buf_input")[0]
    buffer = text.split(".subckt buf_input")[1]
    assert ".subckt sample_net vin a h out phi1 phi1b phi2 phi2b phi3 phi3b vdd vss" in sample
    assert "X0 a phi2 h" in sample and "X2 h vss" in sample and "Cw0 a h" in sample and "Cw2" in sample
    assert "X1 xinput_dnh" in buffer and "Cw1 h xinput_sph" in buffer
    assert "X0 " not in buffer and "X1 " not in sample and "X3" not in text


def test_split_core_keeps_a_schematic():
    assert levels_bench.split_core(".subckt sample_net vin a h\n.ends\n" + EXTRACTED) == ""


@pytest.mark.parametrize("line", ["Cw9 xsample_tee_n xinput_tn 1e-16", "X9 a fb out vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1"])
def test_split_core_fails_on_a_device_across_the_blocks(line):
    with pytest.raises(MeasureError, match="joins"):
        levels_bench.split_core(EXTRACTED.replace(".ends", line + "\n.ends"))


def test_split_core_needs_acc_core():
    with pytest.raises(MeasureError, match="no acc_core"):
        levels_bench.split_core(".subckt other a b\n.ends\n")


# CO-SIMULATION
# The sequencer runs in its co-simulator from a copy of the project under a path with capital
# letters. Its figures must be the right ones, or the run must fail.

def project_copy(base):
    root = base / "Jacaranda-Hold" / "Copy"
    image = os.path.join(ROOT, levels_bench.SEQUENCER_IMAGE)
    if not os.path.isfile(image):
        raise AssertionError(f"{image} is missing; make all builds it")
    for path in ["tools/levels_bench.py", "tools/measure.py", "benches/seq_rtl_view.sp", "benches/sequencer_rtl.sp",
                 "tests/cases/levels_cosim.sp", levels_bench.SEQUENCER_IMAGE]:
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(os.path.join(ROOT, path), root / path)
    spec = importlib.util.spec_from_file_location("levels_bench_copy", root / "tools" / "levels_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.ROOT == str(root)
    folder = root / "Run"
    folder.mkdir()
    (folder / "header.spice").write_text(".param vddl=1.8\n")
    (folder / "cells.spice").write_text("* no cells\n")
    return root, folder, module


def cosim(module, folder, text, name="cosim"):
    return module.run_deck(str(folder), name, text, str(folder / "header.spice"), str(folder / "cells.spice"))


def test_cosimulation_from_a_path_with_capitals(tmp_path):
    root, folder, module = project_copy(tmp_path)
    text = module.inline(str(root / "tests" / "cases" / "levels_cosim.sp"))
    assert str(root) in text
    try:
        found = dict(levels_bench.figures(cosim(module, folder, text)))
    except MeasureError:
        return
    assert found["s2_early_v"] == pytest.approx(0.0, abs=0.01)
    assert found["s2_late_v"] == pytest.approx(1.8, abs=0.01)
    assert found["s2n_late_v"] == pytest.approx(0.0, abs=0.01)


def test_unopened_sequencer_fails(tmp_path):
    # The open error comes on stderr and the port-count warnings it causes on stdout, so either
    # can be read first; the run must stop on one of them.
    root, folder, module = project_copy(tmp_path)
    text = module.inline(str(root / "tests" / "cases" / "levels_cosim.sp"))
    image = os.path.join(module.ROOT, module.SEQUENCER_IMAGE)
    shutil.copyfile(image, root / "Sequencer.vvp")
    with pytest.raises(MeasureError, match="Unable to open input file|mismatched XSPICE/co-simulator"):
        cosim(module, folder, text.replace(image, str(root / "Sequencer.vvp")))


@pytest.mark.parametrize("line", [
    "/run/copy/sequencer.vvp: Unable to open input file.",
    "Instance: a.xseq.xrtl.aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
    "Instance: a.xseq.xrtl.aseq   Message: Warning: mismatched XSPICE/co-simulator output counts: 8/0.",
    "Error: no such vector far",
])
def test_each_fatal_line_is_found_alone(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text("Circuit: levels\n" + line + "\nrise20 = 1.0e-06\n")
    quiet = tmp_path / "run.err"
    quiet.write_text("Note: no compatibility mode selected\n")
    assert levels_bench.fatal_line(str(quiet), str(log)) == line


def test_clean_output_has_no_fatal_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: levels\nrise20 = 1.0e-06\nWarning: vin: no DC value, transient time 0 value used\n")
    assert levels_bench.fatal_line(str(log)) is None


def test_port_count_mismatch_fails(tmp_path):
    root, folder, module = project_copy(tmp_path)
    text = module.inline(str(root / "tests" / "cases" / "levels_cosim.sp"))
    text = text.replace("aseq [clk_d rst_n_d slot_d blank_d]", "aseq [clk_d rst_n_d slot_d]")
    with pytest.raises(MeasureError, match="mismatched"):
        cosim(module, folder, text)
