import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# INPUT FILES

def read_table(path, columns):
    """Numeric table with a fixed column count; a header line of names is skipped."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1 and not rows:
                    continue
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            if len(values) != columns:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table


# ENDPOINT FIT

def endpoint_inl(levels, held):
    """Deviation of the held error from the line through the two end levels, in volts."""
    levels = np.asarray(levels, dtype=float)
    held = np.asarray(held, dtype=float)
    if levels.shape != held.shape or levels.size < 3:
        raise MeasureError("an endpoint fit needs three or more levels, each with its output")
    order = np.argsort(levels)
    levels, held = levels[order], held[order]
    if levels[-1] <= levels[0] or np.any(np.diff(levels) == 0):
        raise MeasureError("levels repeat")
    error = held - levels
    slope = (error[-1] - error[0]) / (levels[-1] - levels[0])
    deviation = error - (error[0] + slope * (levels - levels[0]))
    return levels, deviation


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values[np.argmax(np.abs(values))])


# EDGES AND SETTLING

def crossings(time, wave, threshold, rising=True):
    """Interpolated times at which wave crosses threshold in the given direction."""
    above = wave > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def settle_time(time, wave, start, stop, tolerance, window):
    """Time from start until wave stays within tolerance of its mean over the last window before stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few samples between start and stop")
    t, v = time[inside], wave[inside]
    tail = t >= stop - window
    if np.count_nonzero(tail) < 2:
        raise MeasureError("too few samples in the final window")
    final = float(np.mean(v[tail]))
    if abs(v[tail][-1] - v[tail][0]) > 0.5 * tolerance:
        raise MeasureError("the wave still drifts in the final window")
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last >= t.size - 1 or t[last + 1] >= stop - window:
        raise MeasureError("the wave has not settled before the final window")
    return float(t[last + 1] - start), final


def run_report(report, argv, usage):
    """Command line of a one-file report: exits with its usage or its measurement error."""
    name = os.path.basename(argv[0])
    if len(argv) != 2:
        sys.exit(f"usage: {name} {usage}")
    try:
        report(argv[1])
    except MeasureError as error:
        sys.exit(f"{os.path.splitext(name)[0]}: {error}")


# BENCH POST-PROCESSING

def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def post_inl(path):
    table = read_table(path, 2)
    levels, deviation = endpoint_inl(table[:, 0], table[:, 1])
    for level, value in zip(levels, deviation):
        print(f"deviation at {level:.4f} V: {value * 1e3:+.3f} mV")
    print(f"inl_mv = {abs(worst(deviation)) * 1e3:.4f}")


def post_settle(path, tolerance=5e-3, window=300e-9):
    table = read_table(path, 3)
    time, far, phi2 = table[:, 0], table[:, 1], table[:, 2]
    level = 0.5 * (np.max(phi2) + np.min(phi2))
    step6 = crossings(time, phi2, level, rising=True)
    step2 = crossings(time, phi2, level, rising=False)
    ends = list(step2[1:]) + [time[-1]]
    count = 0
    for start in step6:
        following = [end for end in ends if end > start]
        if not following or not any(s < start for s in step2):
            continue
        settle, final = settle_time(time, far, start, following[0], tolerance, window)
        print(f"line ending at {following[0] * 1e6:.3f} us settles to {final:.4f} V")
        print(f"settle_us = {settle * 1e6:.4f}")
        count += 1
    if count == 0:
        raise MeasureError(f"{path}: no switch sequence found")


def main(argv):
    if len(argv) != 3 or argv[1] not in ("inl", "settle"):
        raise MeasureError("usage: measure.py inl|settle FILE (relative to SIGNOFF_DIR)")
    path = argv[2] if os.path.isabs(argv[2]) else os.path.join(run_dir(), argv[2])
    if argv[1] == "inl":
        post_inl(path)
    else:
        post_settle(path)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
