import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import seqbench  # noqa: E402
from seqbench import BenchError  # noqa: E402

# A stand-in for vvp that prints, for each held case, the failures given in its own arguments.
FAKE_VVP = """import sys
case = [arg.split("=", 1)[1] for arg in sys.argv if arg.startswith("+held_case=")][0]
counts = dict(pair.split(":") for pair in sys.argv[1].split(","))
count = int(counts[case])
for index in range(count):
    print(f"FAIL at {index}.000 ns: check {index} of {case}")
print(f"failures = {count}")
"""


def fake_simulator(tmp_path, counts):
    script = tmp_path / "fake_vvp.py"
    script.write_text(FAKE_VVP)
    wrapper = tmp_path / "vvp"
    wrapper.write_text(f"#!/bin/sh\nexec {sys.executable} {script} {counts} \"$@\"\n")
    wrapper.chmod(0o755)
    image = tmp_path / "seqbench.vvp"
    image.write_text("")
    for name in ("ideal", "c1_high"):
        (tmp_path / f"{name}.params").write_text("")
    return wrapper, image


def run_main(tmp_path, counts, order=("ideal", "c1_high")):
    wrapper, image = fake_simulator(tmp_path, counts)
    runs = [f"{name}={tmp_path / (name + '.params')}" for name in order]
    return seqbench.main([str(image), *runs, "--vvp", str(wrapper)])


# ONE RUN'S OUTPUT

def test_known_answer():
    text = "FAIL at 1.000 ns: a\n  unexpected sw1 rise\nFAIL at 2.000 ns: b\n269 checks\nfailures = 2\n"
    count, descriptions = seqbench.run_failures("ideal", text, 0)
    assert count == 2
    assert descriptions == ["FAIL at 1.000 ns: a", "FAIL at 2.000 ns: b"]


def test_clean_run():
    assert seqbench.run_failures("ideal", "269 checks\nfailures = 0\n", 0) == (0, [])


@pytest.mark.parametrize("text", [
    "269 checks\n",                                   # no figure: the bench ended early
    "failures = 0\nfailures = 0\n",                   # printed twice
    "failures = none\n",                              # garbled
    "failures = -1\n",                                # not a count
    "FAIL at 1.000 ns: a\nfailures = 0\n",            # count and descriptions disagree
    "failures = 2\nFAIL at 1.000 ns: a\n",
])
def test_unreadable_output_fails(text):
    with pytest.raises(BenchError):
        seqbench.run_failures("ideal", text, 0)


def test_nonzero_exit_fails_even_with_a_figure():
    with pytest.raises(BenchError):
        seqbench.run_failures("ideal", "FAIL at 0.000 ns: simulation ended before its last case\nfailures = 1\n", 1)


# ARGUMENTS

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError):
        seqbench.parse_runs([f"ideal={tmp_path / 'absent.params'}"])


@pytest.mark.parametrize("pair", ["ideal", "=x.params", "ideal="])
def test_garbled_run_argument_fails(pair):
    with pytest.raises(BenchError):
        seqbench.parse_runs([pair])


def test_no_run_fails():
    with pytest.raises(BenchError):
        seqbench.parse_runs([])


# WHOLE COMMAND

@pytest.mark.parametrize("order", [("ideal", "c1_high"), ("c1_high", "ideal")])
def test_failures_of_both_runs_are_summed_in_either_order(tmp_path, capsys, order):
    assert run_main(tmp_path, "ideal:3,c1_high:1", order) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if line.startswith("failures")] == ["failures = 4"]
    assert sum(line.startswith("ideal: FAIL") for line in lines) == 3
    assert sum(line.startswith("c1_high: FAIL") for line in lines) == 1


def test_all_passing(tmp_path, capsys):
    assert run_main(tmp_path, "ideal:0,c1_high:0") == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0"]


def test_missing_image_fails(tmp_path, capsys):
    wrapper, _ = fake_simulator(tmp_path, "ideal:0")
    params = tmp_path / "ideal.params"
    assert seqbench.main([str(tmp_path / "absent.vvp"), f"ideal={params}", "--vvp", str(wrapper)]) == 1
    assert "failures" not in capsys.readouterr().out


def test_missing_simulator_fails(tmp_path, capsys):
    _, image = fake_simulator(tmp_path, "ideal:0")
    params = tmp_path / "ideal.params"
    assert seqbench.main([str(image), f"ideal={params}", "--vvp", str(tmp_path / "no_vvp")]) == 1
    assert "failures" not in capsys.readouterr().out


def test_crashed_run_fails(tmp_path, capsys):
    wrapper, image = fake_simulator(tmp_path, "ideal:0")
    wrapper.write_text("#!/bin/sh\necho 'failures = 0'\nexit 1\n")
    params = tmp_path / "ideal.params"
    assert seqbench.main([str(image), f"ideal={params}", "--vvp", str(wrapper)]) == 1
    assert "failures" not in capsys.readouterr().out
