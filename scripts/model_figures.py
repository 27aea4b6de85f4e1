# ---------------------------------------------------------------------------
# model_figures.py     Model parameters and figures from block runs
# ---------------------------------------------------------------------------

"""Computations of the model bench, apart from running the simulators."""

import math
import os

from levels import LevelError
from steps_post import value_at

LSB = 0.3 / 512
PERIOD = 1e-6
FIRST_EDGE = 2e-6
SAMPLE = 480e-9
STEP_PERIODS = 12
RESET_PERIOD = 1
IDLE_PERIODS = (2, 3)
COARSE_PERIODS = (4, 5, 6, 7)
FINE_PERIODS = (8, 9, 10, 11)
HOLD_LEVELS = (0.3, 0.9, 1.5, 2.1, 2.7)
HOLD_STEP = 0.1
HOLD_STEP_TIME = 2.1e-6
LEAK_LEVELS = (0.0, 0.3, 0.9, 1.5, 2.1, 2.7)
LEAK_RAMPS = (0.3, 2.7)
GAIN_LEVELS = (0.3, 0.5, 1.5, 2.5, 2.7)
PEDESTAL_DELAY = 300e-9
LOOP_GAIN_MIN = 100.0
RANGE_FROM = 1.5
TABLE_SPACING = 0.05
LAST_CODE = 4095
CLIP_TOLERANCE = 1e-6


# ---------------------------------------------------------------------------
# Tables written by ngspice
# ---------------------------------------------------------------------------

def read_rows(path, columns):
    """Rows of numbers from a wrdata table with one scale column."""
    if not os.path.exists(path):
        raise LevelError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise LevelError(f"{path}:{number}: {len(words)} columns, expected {columns}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise LevelError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in values):
                raise LevelError(f"{path}:{number}: not finite")
            rows.append(values)
    if len(rows) < 2:
        raise LevelError(f"{path}: {len(rows)} rows")
    return rows


def waves(rows):
    """(times, [column values]) with the time rising strictly."""
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise LevelError("the time column does not rise")
    return times, [[row[index] for row in rows] for index in range(1, len(rows[0]))]


def printed_series(text, name):
    """Every value of the 'name = value' lines of an ngspice log, in order."""
    values = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                raise LevelError(f"{name}: not a number '{words[2]}'") from None
            if not math.isfinite(value):
                raise LevelError(f"{name}: not finite")
            values.append(value)
    return values


def printed_values(text, names):
    """{name: value} of 'name = value' lines of an ngspice log, each exactly once."""
    found = {}
    for name in names:
        values = printed_series(text, name)
        if len(values) > 1:
            raise LevelError(f"{name} printed twice")
        if values:
            found[name] = values[0]
    missing = [name for name in names if name not in found]
    if missing:
        raise LevelError(f"not printed: {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------
# Tables of the model
# ---------------------------------------------------------------------------

def interpolate(table, level):
    """Linear in a sorted [(level, value)] table, held beyond its ends."""
    if level <= table[0][0]:
        return table[0][1]
    for (low, low_value), (high, high_value) in zip(table, table[1:]):
        if level <= high:
            return low_value + (level - low) * (high_value - low_value) / (high - low)
    return table[-1][1]


def loop_end(rows):
    """(rows in sweep order, index of the last row of the OTA's output range or None).

    rows: (RAMP less SUM, RAMP, SUM, VREF, current of the level source), the
    first column being the swept level. The range ends at the first pair of
    rows above RANGE_FROM between which the loop's incremental DC gain, the
    rise of RAMP over the change of SUM less VREF, falls below LOOP_GAIN_MIN
    (40 dB), so that the input error moves by more than 1% of each rise of
    RAMP. None means that the loop holds up to the end of the sweep.
    """
    ordered = sorted(rows, key=lambda row: row[0])
    for index in range(1, len(ordered)):
        low, high = ordered[index - 1], ordered[index]
        if low[1] < RANGE_FROM:
            continue
        rise = high[1] - low[1]
        error_change = (high[2] - high[3]) - (low[2] - low[3])
        if rise < LOOP_GAIN_MIN * abs(error_change):
            return ordered, index - 1
    return ordered, None


def output_range(rows):
    """The highest RAMP level of the OTA's output range, from the DC sweep."""
    ordered, last = loop_end(rows)
    if last is None:
        raise LevelError(f"the loop holds RAMP up to the end of the sweep at {ordered[-1][1]:.3f} V,"
                         " so the sweep does not show the output range")
    return ordered[last][1]


def ota_tables(rows):
    """SUM less VREF and the current into SUM, each against RAMP, over the OTA's output range.

    The whole sweep is taken where the loop holds up to its end.
    """
    ordered, last = loop_end(rows)
    held = ordered if last is None else ordered[:last + 1]
    points = [(ramp, sum_node - vref, -current) for _, ramp, sum_node, vref, current in held]
    if points[0][0] > 0.3:
        raise LevelError(f"the sweep starts at RAMP = {points[0][0]:.3f} V, above 0.3 V")
    if last is None and points[-1][0] < 2.7:
        raise LevelError(f"the sweep ends at RAMP = {points[-1][0]:.3f} V, below 2.7 V and inside the output range")
    if any(high - low <= 0 for (low, _, _), (high, _, _) in zip(points, points[1:])):
        raise LevelError("RAMP does not rise with the sweep")
    return [(ramp, error) for ramp, error, _ in points], [(ramp, leak) for ramp, _, leak in points]


def thin(table, spacing=TABLE_SPACING):
    """Rows of a sorted [(level, value)] table at least spacing apart, the last row kept."""
    kept = [table[0]]
    for row in table[1:-1]:
        if row[0] - kept[-1][0] >= spacing * (1 - 1e-6):
            kept.append(row)
    return kept + table[-1:] if len(table) > 1 else kept


def gain_db(sum_error, level):
    """DC gain of the OTA at a RAMP level, from the slope of its input error."""
    for (low, low_error), (high, high_error) in zip(sum_error, sum_error[1:]):
        if low <= level <= high:
            slope = (high_error - low_error) / (high - low)
            if slope >= 0:
                raise LevelError(f"the input error does not fall with RAMP near {level} V")
            return -20 * math.log10(-slope)
    raise LevelError(f"{level} V is outside the input-error table")


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def step_levels(times, ramp):
    """RAMP near the end of ph1 of the period after each period of the deck."""
    return [value_at(times, ramp, FIRST_EDGE + (k + 1) * PERIOD + SAMPLE) for k in range(STEP_PERIODS)]


def mean_step(levels, periods):
    """(mean step, RAMP before the first one) over consecutive periods."""
    first, last = periods[0], periods[-1]
    return (levels[last] - levels[first - 1]) / len(periods), levels[first - 1]


def step_figures(levels, sum_leak, cint):
    """Reset level and the two gears' steps, without the drift that SUM leakage adds.

    The model adds that drift itself, from the same table.
    """
    if cint <= 0:
        raise LevelError(f"C_int of {cint:.3g} F")
    result = {"reset_level_v": levels[RESET_PERIOD]}
    for gear, periods in (("coarse", COARSE_PERIODS), ("fine", FINE_PERIODS)):
        step, start = mean_step(levels, periods)
        drift = -interpolate(sum_leak, start + step * len(periods) / 2) / cint * PERIOD
        result[f"{gear}_step_v"] = step - drift
        result[f"{gear}_from_v"] = start
    if result["fine_step_v"] <= 0:
        raise LevelError(f"the fine step is {result['fine_step_v']:.3g} V")
    ratio = result["coarse_step_v"] / result["fine_step_v"]
    if not 32 < ratio < 128:
        raise LevelError(f"the coarse step is {ratio:.3g} fine steps")
    idle, _ = mean_step(levels, IDLE_PERIODS)
    result["idle_drift_v"] = idle
    return result


# ---------------------------------------------------------------------------
# Hold
# ---------------------------------------------------------------------------

def crossing(times, values, threshold, rising, start=0.0):
    """First instant after start at which values cross threshold in the given sense."""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, after = values[index - 1] - threshold, values[index] - threshold
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after) if before != after else 0.0
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise LevelError(f"no {'rising' if rising else 'falling'} crossing of {threshold:.4g} after {start:.4g} s")


def hold_figures(times, columns, vdda):
    """[(level, tau, pedestal)] from the settling deck.

    columns: the gate, then the RAMP of each level, then the hold of each level.
    With the gate closed, each RAMP steps up by HOLD_STEP at HOLD_STEP_TIME,
    and tau is taken between the instants at which its hold is e^-1 and e^-3
    of that step away. The pedestal is the hold after the gate opens less RAMP
    before.
    """
    count = len(HOLD_LEVELS)
    if len(columns) != 1 + 2 * count:
        raise LevelError(f"{len(columns)} columns, expected {1 + 2 * count}")
    gate = columns[0]
    closed = crossing(times, gate, vdda / 2, rising=True)
    opened = crossing(times, gate, vdda / 2, rising=False, start=closed)
    if not closed < HOLD_STEP_TIME < opened:
        raise LevelError("the RAMP step does not fall while the gates are closed")
    result = []
    for index, level in enumerate(HOLD_LEVELS):
        ramp, hold = columns[1 + index], columns[1 + count + index]
        error = [r - h for r, h in zip(ramp, hold)]
        before = value_at(times, error, HOLD_STEP_TIME - 10e-9)
        after = value_at(times, error, HOLD_STEP_TIME + 10e-9)
        if abs(before) > 1e-3 or abs(after - HOLD_STEP) > 0.25 * HOLD_STEP:
            raise LevelError(f"the hold at {level} V is {before:.3g} V off before the step and {after:.3g} V after")
        first = crossing(times, error, HOLD_STEP * math.exp(-1), rising=False, start=HOLD_STEP_TIME)
        third = crossing(times, error, HOLD_STEP * math.exp(-3), rising=False, start=HOLD_STEP_TIME)
        if third > opened:
            raise LevelError(f"the hold at {level} V has not settled when its gate opens")
        tau = (third - first) / 2
        pedestal = value_at(times, hold, opened + PEDESTAL_DELAY) - value_at(times, ramp, opened - 20e-9)
        result.append((level, tau, pedestal))
    return result


def leak_table(currents):
    """[(level, current into the hold)] from the sources' currents in LEAK_LEVELS order."""
    if len(currents) != len(LEAK_LEVELS):
        raise LevelError(f"{len(currents)} leakage currents, expected {len(LEAK_LEVELS)}")
    return list(zip(LEAK_LEVELS, currents))


# ---------------------------------------------------------------------------
# Comparison and linearity
# ---------------------------------------------------------------------------

def match_lsb(model, transistors):
    """Largest |model - transistor| held level over the codes, in LSB."""
    if sorted(model) != sorted(transistors):
        raise LevelError(f"codes differ: model {sorted(model)}, transistors {sorted(transistors)}")
    if not model:
        raise LevelError("no held levels")
    return max(abs(model[code] - transistors[code]) for code in model) / LSB


def inl_lsb(levels):
    """Largest |INL| from the line through the end points, in LSB."""
    codes = sorted(levels)
    if codes != list(range(len(codes))) or len(codes) < 3:
        raise LevelError(f"the ramp has {len(codes)} levels, not codes 0 to N")
    low, high = levels[codes[0]], levels[codes[-1]]
    step = (high - low) / codes[-1]
    if step <= 0:
        raise LevelError("the ramp falls")
    return max(abs(levels[code] - low - step * code) for code in codes) / LSB


def range_margin(levels, ramp_max, reset_level, fine_step):
    """(level of the last code, the OTA's output range less that level in mV) of the model's precise ramp.

    The model holds RAMP at ramp_max once a step would take it past, so a
    clipped ramp would read a margin of exactly 0. A clipped ramp takes the
    line from the reset level through the measured fine step instead, and
    never less than ramp_max, so that its margin is at most 0 and tells how
    far the last code lies beyond the range.
    """
    if sorted(levels) != list(range(LAST_CODE + 1)):
        raise LevelError(f"the ramp has {len(levels)} levels, not codes 0 to {LAST_CODE}")
    if not all(math.isfinite(value) for value in (ramp_max, reset_level, fine_step)) or fine_step <= 0:
        raise LevelError(f"output range {ramp_max:.3g} V, reset level {reset_level:.3g} V, fine step {fine_step:.3g} V")
    top = max(levels.values())
    if top > ramp_max + CLIP_TOLERANCE:
        raise LevelError(f"the ramp reaches {top:.6f} V, above the output range at {ramp_max:.6f} V")
    last = levels[LAST_CODE]
    if top >= ramp_max - CLIP_TOLERANCE:
        last = max(ramp_max, reset_level + LAST_CODE * fine_step)
    return last, (ramp_max - last) * 1e3


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def param_lines(scalars, tables):
    """Lines of the model's parameter file, scalars first, then table rows."""
    lines = [f"{name:<18} {value:.9e}" for name, value in scalars]
    for name, rows in tables:
        lines += [f"{name:<18} {level:<8.4f} {value:.9e}" for level, value in rows]
    return lines
