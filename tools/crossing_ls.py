#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "sweeps" / "crossing_ls.sp"
BUILD = ROOT / "build" / "crossing_ls"
CELLS = ["level_shift", "phase_drv", "phase_drv_slow", "phase_gen"]
PROCESS, TEMP, VDD, VDDL = "ss", -40, 5.25, 1.6
MIN_RATIO = 2.0
PHASES = [1, 2, 3, 4]
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)")


def deck_text():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    lines = [
        "level shifter and phase generator at the slow, cold, high-supply crossing",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {PROCESS}",
        f".temp {TEMP}",
        f".param vdd={VDD} vddl={VDDL}",
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    ]
    lines += [f".include {ROOT / 'cells' / (cell + '.sp')}" for cell in CELLS]
    lines += [f".include {BENCH}", ".end", ""]
    return "\n".join(lines)


class CrossingError(Exception):
    pass


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CrossingError(f"not a number in {line.strip()!r}")
    return values


def need(values, name):
    if name not in values:
        raise CrossingError(f"no {name} in the log")
    return values[name]


def judge(values):
    """The report's lines and whether the crossing fails, from the log's figures."""
    lines = [f"crossing ss, {TEMP} C, vdd {VDD} V, vddl {VDDL} V"]

    # RATIO
    ratio = need(values, "ratio")
    lines.append(f"level_shift pull-down {need(values, 'pull_down_ua'):.1f} uA, "
                 f"pull-up {need(values, 'pull_up_ua'):.1f} uA, ratio {ratio:.2f} (need {MIN_RATIO:g} or more)")
    failed = ratio < MIN_RATIO

    # FLIPS
    # A phase whose output never crossed has no figure, which counts as not flipping.
    lines.append(f"{'phase':>6} {'flips':>6} {'on ns':>8} {'on b ns':>8} {'off ns':>9} {'off b ns':>9}")
    start_on, start_off = need(values, "t_s_on"), need(values, "t_s_off")
    for phase in PHASES:
        high = values.get(f"phi{phase}_high", 0) > 0.9 * VDD
        low = values.get(f"phi{phase}b_low", VDD) < 0.1 * VDD
        back_low = values.get(f"phi{phase}_low", VDD) < 0.1 * VDD
        back_high = values.get(f"phi{phase}b_high", 0) > 0.9 * VDD
        flips = high and low and back_low and back_high
        delays = []
        for name, start in ((f"t_phi{phase}_on", start_on), (f"t_phi{phase}b_on", start_on),
                            (f"t_phi{phase}_off", start_off), (f"t_phi{phase}b_off", start_off)):
            delays.append(f"{(values[name] - start) * 1e9:.2f}" if name in values else "none")
        failed |= not flips or "none" in delays
        lines.append(f"{'phi' + str(phase):>6} {'yes' if flips else 'NO':>6} {delays[0]:>8} {delays[1]:>8} "
                     f"{delays[2]:>9} {delays[3]:>9}")
    return lines, failed


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (BUILD / "run.sp").write_text(deck_text())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=BUILD, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (BUILD / "run.log").write_text(log)
    if result.returncode != 0:
        print(f"FAILED: ngspice exited with {result.returncode}, see {BUILD / 'run.log'}")
        return 1
    try:
        lines, failed = judge(figures(log))
    except CrossingError as error:
        print(f"FAILED: {error}, see {BUILD / 'run.log'}")
        return 1
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
