import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
from measure import MeasureError, read_table  # noqa: E402

# The 4.25 V line of the channel bench: e0 at 7.49 us, held level read 5.6 to 5.9 us later.
E0 = 7.49e-6
LEVEL = 4.25


def main(source, target):
    table = read_table(source, 9)
    time, vin, hold, _, near, far = table.T[:6]
    window = (time > E0 - 0.2e-6) & (time < E0 + 5.9e-6)
    if window.sum() < 100:
        raise MeasureError(f"{source}: the 4.25 V line is missing")
    t = (time[window] - E0) * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    top.plot(t, vin[window], label="vin", linewidth=0.8)
    top.plot(t, hold[window], label="h", linewidth=0.8)
    top.plot(t, near[window], label="out (near end)", linewidth=0.8)
    top.plot(t, far[window], label="column far end", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.plot(t, (far[window] - LEVEL) * 1e3, linewidth=0.8)
    bottom.axhspan(-5, 5, color="green", alpha=0.1)
    bottom.set_ylim(-20, 20)
    bottom.set_ylabel("far end - 4.25 V (mV)")
    bottom.set_xlabel("time from e0 (us)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Channel bench, tt: the 4.25 V line after a 0.5 V line")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_channel.py CHANNEL_DAT PNG")
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"plot_channel: {error}")
