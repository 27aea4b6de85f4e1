# ---------------------------------------------------------------------------
# fastpass_post.py     Held-level errors of the fast pass
# ---------------------------------------------------------------------------

"""Error of the middle held levels from the line through the end levels.

The bench writes held.txt with one row a channel: its code and its held
level in volts. The line runs through the lowest and the highest code, and
one LSB is that line's own step, (V_high - V_low) / (code_high - code_low).
"""

import sys

from levels import LevelError, main, read_table


def held_errors(held):
    """(LSB in volts, [(code, error in LSB)] of every held level from the end-point line)."""
    if len(held) < 3:
        raise LevelError(f"{len(held)} held levels; the line needs two ends and one code between")
    low, high = min(held), max(held)
    lsb = (held[high] - held[low]) / (high - low)
    if lsb <= 0:
        raise LevelError(f"the held levels do not rise with the code (LSB {lsb:.3g} V)")
    return lsb, [(code, (held[code] - held[low]) / lsb - (code - low)) for code in sorted(held)]


def figures(held):
    """[(name, value)]: the worst |error| in LSB, then each middle code's error."""
    lsb, errors = held_errors(held)
    errors = errors[1:-1]
    result = [("worst_err_lsb", max(abs(error) for _, error in errors)), ("lsb_uv", lsb * 1e6)]
    result += [(f"err_{code}_lsb", error) for code, error in errors]
    return result


def compute(path):
    return figures(read_table(path))


if __name__ == "__main__":
    sys.exit(main(compute, "held.txt"))
