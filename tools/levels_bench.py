import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, endpoint_inl, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_SOURCES = ["rtl/sequencer.sv", "model/channel_model.sv", "model/lines_tb.sv"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
PLACEHOLDER = re.compile(r"@([A-Z_]+)@")
SEQUENCER_IMAGE = "build/rtl/sequencer.vvp"

# Lines of ngspice's output that void a run. The co-simulator's messages come on either stream
# and do not stop ngspice, which then runs on with the digital outputs stuck.
FATAL_LINES = [
    re.compile(r"^\s*(Error|ERROR)\b"),
    re.compile(r"Unable to open input file"),
    re.compile(r"mismatched XSPICE/co-simulator (input|output) counts"),
]

TABLE_LEVELS = 17
LOW_V, HIGH_V = 0.5, 4.25
MIDDLE_V = 2.375
AC_HZ = 100e3
MODEL_TRACK_S = 29e-9           # the model tracks from vin's change at e0 + 1 ns to SW2 at e0 + 30 ns
TRACK_FLOOR = 1e-6

BENCHES = {
    "levels": {"deck": "benches/levels.sp", "data": "levels.dat", "lines": "benches/blocks/levels_lines.txt",
               "levels": 9},
    "offgrid": {"deck": "benches/levels_offgrid.sp", "data": "levels_offgrid.dat",
                "lines": "benches/blocks/offgrid_lines.txt", "levels": 4},
}


def blocks_folder():
    return os.path.join(ROOT, "benches", "blocks")


def table_levels(count=TABLE_LEVELS):
    return [float(level) for level in np.linspace(LOW_V, HIGH_V, count)]


def far_level(level):
    """The previous level of a block run's sample: the far end of the range."""
    return HIGH_V if level <= MIDDLE_V else LOW_V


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


def with_local_sequencer(text, folder):
    """The deck with the sequencer's image copied into the run folder and named from there.

    ngspice lower-cases the deck, paths in quotes included, so the co-simulator cannot open an
    image whose path holds a capital letter. The run folder is ngspice's working folder, and the
    bare file name has none.
    """
    image = os.path.join(ROOT, SEQUENCER_IMAGE)
    if image not in text:
        return text
    if not os.path.isfile(image):
        raise MeasureError(f"{image}: no such file (make all builds it)")
    shutil.copyfile(image, os.path.join(folder, "sequencer.vvp"))
    return text.replace(image, "sequencer.vvp")


def deck_file(folder, name, body, header, netlist):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"* {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    return deck


def start_deck(folder, name, body, header, netlist):
    """Writes the deck around the sign-off header and netlist and starts ngspice on it."""
    deck = deck_file(folder, name, with_local_sequencer(body, folder), header, netlist)
    # Figures are read from stdout alone, since ngspice's notes on stderr can split a line.
    log = open(os.path.join(folder, f"{name}.log"), "w")
    notes = open(os.path.join(folder, f"{name}.err"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=notes)
    return name, folder, process, log, notes


def fatal_line(*paths):
    for path in paths:
        with open(path, errors="replace") as handle:
            for line in handle:
                if any(pattern.search(line) for pattern in FATAL_LINES):
                    return line.strip()
    return None


def finish_deck(run, poll_s=1.0):
    """Waits for a deck started by start_deck and returns its log, or fails on any error line.

    The output is read while ngspice runs. After the co-simulator has failed to open its image,
    ngspice can wait on it for good, so a fatal line stops the run at once.
    """
    name, folder, process, log, notes = run
    log_path = os.path.join(folder, f"{name}.log")
    notes_path = os.path.join(folder, f"{name}.err")
    while True:
        try:
            code = process.wait(timeout=poll_s)
            break
        except subprocess.TimeoutExpired:
            log.flush()
            notes.flush()
            line = fatal_line(notes_path, log_path)
            if line:
                process.kill()
                process.wait()
                log.close()
                notes.close()
                raise MeasureError(f"{name}: {line} (see {log_path})")
    log.close()
    notes.close()
    if code != 0:
        raise MeasureError(f"{name}: ngspice exited with {code}, see {log_path}")
    line = fatal_line(log_path, notes_path)
    if line:
        raise MeasureError(f"{name}: {line} (see {log_path})")
    return open(log_path).read()


def run_deck(folder, name, body, header, netlist):
    return finish_deck(start_deck(folder, name, body, header, netlist))


# BLOCKS

def split_core(netlist):
    """sample_net and buf_input as subcircuits of the netlist's acc_core.

    A schematic netlist holds both as they are. An extracted one is flat, and each device or
    wiring capacitor goes to the block whose ports and inner nets (xsample_*, xinput_*) hold all
    of its nets; one that joins the two blocks' inner nets fails the run.
    """
    if re.search(r"^\.subckt\s+sample_net\b", netlist, re.IGNORECASE | re.MULTILINE):
        return ""
    match = re.search(r"^\.subckt\s+acc_core\b.*?$(.*?)^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError("the netlist holds no acc_core")
    ports = {
        "sample_net": ["vin", "a", "h", "out", "phi1", "phi1b", "phi2", "phi2b", "phi3", "phi3b", "vdd", "vss"],
        "buf_input": ["h", "fb", "in1", "in2", "ip1", "ip2", "nb", "pb", "phi4", "phi4b", "vdd", "vss"],
    }
    prefixes = {"sample_net": "xsample_", "buf_input": "xinput_"}
    parts = {block: [] for block in ports}
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() not in "xcmr":
            continue
        nets = []
        for field in fields[1:]:
            if "=" in field or field.startswith("sky130") or re.match(r"^[-+0-9.]", field):
                break
            nets.append(field)
        signals = {net for net in nets if net not in ("vdd", "vss")}
        if not signals:
            continue
        for block in ports:
            if all(net in ports[block] or net.startswith(prefixes[block]) for net in signals):
                parts[block].append(line)
                break
        else:
            raise MeasureError(f"acc_core: {fields[0]} joins sample_net and buf_input ({' '.join(nets)})")
    text = ""
    for block, lines in parts.items():
        if not lines:
            raise MeasureError(f"acc_core: no device of {block}")
        text += f".subckt {block} {' '.join(ports[block])}\n" + "\n".join(lines) + f"\n.ends {block}\n"
    return text


def block_library(netlist_path):
    with open(netlist_path) as handle:
        text = split_core(handle.read())
    for path in (os.path.join(ROOT, "cells", "phase_gen.sp"), os.path.join(ROOT, "benches", "column_load.sp")):
        text += inline(path)
    return text + f".include {expand(KIT_CELLS)}\n"


def block_body(name, fields):
    """A block run's deck body, with its @NAME@ fields filled in."""
    path = os.path.join(blocks_folder(), f"{name}.sp")
    text = inline(path)
    text = text.split("\n", 1)[1] if text.startswith("*") else text

    def fill(match):
        if match.group(1) not in fields:
            raise MeasureError(f"{name}: no value for @{match.group(1)}@")
        return fields[match.group(1)]

    return PLACEHOLDER.sub(fill, text)


def vector(values):
    return " ".join(f"{value:.9g}" for value in values)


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


def per_level(found, names, levels):
    """Groups figures by the 'level_v' line that starts each level, and checks each group."""
    groups = []
    for name, value in found:
        if name == "level_v":
            groups.append({"level_v": value})
        elif groups and name in names:
            if name in groups[-1]:
                raise MeasureError(f"{name} twice at {groups[-1]['level_v']} V")
            groups[-1][name] = value
    if len(groups) != len(levels):
        raise MeasureError(f"{len(groups)} levels in the log, expected {len(levels)}")
    for group, level in zip(groups, levels):
        if abs(group["level_v"] - level) > 1e-4:
            raise MeasureError(f"level {group['level_v']} V in the log, expected {level} V")
        missing = [name for name in names if name not in group]
        if missing:
            raise MeasureError(f"{', '.join(missing)} missing at {group['level_v']} V")
        for name in names:
            if not np.isfinite(group[name]):
                raise MeasureError(f"{name} is not finite at {group['level_v']} V")
    return groups


def single(found, name):
    values = [value for key, value in found if key == name]
    if len(values) != 1:
        raise MeasureError(f"{name}: {len(values)} values in the log, expected one")
    return values[0]


# CAPACITANCE

def capacitances(group):
    """a and h of the sampling network from their 2 x 2 impedance at AC_HZ.

    Returns a's capacitance with h held, h's with a held, and the capacitance between them.
    """
    reactance = -np.array([[group["zaa_im"], group["zah_im"]], [group["zha_im"], group["zhh_im"]]])
    if np.any(np.diag(reactance) <= 0):
        raise MeasureError(f"a or h is not capacitive at {group['level_v']} V")
    matrix = np.linalg.inv(reactance) / (2 * np.pi * AC_HZ)
    return matrix[0, 0], matrix[1, 1], -0.5 * (matrix[0, 1] + matrix[1, 0])


# MODEL PARAMETERS

def sw2_charges(c_a, c_h, run):
    """SW2's charge that lands on h and its whole charge, from one sw2 run.

    h floats with c_h on it. a is held by the source through SW1, and what SW2 leaves on that
    side is what a still holds plus what flowed back into the source.
    """
    q_h = c_h * (run["vh_after_v"] - run["vh_before_v"])
    q_a = c_a * (run["va_after_v"] - run["va_before_v"]) - run["q_source_c"]
    return q_h + q_a, q_h


def settle_charge(c_h, c_ah, q2_h, run):
    """Charge put on h from SW2's opening to the end of the sample run, beside SW2's own.

    h floats from SW2's opening, so its move is SW2's share, what the input stage and the output's
    settling put on it, and a's move through the capacitance between a and h.
    """
    moved = c_h * (run["vh_end_v"] - run["vh_open_v"]) - c_ah * (run["va_end_v"] - run["va_open_v"])
    return moved - q2_h


def track_time_constant(run, previous):
    """Time constant with which the model's exponential leaves the step's measured remainder.

    The model tracks for MODEL_TRACK_S. The sample run's remainder at SW2's opening is a few
    1e-5 of the step, far less than the 63 % time of the step's start would leave, since that
    time holds the video's edge and SW1's turn-on. A remainder of the other sign (an overshoot)
    or below TRACK_FLOOR leaves TRACK_FLOOR of the step.
    """
    step = run["level_v"] - previous
    if abs(step) < 0.1:
        raise MeasureError(f"the sample run at {run['level_v']} V starts {step:+.3f} V from it")
    remainder = max((run["level_v"] - run["vh_open_v"]) / step, TRACK_FLOOR)
    if remainder >= 1:
        raise MeasureError(f"h did not move toward the pixel at {run['level_v']} V")
    return MODEL_TRACK_S / np.log(1 / remainder)


def parameters(logs, levels):
    buffer = per_level(figures(logs["buffer"]), ["vos_v", "cin_f"], levels)
    caps = per_level(figures(logs["caps"]), ["zaa_im", "zha_im", "zhh_im", "zah_im"], levels)
    sw2 = per_level(figures(logs["sw2"]), ["vh_before_v", "vh_after_v", "va_before_v", "va_after_v",
                                           "q_source_c"], levels)
    sample = per_level(figures(logs["sample"]), ["vh_open_v", "va_open_v", "vh_end_v", "va_end_v"], levels)
    copy = per_level(figures(logs["copy"]), ["tau_copy_s", "va_open_v", "vh_open_v", "va_end_v", "vh_end_v"],
                     levels)
    output = figures(logs["output"])
    middle = int(np.argmin([abs(level - MIDDLE_V) for level in levels]))

    tables = {name: [] for name in ("levels_v", "c_h_f", "q2_c", "q2_h_c", "q_settle_c", "q3_c", "vos_v",
                                    "tau_track_s")}
    c_a_levels = []
    for k, level in enumerate(levels):
        c_a, c_h_network, c_ah = capacitances(caps[k])
        c_h = c_h_network + buffer[k]["cin_f"]
        q2, q2_h = sw2_charges(c_a, c_h, sw2[k])
        moved_a = copy[k]["va_end_v"] - copy[k]["va_open_v"]
        moved_h = copy[k]["vh_end_v"] - copy[k]["vh_open_v"]
        tables["levels_v"].append(level)
        tables["c_h_f"].append(c_h)
        tables["q2_c"].append(q2)
        tables["q2_h_c"].append(q2_h)
        tables["q_settle_c"].append(settle_charge(c_h, c_ah, q2_h, sample[k]))
        tables["q3_c"].append(c_a * moved_a - c_ah * moved_h)
        tables["vos_v"].append(buffer[k]["vos_v"])
        tables["tau_track_s"].append(track_time_constant(sample[k], far_level(level)))
        c_a_levels.append(c_a)

    scalars = {
        "c_a_f": c_a_levels[middle],
        "tau_copy_s": copy[middle]["tau_copy_s"],
        "slew_v_per_s": min(single(output, "slew_rise_v_per_s"), single(output, "slew_fall_v_per_s")),
        "tau_settle_s": max(single(output, "tau_rise_s"), single(output, "tau_fall_s")),
    }
    for name, value in scalars.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} = {value} must be positive")
    for name in ("c_h_f", "tau_track_s"):
        if min(tables[name]) <= 0:
            raise MeasureError(f"{name} must be positive at every level")
    return tables, scalars


def write_parameters(path, tables, scalars, corner):
    with open(path, "w") as handle:
        handle.write(f"# Channel model parameters at {corner}, from the block runs of benches/blocks\n")
        for name, values in tables.items():
            handle.write(name + " " + " ".join(f"{value:.9g}" for value in values) + "\n")
        for name, value in scalars.items():
            handle.write(f"{name} {value:.9g}\n")


# BLOCK RUNS
# Each run needs the figures of those before it: Cin for the sw2 run, Cin and SW2's charge to
# read the sample run.

def block_runs(folder, header, netlist, levels):
    library = block_library(netlist)
    index = " ".join(str(k) for k in range(len(levels)))
    logs = {}

    def run(name, fields=None):
        body = library + block_body(name, dict(fields or {}, LEVELS=vector(levels), INDEX=index))
        logs[name] = run_deck(folder, name, body, header, netlist)
        return logs[name]

    buffer = per_level(figures(run("buffer")), ["vos_v", "cin_f"], levels)
    run("caps")
    run("sw2", {"CIN": vector(group["cin_f"] for group in buffer)})
    run("sample", {"PREVIOUS": vector(far_level(level) for level in levels)})
    run("copy")
    run("output")
    return logs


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


def transistor_levels(log, data_path, count):
    """(level, held) of the transistor deck: levels from its data file, held levels from its log.

    The log's measure lines carry six digits, the data file's echo lines as few as four.
    """
    data = read_table(data_path, 2)
    if len(data) != count:
        raise MeasureError(f"{data_path} holds {len(data)} levels, expected {count}")
    held = {}
    for name, value in figures(log):
        match = re.match(r"^held(\d+)$", name)
        if match:
            if int(match.group(1)) in held:
                raise MeasureError(f"{name} twice in the log")
            held[int(match.group(1))] = value
    if sorted(held) != list(range(1, count + 1)):
        raise MeasureError(f"held levels {sorted(held)} in the log, expected held1 to held{count}")
    pairs = []
    for k, (level, echoed) in enumerate(data, 1):
        if abs(held[k] - echoed) > 1e-3:
            raise MeasureError(f"held{k} = {held[k]} in the log against {echoed} in {data_path}")
        pairs.append((float(level), held[k]))
    return pairs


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
        for level in np.linspace(LOW_V, HIGH_V, count):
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
    parser.add_argument("--offgrid", action="store_true",
                        help="the four levels between the nine in place of the nine")
    parser.add_argument("--linearity", type=int, metavar="COUNT",
                        help="block runs and the model alone over COUNT levels, no transistor levels")
    parser.add_argument("--out", help="folder for the model's held levels, CORNER.dat, with --linearity")
    parser.add_argument("--table-levels", type=int, default=TABLE_LEVELS, metavar="COUNT",
                        help=f"levels of the model's tables, {TABLE_LEVELS} by default")
    args = parser.parse_args(argv[1:])
    if args.table_levels < 2:
        raise MeasureError("--table-levels needs two or more")
    if args.linearity and (not args.out or args.linearity < 3):
        raise MeasureError("--linearity needs three or more levels and --out")

    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    bench = BENCHES["offgrid" if args.offgrid else "levels"]

    # The transistor deck runs beside the block runs, since it alone takes most of the bench's time.
    transistor_run = None
    if not args.linearity:
        name = os.path.splitext(os.path.basename(bench["deck"]))[0]
        transistor_run = start_deck(folder, name, inline(os.path.join(ROOT, bench["deck"])), header, netlist)
    try:
        logs = block_runs(folder, header, netlist, table_levels(args.table_levels))
        tables, scalars = parameters(logs, table_levels(args.table_levels))
    except BaseException:
        if transistor_run:
            transistor_run[2].kill()
            transistor_run[2].wait()
        raise
    parameter_path = os.path.join(folder, "model.params")
    write_parameters(parameter_path, tables, scalars, corner)

    if args.linearity:
        lines_path = os.path.join(folder, "linearity_lines.txt")
        write_linearity_lines(lines_path, args.linearity)
        table = run_model(folder, parameter_path, lines_path, os.path.join(folder, "model_lines.dat"))
        os.makedirs(args.out, exist_ok=True)
        shutil.copyfile(parameter_path, os.path.join(args.out, f"{corner}.params"))
        with open(os.path.join(args.out, f"{corner}.dat"), "w") as handle:
            for level, held in measured_levels(table, 1):
                handle.write(f"{level:.6f} {held:.9f}\n")
        print(f"model_lines = {len(table) - 1}")
        return 0

    log = finish_deck(transistor_run)
    transistor = transistor_levels(log, os.path.join(folder, bench["data"]), bench["levels"])
    for k, (_, held) in enumerate(transistor, 1):
        print(f"held{k} = {held:.6f}")
    if not args.offgrid:
        levels, held = np.array(transistor).T
        _, deviation = endpoint_inl(levels, held)
        print(f"inl_mv = {np.max(np.abs(deviation)) * 1000:.4f}")

    model = run_model(folder, parameter_path, os.path.join(ROOT, bench["lines"]),
                      os.path.join(folder, "model_lines.dat"))
    model_levels = measured_levels(model, 1)
    with open(os.path.join(folder, "model_levels.dat"), "w") as handle:
        for level, held in model_levels:
            handle.write(f"{level:.6f} {held:.9f}\n")
    print(f"agree_mv = {agreement(transistor, model_levels) * 1000:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"levels_bench: {error}", file=sys.stderr)
        sys.exit(1)
