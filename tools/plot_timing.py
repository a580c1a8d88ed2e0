import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
from measure import MeasureError, read_table  # noqa: E402

# The 4.25 V line of the channel bench: e0 at 7.49 us.
E0 = 7.49e-6


def main(source, target):
    table = read_table(source, 9)
    time, vin, hold, _, _, far, phi1, phi2, phi3 = table.T
    window = (time > E0 - 0.1e-6) & (time < E0 + 4.2e-6)
    if window.sum() < 100:
        raise MeasureError(f"{source}: the 4.25 V line is missing")
    t = (time[window] - E0) * 1e6

    figure, (whole, sample) = plt.subplots(1, 2, figsize=(9, 3.5), dpi=100, gridspec_kw={"width_ratios": [3, 1]})
    for axis, stop in ((whole, 4.2), (sample, 0.1)):
        shown = t <= stop
        for offset, (name, wave) in enumerate((("phi1 (SW1)", phi1), ("phi2 (SW2)", phi2), ("phi3 (SW3)", phi3))):
            axis.plot(t[shown], wave[window][shown] / 5.0 + 2.4 - 1.2 * offset, label=name, linewidth=0.9)
        axis.set_yticks([])
        axis.set_xlabel("time from e0 (us)")
        axis.grid(True, alpha=0.3)
    whole.legend(loc="lower right", fontsize=8)
    whole.set_title("one line: sample, copy (SW3), drain, step 6", fontsize=9)
    sample.set_title("the sample, first 100 ns", fontsize=9)
    figure.suptitle("Switch phases, channel bench at tt, 4.25 V line")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_timing.py CHANNEL_DAT PNG")
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"plot_timing: {error}")
