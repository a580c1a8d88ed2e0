import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from measure import MeasureError, crossings, read_table, run_report  # noqa: E402

# The uniform-field study deck's measured lines, in order, and its saved waveforms.
LEVELS = (0.5, 0.5, 4.25, 4.25, 2.375, 2.375)
PREVIOUS = (4.25, 0.5, 0.5, 4.25, 4.25, 2.375)
COLUMNS = ("time", "far", "near", "vin", "h", "a", "sph", "dph", "snh", "dnh", "spf", "dpf", "snf",
           "dnf", "phi2", "phi3", "phi4", "pb", "nb", "tn", "tp")


def sample(time, wave, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"no data at {at * 1e6:.3f} us")
    return float(np.interp(at, time, wave))


def excursion(time, wave, start, stop):
    """Largest departure of wave from its value at start, with its sign, over start to stop."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no data from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    departure = wave[inside] - sample(time, wave, start)
    return float(departure[np.argmax(np.abs(departure))])


def line(waves, level, e0, end):
    """Movements under the floating h in one line, in volts."""
    time = waves["time"]
    high = np.max(waves["phi2"])

    def first(edges, after, what):
        later = edges[edges > after]
        if later.size == 0 or later[0] > end:
            raise MeasureError(f"line at {level} V: no {what} before {end * 1e6:.3f} us")
        return later[0]

    opening = first(crossings(time, waves["phi2"], 0.5 * high, rising=False), e0, "SW2 opening")
    closed = first(crossings(time, waves["phi2"], 0.05 * high, rising=False), e0, "SW2 fully off") + 1e-9
    copy_start = first(crossings(time, waves["phi3"], 0.5 * high, rising=True), opening, "SW3 closing")
    copy_end = first(crossings(time, waves["phi3"], 0.95 * high, rising=False), copy_start, "SW3 turn-off")

    def change(name):
        return sample(time, waves[name], copy_end) - sample(time, waves[name], closed)

    before_open = opening - 0.5e-9
    return {
        "h against vin before SW2 opens": sample(time, waves["h"], before_open)
        - sample(time, waves["vin"], before_open),
        "h drift, SW2 off to the copy's end": change("h"),
        "P follower drain dph, same window": change("dph"),
        "N follower drain dnh, same window": change("dnh"),
        "P follower Vsg (sph - h), same window": change("sph") - change("h"),
        "N follower Vgs (h - snh), same window": change("h") - change("snh"),
        "pb, largest move from e0 to the copy's end": excursion(time, waves["pb"], e0 - 5e-9, copy_end),
        "nb, largest move from e0 to the copy's end": excursion(time, waves["nb"], e0 - 5e-9, copy_end),
    }


def report(path, first_e0=7.49e-6, period=6e-6):
    table = read_table(path, len(COLUMNS))
    waves = dict(zip(COLUMNS, table.T))
    for index, (level, previous) in enumerate(zip(LEVELS, PREVIOUS)):
        e0 = first_e0 + index * period
        print(f"\nline at {level} V after {previous} V (e0 at {e0 * 1e6:.2f} us)")
        for name, value in line(waves, level, e0, e0 + 5.75e-6).items():
            print(f"  {name:48s} {value * 1e3:+9.3f} mV")
    return len(LEVELS)


if __name__ == "__main__":
    run_report(report, sys.argv, "UNIFORM_PROBE_DAT")
