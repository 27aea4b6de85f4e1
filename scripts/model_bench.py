# ---------------------------------------------------------------------------
# model_bench.py       Block runs, model parameters and precise ramp
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import model_figures as mf
from levels import LevelError, read_table

ROOT = os.getcwd()
BLOCK_DECKS = ("model_steps", "model_ota", "model_hold", "model_leak")
MODEL_SOURCES = ("rtl/tresa_seq.sv", "model/tresa_model.sv", "model/tresa_model_runs.sv")

# Lines of an ngspice log that void a run. A failed gmin or source stepping
# is followed by an error of its own when the operating point fails too.
FAILURE = re.compile(r"error|timestep too small|failed|aborted|not found|unknown|singular", re.IGNORECASE)
STEPPING = re.compile(r"^Warning: (dynamic gmin|true gmin|source) stepping failed", re.IGNORECASE)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def defined_cells(path):
    with open(path) as handle:
        return {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt ")}


def expand(path, drop):
    """The lines of a deck file with $ROOT set and its project includes inlined.

    Subcircuits that the sign-off netlist defines (the extracted core) are
    left out, as signoff leaves them out of a plain deck.
    """
    with open(path) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    lines, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and words[1].startswith(ROOT):
            lines += expand(words[1], drop)
            continue
        if words and words[0].lower() == ".subckt" and words[1].lower() in drop:
            skipping = True
        if not skipping:
            lines.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return lines


def header_parameters(header):
    """The .param lines of the sign-off header."""
    with open(header) as handle:
        return [line.strip() for line in handle if line.lower().startswith(".param ")]


def write_deck(template, path, header, netlist):
    """A deck from a project deck: its title, the sign-off header and cells, its body, the header's parameters.

    ngspice takes the last .param of a name, so the header's parameters
    (the corner's and those of --at) are given again after the body, where
    they win over a deck's own defaults. A parameter defined twice can make
    ngspice lose another one that stands without braces, so spare names
    follow, as signoff writes them after a plain deck.
    """
    lines = expand(template, defined_cells(netlist))
    lines = [line for line in lines if not line.startswith(".include $SIGNOFF")]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise LevelError(f"{template}: no .end line")
    end = ends[-1]
    tail = header_parameters(header) + [".param " + " ".join(f"spare{n}=0" for n in range(100))]
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:end] + tail + lines[end:])
    with open(path, "w") as handle:
        handle.write(text + "\n")


def start_ngspice(deck, folder):
    log = open(os.path.join(folder, deck + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck + ".sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def void_lines(text):
    """The lines of an ngspice log that void its run."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line) and not STEPPING.match(line)]


def finish_ngspice(process, deck, folder):
    """The log of a finished run, or LevelError if ngspice failed."""
    code = process.wait()
    with open(os.path.join(folder, deck + ".log")) as handle:
        text = handle.read()
    bad = void_lines(text)
    if code != 0 or bad:
        raise LevelError(f"{deck}: ngspice exit {code}; " + "; ".join(bad[:5]))
    return text


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def run_model(folder, params, run, out, options=()):
    binary = os.path.join(folder, "tresa_model_runs.vvp")
    if not os.path.exists(binary):
        subprocess.run(["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, name) for name in MODEL_SOURCES],
                       check=True)
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={params}", f"+run={run}", f"+out={out}", *options],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise LevelError(f"model {run}: {result.stdout.strip()} {result.stderr.strip()}")
    return out


# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------

def level_name(level):
    return f"{level:.1f}".replace(".", "v")


def block_parameters(folder, logs, vdda):
    """(scalars, tables, figures) of the model from the four block runs."""
    ota_rows = mf.read_rows(os.path.join(folder, "model_ota_dc.txt"), 5)
    ramp_max = mf.output_range(ota_rows)
    sum_error, sum_leak = mf.ota_tables(ota_rows)
    cint = mf.printed_values(logs["model_ota"], ("cint_f",))["cint_f"]

    times, (ramp,) = mf.waves(mf.read_rows(os.path.join(folder, "model_steps.txt"), 2))
    levels = mf.step_levels(times, ramp)
    steps = mf.step_figures(levels, sum_leak, cint)

    times, columns = mf.waves(mf.read_rows(os.path.join(folder, "model_hold_tran.txt"), 12))
    hold = mf.hold_figures(times, columns, vdda)
    names = [f"i(vla{k})" for k in range(1, 7)] + [f"i(vlb{k})" for k in range(1, 7)] + ["hold_cap_f"]
    printed = mf.printed_values(logs["model_leak"], names)
    leak_low = mf.leak_table([printed[f"i(vla{k})"] for k in range(1, 7)])
    leak_high = mf.leak_table([printed[f"i(vlb{k})"] for k in range(1, 7)])

    scalars = [
        ("vref_v", 0.3),
        ("reset_level_v", steps["reset_level_v"]),
        ("fine_step_v", steps["fine_step_v"]),
        ("fine_from_v", steps["fine_from_v"]),
        ("coarse_step_v", steps["coarse_step_v"]),
        ("coarse_from_v", steps["coarse_from_v"]),
        ("cint_f", cint),
        ("hold_cap_f", printed["hold_cap_f"]),
        ("leak_low_ramp_v", mf.LEAK_RAMPS[0]),
        ("leak_high_ramp_v", mf.LEAK_RAMPS[1]),
        ("ramp_max_v", ramp_max),
    ]
    tables = [
        ("sum_err_v", mf.thin(sum_error)),
        ("sum_leak_a", mf.thin(sum_leak)),
        ("hold_tau_s", [(level, tau) for level, tau, _ in hold]),
        ("pedestal_v", [(level, pedestal) for level, _, pedestal in hold]),
        ("hold_leak_low_a", leak_low),
        ("hold_leak_high_a", leak_high),
    ]

    figures = [
        ("reset_level_v", steps["reset_level_v"]),
        ("fine_step_uv", steps["fine_step_v"] * 1e6),
        ("coarse_step_lsb", steps["coarse_step_v"] / steps["fine_step_v"]),
        ("idle_drift_uv", steps["idle_drift_v"] * 1e6),
        ("cint_pf", cint * 1e12),
        ("hold_cap_pf", printed["hold_cap_f"] * 1e12),
        ("ramp_max_v", ramp_max),
    ]
    # no gain is printed above the output range, which is printed itself
    for level in mf.GAIN_LEVELS:
        if level <= ramp_max:
            figures.append((f"gain_db_{level_name(level)}", mf.gain_db(sum_error, level)))
    for level, tau, pedestal in hold:
        figures += [(f"tau_ns_{level_name(level)}", tau * 1e9), (f"pedestal_lsb_{level_name(level)}", pedestal / mf.LSB)]
    figures.append(("sum_leak_pa_max", max(abs(leak) for _, leak in sum_leak) * 1e12))
    figures.append(("hold_leak_pa_max", max(abs(leak) for _, leak in leak_low + leak_high) * 1e12))
    return scalars, tables, figures


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LevelError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def write_levels(path, levels):
    with open(path, "w") as handle:
        for code in sorted(levels):
            handle.write(f"{code} {levels[code]:.9e}\n")


def model_parameters(env):
    """(parameter file, block figures) from the block decks, run one after another."""
    folder, corner = env["SIGNOFF_DIR"], env["SIGNOFF_CORNER"]
    logs, failures = {}, []
    for deck in BLOCK_DECKS:
        write_deck(os.path.join(ROOT, "benches", deck + ".sp"), os.path.join(folder, deck + ".sp"),
                   env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        try:
            logs[deck] = finish_ngspice(start_ngspice(deck, folder), deck, folder)
        except LevelError as error:
            failures.append(str(error))
    if failures:
        raise LevelError("; ".join(failures))

    scalars, tables, figures = block_parameters(folder, logs, float(env["SIGNOFF_VDD"]))
    params = os.path.join(folder, f"params_{corner}.txt")
    with open(params, "w") as handle:
        handle.write(f"# Generated by scripts/model_bench.py at {corner} from the model_* block decks\n")
        handle.write("\n".join(mf.param_lines(scalars, tables)) + "\n")
    return params, figures


def print_figures(figures, failures):
    """Print the figures, then the failures; the exit code."""
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    params, figures = model_parameters(env)
    ramp = read_table(run_model(folder, params, "ramp", os.path.join(folder, "model_ramp.txt")), 4096)
    figures.append(("inl_lsb", mf.inl_lsb(ramp)))

    # last code against the output range
    block = dict(figures)
    last, margin = mf.range_margin(ramp, block["ramp_max_v"], block["reset_level_v"], block["fine_step_uv"] * 1e-6)
    figures += [("code_4095_v", last), ("range_margin_mv", margin)]
    return print_figures(figures, [])


def run(bench):
    """Exit with the bench's code, or 1 with the reason when it cannot finish."""
    try:
        sys.exit(bench())
    except LevelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main)
