# ---------------------------------------------------------------------------
# steps_post.py        Step sizes and switch timing from the steps bench
# ---------------------------------------------------------------------------

"""Figures of the steps bench from its two waveform tables.

The bench runs ten clock periods, period k starting with the rising edge of
CLK at 2 us + k us: periods 0 and 1 reset, 2 to 5 fine steps, 6 to 9 coarse
steps. It writes steps.txt at its own tolerances and steps_tight.txt at ten
times tighter reltol, each with one time column and the columns of COLUMNS.

A switch conducts while its gate stands more than its threshold above its
source. The thresholds come from replica devices in the bench. A switch that
turns on is taken with its source at VSS, which finds the earliest instant,
and one that turns off with its source at the level of the node it serves
(SUM, VREF or VSS), since the plates cannot be probed in an extracted core.
"""

import math
import os
import sys

from levels import LevelError, main, step_error_pct

PERIOD = 1e-6
FIRST_EDGE = 2e-6
SAMPLE = 480e-9
FINE_STEPS = (3, 4, 5)
COARSE_STEPS = (6, 7, 8, 9)
GEAR_PERIOD = {"fine": 5, "coarse": 9}
GEAR_PREFIX = {"fine": "f", "coarse": "c"}
SWITCHES = ("p1", "p1e", "p2", "p2h")
COLUMNS = ("ramp", "sum", "vref") + tuple(f"{g}_{n}" for g in ("f", "c") for n in SWITCHES) + ("vth_lv", "vth_hv")
SOURCE = {"p1": "vref", "p1e": "vref", "p2": None, "p2h": "sum"}


def read_waves(path):
    """Return (times, {column: values}) from a wrdata table with one time column."""
    if not os.path.exists(path):
        raise LevelError(f"{path}: no such file")
    times, columns = [], {name: [] for name in COLUMNS}
    with open(path) as handle:
        lines = handle.read().splitlines()
    rows = [line for line in lines if line.strip()]
    if not rows:
        raise LevelError(f"{path}: empty")
    try:
        float(rows[0].split()[0])
    except ValueError:
        rows = rows[1:]
    for number, line in enumerate(rows, 1):
        words = line.split()
        if len(words) != len(COLUMNS) + 1:
            raise LevelError(f"{path}: row {number} has {len(words)} columns, expected {len(COLUMNS) + 1}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LevelError(f"{path}: row {number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise LevelError(f"{path}: row {number}: not finite")
        if times and values[0] <= times[-1]:
            raise LevelError(f"{path}: row {number}: time does not increase")
        times.append(values[0])
        for name, value in zip(COLUMNS, values[1:]):
            columns[name].append(value)
    if times[0] > FIRST_EDGE or times[-1] < FIRST_EDGE + 10 * PERIOD + 0.2e-6:
        raise LevelError(f"{path}: covers {times[0]:.3g} to {times[-1]:.3g} s, not the ten periods")
    return times, columns


def value_at(times, values, t):
    """Linear interpolation of a sampled waveform."""
    if t < times[0] or t > times[-1]:
        raise LevelError(f"time {t:.4g} s is outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (t - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossing(times, values, start, rising, stop=None):
    """First instant after start at which values cross zero in the given sense."""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        if stop is not None and times[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if (rising and before <= 0 < after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise LevelError(f"no {'rising' if rising else 'falling'} crossing after {start:.4g} s")


def overdrive(columns, gear, switch, turning_on):
    """Gate less threshold less source, for one switch of a gear."""
    gate = columns[f"{GEAR_PREFIX[gear]}_{switch}"]
    threshold = columns["vth_hv" if switch == "p2h" else "vth_lv"]
    if turning_on or SOURCE[switch] is None:
        return [g - v for g, v in zip(gate, threshold)]
    return [g - v - node for g, v, node in zip(gate, threshold, columns[SOURCE[switch]])]


def levels(times, columns):
    return [value_at(times, columns["ramp"], FIRST_EDGE + (k + 1) * PERIOD + SAMPLE) for k in range(10)]


def step_figures(times, columns):
    """(mean fine step in V, coarse step less 64 fine in LSB)."""
    level = levels(times, columns)
    fine = sum(level[k] - level[k - 1] for k in FINE_STEPS) / len(FINE_STEPS)
    coarse = sum(level[k] - level[k - 1] for k in COARSE_STEPS) / len(COARSE_STEPS)
    if fine <= 0:
        raise LevelError(f"the mean fine step is {fine:.3g} V: RAMP does not rise")
    return fine, (coarse - 64 * fine) / fine


def gear_figures(times, columns, gear, lsb):
    """SUM and VREF excursions at the SUM-switch turn-off, and the terms of ph2."""
    start = FIRST_EDGE + GEAR_PERIOD[gear] * PERIOD
    transfer, end = start + PERIOD / 2, start + PERIOD
    on = {name: overdrive(columns, gear, name, turning_on=True) for name in SWITCHES}
    off = {name: overdrive(columns, gear, name, turning_on=False) for name in SWITCHES}

    # ph1 ends, ph2 begins
    p1_off = crossing(times, off["p1"], transfer - 60e-9, rising=False)
    p1e_off = crossing(times, off["p1e"], transfer - 60e-9, rising=False)
    p2_on = crossing(times, on["p2"], transfer - 60e-9, rising=True)
    p2h_on = crossing(times, on["p2h"], transfer - 60e-9, rising=True)

    # ph2 ends
    gate = columns[f"{GEAR_PREFIX[gear]}_p2h"]
    high = value_at(times, gate, end - 2e-9)
    edge = crossing(times, [value - 0.95 * high for value in gate], end - 5e-9, rising=False)
    p2h_off = crossing(times, off["p2h"], end - 5e-9, rising=False)
    p2_off = crossing(times, off["p2"], end - 5e-9, rising=False)
    p1_on = crossing(times, on["p1"], end - 5e-9, rising=True)
    p1e_on = crossing(times, on["p1e"], end - 5e-9, rising=True)

    # settling of RAMP to 1/8 LSB of its level before the edge
    final = value_at(times, columns["ramp"], end - 2e-9)
    error = [abs(value - final) - lsb / 8 for value in columns["ramp"]]
    settled = p2h_on
    for index in range(1, len(times)):
        if p2h_on < times[index] <= end - 2e-9 and error[index - 1] > 0 >= error[index]:
            share = error[index - 1] / (error[index - 1] - error[index])
            settled = times[index - 1] + share * (times[index] - times[index - 1])

    sum_exc = value_at(times, columns["sum"], p2h_off) - value_at(times, columns["sum"], end - 2e-9)
    vref_exc = value_at(times, columns["vref"], p2h_off) - value_at(times, columns["vref"], end - 2e-9)
    terms = {
        "gap_in_ns": (min(p2_on, p2h_on) - max(p1_off, p1e_off)) * 1e9,
        "settle_ns": (settled - p2h_on) * 1e9,
        "off_edge_ns": (p2h_off - edge) * 1e9,
        "gap_out_ns": (min(p1_on, p1e_on) - max(p2h_off, p2_off)) * 1e9,
    }
    terms["ph2_ns"] = sum(terms.values())
    terms["p1e_lead_ns"] = (p1_off - p1e_off) * 1e9
    terms["bottom_lag_ns"] = (p2_off - p2h_off) * 1e9
    return sum_exc * 1e3, vref_exc * 1e3, terms


def figures(main_run, tight_run):
    """[(name, value)] of the bench."""
    times, columns = main_run
    fine, coarse_err = step_figures(times, columns)
    result = [("fine_step_uv", fine * 1e6), ("fine_step_err_pct", step_error_pct(fine))]
    result += [("coarse_err_lsb", coarse_err)]
    for gear in ("fine", "coarse"):
        sum_exc, vref_exc, terms = gear_figures(times, columns, gear, fine)
        result += [("sum_exc_mv", sum_exc), ("vref_exc_mv", vref_exc)]
        result += [("gap_ns", terms["gap_in_ns"]), ("gap_ns", terms["gap_out_ns"])]
        result += [(name, terms[name]) for name in ("ph2_ns", "p1e_lead_ns")]
        result += [(f"{gear}_{name}", terms[name]) for name in ("settle_ns", "off_edge_ns", "bottom_lag_ns")]
    tight_fine, tight_err = step_figures(*tight_run)
    result += [("tol_diff_lsb", max(abs(tight_fine - fine) / fine, abs(tight_err - coarse_err)))]
    return result


def compute(main_path, tight_path):
    return figures(read_waves(main_path), read_waves(tight_path))


if __name__ == "__main__":
    sys.exit(main(compute, "steps.txt", "steps_tight.txt"))
