#!/usr/bin/env python3
"""Controller place-and-route testbench."""

import math
import os
import re
import shutil
import subprocess
import sys

from command_bench import run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLATFORM = "ihp-sg13g2"
DESIGN = "hears_control"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TOOLS = ["make", "yosys", "openroad", "klayout"]
CORES = 2

ROUTE_VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"Found (\d+) net violations\.")
UNROUTED_NETS = re.compile(r"^unrouted nets: (\d+)\s*$", re.MULTILINE)


def read(path):
    """Text of a report or log; a missing file fails."""
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def last_count(pattern, text, what):
    """The last count that pattern finds in text."""
    counts = pattern.findall(text)
    if not counts:
        raise ValueError(f"no {what} found")
    return int(counts[-1])


def route_drc(log, report):
    """Routing DRC violations: the router's last count, or the DRC report's entries where more."""
    return max(last_count(ROUTE_VIOLATIONS, log, "router violation count"), len(DRC_ENTRY.findall(report)))


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    return last_count(ANTENNA_NETS, text, "antenna net count")


def unrouted_nets(text):
    """Signal nets without wires, as the checks script counts them."""
    return last_count(UNROUTED_NETS, text, "unrouted net count")


def violations(route_log, drc_report, checks):
    """Routing DRC violations, antenna nets and unrouted nets."""
    return route_drc(route_log, drc_report), antenna_violations(checks), unrouted_nets(checks)


def worst_slack(text, check):
    """Worst setup (max) or hold (min) slack in ns, from report_worst_slack."""
    found = re.findall(rf"^worst slack {check} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} worst {check} slack lines in the report")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"worst {check} slack is {found[0]}, so no path is timed")
    return value


def worst(slacks):
    """Smallest slack of the corners, with its sign."""
    if not slacks:
        raise ValueError("no corner was timed")
    return min(slacks.values())


def openroad(script, name, folder, env):
    """Run one OpenROAD script in folder and return its log; a non-zero exit fails."""
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", os.path.join(ROOT, "benches", script)],
                            cwd=folder, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="utf-8") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: openroad exited with {result.returncode}")
    return text


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    flow_home = os.environ["FLOW_HOME"]
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise RuntimeError(f"missing tools: {' '.join(missing)}")

    # clear the flow's folders under the run folder
    work = os.path.join(folder, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    env = dict(os.environ, WORK_HOME=work, TMPDIR="/tmp", NUM_CORES=str(CORES))
    config = os.path.join(ROOT, "flow", "config.mk")

    # run the stock flow one stage at a time
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        log_path = os.path.join(folder, f"flow_{stage}.log")
        with open(log_path, "w", encoding="utf-8") as log:
            result = subprocess.run(["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={config}",
                                     stage], cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
        if result.returncode != 0:
            raise RuntimeError(f"flow stage {stage} exited with {result.returncode} (log {log_path})")

    # check that the flow wrote its layout
    variant = os.path.join(PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", variant)
    for name in ("6_final.gds", "6_final.odb", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise RuntimeError(f"the flow wrote no {name}")
    print(f"flow: routed layout in {os.path.join(results, '6_final.gds')}", flush=True)

    # count DRC, antenna and unrouted-net violations
    print("flow: checking antennas and unrouted nets", flush=True)
    checks = openroad("flow_checks.tcl", "flow_checks", folder,
                      dict(env, FLOW_ODB=os.path.join(results, "6_final.odb"),
                           FLOW_ANTENNA_REPORT=os.path.join(folder, "antennas.rpt")))
    drc, antennas, unrouted = violations(read(os.path.join(work, "logs", variant, "5_2_route.log")),
                                         read(os.path.join(work, "reports", variant, "5_route_drc.rpt")), checks)
    print(f"flow: {drc} routing DRC violations, {antennas} antenna nets, {unrouted} unrouted nets", flush=True)

    # time each corner alone
    setup, hold = {}, {}
    for corner, liberty in LIBERTY.items():
        print(f"flow: timing at the {corner} corner", flush=True)
        report = openroad("flow_timing.tcl", f"flow_timing_{corner}", folder,
                          dict(env, FLOW_ODB=os.path.join(results, "6_final.odb"),
                               FLOW_SPEF=os.path.join(results, "6_final.spef"),
                               FLOW_SDC=os.path.join(ROOT, "flow", "hears_control.sdc"),
                               FLOW_LIBERTY=os.path.join(flow_home, "platforms", PLATFORM, "lib", liberty)))
        setup[corner] = worst_slack(report, "max")
        hold[corner] = worst_slack(report, "min")
        print(f"flow: {corner} corner setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns",
              flush=True)

    print(f"violations = {drc + antennas + unrouted}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run("flow_bench", main))
