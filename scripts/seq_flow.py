#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# seq_flow.py          Sequencer through the stock ORFS flow
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
import time

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLATFORM = "ihp-sg13g2"
DESIGN   = "tresa_seq"
CORNERS  = ("slow", "fast")
THREADS  = 2
LIBRARY  = "sg13g2_stdcell"
LIBERTY  = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}

# A slack this large means that no path was timed
UNTIMED_NS = 1e6

STA_LINE = re.compile(r"^sta (\S+) (setup|hold) (\S+)$")


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

def drc_violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
        count = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no violation count in the routing metrics ({error})")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"violation count {count!r} is not a count")
    return count


def corner_slacks(sta_text):
    slacks = {}
    for line in sta_text.splitlines():
        match = STA_LINE.match(line.strip())
        if not match:
            continue
        corner, check, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"slack {text!r} of {corner} {check} is not a number")
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise FlowError(f"{corner} {check} has no timed path (slack {text})")
        if (corner, check) in slacks:
            raise FlowError(f"{corner} {check} is reported twice")
        slacks[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slacks


def worst_slacks(sta_text):
    slacks = corner_slacks(sta_text)
    return tuple(min(slacks[corner, check] for corner in CORNERS) for check in ("setup", "hold"))


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def run(command, log_path, env):
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        with open(log_path) as log:
            tail = log.readlines()[-30:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{command[0]} stopped with status {status}, log in {log_path}")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise FlowError("FLOW_HOME does not name the ORFS flow folder")
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seq_flow"))
    os.makedirs(work, exist_ok=True)

    lib_dir = os.path.join(flow_home, "platforms", PLATFORM, "lib")
    env = dict(os.environ)
    env.update({
        "SEQ_ROOT":       ROOT,
        "RESULTS_DIR":    os.path.join(work, "results", PLATFORM, DESIGN, "base"),
        "SLOW_LIB_FILES": os.path.join(lib_dir, f"{LIBRARY}_{LIBERTY['slow']}.lib"),
        "FAST_LIB_FILES": os.path.join(lib_dir, f"{LIBRARY}_{LIBERTY['fast']}.lib"),
    })
    flow_env = {key: value for key, value in env.items() if key not in ("RESULTS_DIR", "MAKEFLAGS", "MFLAGS")}

    start = time.time()
    for stage in ("results", "logs", "reports", "objects"):
        subprocess.run(["rm", "-rf", os.path.join(work, stage)], check=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
         f"SEQ_ROOT={ROOT}", f"NUM_CORES={THREADS}", "finish"], os.path.join(work, "flow.log"), flow_env)
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
         os.path.join(ROOT, "flow", "seq_sta.tcl")], os.path.join(work, "sta.log"), env)

    violations = drc_violations(read(os.path.join(work, "logs", PLATFORM, DESIGN, "base", "5_2_route.json")))
    setup, hold = worst_slacks(read(os.path.join(work, "sta.log")))

    print(f"flow and timing took {time.time() - start:.0f} s in {work}")
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
