import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
SOURCES = ["rtl/sequencer.sv", "model/channel_model.sv", "model/lines_tb.sv"]

# Far level, then the level, then the far level, as a line bench drives a pixel.
LINES = "4.25 0.5 4.25\n0.5 4.25 4.25\n4.25 0.5 0.5\n2.375 0.5 4.25\n"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    path = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [os.path.join(ROOT, s) for s in SOURCES], check=True)
    (folder / "lines.txt").write_text(LINES)
    return folder


def ideal():
    quantities = {}
    with open(os.path.join(CASES, "ideal.params")) as handle:
        for line in handle:
            fields = line.split()
            if fields and not fields[0].startswith("#"):
                quantities[fields[0]] = fields[1:]
    return quantities


def run(image, quantities, name="case"):
    path = image / f"{name}.params"
    path.write_text("".join(f"{key} {' '.join(map(str, values))}\n" for key, values in quantities.items()))
    out = image / f"{name}.out"
    result = subprocess.run(["vvp", "-N", str(image / "model.vvp"), f"+model_params={path}",
                             f"+lines={image / 'lines.txt'}", f"+out={out}"], capture_output=True, text=True)
    if result.returncode != 0:
        return None, result.stdout + result.stderr
    rows = [tuple(map(float, line.split())) for line in out.read_text().splitlines()]
    return [held - level for level, held in rows[1:]], result.stdout


# KNOWN ANSWERS

def test_ideal_case_holds_the_input(image):
    errors, _ = run(image, ideal())
    assert errors is not None
    assert max(abs(error) for error in errors) < 20e-6


def test_pedestal_cancels_only_with_balanced_capacitors(image):
    quantities = ideal()
    quantities["c_a_f"] = ["1.65e-12"]
    errors, _ = run(image, quantities)
    # C1 copies h, so the merged level is ped - q2/(c_a + c_h): -5 mV + 15 fC/3.15 pF = -0.238 mV.
    expected = -0.005 + 15e-15 / (1.65e-12 + 1.5e-12)
    assert all(abs(error - expected) < 20e-6 for error in errors)


def test_offset_reaches_the_output_one_and_a_half_times(image):
    quantities = ideal()
    quantities["vos_v"] = ["0.001"] * 9
    errors, _ = run(image, quantities)
    assert all(abs(error - 0.0015) < 20e-6 for error in errors)


def test_sw3_charge_raises_the_held_level_by_half(image):
    quantities = ideal()
    quantities["q3_c"] = ["1.5e-15"] * 9
    errors, _ = run(image, quantities)
    assert all(abs(error - 0.0005) < 20e-6 for error in errors)


def test_charge_taken_back_at_step_6_lowers_the_held_level(image):
    quantities = ideal()
    quantities["q2_c"] = ["-12e-15"] * 9
    errors, _ = run(image, quantities)
    # Opening still puts -5 mV on h; closing takes back 3 fC less than before: -1 mV.
    assert all(abs(error - (-0.001)) < 20e-6 for error in errors)


def test_slow_tracking_leaves_the_previous_level(image):
    quantities = ideal()
    quantities["tau_track_s"] = ["10e-9"]
    errors, _ = run(image, quantities)
    # 29 ns of tracking from 1 ns after e0 to SW2's opening leaves exp(-2.9) of the step.
    assert errors[0] == pytest.approx(3.75 * 0.0550, rel=0.15)
    assert errors[1] == pytest.approx(-3.75 * 0.0550, rel=0.15)


# BAD PARAMETER FILES

@pytest.mark.parametrize("change", [
    {"c_a_f": ["1.5e-12x"]},
    {"c_a_f": ["1.5f-12"]},
    {"c_a_f": ["1.5e-12", "#", "C1"]},
    {"c_a_f": ["1.5e-12", "2e-12"]},
    {"vos_v": ["0"] * 8},
    {"tau_copy_s": ["-5e-9"]},
    {"levels_v": ["0.5", "0.4", "1.4375", "1.90625", "2.375", "2.84375", "3.3125", "3.78125", "4.25"]},
    {"bias_a": ["1"]},
])
def test_garbled_file_stops_the_model(image, change):
    quantities = ideal()
    quantities.update(change)
    errors, log = run(image, quantities, "garbled")
    assert errors is None and "FATAL" in log


def test_missing_quantity_stops_the_model(image):
    quantities = ideal()
    del quantities["q3_c"]
    errors, log = run(image, quantities, "short")
    assert errors is None and "FATAL" in log


def test_missing_file_stops_the_model(image):
    result = subprocess.run(["vvp", "-N", str(image / "model.vvp"), "+model_params=/nonexistent.params",
                             f"+lines={image / 'lines.txt'}", f"+out={image / 'x.out'}"], capture_output=True, text=True)
    assert result.returncode != 0
