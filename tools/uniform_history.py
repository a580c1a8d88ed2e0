import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_table, run_dir  # noqa: E402

LOW = 0.5      # V
HIGH = 4.25    # V


def key(level):
    return round(float(level), 6)


def lines(path):
    """Rows of level and level of the line before, in V, and held error in mV, checked for repeats."""
    table = read_table(path, 3)
    seen = set()
    for level, previous, _ in table:
        pair = (key(level), key(previous))
        if pair in seen:
            raise MeasureError(f"{path}: {level} V after {previous} V twice")
        seen.add(pair)
    return table


def history_mv(table):
    """Spread of the held error at each level over the lines after LOW, after itself and after HIGH, in mV."""
    spreads = []
    for level in sorted({key(row[0]) for row in table}):
        wanted = {key(LOW), key(HIGH), level}
        errors = {key(previous): value for row_level, previous, value in table
                if key(row_level) == level and key(previous) in wanted}
        missing = sorted(wanted - set(errors))
        if missing:
            names = ", ".join(f"{value} V" for value in missing)
            raise MeasureError(f"no line at {level} V after {names}")
        values = np.array(list(errors.values()))
        spreads.append((level, float(np.max(values) - np.min(values))))
    return spreads


def report(path):
    table = lines(path)
    for level, previous, error in table:
        print(f"held error at {level:g} V after {previous:g} V: {error:+.4f} mV")
        print(f"error_mv = {error:.4f}")
    for level, spread in history_mv(table):
        print(f"history at {level:g} V: {spread:.4f} mV")
        print(f"history_mv = {spread:.4f}")


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: uniform_history.py FILE (relative to SIGNOFF_DIR)")
    path = argv[1] if os.path.isabs(argv[1]) else os.path.join(run_dir(), argv[1])
    report(path)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        sys.exit(f"uniform_history: {error}")
