#!/usr/bin/env python3
# ============================================================================
# flow.py: calibration logic through the PDK's OpenROAD flow
# ============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_DIR = ROOT / "benches" / "flow"
TIMING_SCRIPT = DESIGN_DIR / "corner_timing.tcl"

# design, its flow configuration and SDC
DESIGNS = {
    "slamixcal_cal":    (DESIGN_DIR / "config.mk",           DESIGN_DIR / "slamixcal_cal.sdc"),
    "slamixcal_iq_cal": (DESIGN_DIR / "slamixcal_iq_cal.mk", DESIGN_DIR / "slamixcal_iq_cal.sdc"),
}
DEFAULT_DESIGN = "slamixcal_cal"

PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
THREADS = "2"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


def run_logged(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed with exit {result.returncode}, see {log}:\n"
                        + "\n".join(tail))


def flow_environment(work, design):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow Makefile")
    # The outer make's flags would reach the flow's own make.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(FLOW_HOME=flow_home, WORK_HOME=str(work), DESIGN_CONFIG=str(DESIGNS[design][0]),
               NUM_CORES=THREADS, OMP_NUM_THREADS="1")
    return env


def make_command(env, *targets):
    return ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), *targets]


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(work, env, design):
    # The flow's make rebuilds only what is out of date, so every run starts empty.
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    log_dir = work / "logs" / PLATFORM / design / "base"
    run_logged(make_command(env, str(log_dir / "6_report.log")), work / "flow.log", env, work)
    return work / "results" / PLATFORM / design / "base", log_dir


def corner_libraries(work, env):
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(make_command(env, *(f"print-{name}" for name in names)),
                            capture_output=True, text=True, env=env, cwd=work,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"make print- failed: {result.stderr.strip()}")
    found = dict(re.findall(r"^(\w+_LIB_FILES): (.*)$", result.stdout, re.M))
    libraries = {}
    for corner, name in zip(CORNERS, names):
        files = found.get(name, "").split()
        if len(files) != 1 or not Path(files[0]).is_file():
            raise FlowError(f"{name} should name one Liberty file, not {files}")
        libraries[corner] = files[0]
    return libraries


def design_size(log_dir):
    metrics = log_dir / "6_report.json"
    if not metrics.is_file():
        raise FlowError(f"no final metrics in {metrics}")
    values = json.loads(metrics.read_text())
    names = ("finish__design__instance__count__stdcell", "finish__design__die__area")
    if not all(isinstance(values.get(name), (int, float)) for name in names):
        raise FlowError(f"{metrics} lacks one of {names}")
    return values[names[0]], values[names[1]]


def route_violations(log_dir):
    metrics = log_dir / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"no route metrics in {metrics}")
    value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError(f"{metrics} holds no detailedroute__route__drc_errors")
    return value


# ----------------------------------------------------------------------------
# Timing at each corner
# ----------------------------------------------------------------------------

def corner_slacks(work, results, corner, library, env, sdc):
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    corner_env = dict(env, FLOW_ODB=str(odb), FLOW_SPEF=str(spef), CORNER_LIB=library,
                      SAR_SDC=str(sdc))
    log = work / f"timing_{corner}.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                str(TIMING_SCRIPT)], log, corner_env, work)

    return read_timing_log(log.read_text(errors="replace"), corner)


def read_timing_log(text, corner):
    unannotated = re.findall(r"^Found (\d+) (?:partially )?unannotated drivers", text, re.M)
    if len(unannotated) != 2 or any(int(count) for count in unannotated):
        raise FlowError(f"at {corner}, the routed parasitics do not cover every driver")

    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"the {corner} timing log has {len(values)} lines of {name}")
        value = float(values[0])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} at {corner} is {values[0]}: no path was timed")
        slacks[name] = value
    return slacks


def worst(slacks, name):
    return min(corner[name] for corner in slacks)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--design", choices=sorted(DESIGNS), default=DEFAULT_DESIGN)
    args = parser.parse_args()
    if not args.run_dir:
        parser.error("give a run folder or set SIGNOFF_DIR")

    work = Path(args.run_dir).resolve()
    if (work == ROOT or ROOT in work.parents) and (ROOT / "build") not in work.parents:
        parser.error("inside the project, the run folder must lie under build/")
    work.mkdir(parents=True, exist_ok=True)

    try:
        env = flow_environment(work, args.design)
        results, log_dir = run_flow(work, env, args.design)
        violations = route_violations(log_dir)
        cells, die_area = design_size(log_dir)
        libraries = corner_libraries(work, env)
        slacks = [corner_slacks(work, results, corner, libraries[corner], env, DESIGNS[args.design][1])
                  for corner in CORNERS]
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(slacks, 'setup_slack_ns'):.3f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold_slack_ns'):.3f}")
    print(f"cells = {cells}")
    print(f"die_area_um2 = {die_area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
