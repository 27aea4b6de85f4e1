# ---------------------------------------------------------------------------
# levels.py            Read level tables written by the benches
# ---------------------------------------------------------------------------

"""Tables of (index, volts) rows, as ngspice's wrdata writes them."""

import math
import os
import sys

LSB = 2.4 / 4096


class LevelError(Exception):
    """A table that is missing, short or unreadable."""


def read_table(path, rows=None):
    """Return {index: volts} from a two-column table, checking every line."""
    if not os.path.exists(path):
        raise LevelError(f"{path}: no such file")
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise LevelError(f"{path}:{number}: expected two columns, got '{line.strip()}'")
            try:
                index, volts = float(words[0]), float(words[1])
            except ValueError:
                raise LevelError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not (math.isfinite(index) and math.isfinite(volts)) or index != round(index):
                raise LevelError(f"{path}:{number}: bad row '{line.strip()}'")
            if int(index) in table:
                raise LevelError(f"{path}:{number}: index {int(index)} given twice")
            table[int(index)] = volts
    if rows is not None and sorted(table) != list(range(rows)):
        raise LevelError(f"{path}: expected rows 0 to {rows - 1}, got {len(table)} rows")
    return table


def step_error_pct(step):
    """A fine step in volts against the nominal LSB, in percent."""
    if not (math.isfinite(step) and step > 0):
        raise LevelError(f"the fine step is {step:.3g} V")
    return (step / LSB - 1) * 100


def run_folder():
    """The folder of the run that signoff gives a post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LevelError("SIGNOFF_DIR is not set")
    return folder


def main(compute, *filenames):
    """Print the figures that compute() returns from the run's tables, or fail."""
    try:
        folder = run_folder()
        figures = compute(*(os.path.join(folder, name) for name in filenames))
    except LevelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
