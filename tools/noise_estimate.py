import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND_HZ = (60.0, 1e9)  # a frame at 60 Hz up to the analysis' end, far past the column's roll-off


# INPUT FILES

def read_columns(path):
    """Named columns of a wrdata file written with wr_vecnames; a repeated scale column is dropped."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        names = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    if not names or names[0] != "frequency":
        raise MeasureError(f"{path}: the first column is not frequency")
    if len(rows) < 10:
        raise MeasureError(f"{path}: {len(rows)} frequencies, too few to integrate")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    for index, name in enumerate(names):
        if name in columns:
            if not np.array_equal(columns[name], table[:, index]):
                raise MeasureError(f"{path}: two different columns named {name}")
            continue
        columns[name] = table[:, index]
    frequency = columns.pop("frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    return frequency, columns


def printed_value(path, name):
    """The one value printed as 'name = number' in an ngspice log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+?)(,.*)?\s*$")
    values = []
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                try:
                    values.append(float(match.group(1)))
                except ValueError:
                    raise MeasureError(f"{path}: {name} is not a number in {line.strip()!r}")
    if len(values) != 1:
        raise MeasureError(f"{path}: {name} printed {len(values)} times, expected once")
    if not np.isfinite(values[0]):
        raise MeasureError(f"{path}: {name} is not finite")
    return values[0]


# INTEGRATION

def band_power(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Integral of density squared (V^2/Hz) from low to high; the band's ends are interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not the band {low:g} to {high:g} Hz")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    grid = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density ** 2, 1e-300))))
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))


def device_totals(columns):
    """Each noise generator's own density, leaving out its sub-sources (thermal, flicker, ...)."""
    names = [name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and (name.startswith(other + ".") or name.startswith(other + "_"))
               for other in names):
            continue
        totals[name] = columns[name]
    return totals


def block_of(name):
    """The block a noise generator sits in, from its hierarchical name."""
    path = re.sub(r"^onoise[._][a-z]\.", "", name).split(".")
    if path[0] == "xcore":
        if len(path) > 2 and path[1] in ("xinput", "xsample"):
            return {"xinput": "buf_input", "xsample": "sample_net"}[path[1]]
        return "acc_core"
    return {"xout": "buf_output", "xbias": "bias_mirror", "xcol": "column line"}.get(path[0], "bench")


def named_power(frequency, totals, fragment):
    """Band power of the generators whose names hold fragment, or None if there are none."""
    powers = [band_power(frequency, density) for name, density in totals.items() if fragment in name]
    return sum(powers) if powers else None


def kt_over_c(temp_c, capacitance):
    return BOLTZMANN * (temp_c + 273.15) / capacitance


# ESTIMATE

def estimate(run_dir, temp_c):
    log = os.path.join(run_dir, "run.log")
    c2 = printed_value(log, "c2_ff") * 1e-15
    merged = printed_value(log, "c_merged_ff") * 1e-15
    c1 = merged - c2
    if not 0.5 * c2 < c1 < 2 * c2:
        raise MeasureError(f"C1 of {c1 * 1e15:.0f} fF against C2' of {c2 * 1e15:.0f} fF: "
                           "the two capacitance runs do not look like the hold and the sample")
    share = c1 / (c1 + c2)

    frequency, far = read_columns(os.path.join(run_dir, "noise_far.dat"))
    if "onoise_spectrum" not in far:
        raise MeasureError("noise_far.dat: no onoise_spectrum column")
    far_power = band_power(frequency, far["onoise_spectrum"])
    blocks = {}
    generators = {}
    for name, density in device_totals(far).items():
        block = block_of(name)
        generators[name] = band_power(frequency, density)
        blocks[block] = blocks.get(block, 0.0) + generators[name]
    low, high = BAND_HZ
    bands = {
        "below the band": band_power(frequency, far["onoise_spectrum"], frequency[0], low),
        "up to 100 MHz": band_power(frequency, far["onoise_spectrum"], low, min(1e8, high)),
        "up to 100 kHz": band_power(frequency, far["onoise_spectrum"], low, 1e5),
    }
    if abs(sum(blocks.values()) - far_power) > 0.02 * far_power:
        raise MeasureError("noise_far.dat: the generators' powers do not add up to the total")

    out_frequency, out = read_columns(os.path.join(run_dir, "noise_out.dat"))
    gain_frequency, gain = read_columns(os.path.join(run_dir, "copy_gain.dat"))
    if not np.allclose(out_frequency, gain_frequency, rtol=1e-9):
        raise MeasureError("noise_out.dat and copy_gain.dat have different frequencies")
    if "onoise_spectrum" not in out or "copy_gain" not in gain:
        raise MeasureError("noise_out.dat or copy_gain.dat lacks its column")
    copy_power = band_power(out_frequency, out["onoise_spectrum"] * gain["copy_gain"])

    hold_frequency, hold = read_columns(os.path.join(run_dir, "noise_hold_far.dat"))
    hold_power = band_power(hold_frequency, hold["onoise_spectrum"])
    record_frequency, record = read_columns(os.path.join(run_dir, "noise_copy_record.dat"))
    record_totals = device_totals(record)
    records = {
        "sw2n": named_power(hold_frequency, device_totals(hold), ".xsample.xsw2n."),
        "sw2p": named_power(hold_frequency, device_totals(hold), ".xsample.xsw2p."),
        "sw3": named_power(record_frequency, record_totals, ".xsample.xsw3"),
    }

    terms = {
        "sw2_sample": kt_over_c(temp_c, c2),
        "sw3_sample": share ** 2 * kt_over_c(temp_c, c1),
        "buffer_copy": share ** 2 * copy_power,
        "buffer_hold": far_power,
    }
    return {"c2": c2, "c1": c1, "share": share, "terms": terms, "blocks": blocks,
            "generators": generators, "bands": bands, "hold_sw2_on": hold_power,
            "records": records, "kt_c1": kt_over_c(temp_c, c1)}


def report(result):
    terms = result["terms"]
    total = sum(terms.values())
    print(f"c2_prime_ff = {result['c2'] * 1e15:.1f}")
    print(f"c1_prime_ff = {result['c1'] * 1e15:.1f}")
    print(f"c1_share = {result['share']:.4f}")
    labels = {
        "sw2_sample": "kT/C2' frozen as SW2 opens",
        "sw3_sample": "k times the kT/C1' frozen as SW3 opens",
        "buffer_copy": "k times the buffer noise copied onto C1, SW3 fully on",
        "buffer_hold": "buffer, bias and column noise at the far end in the hold",
    }
    for key, power in terms.items():
        print(f"# {labels[key]}: {np.sqrt(power) * 1e6:.1f} uV rms, {100 * power / total:.1f} %")
        print(f"{key}_uv_rms = {np.sqrt(power) * 1e6:.2f}")
    far = terms["buffer_hold"]
    for block, power in sorted(result["blocks"].items(), key=lambda item: -item[1]):
        print(f"# far end, {block}: {np.sqrt(power) * 1e6:.1f} uV rms, {100 * power / far:.1f} %")
    for name, power in sorted(result["generators"].items(), key=lambda item: -item[1])[:6]:
        print(f"# far end, generator {name}: {100 * power / far:.1f} %")
    bands = result["bands"]
    print(f"# far end below {BAND_HZ[0]:g} Hz, left out: {np.sqrt(bands['below the band']) * 1e6:.1f} uV rms")
    print(f"# far end from {BAND_HZ[0]:g} Hz to 100 MHz: {np.sqrt(bands['up to 100 MHz']) * 1e6:.1f} uV rms; "
          f"to 100 kHz: {100 * bands['up to 100 kHz'] / far:.1f} % of the power")
    print(f"# far end with SW2 on, kit noise as given: {np.sqrt(result['hold_sw2_on']) * 1e6:.1f} uV rms")
    records = result["records"]
    if records["sw2n"] is None or records["sw2p"] is None or records["sw3"] is None:
        print("# the switches' own readings need the schematic's device names; not on this netlist")
    else:
        print(f"# record, hold with SW2 on, at the far end: SW2's NMOS {np.sqrt(records['sw2n']) * 1e6:.2f}"
              f" uV rms, its PMOS {np.sqrt(records['sw2p']) * 1e6:.2f} uV rms")
        print(f"# record, step 4, SW3's own noise at a: {np.sqrt(records['sw3']) * 1e6:.1f} uV rms "
              f"against kT/C1' of {np.sqrt(result['kt_c1']) * 1e6:.1f} uV")
    floor = terms["sw2_sample"] + terms["sw3_sample"] + terms["buffer_hold"]
    print(f"noise_floor_uv_rms = {np.sqrt(floor) * 1e6:.2f}")
    print(f"noise_uv_rms = {np.sqrt(total) * 1e6:.2f}")


def main(argv):
    parser = argparse.ArgumentParser(description="Noise estimate of the held level from a hold_noise run")
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", type=float, default=None, help="temperature in C (default SIGNOFF_TEMP)")
    args = parser.parse_args(argv[1:])
    if not args.run_dir:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    temp = args.temp
    if temp is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise MeasureError("no --temp given and SIGNOFF_TEMP is not set")
        temp = float(os.environ["SIGNOFF_TEMP"])
    report(estimate(args.run_dir, temp))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        sys.exit(1)
