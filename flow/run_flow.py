#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py    decimator through the stock OpenROAD flow
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "sinc3_decimator"
PLATFORM = "sky130hd"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Each corner is timed alone, with its own Liberty and no other loaded.
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def require_file(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def environment():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name) or not pathlib.Path(env[name]).is_dir():
            raise FlowError(f"{name} is unset or not a folder")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # TMPDIR is set to /tmp because abc hangs where it is long.
    env.update(DECIMATOR_ROOT=str(ROOT), TMPDIR="/tmp")
    return env


# ---- Flow ---------------------------------------------------------------------

def run_flow(env):
    log = WORK / "flow.log"

    # Two cores leave room for the benches that run beside the flow.
    command = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={WORK}", "NUM_CORES=2"]
    with open(log, "w") as handle:
        done = subprocess.run(command, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"the flow exited with {done.returncode}, see {log}:\n" + "\n".join(tail))


def route_violations():
    report = require_file(WORK / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json")
    metrics = json.loads(report.read_text())
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError(f"{report} has no {', '.join(missing)}")
    return sum(int(metrics[key]) for key in keys)


# ---- Timing -------------------------------------------------------------------

def corner_slack(env, corner, liberty):
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    corner_env = dict(env, STA_LIB=str(require_file(liberty)),
                      STA_ODB=str(require_file(results / "6_final.odb")),
                      STA_SPEF=str(require_file(results / "6_final.spef")),
                      STA_SDC=str(require_file(FLOW / f"{DESIGN}.sdc")))
    log = WORK / f"sta_{corner}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                               str(FLOW / "sta_corner.tcl")],
                              env=corner_env, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} exited with {done.returncode}, see {log}")
    slacks = dict(SLACK.findall(text))
    try:
        setup, hold = float(slacks["max"]), float(slacks["min"])
    except (KeyError, ValueError):
        raise FlowError(f"{log} holds no finite setup and hold slack") from None
    if abs(setup) > 1e6 or abs(hold) > 1e6:
        raise FlowError(f"{log} holds no constrained path")
    return setup, hold


def main():
    start = time.monotonic()
    try:
        env = environment()
        if WORK.exists():
            shutil.rmtree(WORK)
        WORK.mkdir(parents=True)
        run_flow(env)
        violations = route_violations()
        library = pathlib.Path(env["PDK_ROOT"]) / LIBRARY
        slacks = {corner: corner_slack(env, corner, library / name) for corner, name in CORNERS.items()}
    except (OSError, ValueError, FlowError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, (setup, hold) in slacks.items():
        print(f"# {corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    print(f"# flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {min(slacks['slow']):.3f}")
    print(f"slack_fast_ns = {min(slacks['fast']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
