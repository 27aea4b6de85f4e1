# ---------------------------------------------------------------------------
# fastpass_bench.py    Whole-circuit fast pass and the model's match
# ---------------------------------------------------------------------------

import math
import os
import re

import fastpass_post
import model_bench as mb
import model_figures as mf
from levels import LevelError, read_table

COSIM = "build/rtl/tresa_seq_cosim.vvp"
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def deck_figures(text):
    """[(name, value)] of every line of an ngspice log that starts 'name = value', as print and meas write them."""
    figures = []
    for number, line in enumerate(text.splitlines(), 1):
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise LevelError(f"log line {number}: not a number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise LevelError(f"log line {number}: not finite in '{line.strip()}'")
        figures.append((match.group(1), value))
    if not figures:
        raise LevelError("the log prints no figure")
    return figures


def model_options():
    """Plusargs of the model's fast pass, so that its holds start where the deck's do."""
    start = os.environ.get("SIGNOFF_HOLD_START")
    if start is None:
        return []
    try:
        return [f"+hold_start={float(start)!r}"]
    except ValueError:
        raise LevelError(f"SIGNOFF_HOLD_START is '{start}', not a number") from None


def transistor_figures(text, folder):
    """(figures, held levels) of the deck: its own printed figures, then those of the held levels."""
    figures = deck_figures(text)
    transistors = read_table(os.path.join(folder, "held.txt"))
    figures += fastpass_post.figures(transistors)
    mb.write_levels(os.path.join(folder, "transistor_fastpass.txt"), transistors)
    return figures, transistors


def match_figures(model, transistors):
    """model_match_lsb, then each code's model less transistor level in LSB."""
    figures = [("model_match_lsb", mf.match_lsb(model, transistors))]
    return figures + [(f"diff_lsb_{code}", (model[code] - transistors[code]) / mf.LSB) for code in sorted(model)]


def main():
    env = mb.environment()
    if not os.path.exists(os.path.join(mb.ROOT, COSIM)):
        raise LevelError(f"{COSIM} is not built")
    folder = env["SIGNOFF_DIR"]

    # The whole circuit runs beside the block decks, which run one after
    # another, so at most two ngspice runs are alive at once
    mb.write_deck(os.path.join(mb.ROOT, "benches", "fastpass.sp"), os.path.join(folder, "fastpass.sp"),
                  env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    fastpass = mb.start_ngspice("fastpass", folder)
    failures, model = [], None
    try:
        params, _ = mb.model_parameters(env)
        out = os.path.join(folder, "model_fastpass.txt")
        model = read_table(mb.run_model(folder, params, "fastpass", out, model_options()))
    except LevelError as error:
        failures.append(str(error))

    figures = []
    try:
        figures, transistors = transistor_figures(mb.finish_ngspice(fastpass, "fastpass", folder), folder)
        if model is not None:
            figures += match_figures(model, transistors)
    except LevelError as error:
        failures.append(str(error))
    return mb.print_figures(figures, failures)


if __name__ == "__main__":
    mb.run(main)
