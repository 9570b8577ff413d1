#!/usr/bin/env python3

import math
import os
import re
import shutil
import subprocess
import sys

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
CONFIG = os.path.join(FLOW_DIR, "sequencer.mk")
SDC = os.path.join(FLOW_DIR, "sequencer.sdc")
STA_SCRIPT = os.path.join(FLOW_DIR, "sequencer_sta.tcl")
LAYOUT_SCRIPT = os.path.join(FLOW_DIR, "sequencer_layout.tcl")
CORNERS = ("slow", "fast")
CORES = 2


class FlowError(Exception):
    pass


def read_figure(text, name):
    """The value of the one line 'name = number' in a log."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{len(values)} lines '{name} = ...' in the log, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"'{name} = {values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"'{name} = {values[0]}' is not finite, so nothing was timed")
    return value


def read_count(text, name):
    value = read_figure(text, name)
    if value < 0 or value != int(value):
        raise FlowError(f"'{name} = {value}' is not a count")
    return int(value)


def read_slack(text, name):
    # OpenSTA reports a huge slack, not an error, where no path reaches a check
    value = read_figure(text, name)
    if abs(value) >= 1e6:
        raise FlowError(f"'{name} = {value}' is no path's slack, so nothing was timed")
    return value


def count_drc(report):
    """Violations in a DRC report of OpenROAD's detailed router, one 'violation type:' line each."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
    return count


def count_antennas(text):
    """Nets that break the antenna rule, from check_antennas in a log."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.MULTILINE)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", text, re.MULTILINE)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError(f"{len(nets)} net and {len(pins)} pin lines of check_antennas in the log, expected one each")
    if int(pins[0]) < int(nets[0]) or (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise FlowError(f"check_antennas gave {nets[0]} nets and {pins[0]} pins, which do not agree")
    return int(nets[0])


def worst_slack(slacks):
    """Worst of the setup and hold slack over every corner, with the corner and check that set it."""
    if not slacks:
        raise FlowError("no corner was timed")
    worst = None
    for corner, checks in slacks.items():
        for check, value in checks.items():
            if worst is None or value < worst[0]:
                worst = (value, corner, check)
    return worst


def run(command, log, folder, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment, text=True)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"{command[0]} exit {result.returncode}, see {log}\n{tail}")
    return text


def flow_variables(folder, names):
    command = ["make", "-s", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"] + [f"print-{name}" for name in names]
    text = run(command, os.path.join(folder, "variables.log"), folder)
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: (.*)$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].strip():
            raise FlowError(f"the flow gives no {name}")
        values[name] = found[0].split()
    return values


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set, so there is no run folder")
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")

    # stock flow
    work = os.path.join(folder, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    run(["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"], os.path.join(folder, "flow.log"), work)

    variables = flow_variables(work, ["RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = variables["RESULTS_DIR"][0]
    netlist = os.path.join(results, "6_final.v")
    for path in (netlist, os.path.join(results, "6_final.spef"), os.path.join(results, "6_final.odb")):
        if not os.path.isfile(path):
            raise FlowError(f"the flow wrote no {path}")

    # timing, one corner at a time
    slacks = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"]
        if len(libraries) != 1:
            raise FlowError(f"{corner} corner has {len(libraries)} Liberty files, expected one")
        environment = dict(os.environ, STA_LIBERTY=libraries[0], STA_NETLIST=netlist,
                           STA_SPEF=os.path.join(results, "6_final.spef"), STA_SDC=SDC)
        text = run(["sta", "-no_init", "-no_splash", "-exit", STA_SCRIPT],
                   os.path.join(folder, f"sta_{corner}.log"), folder, environment)
        if read_count(text, "registers") == 0:
            raise FlowError(f"{corner} corner: the netlist has no register")
        slacks[corner] = {"setup": read_slack(text, "setup_slack_ns"), "hold": read_slack(text, "hold_slack_ns")}

    # layout checks on the final database
    reports = os.path.join(folder, "layout")
    os.makedirs(reports, exist_ok=True)
    environment = dict(os.environ, LAYOUT_ODB=os.path.join(results, "6_final.odb"), LAYOUT_REPORTS=reports)
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), LAYOUT_SCRIPT],
               os.path.join(folder, "layout.log"), folder, environment)
    drc_report = os.path.join(reports, "drc.rpt")
    if not os.path.isfile(drc_report):
        raise FlowError(f"check_drc wrote no {drc_report}")
    with open(drc_report) as handle:
        drc = count_drc(handle.read())
    antennas = count_antennas(text)
    unrouted = read_count(text, "unrouted_nets")
    if read_count(text, "routed_nets") == 0:
        raise FlowError("the final database has no routed signal net")

    for corner, checks in slacks.items():
        print(f"{corner} corner: setup slack {checks['setup']:.3f} ns, hold slack {checks['hold']:.3f} ns")
    print(f"DRC violations {drc}, antenna nets {antennas}, unrouted nets {unrouted}")
    value, corner, check = worst_slack(slacks)
    print(f"worst slack: {check} at the {corner} corner")
    print(f"slack_ns = {value:.4f}")
    print(f"violations = {drc + antennas + unrouted}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        sys.exit(1)
