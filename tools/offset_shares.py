#!/usr/bin/env python3

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dev" / "buffer_mismatch.sp"
BUILD = ROOT / "build" / "offset_shares"
SAMPLE_RUNS = ROOT / "build" / "signoff" / "offset_shares.sim.buffer_mismatch" / "spec" / "buffer_mismatch"
CELLS = {"xin": "buf_input", "xout": "buf_output", "xbias": "bias_mirror"}
PROCESS, TEMP, VDD = "tt", 27, 5.0
OPTIONS = "reltol=1e-6 vntol=1e-9"
STEP = 1e-3  # volts, both signs
WORKERS = 3
TIME_LIMIT = 600  # seconds a run
SAMPLES = 30
AGREEMENT = 0.20

MOS = re.compile(r"sky130_fd_pr__([np])fet_g5v0d10v5$")
PASSIVE = re.compile(r"sky130_fd_pr__cap_mim_m3_1$")
WIRE_LOAD = re.compile(r"^c\S*\s+\S+\s+\S+\s+\d+(\.\d+)?[fp]$", re.IGNORECASE)
RECORD = re.compile(r"^(nominal|base|gate|threshold)\s+(.*)$")
DRAW = re.compile(r"^draw\s+(\S+)\s+(\S+)\s*$")
OFFSET = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|no such (device|vector|variable)|simulation\(s\) aborted|"
                           r"Timestep too small|singular matrix|Gmin stepping failed|source stepping failed|"
                           r"Transient op finished|Unable to open|Undefined parameter", re.I)

GROUPS = {
    "h/fb N followers": ["xin.xmnfh", "xin.xmnff"],
    "h/fb P followers": ["xin.xmpfh", "xin.xmpff"],
    "N follower sinks": ["xin.xmnsh", "xin.xmnsf"],
    "P follower sources": ["xin.xmpsh", "xin.xmpsf"],
    "N pair": ["xin.xmnph", "xin.xmnpf"],
    "P pair": ["xin.xmpph", "xin.xmppf"],
    "tails": ["xin.xmnt", "xin.xmpt"],
    "gm control and drain diodes": ["xin.xmpdh", "xin.xmpdf", "xin.xmpgn", "xin.xmndh", "xin.xmndf", "xin.xmngp"],
    "boost switches (off)": ["xin.xmnb", "xin.xmpb"],
    "fold top sources": ["xout.xmpta", "xout.xmptb"],
    "fold bottom mirror": ["xout.xmnba", "xout.xmnbb"],
    "cascodes": ["xout.xmpca", "xout.xmpcb", "xout.xmnca", "xout.xmncb"],
    "class-AB control and stacks": ["xout.xmpfa", "xout.xmpab", "xout.xmnab", "xout.xmpd1", "xout.xmpd2",
                                    "xout.xmnsk", "xout.xmnd1", "xout.xmnd2", "xout.xmpsk"],
    "output devices": ["xout.xmpo", "xout.xmno"],
    "bias mirror": ["xbias.xmnr", "xbias.xmnp", "xbias.xmpd", "xbias.xmpn", "xbias.xmnd", "xbias.xmpc", "xbias.xmnc",
                    "xbias.xmnq", "xbias.xmpq", "xbias.xmns"],
}


class ShareError(Exception):
    pass


@dataclass
class Device:
    path: str  # instance.device, as in the bench
    polarity: str
    width: float
    length: float

    @property
    def model(self):
        return f"sky130_fd_pr__{self.polarity}fet_g5v0d10v5"

    @property
    def instance(self):
        return self.path.split(".")[0]

    @property
    def name(self):
        return self.path.split(".")[1]


# NETLISTS

def instance_parameters(words, where):
    found = {}
    for word in words:
        key, _, value = word.partition("=")
        if not value:
            raise ShareError(f"{where}: '{word}' is not a parameter")
        found[key.lower()] = value
    return found


def cell_devices(text, instance, where):
    """Devices of one cell, and its text with a zero-volt source in series with every MOS gate."""
    devices, lines = [], []
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("$")[0].split()
        lines.append(line)
        if not body or body[0].startswith("*") or body[0].lower() in (".subckt", ".ends"):
            continue
        if WIRE_LOAD.match(" ".join(body)):
            continue
        if not body[0].lower().startswith("x"):
            raise ShareError(f"{where}:{number}: can't read '{line.strip()}'")
        model = next((word for word in body[1:] if PASSIVE.match(word) or MOS.match(word)), None)
        if model is None:
            raise ShareError(f"{where}:{number}: '{body[0]}' is neither a 5 V MOS nor a MIM capacitor")
        if PASSIVE.match(model):
            continue
        if len(body) < 7 or body[5] != model:
            raise ShareError(f"{where}:{number}: '{body[0]}' does not read as name d g s b model parameters")
        parameters = instance_parameters(body[6:], f"{where}:{number}")
        missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in parameters]
        if missing or "m" in parameters or "mult" in parameters:
            raise ShareError(f"{where}:{number}: '{body[0]}' lacks {', '.join(missing)} or has a multiplier")
        try:
            width, length = float(parameters["w"]), float(parameters["l"])
        except ValueError:
            raise ShareError(f"{where}:{number}: '{body[0]}' has a size that is not a number") from None
        name = body[0].lower()
        devices.append(Device(f"{instance}.{name}", MOS.match(model)[1], width, length))
        gate = body[2]
        lines[-1] = " ".join([body[0], body[1], f"g_{name}", *body[3:]])
        lines.append(f"vg_{name} g_{name} {gate} dc 0")
    if not devices:
        raise ShareError(f"{where}: no MOS device found")
    return devices, "\n".join(lines) + "\n"


def bench_body(text, copies):
    """The bench between its title and its control block, with the probe copies in place of the cells."""
    lines = text.splitlines()
    if ".control" not in lines:
        raise ShareError(f"{DECK.relative_to(ROOT)} has no control block")
    body = []
    for line in lines[1:lines.index(".control")]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match and Path(match[1]).stem in copies.values():
            continue
        if match:
            line = f".include {(DECK.parent / match[1]).resolve()}"
        body.append(line)
    return [f".include {path}" for path in copies] + body


def control_lines(devices):
    lines = [".control", "set num_threads=1", "op", "let offset = v(out)-v(h)", "echo nominal $&offset"]
    for device in devices:
        threshold = f"@m.{device.path}.m{device.model}[delvto]"
        lines += [f"let base = {threshold}", f"echo base {device.path} $&base"]
        for sign in (1, -1):
            lines += [f"alter v.{device.instance}.vg_{device.name} dc = {sign * STEP:g}", "op",
                      "let offset = v(out)-v(h)", f"echo gate {device.path} {sign:+d} $&offset"]
        lines.append(f"alter v.{device.instance}.vg_{device.name} dc = 0")
        # Each op starts a new plot, which hides earlier vectors, so every shift is taken from the device itself.
        for sign, change in ((1, STEP), (-1, -2 * STEP)):
            lines += [f"let shifted = {threshold} + {change:g}", f"alter {threshold} = shifted", "op",
                      "let offset = v(out)-v(h)", f"echo threshold {device.path} {sign:+d} $&offset"]
        lines += [f"let shifted = {threshold} + {STEP:g}", f"alter {threshold} = shifted"]
    return lines + [".endc", ".end", ""]


def deck_text(devices, body):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ShareError("PDK_ROOT is not set")
    lines = ["buffer offset sensitivity to gate and threshold shifts, one device at a time",
             f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {PROCESS}",
             f".temp {TEMP}", f".param vdd={VDD}", f".options {OPTIONS}"]
    return "\n".join(lines + body + control_lines(devices))


# SENSITIVITY RUNS

def run_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise ShareError(f"ngspice took more than {TIME_LIMIT} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise ShareError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return log


def read_sensitivity_log(text, devices, where):
    """{path: (base threshold, {kind: {sign: offset}})} and the nominal offset, in volts."""
    wanted = {device.path for device in devices}
    nominal, found = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        if NGSPICE_ERROR.search(line):
            raise ShareError(f"{where}:{number}: ngspice says '{line.strip()}'")
        match = RECORD.match(line.strip())
        if not match:
            continue
        kind, words = match[1], match[2].split()
        try:
            if kind == "nominal" and len(words) == 1:
                nominal = float(words[0])
                continue
            if kind == "base" and len(words) == 2 and words[0] in wanted:
                found.setdefault(words[0], [None, {}])[0] = float(words[1])
                continue
            if len(words) == 3 and words[0] in wanted and words[1] in ("+1", "-1"):
                found.setdefault(words[0], [None, {}])[1].setdefault(kind, {})[int(words[1])] = float(words[2])
                continue
        except ValueError:
            pass
        raise ShareError(f"{where}:{number}: can't read '{line.strip()}'")
    if nominal is None:
        raise ShareError(f"{where}: no nominal offset")
    for path in sorted(wanted):
        base, runs = found.get(path, [None, {}])
        if base is None or any(set(runs.get(kind, {})) != {1, -1} for kind in ("gate", "threshold")):
            raise ShareError(f"{where}: the runs of {path} are incomplete")
    values = [nominal] + [value for _, runs in found.values() for kind in runs.values() for value in kind.values()]
    if not all(map(math.isfinite, values)):
        raise ShareError(f"{where}: an offset is not a number")
    return nominal, {path: (base, runs) for path, (base, runs) in found.items()}


def central_difference(plus, minus, step=STEP):
    return (plus - minus) / (2 * step)


def read_cells():
    """Every MOS device of the buffer, and the probe copy of each cell."""
    devices, probes = [], {}
    for instance, cell in CELLS.items():
        path = ROOT / "cells" / f"{cell}.sp"
        if not path.exists():
            raise ShareError(f"{path.relative_to(ROOT)} is missing")
        found, probes[cell] = cell_devices(path.read_text(), instance, f"cells/{cell}.sp")
        devices += found
    return devices, probes


def sensitivities(devices, probes, processes=WORKERS):
    """The nominal offset, and per device its base threshold, d(offset)/d(gate) and d(offset)/d(threshold)."""
    copies = {}
    for cell, text in probes.items():
        copy = BUILD / "netlists" / f"{cell}.sp"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(text)
        copies[copy] = cell
    body = bench_body(DECK.read_text(), copies)
    chunks = [devices[index::processes] for index in range(processes)]
    with ThreadPoolExecutor(max_workers=min(WORKERS, processes)) as pool:
        logs = list(pool.map(lambda item: run_deck(BUILD / f"run{item[0]}", deck_text(item[1], body)), enumerate(chunks)))
    nominals, found = [], {}
    for index, (chunk, log) in enumerate(zip(chunks, logs)):
        nominal, parsed = read_sensitivity_log(log, chunk, f"{BUILD / f'run{index}' / 'run.log'}")
        nominals.append(nominal)
        found |= parsed
    if max(nominals) - min(nominals) > 1e-7:
        raise ShareError(f"the runs disagree on the nominal offset: {', '.join(f'{value * 1e3:.5f}' for value in nominals)} mV")
    result = {}
    for device in devices:
        base, runs = found[device.path]
        result[device.path] = (base, central_difference(runs["gate"][1], runs["gate"][-1]),
                               central_difference(runs["threshold"][1], runs["threshold"][-1]))
    return nominals[0], result


# KIT AND SAMPLES

def kit_coefficients(text):
    """Threshold mismatch of the 5 V devices, in mV um, from the kit's global parameters."""
    found = {}
    for polarity in "np":
        match = re.search(rf"(?m)^\+?\s*sw_mm_vth0_sky130_fd_pr__{polarity}fet_g5v0d10v5\s*=\s*(\S+)", text)
        if not match:
            raise ShareError(f"the kit names no threshold mismatch for the {polarity.upper()}MOS 5 V device")
        try:
            found[polarity] = float(match[1]) * 1e3
        except ValueError:
            raise ShareError(f"the kit's {polarity.upper()}MOS threshold mismatch '{match[1]}' is not a number") from None
    return found


def read_sample(text, paths, where):
    offsets, draws = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if NGSPICE_ERROR.search(stripped):
            raise ShareError(f"{where}:{number}: ngspice says '{stripped}'")
        match = OFFSET.match(stripped) or DRAW.match(stripped)
        if stripped.startswith(("offset_mv", "draw ")) and not match:
            raise ShareError(f"{where}:{number}: can't read '{stripped}'")
        if not match:
            continue
        try:
            value = float(match[match.lastindex])
        except ValueError:
            raise ShareError(f"{where}:{number}: '{stripped}' has no number") from None
        if not math.isfinite(value):
            raise ShareError(f"{where}:{number}: '{stripped}' is not finite")
        if match.re is OFFSET:
            offsets.append(value)
        elif match[1] in draws:
            raise ShareError(f"{where}:{number}: a second draw of {match[1]}")
        else:
            draws[match[1]] = value
    if len(offsets) != 1:
        raise ShareError(f"{where}: {len(offsets)} offsets, not one")
    if set(draws) != set(paths):
        lacking, extra = sorted(set(paths) - set(draws)), sorted(set(draws) - set(paths))
        raise ShareError(f"{where}: draws missing for {', '.join(lacking) or 'none'}, unknown for {', '.join(extra) or 'none'}")
    return offsets[0], draws


def read_samples(folder, paths, count=SAMPLES):
    """Offsets in mV and threshold draws in mV of signoff's mismatch samples, in seed order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ShareError(f"{folder} does not exist; run the mismatch samples first")
    numbers = {}
    for entry in folder.iterdir():
        match = SAMPLE_FOLDER.match(entry.name)
        if not match:
            raise ShareError(f"{entry} is not a sample of one corner")
        numbers[int(match[1])] = entry
    if sorted(numbers) != list(range(1, count + 1)):
        raise ShareError(f"{folder} holds samples {sorted(numbers)}, not 1 to {count}")
    samples = []
    for number in range(1, count + 1):
        log = numbers[number] / "run.log"
        if not log.exists():
            raise ShareError(f"{log} is missing")
        samples.append(read_sample(log.read_text(errors="replace"), paths, str(log)))
    return samples


# COMBINING

def standard_deviation(values):
    if len(values) < 2:
        raise ShareError("a spread needs two values or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def device_shares(sensitivity, sigma):
    """|d(offset)/d(threshold)| times the threshold's sigma, per device."""
    if set(sensitivity) != set(sigma):
        raise ShareError("sensitivities and sigmas name different devices")
    return {path: abs(sensitivity[path]) * sigma[path] for path in sensitivity}


def group_shares(shares, groups):
    """[(group, share, percent of variance)], largest first, and the root-sum-square of every group."""
    listed = [path for paths in groups.values() for path in paths]
    if sorted(listed) != sorted(shares) or len(set(listed)) != len(listed):
        raise ShareError("the groups do not hold every device exactly once")
    grouped = {name: math.sqrt(sum(shares[path] ** 2 for path in paths)) for name, paths in groups.items()}
    variance = sum(share ** 2 for share in grouped.values())
    if variance <= 0:
        raise ShareError("every share is zero")
    ranked = sorted(grouped.items(), key=lambda item: (-item[1], item[0]))
    return [(name, share, 100 * share ** 2 / variance) for name, share in ranked], math.sqrt(variance)


def rebuild(nominal, sensitivity, base, draws):
    """The offset of one sample, linear in its threshold draws; offsets and draws in one unit."""
    return nominal + sum(sensitivity[path] * (draws[path] - base[path]) for path in sensitivity)


# REPORT

def report(folder, count):
    devices, probes = read_cells()
    paths = [device.path for device in devices]
    samples = read_samples(folder, paths, count)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ShareError("PDK_ROOT is not set")
    coefficients = kit_coefficients(Path(pdk, "sky130A/libs.tech/combined/continuous/models_global.spice").read_text())
    nominal, found = sensitivities(devices, probes)

    # DEVICES
    sigma = {device.path: coefficients[device.polarity] / math.sqrt(device.width * device.length) for device in devices}
    base = {path: found[path][0] * 1e3 for path in paths}
    gate = {path: found[path][1] for path in paths}
    threshold = {path: found[path][2] for path in paths}
    shares = device_shares(threshold, sigma)
    ranked, total = group_shares(shares, GROUPS)
    print(f"buffer alone, h at 2.375 V, {PROCESS}, {TEMP} C, vdd {VDD} V; nominal offset {nominal * 1e6:+.2f} uV")
    print(f"\n{'device':14s} {'W/L um':>12s} {'sigma mV':>9s} {'dout/dVg':>9s} {'dout/dVth':>9s} {'sample sd':>9s} {'share mV':>9s}")
    for device in sorted(devices, key=lambda one: (-shares[one.path], one.path)):
        path = device.path
        drawn = standard_deviation([draws[path] for _, draws in samples])
        print(f"{path:14s} {f'{device.width:g}/{device.length:g}':>12s} {sigma[path]:9.3f} {gate[path]:+9.4f} "
              f"{threshold[path]:+9.4f} {drawn:9.3f} {shares[path]:9.4f}")

    # GROUPS
    print(f"\n{'group':32s} {'share mV':>9s} {'variance %':>11s}")
    for name, share, percent in ranked:
        print(f"{name:32s} {share:9.3f} {percent:11.1f}")
    print(f"{'root-sum-square of the groups':32s} {total:9.3f} {100.0:11.1f}")

    # AGAINST THE SAMPLES
    offsets = [offset for offset, _ in samples]
    direct = standard_deviation(offsets)
    rebuilt = [rebuild(nominal * 1e3, threshold, base, draws) for _, draws in samples]
    residual = math.sqrt(sum((one - two) ** 2 for one, two in zip(offsets, rebuilt)) / len(offsets))
    normalised = [(draws[path] - base[path]) / sigma[path] for _, draws in samples for path in paths]
    print(f"\ndirect sigma of {len(offsets)} samples: {direct:.3f} mV (mean {sum(offsets) / len(offsets):+.3f} mV)")
    print(f"expected sigma from the shares: {total:.3f} mV, {100 * (total / direct - 1):+.1f} % against the samples")
    print(f"linear rebuild of the same samples: sigma {standard_deviation(rebuilt):.3f} mV, "
          f"rms residual {residual * 1e3:.1f} uV")
    print(f"threshold draws over kit sigma: sd {standard_deviation(normalised):.3f} over {len(normalised)} draws")
    if abs(total / direct - 1) > AGREEMENT:
        print(f"note: the shares and the samples differ by more than {100 * AGREEMENT:.0f} %")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time of the sensitivity runs: {usage.ru_utime + usage.ru_stime:.1f} s")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("samples", nargs="?", default=str(SAMPLE_RUNS), help="signoff's folder of mismatch samples")
    parser.add_argument("--count", type=int, default=SAMPLES)
    arguments = parser.parse_args()
    try:
        report(arguments.samples, arguments.count)
    except (ShareError, OSError) as error:
        sys.exit(f"offset_shares: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
