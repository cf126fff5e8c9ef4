#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CONFIG = FLOW_DIR / "config.mk"
REPORT_TCL = FLOW_DIR / "report.tcl"

FLOW_MINUTES = 20
REPORT_MINUTES = 5
CORNERS = ("slow", "fast")


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def tail(path, lines=30):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return ""


def run(command, log, minutes, env, cwd):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                    timeout=minutes * 60, start_new_session=True)
        except subprocess.TimeoutExpired:
            fail(f"{command[0]} timed out after {minutes} minutes, see {log}")
    if result.returncode != 0:
        print(tail(log), file=sys.stderr)
        fail(f"{' '.join(str(word) for word in command)} exited with {result.returncode}, see {log}")


def make_variables(make, names, env, cwd):
    result = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True,
                            env=env, cwd=cwd, timeout=120)
    if result.returncode != 0:
        print(result.stderr, file=sys.stderr)
        fail("the flow's Makefile could not be read")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        fail(f"the flow gives no value for {', '.join(missing)}")
    return values


def route_violations(log_dir, reports_dir):
    log = Path(log_dir) / "5_2_route.log"
    if not log.is_file():
        fail(f"no detailed-route log {log}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        fail(f"{log} reports no violation count")
    from_log = int(counts[-1])

    # the router writes its report only when violations remain
    report = Path(reports_dir) / "5_route_drc.rpt"
    from_report = 0
    if report.is_file():
        from_report = len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"), re.M))
    return max(from_log, from_report)


def parse_report(path):
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    figures = {}
    for key in [f"{check}_{corner}" for corner in CORNERS for check in ("setup", "hold")] + [
            "antenna_nets", "cells", "core_area_um2", "die_area_um2"]:
        found = re.findall(rf"^trim_report {key} (\S+)$", text, re.M)
        if len(found) != 1:
            fail(f"{path} has {len(found)} lines for {key}")
        try:
            figures[key] = float(found[0])
        except ValueError:
            fail(f"{path} gives {key} as {found[0]!r}")
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", text)
    if len(pins) != 1:
        fail(f"{path} has {len(pins)} antenna pin counts")
    figures["antenna_pins"] = float(pins[0])
    return figures


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        fail("SIGNOFF_DIR is not set")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # make would take results left from an earlier run as up to date
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the flow's Makefile")

    # yosys-abc can hang with a long TMPDIR or with TERM unset
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    env.setdefault("TERM", "dumb")

    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    paths = make_variables(make, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "PLATFORM_DIR",
                                  "SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE"], env, work)

    start = time.monotonic()
    run(make + ["finish"], work / "flow.log", FLOW_MINUTES, env, work)
    flow_seconds = time.monotonic() - start

    results = Path(paths["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow left no {results / name}")

    report_env = dict(env,
                      TRIM_ODB=str(results / "6_final.odb"),
                      TRIM_SPEF=str(results / "6_final.spef"),
                      TRIM_SDC_FILE=paths["SDC_FILE"],
                      TRIM_ANTENNA_REPORT=str(work / "final_antennas.log"),
                      SLOW_LIB_FILES=paths["SLOW_LIB_FILES"],
                      FAST_LIB_FILES=paths["FAST_LIB_FILES"])
    report = work / "final_report.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(REPORT_TCL)],
        report, REPORT_MINUTES, report_env, work)
    figures = parse_report(report)
    drc = route_violations(paths["LOG_DIR"], paths["REPORTS_DIR"])

    antenna = int(figures["antenna_nets"]) + int(figures["antenna_pins"])
    setup = min(figures[f"setup_{corner}"] for corner in CORNERS)
    hold = min(figures[f"hold_{corner}"] for corner in CORNERS)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {drc + antenna}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_{corner}']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_{corner}']:.4f}")
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"cell_count = {int(figures['cells'])}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    print(f"flow_time_s = {flow_seconds:.0f}")


if __name__ == "__main__":
    main()
