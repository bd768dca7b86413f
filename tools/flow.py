#!/usr/bin/env python3
"""Counter flow bench"""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "freq_counter.sdc"
REPORT_TCL = ROOT / "flow" / "report.tcl"
WORK = ROOT / "build" / "flow"
FIGURES = WORK / "figures.txt"
RESULT_DIR = WORK / "results" / "ihp-sg13g2" / "freq_counter" / "base"
LOG_DIR = WORK / "logs" / "ihp-sg13g2" / "freq_counter" / "base"

STAGES = ("synth", "floorplan", "place", "cts", "route")
CORNERS = ("slow", "fast")
CORES = 2
TIMEOUT_S = 20 * 60

REPORT_KEYS = ["cells", "core_area_um2", "cell_area_um2", "antenna_nets"] + [
    f"{check}_slack_{corner}_ns" for check in ("setup", "hold") for corner in CORNERS]


class FlowError(Exception):
    pass


def log(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def parse_figures(text, keys=REPORT_KEYS):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"figure {name} is reported twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"figure {name} is not a number: {value}") from None
        # OpenSTA gives an unconstrained slack as about 1e30
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"figure {name} is out of range: {value}")
        figures[name] = number
    missing = [key for key in keys if key not in figures]
    if missing:
        raise FlowError(f"report lacks {', '.join(missing)}")
    return figures


def route_drc_count(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or count < 0:
        raise FlowError("route metrics lack detailedroute__route__drc_errors")
    return count


def summarise(figures, drc_count):
    return {
        "route_violations": drc_count + int(figures["antenna_nets"]),
        "setup_slack_ns": min(figures[f"setup_slack_{corner}_ns"] for corner in CORNERS),
        "hold_slack_ns": min(figures[f"hold_slack_{corner}_ns"] for corner in CORNERS),
    }


def make(target, deadline, extra=(), env=None):
    flow_home = os.environ.get("FLOW_HOME", "")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", target, *extra]
    log_path = WORK / f"make_{target}.log"
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise FlowError(f"no time left for {target}")

    # Run in its own process group, so a time-out ends make and every tool under it
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(command, stdout=log_file, stderr=subprocess.STDOUT,
                                   env=env, start_new_session=True)
        try:
            code = process.wait(timeout=remaining)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"{target} timed out after {TIMEOUT_S / 60:.0f} minutes in all") from None
    if code != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"make {target} exited with {code} (log {log_path.relative_to(ROOT)})")


def check_tools():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for path in (CONFIG, SDC, REPORT_TCL, ROOT / "rtl" / "freq_counter.sv"):
        if not path.is_file():
            raise FlowError(f"{path.relative_to(ROOT)} is missing")


def run():
    check_tools()
    start = time.monotonic()
    deadline = start + TIMEOUT_S

    # Start from an empty work area
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Run the flow stage by stage
    for stage in STAGES:
        log(f"running {stage}")
        make(stage, deadline)
        log(f"{stage} done at {time.monotonic() - start:.0f} s")

    # Time and measure the routed block
    log("extracting and timing the routed block")
    env = dict(os.environ, FLOW_SDC=str(SDC), FLOW_FIGURES=str(FIGURES))
    make("run", deadline, extra=(f"RUN_SCRIPT={REPORT_TCL}",), env=env)
    if not FIGURES.is_file():
        raise FlowError(f"the report wrote no {FIGURES.relative_to(ROOT)}")
    figures = parse_figures(FIGURES.read_text())

    metrics = LOG_DIR / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"{metrics.relative_to(ROOT)} is missing")
    drc_count = route_drc_count(metrics.read_text())

    # Report the details, then the figures
    for name, value in figures.items():
        log(f"{name} = {value:g}")
    log(f"route_drc_errors = {drc_count}")
    log(f"flow time {time.monotonic() - start:.0f} s")
    for name, value in summarise(figures, drc_count).items():
        print(f"{name} = {value:g}", flush=True)


def main():
    try:
        run()
    except (FlowError, OSError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
