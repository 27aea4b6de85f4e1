# ---------------------------------------------------------------------------
# ramp_post.py         DNL and coarse-step error from the ramp bench
# ---------------------------------------------------------------------------

"""Figures of the ramp bench from RAMP sampled once a period.

The level of period k is RAMP at the end of ph1 of period k + 1, after the
SUM switches of period k have opened. The bench runs 109 periods:
  0, 1       reset
  2 - 34     33 fine steps from code 0
  35         the bottom coarse step, from code 33
  36, 37     preset to code 1953, no gear
  38         no gear
  39         a coarse step, to code 2017
  40 - 71    32 fine steps
  72, 73     preset to code 3905, no gear
  74         no gear
  75         a coarse step, to code 3969
  76         the top coarse step, from code 3969
  77 - 108   32 fine steps, to code 4065

The reset switch opens at the start of period 2, before the level of
period 1 is taken, so its charge lands in no window. The bottom window
starts at step 3 all the same, which keeps the first stepping period out.
Every fine step comes from the same unit, so a coarse step is compared with
64 times the mean fine step of the window beside it.

Each preset stands for 29 coarse steps of the same run: the deck aims the
level of period 38 at that of period 35 plus 29 times the coarse step of
period 35, and the level of period 74 at that of period 71 plus 29 times the
coarse step of period 39. No preset period is a step of any figure, and a
preset that misses its level by more than PRESET_TOLERANCE_LSB fails the run.
"""

import sys

from levels import LevelError, main, read_table, step_error_pct

PERIODS = 109
DNL_WINDOWS = {"bottom": range(3, 35), "middle": range(40, 72), "top": range(77, 109)}
COARSE_STEPS = {"bottom": 35, "top": 76}

# (period reached, level it starts from, coarse step it repeats)
PRESETS = {"middle": (38, 35, 35), "top": (74, 71, 39)}
PRESET_STEPS = 29
PRESET_TOLERANCE_LSB = 1.0


def fine_steps(levels, periods):
    return [levels[k] - levels[k - 1] for k in periods]


def dnl_windows(levels):
    """(mean fine step in volts, {window: [DNL in LSB of each of its fine steps]})."""
    windows = {name: fine_steps(levels, periods) for name, periods in DNL_WINDOWS.items()}
    steps = [step for window in windows.values() for step in window]
    mean = sum(steps) / len(steps)
    if mean <= 0:
        raise LevelError(f"the mean fine step is {mean:.3g} V: RAMP does not rise")
    return mean, {name: [step / mean - 1 for step in window] for name, window in windows.items()}


def preset_errors(levels, mean):
    """{preset: level reached less the level aimed at, in LSB}."""
    errors = {}
    for name, (reached, start, coarse) in PRESETS.items():
        target = levels[start] + PRESET_STEPS * (levels[coarse] - levels[coarse - 1])
        errors[name] = (levels[reached] - target) / mean
    return errors


def figures(levels):
    """[(name, value)]: worst |DNL| of the three windows, the bottom and top coarse errors, the preset errors."""
    mean, dnl = dnl_windows(levels)
    windows = {name: fine_steps(levels, periods) for name, periods in DNL_WINDOWS.items()}

    result = [("dnl_lsb", max(abs(error) for errors in dnl.values() for error in errors))]
    result += [(f"dnl_{name}_lsb", max(abs(error) for error in errors)) for name, errors in dnl.items()]
    result += [("mean_step_uv", mean * 1e6), ("fine_step_err_pct", step_error_pct(mean))]
    for name, period in COARSE_STEPS.items():
        window = windows[name]
        coarse = levels[period] - levels[period - 1]
        result += [("coarse_err_lsb", (coarse - 64 * sum(window) / len(window)) / mean)]

    for name, error in preset_errors(levels, mean).items():
        if abs(error) > PRESET_TOLERANCE_LSB:
            raise LevelError(f"the {name} preset missed its level by {error:.3g} LSB")
        result += [(f"preset_{name}_err_lsb", error)]
    return result


def compute(path):
    return figures(read_table(path, PERIODS))


if __name__ == "__main__":
    sys.exit(main(compute, "levels.txt"))
