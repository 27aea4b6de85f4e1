# ---------------------------------------------------------------------------
# datasheet_plots.py   Datasheet curves from one sign-off run
# ---------------------------------------------------------------------------

import math
import os
import re
import sys

import fastpass_post
import model_figures as mf
from levels import LevelError, read_table
from model_bench import void_lines

RAMP_CODES = 4096
CORNER_ORDER = ("tt", "slow_cold", "fast_hot")
CORNER_COLORS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
FIGURE_INCHES = (9.0, 5.6)
FIGURE_DPI = 100


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def bench_folder(run, bench, corner):
    return os.path.join(run, "spec", bench, corner)


def corners(run, *benches):
    """Corner folders of the benches, the specification's corners first."""
    names = set()
    for bench in benches:
        folder = os.path.join(run, "spec", bench)
        if os.path.isdir(folder):
            names |= {name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name))}
    known = [name for name in CORNER_ORDER if name in names]
    return known + sorted(name for name in names if name not in CORNER_ORDER)


def core_view(folder):
    """'extracted core' or 'schematic', from the cells that signoff gave the run."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        raise LevelError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    if re.search(r"(?im)^\* tresa_core, extracted", text):
        return "extracted core"
    if re.search(r"(?im)^\.subckt tresa_core\s", text):
        return "schematic"
    raise LevelError(f"{path}: no tresa_core")


def ran_clean(log):
    """True if an ngspice log holds no line that voids the run."""
    with open(log, errors="replace") as handle:
        return not void_lines(handle.read())


def transistor_table(run, corner):
    """(bench, path) of a finished transistor fast pass at a corner, or None.

    The fast pass deck writes held.txt even when its transient stops, with
    placeholder levels, so held.txt counts only beside an ngspice log that
    is clean (run.log of a deck bench, fastpass.log of a command bench).
    transistor_fastpass.txt is written by the model bench after a clean run.
    """
    for bench in ("fastpass", "model"):
        folder = bench_folder(run, bench, corner)
        path = os.path.join(folder, "transistor_fastpass.txt")
        if os.path.exists(path):
            return bench, path
        path = os.path.join(folder, "held.txt")
        logs = [os.path.join(folder, name) for name in ("run.log", "fastpass.log")]
        logs = [log for log in logs if os.path.exists(log)]
        if os.path.exists(path) and logs and all(map(ran_clean, logs)):
            return bench, path
    return None


def require(found, run, what):
    if not found:
        raise LevelError(f"no corner of {run} has {what}")


RUN_LABEL = os.environ.get("RUN_LABEL", "")


def caption(run, parts):
    """One line naming the run (RUN_LABEL, else its folder), then each (what, bench, corners, view)."""
    sources = [f"{what}bench {bench} at {', '.join(names)}, {view}" for what, bench, names, view in parts]
    return f"{RUN_LABEL or 'Run ' + os.path.normpath(run)}: " + "; ".join(sources)


# ---------------------------------------------------------------------------
# Arithmetic
# ---------------------------------------------------------------------------

def ramp_linearity(levels):
    """INL and DNL of a precise ramp in LSB, from the line through its end points.

    As in model_figures.inl_lsb, the deviation is divided by the nominal LSB.
    dnl[k] is the step into code k + 1 less the line's step.
    """
    codes = sorted(levels)
    if codes != list(range(len(codes))) or len(codes) < 3:
        raise LevelError(f"the ramp has {len(codes)} levels, not codes 0 to N")
    low, high = levels[0], levels[codes[-1]]
    step = (high - low) / codes[-1]
    if step <= 0:
        raise LevelError("the ramp falls")
    inl = [(levels[code] - low - step * code) / mf.LSB for code in codes]
    dnl = [(levels[code] - levels[code - 1] - step) / mf.LSB for code in codes[1:]]
    return {"codes": codes, "inl": inl, "dnl": dnl, "step": step}


def held_errors(held):
    """[(code, error in LSB)] of every held level from the end-point line, as fastpass_post takes it."""
    return fastpass_post.held_errors(held)[1]


def ota_curves(rows):
    """Input error (uV) against RAMP, and DC gain (dB) between sweep points inside 0.3 to 2.7 V."""
    sum_error, _ = mf.ota_tables(rows)
    error = [(ramp, value * 1e6) for ramp, value in sum_error]
    middles = [(low + high) / 2 for (low, _), (high, _) in zip(sum_error, sum_error[1:])]
    gain = [(level, mf.gain_db(sum_error, level)) for level in middles if 0.3 <= level <= 2.7]
    return {"error_uv": error, "gain_db": gain}


def read_params(path):
    """({name: value}, {name: [(level, value)]}) of a model parameter file."""
    if not os.path.exists(path):
        raise LevelError(f"{path}: no such file")
    scalars, tables = {}, {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) not in (2, 3):
                raise LevelError(f"{path}:{number}: {len(words)} words in '{line.strip()}'")
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise LevelError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in values):
                raise LevelError(f"{path}:{number}: not finite")
            if len(values) == 1:
                if words[0] in scalars:
                    raise LevelError(f"{path}:{number}: {words[0]} given twice")
                scalars[words[0]] = values[0]
            else:
                tables.setdefault(words[0], []).append(tuple(values))
    for name, rows in tables.items():
        if any(high <= low for (low, _), (high, _) in zip(rows, rows[1:])):
            raise LevelError(f"{path}: the levels of {name} do not rise")
    return scalars, tables


def hold_curves(path):
    """Settling tau (ns) and pedestal (LSB) against level, from the model's parameter file."""
    _, tables = read_params(path)
    for name in ("hold_tau_s", "pedestal_v"):
        if len(tables.get(name, [])) < 2:
            raise LevelError(f"{path}: no {name} table")
    if [level for level, _ in tables["hold_tau_s"]] != [level for level, _ in tables["pedestal_v"]]:
        raise LevelError(f"{path}: hold_tau_s and pedestal_v have different levels")
    if any(tau <= 0 for _, tau in tables["hold_tau_s"]):
        raise LevelError(f"{path}: a settling tau is not positive")
    return {"tau_ns": [(level, tau * 1e9) for level, tau in tables["hold_tau_s"]],
            "pedestal_lsb": [(level, pedestal / mf.LSB) for level, pedestal in tables["pedestal_v"]]}


# ---------------------------------------------------------------------------
# Plot data
# ---------------------------------------------------------------------------

def inl_data(run):
    curves = []
    for corner in corners(run, "model"):
        path = os.path.join(bench_folder(run, "model", corner), "model_ramp.txt")
        if os.path.exists(path):
            curves.append((corner, ramp_linearity(read_table(path, RAMP_CODES))))
    require(curves, run, "model_ramp.txt")
    names = [corner for corner, _ in curves]
    return {"curves": curves, "caption": caption(run, [("", "model", names, "model")]),
            "figures": [(f"{corner} inl_lsb", max(map(abs, curve["inl"]))) for corner, curve in curves]
            + [(f"{corner} dnl_lsb", max(map(abs, curve["dnl"]))) for corner, curve in curves]}


def fastpass_data(run):
    transistors, model, views = [], [], {}
    for corner in corners(run, "fastpass", "model"):
        source = transistor_table(run, corner)
        if source:
            bench, path = source
            transistors.append((corner, held_errors(read_table(path))))
            views.setdefault((bench, core_view(os.path.dirname(path))), []).append(corner)
        path = os.path.join(bench_folder(run, "model", corner), "model_fastpass.txt")
        if os.path.exists(path):
            model.append((corner, held_errors(read_table(path))))
    require(transistors, run, "a finished transistor fast pass (held.txt or transistor_fastpass.txt)")
    require(model, run, "model_fastpass.txt")
    parts = [("transistors from ", bench, names, view) for (bench, view), names in views.items()]
    parts.append(("model from ", "model", [corner for corner, _ in model], "model"))
    figures = [(f"{corner} {kind} worst_err_lsb", max(abs(error) for _, error in errors))
               for kind, curves in (("transistors", transistors), ("model", model)) for corner, errors in curves]
    return {"transistors": transistors, "model": model, "caption": caption(run, parts), "figures": figures}


def ota_data(run):
    curves, views = [], {}
    for corner in corners(run, "model"):
        folder = bench_folder(run, "model", corner)
        path = os.path.join(folder, "model_ota_dc.txt")
        if os.path.exists(path):
            curves.append((corner, ota_curves(mf.read_rows(path, 5))))
            views.setdefault(core_view(folder), []).append(corner)
    require(curves, run, "model_ota_dc.txt")
    parts = [("", "model (deck model_ota)", names, view) for view, names in views.items()]
    figures = [(f"{corner} gain_db_min", min(gain for _, gain in curve["gain_db"])) for corner, curve in curves]
    return {"curves": curves, "caption": caption(run, parts), "figures": figures}


def hold_data(run):
    curves = []
    for corner in corners(run, "model"):
        path = os.path.join(bench_folder(run, "model", corner), f"params_{corner}.txt")
        if os.path.exists(path):
            curves.append((corner, hold_curves(path)))
    require(curves, run, "params_CORNER.txt")
    names = [corner for corner, _ in curves]
    figures = [(f"{corner} tau_ns_max", max(tau for _, tau in curve["tau_ns"])) for corner, curve in curves]
    figures += [(f"{corner} pedestal_lsb_max", max(abs(value) for _, value in curve["pedestal_lsb"]))
                for corner, curve in curves]
    return {"curves": curves, "caption": caption(run, [("", "model (deck model_hold)", names, "schematic")]),
            "figures": figures}


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def color(corner):
    return CORNER_COLORS.get(corner)


def new_figure(rows, columns, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_INCHES, dpi=FIGURE_DPI, **options)
    return plt, figure, axes


def finish(plt, figure, text, path):
    figure.text(0.01, 0.012, text, fontsize=8, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)


def draw_inl(data, path):
    plt, figure, (inl_axes, dnl_axes) = new_figure(2, 1, sharex=True)
    for corner, curve in data["curves"]:
        inl_axes.plot(curve["codes"], curve["inl"], color=color(corner), linewidth=1, label=corner)
        dnl_axes.plot(curve["codes"][1:], curve["dnl"], color=color(corner), linewidth=0.6, label=corner)
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_title("Model fine ramp, 4096 steps, end-point line, LSB = 586 uV")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("Code")
    dnl_axes.set_xlim(0, RAMP_CODES - 1)
    for axes in (inl_axes, dnl_axes):
        axes.grid(True, alpha=0.3)
        axes.legend(loc="best", fontsize=9)
    finish(plt, figure, data["caption"], path)


def draw_fastpass(data, path):
    plt, figure, axes = new_figure(1, 2, sharey=True)
    for panel, (title, curves) in zip(axes, (("Transistors", data["transistors"]), ("Model", data["model"]))):
        for corner, errors in curves:
            panel.plot([code for code, _ in errors], [error for _, error in errors], marker="o",
                       color=color(corner), label=corner)
        panel.axhline(0, color="0.5", linewidth=0.8)
        panel.set_title(f"{title}, fast pass held levels")
        panel.set_xlabel("Code")
        panel.grid(True, alpha=0.3)
        panel.legend(loc="best", fontsize=9)
    axes[0].set_ylabel("Error from end-point line (LSB)")
    finish(plt, figure, data["caption"], path)


def draw_ota(data, path):
    plt, figure, (error_axes, gain_axes) = new_figure(2, 1, sharex=True)
    for corner, curve in data["curves"]:
        error_axes.plot(*zip(*curve["error_uv"]), marker=".", color=color(corner), label=corner)
        gain_axes.plot(*zip(*curve["gain_db"]), marker=".", color=color(corner), label=corner)
    error_axes.set_title("OTA at DC, every switch open")
    error_axes.set_ylabel("SUM - VREF (uV)")
    gain_axes.set_ylabel("DC gain (dB)")
    gain_axes.set_xlabel("RAMP (V)")
    for axes in (error_axes, gain_axes):
        axes.grid(True, alpha=0.3)
        axes.legend(loc="best", fontsize=9)
    finish(plt, figure, data["caption"], path)


def draw_hold(data, path):
    plt, figure, (tau_axes, pedestal_axes) = new_figure(1, 2)
    for corner, curve in data["curves"]:
        tau_axes.plot(*zip(*curve["tau_ns"]), marker="o", color=color(corner), label=corner)
        pedestal_axes.plot(*zip(*curve["pedestal_lsb"]), marker="o", color=color(corner), label=corner)
    tau_axes.set_title("Hold settling")
    tau_axes.set_ylabel("Settling tau (ns)")
    pedestal_axes.set_title("Pedestal when the gate opens")
    pedestal_axes.set_ylabel("Pedestal (LSB of 586 uV)")
    pedestal_axes.axhline(0, color="0.5", linewidth=0.8)
    for axes in (tau_axes, pedestal_axes):
        axes.set_xlabel("Level (V)")
        axes.grid(True, alpha=0.3)
        axes.legend(loc="best", fontsize=9)
    finish(plt, figure, data["caption"], path)


PLOTS = (
    ("plot_model_inl.png", inl_data, draw_inl),
    ("plot_fastpass.png", fastpass_data, draw_fastpass),
    ("plot_ota_gain.png", ota_data, draw_ota),
    ("plot_hold.png", hold_data, draw_hold),
)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print("usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    run, out = argv[1], argv[2]
    if not os.path.isdir(os.path.join(run, "spec")):
        print(f"error: {run} holds no spec folder of a sign-off run", file=sys.stderr)
        return 1

    # every plot is tried, so that one missing bench does not hide the others
    failures = []
    for name, collect, draw in PLOTS:
        try:
            data = collect(run)
        except LevelError as error:
            failures.append(f"{name}: {error}")
            continue
        os.makedirs(out, exist_ok=True)
        draw(data, os.path.join(out, name))
        print(f"{name}: {data['caption']}")
        for figure, value in data["figures"]:
            print(f"  {figure} = {value:.4g}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
