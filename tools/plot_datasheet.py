import argparse
import os
import re
import sys
import tomllib

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
from measure import MeasureError, crossings, read_table  # noqa: E402

LIMITS = "signoff/jacaranda.limits.toml"
LEVEL_COUNT = 9
LINEARITY_COUNT = 256
BAND_MV = 5.0
FINAL_WINDOW = 300e-9  # as tools/measure.py reads a line's final level
LOOP_COLUMNS = ["column_db", "column_deg", "one_db", "one_deg"]
SIZE = (6, 3.5)
DPI = 100
PLOTS = ("levels", "settle", "loop", "linearity")


def corner_names(path=LIMITS):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        raise MeasureError(f"{path}: no corners")
    return corners


def run_folder(results, bench, corner):
    return os.path.join(results, "spec", bench, corner)


# READERS

def read_levels(path, count=LEVEL_COUNT):
    """Input and held levels in V, sorted by input level."""
    table = read_table(path, 2)
    if len(table) != count:
        raise MeasureError(f"{path}: {len(table)} levels, expected {count}")
    table = table[np.argsort(table[:, 0])]
    if np.any(np.diff(table[:, 0]) == 0):
        raise MeasureError(f"{path}: a level repeats")
    return table[:, 0], table[:, 1]


def read_settle(path):
    """time, far-end level and phi2 from the settle bench's wrdata file."""
    table = read_table(path, 3)
    time = table[:, 0]
    if len(time) < 100 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: the time column is short or goes back")
    return time, table[:, 1], table[:, 2]


def settle_lines(time, far, phi2):
    """Each line after the first: its sample (SW2 off), step 6 (SW2 on), end, start and final level."""
    threshold = 0.5 * (np.max(phi2) + np.min(phi2))
    openings = crossings(time, phi2, threshold, rising=False)
    closings = crossings(time, phi2, threshold, rising=True)
    lines = []
    for index, sample in enumerate(openings):
        later = closings[closings > sample]
        if later.size == 0:
            continue
        end = openings[index + 1] if index + 1 < len(openings) else time[-1]
        if later[0] >= end:
            continue
        tail = (time >= end - FINAL_WINDOW) & (time <= end)
        if np.count_nonzero(tail) < 2:
            raise MeasureError("too few samples in a line's final window")
        lines.append({"sample": sample, "step6": later[0], "end": end,
                      "final": float(np.mean(far[tail]))})
    if len(lines) < 2:
        raise MeasureError(f"{len(lines)} switch sequences found, expected a priming line and more")
    for previous, line in zip(lines, lines[1:]):
        line["start"] = previous["final"]
    return lines[1:]


def read_figure(path, name):
    """Every value printed as 'name = number' in a log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = []
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                try:
                    values.append(float(match.group(1)))
                except ValueError:
                    raise MeasureError(f"{path}: {name} is not a number in {line.strip()!r}")
    if not values or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: no finite {name} printed")
    return values


def worst_corner(figures):
    """The corner with the largest figure; figures maps corner to value."""
    if not figures:
        raise MeasureError("no corners to choose from")
    return max(figures, key=lambda corner: figures[corner])


def read_loop(path):
    """frequency and the loop's magnitude (dB) and phase (deg) with each load, by column name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        names = handle.readline().split()
    if names != ["frequency"] + LOOP_COLUMNS:
        raise MeasureError(f"{path}: columns {names}, expected frequency and {LOOP_COLUMNS}")
    table = read_table(path, len(names))
    if len(table) < 20 or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: too few frequencies, or they do not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossover(frequency, gain_db, phase_deg):
    """First falling 0 dB crossing (Hz) and the phase margin there (deg), as the stability bench takes it."""
    above = gain_db > 0
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise MeasureError("the loop gain has no 0 dB crossing")
    i = index[0]
    fraction = gain_db[i] / (gain_db[i] - gain_db[i + 1])
    log_f = np.log10(frequency[i]) + fraction * (np.log10(frequency[i + 1]) - np.log10(frequency[i]))
    phase = phase_deg[i] + fraction * (phase_deg[i + 1] - phase_deg[i])
    return float(10 ** log_f), float(180 + phase)


def read_linearity(folder, corners, count=LINEARITY_COUNT):
    """Input and held levels of the model's 256-level run at each corner."""
    paths = {corner: os.path.join(folder, f"{corner}.dat") for corner in corners}
    missing = [path for path in paths.values() if not os.path.isfile(path)]
    if missing:
        raise MeasureError(f"missing {', '.join(missing)}: the {count}-level linearity is read "
                           "from the files that `make linearity` writes")
    return {corner: read_levels(path, count) for corner, path in paths.items()}


# PLOTS

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")


def plot_levels(results, corners, target):
    data = {}
    for corner in corners:
        folder = run_folder(results, "levels", corner)
        levels, held = read_levels(os.path.join(folder, "levels.dat"))
        model_path = os.path.join(folder, "model_levels.dat")
        model = read_levels(model_path) if os.path.exists(model_path) else None
        data[corner] = (levels, held, model)

    figure, (axis,) = new_figure()
    for number, (corner, (levels, held, model)) in enumerate(data.items()):
        colour = f"C{number}"
        axis.plot(levels, (held - levels) * 1e3, "o-", color=colour, markersize=4, linewidth=1,
                  label=f"{corner}")
        if model is not None:
            axis.plot(model[0], (model[1] - model[0]) * 1e3, "x--", color=colour, markersize=4,
                      linewidth=1, label=f"{corner}, model")
    axis.axhspan(-BAND_MV, BAND_MV, color="green", alpha=0.08)
    axis.set_xlabel("input level (V)")
    axis.set_ylabel("held error at far end (mV)")
    axis.set_title("Held error, levels bench, extracted acc_core", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, target)


def plot_settle(results, corners, target):
    figures = {}
    for corner in corners:
        log = os.path.join(run_folder(results, "settle", corner), "post.log")
        figures[corner] = max(read_figure(log, "settle_us"))
    corner = worst_corner(figures)
    time, far, phi2 = read_settle(os.path.join(run_folder(results, "settle", corner), "settle.dat"))
    lines = settle_lines(time, far, phi2)

    figure, (top, bottom) = new_figure(2)
    for line in lines:
        window = (time >= line["sample"] - 0.2e-6) & (time <= line["end"] - 50e-9)
        since = (time[window] - line["step6"]) * 1e6
        label = f"{line['start']:.2f} to {line['final']:.2f} V"
        top.plot(since, far[window], linewidth=1, label=label)
        bottom.plot(since, (far[window] - line["final"]) * 1e3, linewidth=1)
    top.set_ylabel("far end (V)")
    top.legend(fontsize=7)
    top.set_title(f"Settling into the column line, extracted acc_core, {corner} "
                  f"(settle_us {figures[corner]:.3f})", fontsize=10)
    bottom.axhspan(-BAND_MV, BAND_MV, color="green", alpha=0.1)
    bottom.set_ylim(-4 * BAND_MV, 4 * BAND_MV)
    bottom.set_ylabel("from final (mV)")
    bottom.set_xlabel("time from step 6 (us)")
    bottom.set_xlim(-4.5, 3)
    for axis in (top, bottom):
        axis.axvline(0, color="grey", linewidth=0.8, linestyle=":")
        axis.grid(True, alpha=0.3)
    save(figure, target)


def plot_loop(results, corner, target):
    loop = read_loop(os.path.join(run_folder(results, "stability", corner), "loop_2v375.dat"))
    frequency = loop["frequency"]
    figure, (top, bottom) = new_figure(2)
    for prefix, label in (("column", "column load"), ("one", "1 pF")):
        gain, phase = loop[f"{prefix}_db"], loop[f"{prefix}_deg"]
        unity, margin = crossover(frequency, gain, phase)
        line, = top.semilogx(frequency, gain, linewidth=1,
                             label=f"{label}: {unity / 1e6:.2f} MHz, {margin:.1f} deg")
        bottom.semilogx(frequency, phase, linewidth=1, color=line.get_color())
        bottom.plot([unity], [margin - 180], "o", color=line.get_color(), markersize=4)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=7)
    top.set_title(f"Buffer loop at 2.375 V, stability bench, extracted acc_core, {corner}",
                  fontsize=10)
    bottom.axhline(-180, color="grey", linewidth=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, target)


def plot_linearity(folder, corners, target):
    data = read_linearity(folder, corners)
    figure, (axis,) = new_figure()
    for corner, (levels, held) in data.items():
        axis.plot(levels, (held - levels) * 1e3, linewidth=1, label=corner)
    axis.axhspan(-BAND_MV, BAND_MV, color="green", alpha=0.08)
    axis.set_xlabel("input level (V)")
    axis.set_ylabel("held error (mV)")
    axis.set_title(f"Held error at {LINEARITY_COUNT} levels, model", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, target)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run's results")
    parser.add_argument("--results", default="build/signoff/jacaranda")
    parser.add_argument("--linearity", default="build/linearity")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--corners", help="comma-separated (default: every corner in the limits file)")
    parser.add_argument("--loop-corner", default="tt")
    parser.add_argument("--only", help=f"comma-separated subset of {','.join(PLOTS)}")
    args = parser.parse_args(argv[1:])

    corners = args.corners.split(",") if args.corners else corner_names()
    selected = args.only.split(",") if args.only else list(PLOTS)
    unknown = [name for name in selected if name not in PLOTS]
    if unknown:
        raise MeasureError(f"unknown plots {unknown}")
    os.makedirs(args.out, exist_ok=True)
    jobs = {
        "levels": lambda: plot_levels(args.results, corners, os.path.join(args.out, "held_error.png")),
        "settle": lambda: plot_settle(args.results, corners, os.path.join(args.out, "settling.png")),
        "loop": lambda: plot_loop(args.results, args.loop_corner, os.path.join(args.out, "loop_gain.png")),
        "linearity": lambda: plot_linearity(args.linearity, corners,
                                            os.path.join(args.out, "linearity.png")),
    }
    failed = []
    for name in selected:
        try:
            jobs[name]()
        except MeasureError as error:
            print(f"plot_datasheet: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        raise MeasureError(f"not drawn: {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
