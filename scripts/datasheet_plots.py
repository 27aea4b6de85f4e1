# ---------------------------------------------------------------------------
# datasheet_plots.py   Datasheet curves from one sign-off run
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
import textwrap

import fastpass_post
import model_figures as mf
import ramp_post
from levels import LevelError, read_table
from model_bench import void_lines

RAMP_CODES = 4096
CORNER_ORDER = ("tt", "slow_cold", "fast_hot")
CORNER_COLORS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
FIGURE_INCHES = (9.0, 5.6)
FIGURE_DPI = 100
CAPTION_CHARACTERS = 140
SAMPLE_COLOR = "0.35"
SAMPLE = re.compile(r"_sample_(\d+)$")
LOOP_MODES = {"0": "reset", "1": "fine", "2": "coarse"}
LOOP_GATES = {"1": "hold gate closed", "0": "hold gate open"}
OUTPUT_RANGE = (0.3, 2.7)
PRECISE_PASS = RAMP_CODES * mf.PERIOD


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

    held.txt counts only beside an ngspice log that is clean (run.log of a
    deck bench, fastpass.log of the command bench), because a stopped run
    leaves zeros there. transistor_fastpass.txt is written by the command
    bench after a clean run.
    """
    folder = bench_folder(run, "fastpass", corner)
    path = os.path.join(folder, "transistor_fastpass.txt")
    if os.path.exists(path):
        return "fastpass", path
    path = os.path.join(folder, "held.txt")
    logs = [os.path.join(folder, name) for name in ("run.log", "fastpass.log")]
    logs = [log for log in logs if os.path.exists(log)]
    if os.path.exists(path) and logs and all(map(ran_clean, logs)):
        return "fastpass", path
    return None


def run_order(name):
    """Sort key: the specification's corners, other corners, then mismatch samples by number."""
    sample = SAMPLE.search(name)
    if sample:
        return 2, name[:sample.start()], int(sample.group(1))
    if name in CORNER_ORDER:
        return 0, "", CORNER_ORDER.index(name)
    return 1, name, 0


def unusable(folder, names, log):
    """Why a bench folder is left out (a file missing or an ngspice run that stopped), or None."""
    for name in (*names, log):
        if not os.path.exists(os.path.join(folder, name)):
            return f"no {name}"
    if not ran_clean(os.path.join(folder, log)):
        return "ngspice stopped"
    return None


def deck_temperature(path):
    """The .temp of a deck or header in degrees C."""
    if not os.path.exists(path):
        raise LevelError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", handle.read())
    if len(found) != 1:
        raise LevelError(f"{path}: {len(found)} .temp lines")
    try:
        return float(found[0])
    except ValueError:
        raise LevelError(f"{path}: .temp {found[0]} is not a number") from None


def require(found, run, what):
    if not found:
        raise LevelError(f"no corner of {run} has {what}")


RUN_LABEL = os.environ.get("RUN_LABEL", "")


def caption(run, parts, left_out=()):
    """One line naming the run (RUN_LABEL, else its folder), then each (what, bench, corners, view).

    left_out holds (corner or sample, reason) of the folders that were not used.
    """
    sources = [f"{what}bench {bench} at {', '.join(names)}, {view}" for what, bench, names, view in parts]
    text = f"{RUN_LABEL or 'Run ' + os.path.normpath(run)}: " + "; ".join(sources)
    if left_out:
        text += "; left out " + ", ".join(f"{name} ({reason})" for name, reason in left_out)
    return text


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


def coarse_errors(path):
    """{window: coarse-step error in LSB} of one ramp bench run, as ramp_post takes it."""
    # ramp_post gives the errors under one name, in the order of its COARSE_STEPS
    errors = [value for name, value in ramp_post.compute(path) if name == "coarse_err_lsb"]
    if len(errors) != len(ramp_post.COARSE_STEPS):
        raise LevelError(f"{path}: {len(errors)} coarse errors, expected {len(ramp_post.COARSE_STEPS)}")
    return dict(zip(ramp_post.COARSE_STEPS, errors))


def loop_configurations(deck):
    """Labels of the ota_loop deck's configurations, in the order in which they print pm_deg."""
    if not os.path.exists(deck):
        raise LevelError(f"{deck}: no such file")
    values, labels = {}, []
    with open(deck) as handle:
        for number, line in enumerate(handle, 1):
            setting = re.match(r"\s*(?:\.param|alterparam)\s+(mode|sel)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
            if setting:
                values[setting.group(1).lower()] = setting.group(2)
            elif re.match(r"\s*print\s+pm_deg\s*$", line, re.IGNORECASE):
                mode, gate = values.get("mode"), values.get("sel")
                if mode not in LOOP_MODES or gate not in LOOP_GATES:
                    raise LevelError(f"{deck}:{number}: pm_deg printed with mode {mode} and sel {gate}")
                labels.append(f"{LOOP_MODES[mode]}, {LOOP_GATES[gate]}")
    if not labels:
        raise LevelError(f"{deck}: prints no pm_deg")
    return labels


def loop_margins(deck, log):
    """[(configuration, phase margin in degrees, unity-gain frequency in Hz)] of one ota_loop run."""
    labels = loop_configurations(deck)
    with open(log, errors="replace") as handle:
        text = handle.read()
    margins, unity = mf.printed_series(text, "pm_deg"), mf.printed_series(text, "f_unity")
    for name, values in (("pm_deg", margins), ("f_unity", unity)):
        if len(values) != len(labels):
            raise LevelError(f"{log}: {len(values)} {name} lines, the deck has {len(labels)} configurations")
    if any(frequency <= 0 for frequency in unity):
        raise LevelError(f"{log}: a unity-gain frequency is not positive")
    return list(zip(labels, margins, unity))


def hold_droop(path):
    """[(hold level, RAMP level, droop in LSB)] over one precise pass, inside the output range.

    The droop is the leakage into the open hold times the pass, over the hold
    capacitance, from the model's parameter file.
    """
    scalars, tables = read_params(path)
    for name in ("hold_cap_f", "leak_low_ramp_v", "leak_high_ramp_v"):
        if name not in scalars:
            raise LevelError(f"{path}: no {name}")
    if scalars["hold_cap_f"] <= 0:
        raise LevelError(f"{path}: hold_cap_f is not positive")
    low, high = OUTPUT_RANGE
    droops = []
    for name, ramp in (("hold_leak_low_a", scalars["leak_low_ramp_v"]),
                       ("hold_leak_high_a", scalars["leak_high_ramp_v"])):
        rows = [(level, leak) for level, leak in tables.get(name, []) if low - 1e-6 <= level <= high + 1e-6]
        if len(rows) < 2:
            raise LevelError(f"{path}: no {name} table from {low} to {high} V")
        droops += [(level, ramp, leak * PRECISE_PASS / scalars["hold_cap_f"] / mf.LSB) for level, leak in rows]
    return droops


def worst_droop(droops):
    """The (hold level, RAMP level, droop) of largest magnitude."""
    return max(droops, key=lambda row: abs(row[2]))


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
    for corner in corners(run, "fastpass"):
        source = transistor_table(run, corner)
        if source:
            bench, path = source
            transistors.append((corner, held_errors(read_table(path))))
            views.setdefault((bench, core_view(os.path.dirname(path))), []).append(corner)
        path = os.path.join(bench_folder(run, "fastpass", corner), "model_fastpass.txt")
        if os.path.exists(path):
            model.append((corner, held_errors(read_table(path))))
    require(transistors, run, "a finished transistor fast pass (held.txt or transistor_fastpass.txt)")
    require(model, run, "model_fastpass.txt")
    parts = [("transistors from ", bench, names, view) for (bench, view), names in views.items()]
    parts.append(("model from ", "fastpass", [corner for corner, _ in model], "model"))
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


def dnl_data(run):
    curves, left_out, views = [], [], {}
    for corner in corners(run, "ramp"):
        if SAMPLE.search(corner):
            continue
        folder = bench_folder(run, "ramp", corner)
        reason = unusable(folder, ("levels.txt",), "run.log")
        if reason:
            left_out.append((corner, reason))
            continue
        _, windows = ramp_post.dnl_windows(read_table(os.path.join(folder, "levels.txt"), ramp_post.PERIODS))
        curves.append((corner, windows))
        views.setdefault(core_view(folder), []).append(corner)
    require(curves, run, "a finished ramp bench run at a corner")
    parts = [("", "ramp", names, view) for view, names in views.items()]
    figures = [(f"{corner} dnl_{window}_lsb", max(abs(error) for error in errors))
               for corner, windows in curves for window, errors in windows.items()]
    return {"curves": curves, "caption": caption(run, parts, left_out), "figures": figures}


def coarse_data(run):
    runs, left_out, views = [], [], {}
    for name in sorted(corners(run, "ramp"), key=run_order):
        folder = bench_folder(run, "ramp", name)
        reason = unusable(folder, ("levels.txt",), "run.log")
        if reason:
            left_out.append((name, reason))
            runs.append((name, None))
            continue
        runs.append((name, coarse_errors(os.path.join(folder, "levels.txt"))))
        views.setdefault(core_view(folder), []).append(name)
    require(views, run, "a finished ramp bench run")
    parts = [("", "ramp", names, view) for view, names in views.items()]
    figures = [(f"{name} coarse_err_{window}_lsb", error)
               for name, errors in runs if errors for window, error in errors.items()]
    return {"runs": runs, "caption": caption(run, parts, left_out), "figures": figures}


def margin_data(run):
    curves, left_out = [], []
    for corner in corners(run, "ota_loop"):
        folder = bench_folder(run, "ota_loop", corner)
        reason = unusable(folder, ("run.sp",), "run.log")
        if reason:
            left_out.append((corner, reason))
            continue
        curves.append((corner, loop_margins(os.path.join(folder, "run.sp"), os.path.join(folder, "run.log"))))
    require(curves, run, "a finished ota_loop run")
    names = [corner for corner, _ in curves]
    labels = [label for label, _, _ in curves[0][1]]
    for corner, rows in curves[1:]:
        if [label for label, _, _ in rows] != labels:
            raise LevelError(f"the ota_loop configurations at {corner} differ from those at {names[0]}")
    # the deck builds its own core, opened at the OTA output, from the schematic blocks
    parts = [("", "ota_loop", names, "schematic, loop opened at the OTA output")]
    figures = []
    for corner, rows in curves:
        figures += [(f"{corner} pm_deg_min", min(margin for _, margin, _ in rows)),
                    (f"{corner} f_unity_mhz_min", min(unity for _, _, unity in rows) / 1e6),
                    (f"{corner} f_unity_mhz_max", max(unity for _, _, unity in rows) / 1e6)]
    return {"curves": curves, "caption": caption(run, parts, left_out), "figures": figures}


def droop_data(run):
    model, left_out = [], []
    for corner in corners(run, "model"):
        folder = bench_folder(run, "model", corner)
        params = f"params_{corner}.txt"
        reason = unusable(folder, (params, "header.spice"), "model_leak.log")
        if reason:
            left_out.append((f"model {corner}", reason))
            continue
        temperature = deck_temperature(os.path.join(folder, "header.spice"))
        model.append((corner, temperature, worst_droop(hold_droop(os.path.join(folder, params)))))
    require(model, run, "params_CORNER.txt beside a clean model_leak.log")

    bench = []
    for corner in corners(run, "droop"):
        folder = bench_folder(run, "droop", corner)
        reason = unusable(folder, ("run.sp",), "run.log")
        if reason:
            left_out.append((f"droop {corner}", reason))
            continue
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            printed = mf.printed_values(handle.read(), ("low_4ms_lsb", "high_4ms_lsb"))
        bench.append((corner, deck_temperature(os.path.join(folder, "run.sp")), printed))

    parts = [("leakage from ", "model (deck model_leak)", [corner for corner, _, _ in model], "schematic holds")]
    if bench:
        parts.append(("", "droop", [corner for corner, _, _ in bench], "schematic holds"))
    figures = [(f"{corner} droop_lsb at {temperature:g} C, hold {level:.1f} V, RAMP {ramp:.1f} V", droop)
               for corner, temperature, (level, ramp, droop) in model]
    figures += [(f"{corner} droop bench {name}", value)
                for corner, _, printed in bench for name, value in printed.items()]
    return {"model": model, "bench": bench, "caption": caption(run, parts, left_out), "figures": figures}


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
    lines = textwrap.wrap(text, CAPTION_CHARACTERS)
    figure.text(0.01, 0.012, "\n".join(lines), fontsize=8, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.012 + 0.028 * len(lines), 1, 1))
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


COARSE_MARKERS = (("bottom", "v", -0.12), ("top", "^", 0.12))
DROOP_BENCH_MARKERS = (("low_4ms_lsb", "x", "hold 0.3 V, RAMP 2.7 V"), ("high_4ms_lsb", "+", "hold 2.7 V, RAMP 0.3 V"))


def draw_dnl(data, path):
    plt, figure, panels = new_figure(1, len(ramp_post.DNL_WINDOWS), sharey=True)
    for axes, window in zip(panels, ramp_post.DNL_WINDOWS):
        for corner, windows in data["curves"]:
            errors = windows[window]
            axes.plot(range(1, len(errors) + 1), errors, marker=".", color=color(corner), label=corner)
        axes.axhline(0, color="0.5", linewidth=0.8)
        axes.set_title(f"{window.capitalize()} window")
        axes.set_xlabel("Fine step in the window")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("DNL (LSB of the mean fine step)")
    panels[0].legend(loc="best", fontsize=9)
    finish(plt, figure, data["caption"], path)


def draw_coarse(data, path):
    plt, figure, axes = new_figure(1, 1)
    for index, (name, errors) in enumerate(data["runs"]):
        if errors is None:
            axes.text(index, 0, "left out", rotation=90, ha="center", va="center", fontsize=8, color="0.5")
            continue
        tone = color(name) or SAMPLE_COLOR
        for window, marker, shift in COARSE_MARKERS:
            axes.plot(index + shift, errors[window], marker=marker, markersize=8, linestyle="none", color=tone)
    for window, marker, _ in COARSE_MARKERS:
        axes.plot([], [], marker=marker, linestyle="none", color="0.2", label=f"{window} coarse step")
    for limit in (-1, 1):
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1, label="limits" if limit > 0 else None)
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xticks(range(len(data["runs"])))
    axes.set_xticklabels([name.replace("_sample_", " sample ") for name, _ in data["runs"]], rotation=30, ha="right")
    axes.set_xlim(-0.6, len(data["runs"]) - 0.4)
    axes.set_ylim(-1.3, 1.3)
    axes.set_title("Ramp bench, one coarse step less 64 fine steps, corners and mismatch samples")
    axes.set_ylabel("Coarse-step error (LSB of the mean fine step)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="best", fontsize=9)
    finish(plt, figure, data["caption"], path)


def draw_margin(data, path):
    plt, figure, (margin_axes, unity_axes) = new_figure(2, 1, sharex=True)
    labels = [label for label, _, _ in data["curves"][0][1]]
    for corner, rows in data["curves"]:
        places = range(len(rows))
        margin_axes.plot(places, [margin for _, margin, _ in rows], marker="o", color=color(corner), label=corner)
        unity_axes.plot(places, [unity / 1e6 for _, _, unity in rows], marker="o", color=color(corner), label=corner)
    margin_axes.set_title("Integrator loop opened at the OTA output, double injection")
    margin_axes.set_ylabel("Phase margin (deg)")
    unity_axes.set_ylabel("Unity-gain frequency (MHz)")
    unity_axes.set_xticks(range(len(labels)))
    unity_axes.set_xticklabels([label.replace(", ", "\n") for label in labels])
    for axes in (margin_axes, unity_axes):
        axes.grid(True, alpha=0.3)
        axes.legend(loc="best", fontsize=9)
    finish(plt, figure, data["caption"], path)


def draw_droop(data, path):
    plt, figure, axes = new_figure(1, 1)
    line = sorted((temperature, abs(droop)) for _, temperature, (_, _, droop) in data["model"])
    temperatures = [temperature for temperature, _ in line]
    magnitudes = [magnitude for _, magnitude in line]
    axes.plot(temperatures, magnitudes, color="0.6", linewidth=1, zorder=1)
    for corner, temperature, (level, ramp, droop) in data["model"]:
        axes.plot(temperature, abs(droop), marker="o", markersize=8, linestyle="none", color=color(corner),
                  label=f"{corner}, model leakage", zorder=2)
        axes.annotate(f"{droop:+.3g} LSB\nhold {level:.1f} V, RAMP {ramp:.1f} V", (temperature, abs(droop)),
                      textcoords="offset points", xytext=(10, -4), fontsize=8)
    for corner, temperature, printed in data["bench"]:
        temperatures.append(temperature)
        for name, marker, case in DROOP_BENCH_MARKERS:
            axes.plot(temperature, abs(printed[name]), marker=marker, markersize=10, linestyle="none", color="black",
                      label=f"droop bench {corner}, {case}, 4.1 ms", zorder=3)
            axes.annotate(f"{printed[name]:+.3g} LSB", (temperature, abs(printed[name])), textcoords="offset points",
                          xytext=(-10, -4), ha="right", fontsize=8)
            magnitudes.append(abs(printed[name]))
    if all(magnitude > 0 for magnitude in magnitudes):
        axes.set_yscale("log")
    axes.set_xlim(min(temperatures) - 15, max(temperatures) + 45)
    axes.set_title("Hold droop over one precise pass (4096 periods of 1 us), worst level in 0.3 to 2.7 V")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("|Droop| (LSB of 586 uV)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left", fontsize=9)
    finish(plt, figure, data["caption"], path)


PLOTS = (
    ("plot_model_inl.png", inl_data, draw_inl),
    ("plot_fastpass.png", fastpass_data, draw_fastpass),
    ("plot_ota_gain.png", ota_data, draw_ota),
    ("plot_hold.png", hold_data, draw_hold),
    ("plot_ramp_dnl.png", dnl_data, draw_dnl),
    ("plot_coarse_step.png", coarse_data, draw_coarse),
    ("plot_phase_margin.png", margin_data, draw_margin),
    ("plot_hold_droop.png", droop_data, draw_droop),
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
