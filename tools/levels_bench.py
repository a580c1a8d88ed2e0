import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, endpoint_inl, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = os.path.join(ROOT, "benches", "blocks")
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS = 9
MODEL_SOURCES = ["rtl/sequencer.sv", "model/channel_model.sv", "model/lines_tb.sv"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


# DECKS

def expand(path):
    path = path.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))
    path = path.replace("$ROOT", ROOT)
    if "$" in path:
        raise MeasureError(f"{path}: unset variable in an include")
    return path


def inline(path, seen=()):
    """Deck text with the project's own includes inlined, so that it runs from any folder."""
    path = os.path.abspath(path)
    if path in seen:
        raise MeasureError(f"{path}: includes itself")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for line in handle:
            stripped = line.strip()
            if stripped.lower() == ".end":
                continue
            match = re.match(r"^\.include\s+(\S+)", stripped, re.IGNORECASE)
            if match:
                target = expand(match.group(1).strip("\"'"))
                if not os.path.isabs(target):
                    target = os.path.join(os.path.dirname(path), target)
                target = os.path.abspath(target)
                if target.startswith(ROOT + os.sep):
                    lines.append(inline(target, seen + (path,)))
                else:
                    lines.append(f".include {target}\n")
                continue
            lines.append(line.replace("$ROOT", ROOT))
    return "".join(lines)


def run_deck(folder, name, body, header, netlist):
    """Writes the deck around the sign-off header and netlist, runs ngspice, returns its log."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(f"* {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    notes = os.path.join(folder, f"{name}.err")
    # Figures are read from stdout alone, since ngspice's notes on stderr can split a line.
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=open(log, "w"), stderr=open(notes, "w"))
    text = open(log).read()
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in (text + open(notes).read()).splitlines() if re.match(r"^\s*(Error|ERROR)\b", line)]
    if errors:
        raise MeasureError(f"{name}: {errors[0].strip()} (see {log})")
    return text


def block_body(name):
    includes = [os.path.join(ROOT, "cells", "phase_gen.sp"), os.path.join(ROOT, "benches", "column_load.sp")]
    text = "".join(inline(path) for path in includes)
    text += f".include {expand(KIT_CELLS)}\n"
    with open(os.path.join(BLOCKS, f"{name}.sp")) as handle:
        handle.readline()
        text += handle.read()
    return text


# LOG READING

def figures(text):
    """Every 'name = number' line of a log, in order."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found.append((match.group(1), float(match.group(2))))
            except ValueError:
                raise MeasureError(f"not a number in {line.strip()!r}")
    return found


def per_level(found, names):
    """Groups figures by the 'level_v' line that starts each level, and checks each group."""
    groups = []
    for name, value in found:
        if name == "level_v":
            groups.append({"level_v": value})
        elif groups and name in names:
            if name in groups[-1]:
                raise MeasureError(f"{name} twice at {groups[-1]['level_v']} V")
            groups[-1][name] = value
    if len(groups) != LEVELS:
        raise MeasureError(f"{len(groups)} levels in the log, expected {LEVELS}")
    for group in groups:
        missing = [name for name in names if name not in group]
        if missing:
            raise MeasureError(f"{', '.join(missing)} missing at {group['level_v']} V")
    return sorted(groups, key=lambda group: group["level_v"])


def single(found, name):
    values = [value for key, value in found if key == name]
    if len(values) != 1:
        raise MeasureError(f"{name}: {len(values)} values in the log, expected one")
    return values[0]


# MODEL PARAMETERS

def switch_charges(c_a, c_h, run):
    """SW2's pedestal on h, SW2's and SW3's charge, from one switch run at one level.

    The step of h runs from the pixel level to SW3's opening, so it holds the sample's own error and
    the drift of h while the buffer copies. SW3's charge is what a moves from SW3's opening to step 6. SW2's charge is
    counted from h as it was when SW3 opened, so it also holds what h drifts in the drain step.
    """
    pedestal = run["vh_copy_v"] - run["level_v"]
    q3 = c_a * (run["va_merge_v"] - run["va_copy_v"])
    q2 = c_a * run["va_merge_v"] + c_h * run["vh_copy_v"] - (c_a + c_h) * run["merged_v"]
    return pedestal, q2, q3


def parameters(hold_log, switch_log, output_log):
    hold_found = figures(hold_log)
    hold = per_level(hold_found, ["vos_v", "c_a_f", "c_h_f"])
    switch = per_level(figures(switch_log), ["vh_copy_v", "va_copy_v", "va_merge_v",
                                               "merged_v", "tau_track_s"])
    output = figures(output_log)
    levels = [group["level_v"] for group in hold]
    if [group["level_v"] for group in switch] != levels:
        raise MeasureError("the hold and switch runs differ in their levels")
    middle = levels[LEVELS // 2]

    c_a = hold[LEVELS // 2]["c_a_f"]
    tables = {"levels_v": levels, "c_h_f": [], "ped_h_v": [], "q2_c": [], "q3_c": [],
              "vos_v": [group["vos_v"] for group in hold]}
    for at_hold, at_switch in zip(hold, switch):
        pedestal, q2, q3 = switch_charges(c_a, at_hold["c_h_f"], at_switch)
        tables["c_h_f"].append(at_hold["c_h_f"])
        tables["ped_h_v"].append(pedestal)
        tables["q2_c"].append(q2)
        tables["q3_c"].append(q3)

    scalars = {
        "c_a_f": c_a,
        "tau_track_s": next(group["tau_track_s"] for group in switch if group["level_v"] == middle),
        "tau_copy_s": single(hold_found, "r_sw3_ohm") * c_a,
        "slew_v_per_s": min(single(output, "slew_rise_v_per_s"), single(output, "slew_fall_v_per_s")),
        "tau_settle_s": max(single(output, "tau_rise_s"), single(output, "tau_fall_s")),
    }
    for name, value in scalars.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} = {value} must be positive")
    return tables, scalars


def write_parameters(path, tables, scalars, corner):
    with open(path, "w") as handle:
        handle.write(f"# Channel model parameters at {corner}, from benches/blocks (hold, switch, output)\n")
        for name, values in tables.items():
            handle.write(name + " " + " ".join(f"{value:.9g}" for value in values) + "\n")
        for name, value in scalars.items():
            handle.write(f"{name} {value:.9g}\n")


# MODEL RUN

def run_model(folder, parameter_path, lines_path, out_path):
    image = os.path.join(folder, "channel_model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    compile_log = os.path.join(folder, "model_compile.log")
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + sources,
                            stdout=open(compile_log, "w"), stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"model: iverilog failed, see {compile_log}")
    run_log = os.path.join(folder, "model_run.log")
    result = subprocess.run(["vvp", "-N", image, f"+model_params={parameter_path}", f"+lines={lines_path}",
                             f"+out={out_path}"], cwd=folder, stdout=open(run_log, "w"), stderr=subprocess.STDOUT)
    if result.returncode != 0 or "FATAL" in open(run_log).read():
        raise MeasureError(f"model: the simulation failed, see {run_log}")
    return read_table(out_path, 2)


def agreement(transistor, model):
    """Largest magnitude of model minus transistors over the levels both hold, in volts."""
    transistor = {round(level, 6): held for level, held in transistor}
    model = {round(level, 6): held for level, held in model}
    if set(transistor) != set(model):
        raise MeasureError("the model and the transistors were run at different levels")
    return max(abs(model[level] - transistor[level]) for level in transistor)


def measured_levels(model_table, skip):
    """The model's lines after the priming ones, as (level, held) pairs."""
    if len(model_table) <= skip:
        raise MeasureError("the model wrote no measured line")
    return [tuple(row) for row in model_table[skip:]]


def write_linearity_lines(path, count):
    """A priming line, then COUNT levels from 0.5 to 4.25 V, each with its neighbours at the far end."""
    with open(path, "w") as handle:
        handle.write("4.25 0.5 0.5\n")
        for level in np.linspace(0.5, 4.25, count):
            far = 4.25 if level < 2.375 else 0.5
            handle.write(f"{level:.6f} {far} {far}\n")


# COMMAND

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main(argv):
    parser = argparse.ArgumentParser(description="levels bench: transistors, block runs and the model")
    parser.add_argument("--linearity", type=int, metavar="COUNT",
                        help="block runs and the model alone over COUNT levels, no transistor levels")
    parser.add_argument("--out", help="folder for the model's held levels, CORNER.dat, with --linearity")
    args = parser.parse_args(argv[1:])

    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")

    logs = {}
    for name in ("hold", "switch", "output"):
        logs[name] = run_deck(folder, name, block_body(name), header, netlist)
    tables, scalars = parameters(logs["hold"], logs["switch"], logs["output"])
    parameter_path = os.path.join(folder, "model.params")
    write_parameters(parameter_path, tables, scalars, corner)

    if args.linearity:
        if not args.out or args.linearity < 3:
            raise MeasureError("--linearity needs three or more levels and --out")
        lines_path = os.path.join(folder, "linearity_lines.txt")
        write_linearity_lines(lines_path, args.linearity)
        table = run_model(folder, parameter_path, lines_path, os.path.join(folder, "model_lines.dat"))
        os.makedirs(args.out, exist_ok=True)
        with open(os.path.join(args.out, f"{corner}.dat"), "w") as handle:
            for level, held in measured_levels(table, 1):
                handle.write(f"{level:.6f} {held:.9f}\n")
        print(f"model_lines = {len(table) - 1}")
        return 0

    levels_log = run_deck(folder, "levels", inline(os.path.join(ROOT, "benches", "levels.sp")), header, netlist)
    transistor = read_table(os.path.join(folder, "levels.dat"), 2)
    if len(transistor) != LEVELS:
        raise MeasureError(f"levels.dat holds {len(transistor)} levels, expected {LEVELS}")
    for line in levels_log.splitlines():
        if re.match(r"^\s*held\d\s*=", line):
            print(line.strip())
    _, deviation = endpoint_inl(transistor[:, 0], transistor[:, 1])
    print(f"inl_mv = {np.max(np.abs(deviation)) * 1000:.4f}")

    model = run_model(folder, parameter_path, os.path.join(BLOCKS, "levels_lines.txt"), os.path.join(folder, "model_lines.dat"))
    model_levels = measured_levels(model, 1)
    with open(os.path.join(folder, "model_levels.dat"), "w") as handle:
        for level, held in model_levels:
            handle.write(f"{level:.6f} {held:.9f}\n")
    print(f"agree_mv = {agreement([tuple(row) for row in transistor], model_levels) * 1000:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"levels_bench: {error}", file=sys.stderr)
        sys.exit(1)
