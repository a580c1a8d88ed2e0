import csv
import json
import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CONFIG = "signoff/jacaranda.toml"

# ROWS
# Row and the words for the table, in the table's order.
ROWS = [
    ("held_error_0v5", "Held error, 0.5 V input, no trim"),
    ("held_error_2v375", "Held error, 2.375 V input, no trim"),
    ("held_error_4v25", "Held error, 4.25 V input, no trim"),
    ("inl", "Integral nonlinearity, endpoint fit over nine levels"),
    ("offset_sigma", "Output offset sigma at 2.375 V, 30 fixed-seed samples"),
    ("settling", "Settling of a 3.75 V step into the column to 5 mV, from step 6"),
    ("phase_margin_column", "Phase margin, 100 pF and 2 kohm column"),
    ("phase_margin_1pf", "Phase margin, 1 pF unloaded output"),
    ("power", "Supply power per channel, logic included"),
    ("tracking_bw", "Tracking bandwidth at the hold node, 2.375 V"),
    ("hold_droop", "Hold droop over 50 us, 0.5 V held, video at 4.25 V"),
    ("hold_droop_high", "Hold droop over 50 us, 4.25 V held, video at 0.5 V"),
    ("uniform_error", "Held error on a uniform field"),
    ("uniform_history", "Spread of the held level after 0.5 V, after itself and after 4.25 V"),
    ("video_feedthrough", "Held 2.375 V moved by a 3.75 V video step in the hold"),
    ("reset_next_line", "Held error of the first line after a reset in step 4"),
    ("first_line", "Held error of the first line after power-up, 0.5 and 4.25 V"),
    ("headroom", "Least Vds - Vdsat of the saturated buffer and bias devices"),
    ("model_agreement", "Model against transistors, nine levels, largest difference"),
    ("model_agreement_offgrid", "Model against transistors, four levels between the nine"),
]
KIT_CELL = "sky130_fd_sc_hd__"
EXTRACTED = ", extracted by the project"


class TableError(Exception):
    pass


def row_benches(config_path):
    """Each row's bench, from the figure named in the configuration and the files it includes."""
    benches = {}
    paths, seen = [config_path], set()
    while paths:
        path = paths.pop()
        if path in seen:
            continue
        seen.add(path)
        if not os.path.isfile(path):
            raise TableError(f"{path}: no such file")
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        root = os.path.dirname(os.path.dirname(os.path.abspath(path)))
        for included in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
            paths.append(os.path.join(root, included))
        for spec in config.get("spec", []):
            if "figure" not in spec or "." not in spec["figure"]:
                raise TableError(f"{path}: row {spec.get('name')} names no bench figure")
            benches[spec["name"]] = spec["figure"].split(".")[0]
    return benches


def netlist_notes(text):
    """Extracted and schematic cells and kit cells, from the header of a run's cells.spice."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise TableError("not a cells.spice of a sign-off run")
    extracted, schematic, kit = [], [], []
    current, stressed = None, set()
    for line in lines[1:]:
        if line.startswith("* ") and len(line.split()) >= 2:
            name = line[2:].strip()
            if name.endswith(EXTRACTED):
                extracted.append(name[:-len(EXTRACTED)])
                continue
            current = name
            if name.startswith(KIT_CELL):
                kit.append(name)
            elif name not in extracted:
                schematic.append(name)
        elif current in extracted and re.search(r"\bsa=", line):
            stressed.add(current)
    return extracted, schematic, kit, stressed


def source_text(folder, bench):
    """Which netlists the bench's runs simulated, as the runs' own cells.spice files state."""
    bench_folder = os.path.join(folder, "spec", bench)
    if not os.path.isdir(bench_folder):
        raise TableError(f"{bench}: no runs in {folder}")
    notes, samples = set(), 0
    for run in sorted(os.listdir(bench_folder)):
        path = os.path.join(bench_folder, run, "cells.spice")
        if not os.path.isdir(os.path.join(bench_folder, run)):
            continue
        if not os.path.isfile(path):
            raise TableError(f"{bench}/{run}: no cells.spice")
        with open(path) as handle:
            extracted, schematic, kit, stressed = netlist_notes(handle.read())
        notes.add((tuple(extracted), tuple(sorted(stressed)), tuple(schematic), len(kit)))
        samples += "_sample" in run
    if len(notes) != 1:
        raise TableError(f"{bench}: its runs simulated different netlists")
    extracted, stressed, schematic, kit = notes.pop()
    parts = []
    for name in extracted:
        parts.append(f"{name} extracted" + (" with sa and sb" if name in stressed else ""))
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    if kit:
        parts.append(f"{kit} kit cell{'s' if kit > 1 else ''}")
    if samples:
        parts.append(f"{samples} mismatch runs")
    return "; ".join(parts)


def read_values(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a sign-off values table")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: {line['row']} at {line['where']}: '{line['value']}' is not a number")
            corner = line["where"].split("_sample")[0].split()[0]
            values.setdefault(line["row"], {"unit": line["unit"], "corners": {}})
            values[line["row"]]["corners"].setdefault(corner, []).append(value)
    return values


def summary(values, figures, row):
    """Least, typical and greatest over the corners, each as printed in the table."""
    if row not in values:
        raise TableError(f"{row}: no values in the run")
    entry = values[row]
    if row == "offset_sigma":
        if f"spec.{row}" not in figures:
            raise TableError(f"{row}: no figure in the report")
        sigma = figures[f"spec.{row}"]
        return "", f"{sigma:.3g}", "", entry["unit"], "tt"
    every = [value for corner in entry["corners"].values() for value in corner]
    typical = entry["corners"].get("tt")
    typical_text = ""
    if typical:
        low, high = min(typical), max(typical)
        typical_text = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    corners = [corner for corner in CORNERS if corner in entry["corners"]]
    return f"{min(every):.4g}", typical_text, f"{max(every):.4g}", entry["unit"], ", ".join(corners)


def table(folder, config_path):
    with open(os.path.join(folder, "report.json")) as handle:
        figures = json.load(handle).get("figures", {})
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    benches = row_benches(config_path)
    lines = ["| Parameter | Min | Typ (tt) | Max | Unit | Corners | From |",
             "|---|---|---|---|---|---|---|"]
    for row, words in ROWS:
        if row not in benches:
            raise TableError(f"{row}: not a row of {config_path}")
        least, typical, greatest, unit, corners = summary(values, figures, row)
        source = source_text(folder, benches[row])
        lines.append(f"| {words} | {least} | {typical} | {greatest} | {unit} | {corners} | {source} |")
    return "\n".join(lines) + "\n"


BEGIN = "<!-- characteristics: generated by tools/datasheet_table.py, do not edit -->"
END = "<!-- end of characteristics -->"


def replace_block(text, block):
    """The datasheet with the text between its two markers replaced."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError("the datasheet needs exactly one pair of characteristics markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + block + END + tail


def main(argv):
    if len(argv) != 4:
        raise TableError("usage: datasheet_table.py RUN_FOLDER LABEL DATASHEET.md")
    folder, label, datasheet = argv[1:]
    block = f"From {label}. The last column gives the netlists that the row's runs simulated, as each run lists them.\n\n"
    block += table(folder, CONFIG)
    with open(datasheet) as handle:
        text = handle.read()
    with open(datasheet, "w") as handle:
        handle.write(replace_block(text, block))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (TableError, OSError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)
