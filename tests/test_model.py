import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
SOURCES = ["rtl/sequencer.sv", "model/channel_model.sv", "model/lines_tb.sv"]
sys.path.insert(0, os.path.join(ROOT, "tools"))

import levels_bench  # noqa: E402

# Far level, then the level, then the far level, as a line bench drives a pixel.
LINES = "4.25 0.5 4.25\n0.5 4.25 4.25\n4.25 0.5 0.5\n2.375 0.5 4.25\n"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    path = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [os.path.join(ROOT, s) for s in SOURCES], check=True)
    (folder / "lines.txt").write_text(LINES)
    return folder


def read_params(name):
    quantities = {}
    with open(os.path.join(CASES, name)) as handle:
        for line in handle:
            fields = line.split()
            if fields and not fields[0].startswith("#"):
                quantities[fields[0]] = fields[1:]
    return quantities


def ideal():
    return read_params("ideal.params")


def write_params(path, quantities):
    path.write_text("".join(f"{key} {' '.join(map(str, values))}\n" for key, values in quantities.items()))


def run(image, quantities, name="case", lines="lines.txt"):
    path = image / f"{name}.params"
    write_params(path, quantities)
    out = image / f"{name}.out"
    result = subprocess.run(["vvp", "-N", str(image / "model.vvp"), f"+model_params={path}",
                             f"+lines={image / lines}", f"+out={out}"], capture_output=True, text=True)
    if result.returncode != 0:
        return None, result.stdout + result.stderr
    rows = [tuple(map(float, line.split())) for line in out.read_text().splitlines()]
    return [held - level for level, held in rows[1:]], result.stdout


def every(value, count=9):
    return [str(value)] * count


# KNOWN ANSWERS

def test_ideal_case_holds_the_input(image):
    errors, _ = run(image, ideal())
    assert errors is not None
    assert max(abs(error) for error in errors) < 20e-6


def test_known_acc_case_keeps_its_answer(image):
    errors, _ = run(image, read_params("c1_high.params"))
    # C1 = 1.62 pF, C2' = 1.5 pF, SW2's -15 fC split in halves, Vos = +1 mV:
    # -5 mV + 1.62/3.12 mV + 15 fC/3.12 pF + 1 mV = +1.326923 mV.
    assert all(abs(error - 1.326923e-3) < 20e-6 for error in errors)


@pytest.mark.parametrize("c_a,c_h", [(1.65e-12, 1.5e-12), (1.5e-12, 1.65e-12)])
def test_unequal_capacitors_in_either_order(image, c_a, c_h):
    quantities = ideal()
    quantities["c_a_f"] = [str(c_a)]
    quantities["c_h_f"] = every(c_h)
    quantities["vos_v"] = every(0.001)
    errors, _ = run(image, quantities)
    # SW2 puts -7.5 fC on h; C1 copies h plus Vos; closing SW2 shares the two and takes 15 fC back.
    pedestal = -7.5e-15 / c_h
    expected = pedestal + c_a * 0.001 / (c_a + c_h) + 15e-15 / (c_a + c_h) + 0.001
    assert all(abs(error - expected) < 20e-6 for error in errors)
    assert expected == pytest.approx(1.2857e-3 if c_a > c_h else 1.6926e-3, abs=1e-6)


def test_offset_reaches_the_output_one_and_a_half_times(image):
    quantities = ideal()
    quantities["vos_v"] = every(0.001)
    errors, _ = run(image, quantities)
    assert all(abs(error - 0.0015) < 20e-6 for error in errors)


def test_sw3_charge_raises_the_held_level_by_half(image):
    quantities = ideal()
    quantities["q3_c"] = every(1.5e-15)
    errors, _ = run(image, quantities)
    assert all(abs(error - 0.0005) < 20e-6 for error in errors)


def test_settling_charge_on_h_is_not_compensated(image):
    quantities = ideal()
    quantities["q_settle_c"] = every(-1.5e-15)
    errors, _ = run(image, quantities)
    # -1 mV on h, copied onto C1 before the two are joined.
    assert all(abs(error - (-0.001)) < 20e-6 for error in errors)


def test_charge_taken_back_at_step_6_lowers_the_held_level(image):
    quantities = ideal()
    quantities["q2_c"] = every(-12e-15)
    errors, _ = run(image, quantities)
    # Opening still puts -5 mV on h; closing takes back 3 fC less than before: -1 mV.
    assert all(abs(error - (-0.001)) < 20e-6 for error in errors)


def test_slow_tracking_leaves_the_previous_level(image):
    quantities = ideal()
    quantities["tau_track_s"] = every(10e-9)
    errors, _ = run(image, quantities)
    # 29 ns of tracking from 1 ns after e0 to SW2's opening leaves exp(-2.9) of the step.
    assert errors[0] == pytest.approx(3.75 * 0.0550, rel=0.15)
    assert errors[1] == pytest.approx(-3.75 * 0.0550, rel=0.15)


# TABLE SIZE

def seventeen_levels():
    levels = np.linspace(0.5, 4.25, 17)
    quantities = {}
    for name, values in ideal().items():
        quantities[name] = every(values[0], 17) if len(values) == 9 else values
    quantities["levels_v"] = [f"{level:.6f}" for level in levels]
    return quantities, levels


def test_table_size_follows_the_file(image):
    quantities, levels = seventeen_levels()
    # 0 mV at every level but one, 2 mV at 2.609375 V, so that the held level shows which
    # table points it was taken between.
    offsets = [0.0] * 17
    offsets[9] = 0.002
    quantities["vos_v"] = [str(value) for value in offsets]
    (image / "between.txt").write_text("4.25 0.5 0.5\n2.4921875 0.5 4.25\n4.25 0.5 0.5\n2.609375 0.5 4.25\n"
                                       "4.25 0.5 0.5\n2.84375 0.5 4.25\n")
    errors, _ = run(image, quantities, "seventeen", "between.txt")
    # Halfway to the 2 mV point the offset is 1 mV; it reaches the output 1.5 times.
    assert errors[0] == pytest.approx(0.0015, abs=40e-6)
    assert errors[2] == pytest.approx(0.0030, abs=40e-6)
    assert errors[4] == pytest.approx(0.0, abs=40e-6)


def test_three_level_file_is_read(image):
    quantities = ideal()
    for name, values in quantities.items():
        if len(values) == 9:
            quantities[name] = [values[0], values[4], values[8]]
    errors, _ = run(image, quantities, "three")
    assert errors is not None and max(abs(error) for error in errors) < 20e-6


# BAD PARAMETER FILES

@pytest.mark.parametrize("change", [
    {"c_a_f": ["1.5e-12x"]},
    {"c_a_f": ["1.5f-12"]},
    {"c_a_f": ["1.5e-12", "#", "C1"]},
    {"c_a_f": ["1.5e-12", "2e-12"]},
    {"c_a_f": []},
    {"vos_v": ["0"] * 8},
    {"vos_v": ["0"] * 10},
    {"levels_v": ["0.5"]},
    {"q2_h_c": ["-7.5e-15"] * 8 + ["--1"]},
    {"tau_copy_s": ["-5e-9"]},
    {"tau_track_s": ["2.3e-9"] * 8 + ["0"]},
    {"levels_v": ["0.5", "0.4", "1.4375", "1.90625", "2.375", "2.84375", "3.3125", "3.78125", "4.25"]},
    {"bias_a": ["1"]},
    {"ped_h_v": ["-0.005"] * 9},
])
def test_garbled_file_stops_the_model(image, change):
    quantities = ideal()
    quantities.update(change)
    errors, log = run(image, quantities, "garbled")
    assert errors is None and "FATAL" in log


@pytest.mark.parametrize("missing", ["q3_c", "q_settle_c", "c_a_f"])
def test_missing_quantity_stops_the_model(image, missing):
    quantities = ideal()
    del quantities[missing]
    errors, log = run(image, quantities, "short")
    assert errors is None and "FATAL" in log


def test_missing_file_stops_the_model(image):
    result = subprocess.run(["vvp", "-N", str(image / "model.vvp"), "+model_params=/nonexistent.params",
                             f"+lines={image / 'lines.txt'}", f"+out={image / 'x.out'}"], capture_output=True, text=True)
    assert result.returncode != 0


# AGREEMENT WITH A TRANSISTOR RUN
# The parameter file and the nine held levels of one levels bench run, as committed.

AGREEMENT_CASE = "levels_ff_hot"


def agreement_mv(image, quantities, name):
    path = image / f"{name}.params"
    write_params(path, quantities)
    transistor = [tuple(row) for row in np.loadtxt(os.path.join(CASES, f"{AGREEMENT_CASE}.dat"))]
    model = levels_bench.run_model(str(image), str(path), os.path.join(ROOT, "benches", "blocks", "levels_lines.txt"),
                                   str(image / f"{name}.dat"))
    return levels_bench.agreement(transistor, levels_bench.measured_levels(model, 1)) * 1000


def test_case_parameters_agree(image):
    assert agreement_mv(image, read_params(f"{AGREEMENT_CASE}.params"), "agree") < 1.5


@pytest.mark.parametrize("name,scale", [("c_h_f", 2.0), ("q2_c", 0.5)])
def test_wrong_parameter_breaks_the_agreement(image, name, scale):
    quantities = read_params(f"{AGREEMENT_CASE}.params")
    quantities[name] = [repr(float(value) * scale) for value in quantities[name]]
    assert agreement_mv(image, quantities, f"wrong_{name}") > 1.5
