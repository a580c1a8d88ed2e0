import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import levels_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

LEVELS = [0.5, 0.96875, 1.4375, 1.90625, 2.375, 2.84375, 3.3125, 3.78125, 4.25]


def hold_log(c_a=2e-12, r_sw3=3000.0):
    text = ""
    for level in LEVELS:
        text += f"level_v = {level}\nvos_v = 1.0e-05\nc_a_f = {c_a}\nc_h_f = 2.1e-12\n"
    return text + f"r_sw3_ohm = {r_sw3}\n"


def switch_log(tau_middle=2e-9):
    text = ""
    for level in LEVELS:
        tau = tau_middle if level == 2.375 else 9e-9
        text += (f"level_v = {level}\nvh_copy_v = {level - 0.005}\n"
                 f"va_copy_v = {level - 0.005}\nva_merge_v = {level - 0.004}\n"
                 f"vh_merge_v = {level - 0.005}\nmerged_v = {level - 0.0005}\ntau_track_s = {tau}\n")
    return text


def output_log(rise=(3e6, 1e-7), fall=(4e6, 2e-7)):
    return (f"slew_rise_v_per_s = {rise[0]}\nslew_fall_v_per_s = {fall[0]}\n"
            f"tau_rise_s = {rise[1]}\ntau_fall_s = {fall[1]}\n")


# CHARGES

def test_switch_charges_known_answer():
    run = {"level_v": 1.0, "vh_copy_v": 0.995, "va_copy_v": 0.995, "va_merge_v": 0.996, "merged_v": 0.9985}
    pedestal, q2, q3 = levels_bench.switch_charges(2e-12, 2e-12, run)
    assert pedestal == pytest.approx(-0.005)
    assert q3 == pytest.approx(2e-15)
    assert q2 == pytest.approx(-12e-15)


def test_parameters_from_logs():
    tables, scalars = levels_bench.parameters(hold_log(), switch_log(), output_log())
    assert tables["levels_v"] == LEVELS
    assert tables["ped_h_v"][0] == pytest.approx(-0.005)
    assert scalars["c_a_f"] == pytest.approx(2e-12)
    assert scalars["tau_track_s"] == pytest.approx(2e-9)
    assert scalars["tau_copy_s"] == pytest.approx(6e-9)


@pytest.mark.parametrize("rise,fall", [((3e6, 1e-7), (4e6, 2e-7)), ((4e6, 2e-7), (3e6, 1e-7))])
def test_slower_edge_is_taken_in_either_order(rise, fall):
    _, scalars = levels_bench.parameters(hold_log(), switch_log(), output_log(rise, fall))
    assert scalars["slew_v_per_s"] == pytest.approx(3e6)
    assert scalars["tau_settle_s"] == pytest.approx(2e-7)


def test_missing_figure_fails():
    text = switch_log().replace("merged_v = 2.3745\n", "")
    with pytest.raises(MeasureError, match="merged_v missing"):
        levels_bench.parameters(hold_log(), text, output_log())


def test_missing_level_fails():
    text = hold_log().split("level_v = 4.25")[0] + "r_sw3_ohm = 3000\n"
    with pytest.raises(MeasureError, match="8 levels"):
        levels_bench.parameters(text, switch_log(), output_log())


def test_non_positive_scalar_fails():
    with pytest.raises(MeasureError, match="tau_copy_s"):
        levels_bench.parameters(hold_log(r_sw3=-1.0), switch_log(), output_log())


def test_garbled_figure_is_not_read():
    assert levels_bench.figures("merged_v = abc\nvos_v = 1e-3\n") == [("vos_v", 1e-3)]


# AGREEMENT

@pytest.mark.parametrize("model_offset", [+0.0012, -0.0012])
def test_agreement_is_the_largest_magnitude(model_offset):
    transistor = [(level, level + 0.0001) for level in LEVELS]
    model = [(level, held) for level, held in transistor]
    model[3] = (LEVELS[3], transistor[3][1] + model_offset)
    model[5] = (LEVELS[5], transistor[5][1] - model_offset / 2)
    assert levels_bench.agreement(transistor, model) == pytest.approx(0.0012)
    assert levels_bench.agreement(model, transistor) == pytest.approx(0.0012)


def test_agreement_needs_the_same_levels():
    transistor = [(level, level) for level in LEVELS]
    with pytest.raises(MeasureError):
        levels_bench.agreement(transistor, transistor[:-1])


# DECKS

def test_lines_file_follows_the_levels_bench():
    deck = open(os.path.join(ROOT, "benches", "levels.sp")).read()
    pwl = deck.split("vvid vid_src 0 pwl(", 1)[1].split(")", 1)[0]
    lines = []
    for row in re.findall(r"^\+ \{e(\d)\} (\S+) \{e\d\+tr\} (\S+) \{e\d\+40n\} \S+ \{e\d\+40n\+tr\} (\S+) "
                          r"\{e\d\+1u\} \S+ \{e\d\+1u\+tr\} (\S+)", pwl, re.MULTILINE):
        lines.append(tuple(float(value) for value in row[2:]))
    listed = [tuple(map(float, line.split())) for line in open(os.path.join(ROOT, "benches", "blocks", "levels_lines.txt"))
              if line.strip() and not line.startswith("#")]
    assert len(lines) == 10
    assert listed == lines


def test_inline_resolves_the_project_includes():
    text = levels_bench.inline(os.path.join(ROOT, "benches", "levels.sp"))
    assert ".subckt column_load" in text and ".subckt channel" in text
    assert "$ROOT" not in text and "../cells" not in text
    assert not re.search(r"^\.end\s*$", text, re.MULTILINE)


def test_inline_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        levels_bench.inline(str(tmp_path / "none.sp"))
