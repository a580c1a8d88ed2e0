import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from measure import MeasureError, crossings, read_table, run_report  # noqa: E402

# The channel bench's measured lines, in order, and the share of C1 in C1 + C2'.
LEVELS = (4.25, 0.5, 2.375)
C1_SHARE = 0.5
COLUMNS = ("time", "vin", "h", "a", "near", "far", "phi1", "phi2", "phi3")
OUTPUT_SETTLED = 2e-3
SETTLED_BEFORE_END = 0.2e-6


def sample(time, wave, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"no data at {at * 1e6:.3f} us")
    return float(np.interp(at, time, wave))


def settled_time(time, wave, start, stop, tolerance):
    """First time after start from which wave stays within tolerance of its value at stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples while SW3 is on")
    t, v = time[inside], wave[inside]
    outside = np.nonzero(np.abs(v - sample(time, wave, stop)) > tolerance)[0]
    if outside.size == 0:
        return float(t[0])
    settled = float(t[min(outside[-1] + 1, t.size - 1)])
    if settled > stop - SETTLED_BEFORE_END:
        raise MeasureError("the output is still moving in the copy's last 0.2 us")
    return settled


def ledger(waves, level, e0, end):
    """Shares of the held error of one line, in volts, that add up to the error at the far end."""
    time = waves["time"]
    high = np.max(waves["phi2"])
    threshold = 0.5 * high

    def first(edges, after, what):
        later = edges[edges > after]
        if later.size == 0 or later[0] > end:
            raise MeasureError(f"line at {level} V: no {what} before {end * 1e6:.3f} us")
        return later[0]

    opening = first(crossings(time, waves["phi2"], threshold, rising=False), e0, "SW2 opening")
    closed = first(crossings(time, waves["phi2"], 0.05 * high, rising=False), e0, "SW2 fully off") + 1e-9
    copy_start = first(crossings(time, waves["phi3"], threshold, rising=True), opening, "SW3 closing")
    copy_end = first(crossings(time, waves["phi3"], 0.95 * high, rising=False), copy_start, "SW3 turn-off")
    reform = first(crossings(time, waves["phi2"], threshold, rising=True), copy_end, "SW2 closing")

    def at(name, instant):
        return sample(time, waves[name], instant)

    before_open = opening - 0.5e-9
    track = at("h", before_open) - level
    pedestal = at("h", closed) - at("h", before_open)
    # The output's slew after the sample moves the followers and, through them, h, until the
    # output has settled; after that only the follower drains still move h.
    settled = settled_time(time, waves["near"], copy_start, copy_end, OUTPUT_SETTLED)
    settle = at("h", settled) - at("h", closed)
    drift_copy = at("h", copy_end) - at("h", settled)
    drift_after = at("h", reform - 20e-9) - at("h", copy_end)
    offset_copy = at("near", copy_end) - at("h", copy_end)
    copy = at("a", copy_end) - at("near", copy_end)
    charge_sw3 = at("a", reform - 20e-9) - at("a", copy_end)
    held = at("h", end) - level
    shares = {
        "tracking in the sample": track,
        "buffer offset copied onto C1": C1_SHARE * offset_copy,
        "unfinished copy while SW3 is on": C1_SHARE * copy,
        "SW3 charge after its slow edge": C1_SHARE * charge_sw3,
        "hold-node drift until the output settles (followers, output slew)": settle,
        "hold-node drift from then to the copy's end (follower drains)": drift_copy,
        "hold-node drift from the copy's end to step 6, half": (1 - C1_SHARE) * drift_after,
        "compensation residue (alpha, C1 against C2', skew)":
            held - track - settle - drift_copy - (1 - C1_SHARE) * drift_after
            - C1_SHARE * (offset_copy + copy + charge_sw3),
        "buffer offset and gain at the output": at("near", end) - at("h", end),
        "column line, far end against near end": at("far", end) - at("near", end),
    }
    error = at("far", end) - level
    return pedestal, shares, error


def report(path, first_e0=7.49e-6, period=6e-6):
    table = read_table(path, len(COLUMNS))
    waves = dict(zip(COLUMNS, table.T))
    total = 0
    for index, level in enumerate(LEVELS):
        e0 = first_e0 + index * period
        end = e0 + 5.75e-6
        pedestal, shares, error = ledger(waves, level, e0, end)
        print(f"\nline at {level} V (e0 at {e0 * 1e6:.2f} us)")
        print(f"  {'SW2 pedestal before compensation':68s} {pedestal * 1e3:+8.3f} mV")
        for name, value in shares.items():
            print(f"  {name:68s} {value * 1e3:+8.3f} mV")
        print(f"  {'sum of shares':68s} {sum(shares.values()) * 1e3:+8.3f} mV")
        print(f"  {'held error at the far end':68s} {error * 1e3:+8.3f} mV")
        total += 1
    return total


if __name__ == "__main__":
    run_report(report, sys.argv, "CHANNEL_DAT")
