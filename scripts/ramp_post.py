# ---------------------------------------------------------------------------
# ramp_post.py         DNL and coarse-step error from the ramp bench
# ---------------------------------------------------------------------------

"""Figures of the ramp bench from RAMP sampled at the end of each period.

The bench runs 225 periods (RAMP sampled at the end of period k):
  0, 1       reset
  2 - 65     64 fine steps from code 0
  66         reset
  67         one coarse step from code 0
  68 - 98    31 coarse steps, to code 2048
  99 - 130   32 fine steps
  131 - 159  29 coarse steps
  160        the top coarse step, to code 4000
  161 - 224  64 fine steps
"""

import sys

from levels import LevelError, main, read_table

PERIODS = 225
DNL_WINDOWS = {"bottom": range(2, 34), "middle": range(99, 131), "top": range(161, 193)}


def fine_steps(levels, periods):
    return [levels[k] - levels[k - 1] for k in periods]


def figures(levels):
    """[(name, value)]: worst |DNL| of the three windows, then the bottom and top coarse errors."""
    windows = {name: fine_steps(levels, periods) for name, periods in DNL_WINDOWS.items()}
    steps = [step for window in windows.values() for step in window]
    mean = sum(steps) / len(steps)
    if mean <= 0:
        raise LevelError(f"the mean fine step is {mean:.3g} V: RAMP does not rise")
    dnl = max(abs(step / mean - 1) for step in steps)

    coarse_bottom = levels[67] - levels[66]
    fine_bottom = levels[65] - levels[1]
    coarse_top = levels[160] - levels[159]
    fine_top = levels[224] - levels[160]

    result = [("dnl_lsb", dnl)]
    result += [(f"dnl_{name}_lsb", max(abs(step / mean - 1) for step in window)) for name, window in windows.items()]
    result += [("mean_step_uv", mean * 1e6)]
    result += [("coarse_err_lsb", (coarse_bottom - fine_bottom) / mean)]
    result += [("coarse_err_lsb", (coarse_top - fine_top) / mean)]
    return result


def compute(path):
    return figures(read_table(path, PERIODS))


if __name__ == "__main__":
    sys.exit(main(compute, "levels.txt"))
