#!/usr/bin/env python3
"""The decimator through the stock OpenROAD flow, then timing of the routed design at each corner."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW_DIR, "config.mk")
SDC = os.path.join(FLOW_DIR, "decimator.sdc")
TIMING_SCRIPT = os.path.join(FLOW_DIR, "timing.tcl")
POWER_SCRIPT = os.path.join(FLOW_DIR, "power.tcl")
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
# Clock power in power-down at the typical corner of vdig
TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
TYPICAL_VDIG = 1.8
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "slew_violations",
                  "capacitance_violations", "fanout_violations", "antenna_violations")
COUNTS = TIMING_FIGURES[2:]
FLOW_TIMEOUT_S = 3600
TIMING_TIMEOUT_S = 600


class FlowError(Exception):
    pass


def read_timing(text):
    """Figures that timing.tcl prints, each exactly once."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in TIMING_FIGURES:
            continue
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise FlowError(f"{name} is '{value}'") from error
        # OpenSTA gives an unconstrained design a slack near 1e30
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{name} is {value}")
        if name in COUNTS and (number < 0 or number != int(number)):
            raise FlowError(f"{name} is {value}, not a count")
        figures[name] = number
    missing = [name for name in TIMING_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"timing printed no {', '.join(missing)}")
    return figures


def read_power(text):
    """The current from vdig that power.tcl prints, exactly once."""
    found = [line.strip() for line in text.splitlines() if line.strip().startswith("pd_clock_ua")]
    if len(found) != 1:
        raise FlowError(f"power printed pd_clock_ua {len(found)} times")
    match = re.fullmatch(r"pd_clock_ua = (\S+)", found[0])
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise FlowError(f"power line is '{found[0]}'")
    return value


def count_drc(report):
    """Violations in the detailed router's DRC report (empty when clean)."""
    return sum(1 for line in report.splitlines() if line.startswith("violation type"))


def read_drc_metric(metrics):
    """The router's own count of DRC errors after its last iteration."""
    try:
        value = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no DRC count in the routing metrics: {error}") from error
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"DRC count in the routing metrics is {value!r}")
    return value


def summarize(corners, drc):
    """Worst setup and hold slack over the corners, and every violation counted once."""
    if not corners:
        raise FlowError("no corner was timed")
    setup = min(figures["setup_slack_ns"] for figures in corners.values())
    hold = min(figures["hold_slack_ns"] for figures in corners.values())
    electrical = max(figures["slew_violations"] + figures["capacitance_violations"]
                     + figures["fanout_violations"] for figures in corners.values())
    antenna = max(figures["antenna_violations"] for figures in corners.values())
    return setup, hold, int(drc + antenna + electrical)


def run(command, log_path, timeout, cwd, environment):
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=cwd, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{command[0]} did not finish in {timeout} s, see {log_path}") from error
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    with open(log_path) as log:
        return log.read()


def read_file(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def main():
    base = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")))
    work = os.path.join(base, "orfs")
    started = time.monotonic()
    try:
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on the path")
        flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
        if not os.path.isfile(os.path.join(flow_home, "Makefile")):
            raise FlowError(f"no OpenROAD flow in {flow_home}")
        liberty_dir = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
        for name in list(LIBERTY.values()) + [TYPICAL_LIBERTY]:
            if not os.path.isfile(os.path.join(liberty_dir, name)):
                raise FlowError(f"{name} is missing from {liberty_dir}")

        # Stale results must never stand in for this run's
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=flow_home)

        run(["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
             f"WORK_HOME={work}", "NUM_CORES=2"],
            os.path.join(base, "flow.log"), FLOW_TIMEOUT_S, work, environment)
        flow_minutes = (time.monotonic() - started) / 60

        results = os.path.join(work, "results", "sky130hd", "decimator", "base")
        reports = os.path.join(work, "reports", "sky130hd", "decimator", "base")
        logs = os.path.join(work, "logs", "sky130hd", "decimator", "base")
        drc = max(count_drc(read_file(os.path.join(reports, "5_route_drc.rpt"))),
                  read_drc_metric(read_file(os.path.join(logs, "5_2_route.json"))))

        corners = {}
        for corner, name in LIBERTY.items():
            settings = dict(environment, ODB=os.path.join(results, "6_final.odb"),
                            SPEF=os.path.join(results, "6_final.spef"), SDC=SDC,
                            LIBERTY=os.path.join(liberty_dir, name))
            output = run(["openroad", "-exit", "-no_init", TIMING_SCRIPT],
                         os.path.join(base, f"timing_{corner}.log"), TIMING_TIMEOUT_S, work, settings)
            corners[corner] = read_timing(output)
        setup, hold, violations = summarize(corners, drc)

        settings = dict(environment, ODB=os.path.join(results, "6_final.odb"),
                        SPEF=os.path.join(results, "6_final.spef"), SDC=SDC,
                        LIBERTY=os.path.join(liberty_dir, TYPICAL_LIBERTY), VDIG=str(TYPICAL_VDIG))
        output = run(["openroad", "-exit", "-no_init", POWER_SCRIPT],
                     os.path.join(base, "power.log"), TIMING_TIMEOUT_S, work, settings)
        pd_clock = read_power(output)
    except (FlowError, OSError) as error:
        print(f"flow/run.py: {error}", file=sys.stderr)
        return 1

    print(f"flow/run.py: flow {flow_minutes:.1f} min, whole run "
          f"{(time.monotonic() - started) / 60:.1f} min, {drc} DRC violations", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    print(f"pd_clock_ua = {pd_clock:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
