#!/usr/bin/env python3

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "benches" / "sweeps" / "charge_split.sp"
BUILD = ROOT / "build" / "charge_split"
PLOT = ROOT / "doc" / "plots" / "charge_split.png"

CORNERS = {
    "tt": ("tt", 5.0, 27),
    "ss_cold": ("ss", 4.75, -40),
    "ff_hot": ("ff", 5.25, 85),
}
FALL_TIMES_NS = [0.5, 1, 2, 5, 10, 30, 100, 300, 1000]
LEVELS = [0.5, 2.375, 4.25]
ALPHA_LEVELS = [0.5, 4.25]
HOLD_CAP = 2e-12
RAMP_START_NS = 2.0
SETTLE_NS = 30.0
RECORD = "split"


class SplitDataError(Exception):
    pass


# DECK

def deck_text(corner, wn, ln, wp, lp, rsource):
    process, vdd, temp = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SplitDataError("PDK_ROOT is not set")
    lines = [
        f"charge split of a lone switch, {corner}",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        f".temp {temp}",
        f".param vdd={vdd} vlevel={LEVELS[0]} rsource={rsource}",
        f".param nwidth={wn} nlength={ln} pwidth={wp} plength={lp}",
        f".include {CIRCUIT}",
        ".options reltol=1e-5 abstol=1e-15 chgtol=1e-18",
        ".control",
        "set num_threads=1",
    ]
    for level in LEVELS:
        lines.append(f"alter vin dc={level}")
        for fall_ns in FALL_TIMES_NS:
            start = RAMP_START_NS * 1e-9
            end = start + fall_ns * 1e-9
            stop = end + SETTLE_NS * 1e-9
            step = max(fall_ns * 1e-12, 2e-12)
            lines += [
                f"alter @vgate_n[pwl] = [ 0 {vdd} {start:.6e} {vdd} {end:.6e} 0 ]",
                f"alter @vgate_p[pwl] = [ 0 0 {start:.6e} 0 {end:.6e} {vdd} ]",
                f"tran {step:.3e} {stop:.6e} 0 {step * 10:.3e}",
                f"meas tran q_hold_cap integ i(vsense_ch) from=0 to={stop:.6e}",
                f"meas tran q_source_cap integ i(vsense_cs) from=0 to={stop:.6e}",
                f"meas tran q_source_res integ i(vsense_r) from=0 to={stop:.6e}",
                f"echo {RECORD} {fall_ns} {level} $&q_hold_cap $&q_source_cap $&q_source_res",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_corner(corner, options):
    folder = BUILD / f"r{options.rsource:g}" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = folder / "run.sp"
    deck.write_text(deck_text(corner, options.wn, options.ln, options.wp, options.lp, options.rsource))
    log = folder / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    return corner, result.returncode, log


# PARSER

def parse_log(path):
    path = Path(path)
    if not path.is_file():
        raise SplitDataError(f"{path}: no data file")
    records = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != RECORD:
            continue
        if len(fields) != 6:
            raise SplitDataError(f"{path}:{number}: expected 5 values, got {len(fields) - 1}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise SplitDataError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise SplitDataError(f"{path}:{number}: non-finite value")
        records[(values[0], values[1])] = tuple(values[2:])
    expected = {(float(fall), float(level)) for fall in FALL_TIMES_NS for level in LEVELS}
    missing = expected - set(records)
    if missing:
        raise SplitDataError(f"{path}: {len(missing)} of {len(expected)} points missing")
    return records


# FRACTION

def split(q_hold_cap, q_source_cap, q_source_res):
    # The resistor sense current flows from the 200 ohm source into the source node, so the
    # charge that left through the resistor is its negative.
    q_hold = q_hold_cap
    q_source = q_source_cap - q_source_res
    return q_hold, q_source, q_hold + q_source


def alpha(q_hold_cap, q_source_cap, q_source_res):
    q_hold, _, total = split(q_hold_cap, q_source_cap, q_source_res)
    if total == 0:
        raise SplitDataError("no channel charge left the switch")
    return q_hold / total


def imbalance(q_hold_cap, q_source_cap, q_source_res):
    q_hold, _, total = split(q_hold_cap, q_source_cap, q_source_res)
    return q_hold - total / 2


# REPORT

def table(corner, records):
    rows = [f"{corner}: alpha = hold share of all switch charge (overlap included); "
            f"Q = total charge in fC; dV = (alpha - 1/2) Q / 2 pF in mV",
            f"{'fall ns':>8} {'a 0.5V':>8} {'Q 0.5V':>8} {'a 4.25V':>8} {'Q 4.25V':>8} "
            f"{'Q 2.375V':>9} {'dV 0.5V':>8} {'dV 2.375V':>9} {'dV 4.25V':>9}"]
    for fall in FALL_TIMES_NS:
        low, mid, high = (records[(float(fall), level)] for level in LEVELS)
        rows.append(
            f"{fall:8g} {alpha(*low):8.4f} {split(*low)[2] * 1e15:8.2f} "
            f"{alpha(*high):8.4f} {split(*high)[2] * 1e15:8.2f} {split(*mid)[2] * 1e15:9.2f} "
            f"{imbalance(*low) / HOLD_CAP * 1e3:8.3f} {imbalance(*mid) / HOLD_CAP * 1e3:9.3f} "
            f"{imbalance(*high) / HOLD_CAP * 1e3:9.3f}")
    return "\n".join(rows)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    colors = {0.5: "tab:blue", 4.25: "tab:red"}
    falls = np.array(FALL_TIMES_NS, dtype=float)
    for corner, records in results.items():
        for level in ALPHA_LEVELS:
            values = [alpha(*records[(float(fall), level)]) for fall in FALL_TIMES_NS]
            axes.semilogx(falls, values, styles[corner], color=colors[level], marker="o",
                          markersize=3, label=f"{corner}, {level} V")
    axes.axhspan(0.475, 0.525, color="0.85", label="1/2 +- 0.025")
    axes.set_xlabel("gate fall time (ns)")
    axes.set_ylabel("hold-side fraction alpha")
    axes.set_title("make charge-split: W/L 8/0.5 CMOS switch, 2 pF / 2 pF, 200 ohm source")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--wn", type=float, default=8)
    parser.add_argument("--ln", type=float, default=0.5)
    parser.add_argument("--wp", type=float, default=8)
    parser.add_argument("--lp", type=float, default=0.5)
    parser.add_argument("--rsource", type=float, default=200)
    parser.add_argument("--plot", type=Path, default=PLOT)
    options = parser.parse_args()

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda corner: run_corner(corner, options), options.corners))

    failed = False
    results = {}
    for corner, code, log in runs:
        try:
            if code != 0:
                raise SplitDataError(f"ngspice exited with {code}, see {log}")
            results[corner] = parse_log(log)
        except SplitDataError as error:
            print(f"{corner}: FAILED: {error}")
            failed = True
            continue
        print(table(corner, results[corner]))
        print()

    if failed:
        return 1
    plot(results, options.plot)
    print(f"plot written to {options.plot.relative_to(ROOT) if options.plot.is_relative_to(ROOT) else options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
