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


def test_sigma_comes_from_the_report(tmp_path):
    values_path, _ = write_run(tmp_path, [("offset_sigma", "\"tt, sigma of 30 samples\"", 3.245, "mV")])
    values = datasheet_table.read_values(values_path)
    assert datasheet_table.summary(values, {"spec.offset_sigma": 3.245}, "offset_sigma")[1] == "3.25"
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.summary(values, {}, "offset_sigma")


def test_missing_row_fails(tmp_path):
    values_path, report_path = write_run(tmp_path, [("inl", "tt", 1.2, "mV")])
    with pytest.raises(datasheet_table.TableError, match="no values"):
        datasheet_table.table(values_path, report_path)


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
