import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet_table  # noqa: E402


def write_run(folder, rows, figures=None):
    (folder / "spec").mkdir()
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},schematic" for row, where, value, unit in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "report.json").write_text(json.dumps({"figures": figures or {}}))
    return str(folder / "spec" / "values.csv"), str(folder / "report.json")


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_greatest_in_either_order(tmp_path, order):
    rows = [("inl", "tt", 1.2, "mV"), ("inl", "ss_hot", 1.65, "mV"), ("inl", "ff_cold", 0.9, "mV")][::order]
    values_path, report_path = write_run(tmp_path, rows)
    values = datasheet_table.read_values(values_path)
    assert datasheet_table.summary(values, {}, "inl") == ("0.9", "1.2", "1.65", "mV", "tt, ss_hot, ff_cold")


def test_corner_of_a_row_taken_at_levels(tmp_path):
    rows = [("first_line", "\"tt level=0.5\"", 0.23, "mV"), ("first_line", "\"tt level=4.25\"", -0.44, "mV"),
            ("first_line", "\"ss_hot level=4.25\"", -0.83, "mV")]
    values_path, _ = write_run(tmp_path, rows)
    values = datasheet_table.read_values(values_path)
    assert datasheet_table.summary(values, {}, "first_line") == ("-0.83", "-0.44 to 0.23", "0.23", "mV", "tt, ss_hot")


def test_sigma_comes_from_the_report(tmp_path):
    values_path, _ = write_run(tmp_path, [("offset_sigma", "\"tt, sigma of 30 samples\"", 3.245, "mV")])
    values = datasheet_table.read_values(values_path)
    assert datasheet_table.summary(values, {"spec.offset_sigma": 3.245}, "offset_sigma")[1] == "3.25"
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.summary(values, {}, "offset_sigma")


def test_missing_row_fails(tmp_path):
    write_run(tmp_path, [("inl", "tt", 1.2, "mV")])
    with pytest.raises(datasheet_table.TableError, match="no values"):
        datasheet_table.table(str(tmp_path), os.path.join(ROOT, "signoff", "jacaranda.toml"))


# NETLISTS OF A RUN
# The fixture is the head of each cell in a channel run's cells.spice, as sign-off wrote it,
# with two device lines kept a cell.
FIXTURE = os.path.join(ROOT, "tests", "fixtures", "datasheet", "channel_cells.spice")


def fixture_text():
    with open(FIXTURE) as handle:
        return handle.read()


def bench_runs(folder, bench, texts):
    for run, text in texts.items():
        (folder / "spec" / bench / run).mkdir(parents=True)
        (folder / "spec" / bench / run / "cells.spice").write_text(text)


def test_extracted_and_schematic_cells():
    extracted, schematic, kit, stressed = datasheet_table.netlist_notes(fixture_text())
    assert extracted == ["acc_core"]
    assert stressed == {"acc_core"}
    assert schematic == ["buf_output", "bias_mirror", "level_shift", "phase_drv", "phase_drv_slow"]
    assert kit == ["sky130_fd_sc_hd__buf_2"]


def test_extracted_without_stress_is_said(tmp_path):
    text = "\n".join(line for line in fixture_text().splitlines() if " sa=" not in line)
    bench_runs(tmp_path, "channel", {"tt": text})
    assert datasheet_table.source_text(str(tmp_path), "channel").startswith("acc_core extracted;")


def test_schematic_core_is_said(tmp_path):
    text = fixture_text().replace("* acc_core, extracted by the project\n", "")
    bench_runs(tmp_path, "channel", {"tt": text})
    words = datasheet_table.source_text(str(tmp_path), "channel")
    assert "extracted" not in words
    assert words.startswith("acc_core, buf_output")


def test_samples_are_counted(tmp_path):
    bench_runs(tmp_path, "offset", {f"tt_sample_{k}": fixture_text() for k in range(1, 4)})
    assert datasheet_table.source_text(str(tmp_path), "offset").endswith("; 1 kit cell; 3 mismatch runs")


def test_runs_on_different_netlists_fail(tmp_path):
    schematic = fixture_text().replace("* acc_core, extracted by the project\n", "")
    bench_runs(tmp_path, "channel", {"tt": fixture_text(), "ss_hot": schematic})
    with pytest.raises(datasheet_table.TableError, match="different netlists"):
        datasheet_table.source_text(str(tmp_path), "channel")


def test_run_without_cells_fails(tmp_path):
    (tmp_path / "spec" / "channel" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet_table.TableError, match="no cells.spice"):
        datasheet_table.source_text(str(tmp_path), "channel")
    with pytest.raises(datasheet_table.TableError, match="no runs"):
        datasheet_table.source_text(str(tmp_path), "settle")


def test_garbled_cells_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.netlist_notes("garbage\n* acc_core\n")


def test_rows_name_their_benches():
    benches = datasheet_table.row_benches(os.path.join(ROOT, "signoff", "jacaranda.toml"))
    assert benches["held_error_0v5"] == "channel"
    assert benches["offset_sigma"] == "offset"
    assert benches["model_agreement"] == "levels"
    assert all(row in benches for row, _ in datasheet_table.ROWS)


def test_garbled_value_fails(tmp_path):
    values_path, _ = write_run(tmp_path, [("inl", "tt", "n/a", "mV")])
    with pytest.raises(datasheet_table.TableError, match="not a number"):
        datasheet_table.read_values(values_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(str(tmp_path / "values.csv"))


def test_block_between_markers_is_replaced():
    text = f"head\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\ntail\n"
    result = datasheet_table.replace_block(text, "new\n")
    assert result == f"head\n{datasheet_table.BEGIN}\nnew\n{datasheet_table.END}\ntail\n"


def test_missing_markers_fail():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.replace_block("no markers\n", "new\n")
