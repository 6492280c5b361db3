#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGES = ("logs", "objects", "reports", "results")
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"

# setup at the slow end of the supply range with the wiring at +10%, hold at the fast end with -10%
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "max", 1.1),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "min", 0.9),
}

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class FlowError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# report parsing

def worst_slack(report):
    slacks = []
    for line in report.splitlines():
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"slack sign disagrees with its verdict: {line.strip()}")
        slacks.append(value)
    if not slacks:
        raise FlowError("no slack in the timing report")
    return min(slacks)


def router_violations(drc_report, route_log):
    # the report is empty when the router ends clean, so its count is held to the log's last one
    counts = ROUTER_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    final = int(counts[-1])
    listed = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type:"))
    boxes = sum(1 for line in drc_report.splitlines() if line.strip().startswith("bbox"))
    if listed != boxes or listed != final:
        raise FlowError(f"router report lists {listed} violations with {boxes} boxes, its log {final}")
    return final


def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise FlowError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"unreadable {name}: {text}") from None
        if not math.isfinite(value):
            raise FlowError(f"{name} is not finite: {text}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"missing figures: {', '.join(missing)}")
    return found


def count(value, name):
    if value != int(value) or value < 0:
        raise FlowError(f"{name} is not a count: {value}")
    return int(value)


# tool runs

def run(command, log_path, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed with {result.returncode}, see {log_path}:\n" + "\n".join(tail))


def environment(cores):
    env = os.environ.copy()
    env.setdefault("PDK_ROOT", "/opt/pdk")
    # keep the calling make's flags and variables out of the flow's own make
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    flow_home = env.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    env["NUM_CORES"] = str(cores)
    return env


def run_flow(env, cores):
    for stage in STAGES:
        shutil.rmtree(WORK / stage, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    run(["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={WORK}",
         f"NUM_CORES={cores}", "finish"], WORK / "make.log", env)


def sign_off(env):
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    checks = WORK / "signoff"
    shutil.rmtree(checks, ignore_errors=True)
    checks.mkdir(parents=True)

    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"missing routed design {odb}")
    library = Path(env["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    openroad = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1"]

    env = dict(env, FLOW_ODB=str(odb), FLOW_SDC=str(FLOW_DIR / "sequencer.sdc"),
               RCX_RULES=str(Path(env["FLOW_HOME"]) / "platforms" / PLATFORM / "rcx_patterns.rules"),
               ANTENNA_REPORT=str(checks / "antenna.rpt"))

    # layout
    run(openroad + [str(FLOW_DIR / "layout_checks.tcl")], checks / "layout.log", env)
    layout = figures(read_report(checks / "layout.log"),
                     ("antenna_nets", "unrouted_nets", "cells", "cell_area_um2", "die_area_um2"))
    drc = router_violations(read_report(reports / "5_route_drc.rpt"), read_report(logs / "5_2_route.log"))
    violations = drc + count(layout["antenna_nets"], "antenna_nets") + count(layout["unrouted_nets"], "unrouted_nets")

    # each corner in a session of its own
    slack = {}
    for corner, (liberty, delay, scale) in CORNERS.items():
        corner_env = dict(env, CORNER_LIB=str(library / liberty), RC_SCALE=str(scale), PATH_DELAY=delay,
                          CORNER_SPEF=str(checks / f"{corner}.spef"), CORNER_REPORT=str(checks / f"{corner}.rpt"))
        (checks / f"{corner}.rpt").unlink(missing_ok=True)
        run(openroad + [str(FLOW_DIR / "corner_timing.tcl")], checks / f"{corner}.log", corner_env)
        slack[corner] = worst_slack(read_report(checks / f"{corner}.rpt"))

    return {
        "violations": violations,
        "drc_violations": drc,
        "antenna_nets": count(layout["antenna_nets"], "antenna_nets"),
        "unrouted_nets": count(layout["unrouted_nets"], "unrouted_nets"),
        "setup_slack_ns": slack["slow"],
        "hold_slack_ns": slack["fast"],
        "cells": count(layout["cells"], "cells"),
        "cell_area_um2": layout["cell_area_um2"],
        "die_area_um2": layout["die_area_um2"],
    }


def main():
    parser = argparse.ArgumentParser(description="sequencer through the stock OpenROAD flow, timed at both corners")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--checks-only", action="store_true", help="time and check the last routed design again")
    args = parser.parse_args()

    try:
        env = environment(args.cores)
        if not args.checks_only:
            run_flow(env, args.cores)
        result = sign_off(env)
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
