#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "xo26_selftest"
CORNERS = ("slow", "fast")
CLOCKS = ("clk_xo", "ref_clk")
CORES = 2


class FlowError(Exception):
    pass


# route reports

def count_route_drc(text):
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line[0].isspace() and count):
            raise FlowError(f"route DRC report, line {number} unread: {line!r}")
    return count


def count_antenna_nets(text):
    nets = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if re.fullmatch(r"Net: \S+", line.rstrip()):
            nets.append(0)
        elif not (line[0].isspace() and nets):
            raise FlowError(f"antenna report, line {number} unread: {line!r}")
        elif line.rstrip().endswith("(VIOLATED)"):
            nets[-1] += 1
    if not all(nets):
        raise FlowError("antenna report lists a net without a violation")
    return len(nets)


def read_metric(metrics, key, name):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{name} has no number under {key}")
    return value


def route_violations(route_drc, antenna, route_metrics):
    drc = count_route_drc(route_drc)
    nets = count_antenna_nets(antenna)

    # both reports are empty on a clean route, and an empty file can't tell a clean route from
    # one that was never checked, so each count must equal the one in the router's metrics
    drc_logged = read_metric(route_metrics, "detailedroute__route__drc_errors", "route metrics")
    nets_logged = read_metric(route_metrics, "detailedroute__antenna__violating__nets", "route metrics")
    if drc != drc_logged:
        raise FlowError(f"route DRC report lists {drc} violations, the router counted {drc_logged}")
    if nets != nets_logged:
        raise FlowError(f"antenna report lists {nets} nets, the router counted {nets_logged}")
    return drc + nets


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} unread: {error}")


def layout_figures(reports, logs):
    # violations are the detailed router's DRC markers after its last iteration plus the nets
    # that fail the antenna check after routing
    violations = route_violations(read_text(reports / "5_route_drc.rpt"),
                                  read_text(reports / "drt_antennas.log"),
                                  read_json(logs / "5_2_route.json"))
    final = read_json(logs / "6_report.json")
    return {
        "violations": violations,
        "area_um2": read_metric(final, "finish__design__die__area", "final metrics"),
        "cells": read_metric(final, "finish__design__instance__count__stdcell", "final metrics"),
    }


# timing reports

SLACK = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*")
GROUP = re.compile(r"Path Group: (\S+)")
MARK = re.compile(r"section (\w+)")


def split_sections(text):
    sections = {}
    name = None
    for line in text.splitlines():
        mark = MARK.fullmatch(line.strip())
        if mark:
            name = mark.group(1)
            if name in sections:
                raise FlowError(f"STA log has section {name} twice")
            sections[name] = []
        elif name:
            sections[name].append(line)
    return sections


def worst_path_slack(lines, check):
    if any("No paths found" in line for line in lines):
        raise FlowError(f"STA found no {check} paths")
    groups = set()
    slacks = []
    for line in lines:
        group = GROUP.match(line.strip())
        if group:
            groups.add(group.group(1))
        elif "slack" in line:
            match = SLACK.fullmatch(line)
            if not match:
                raise FlowError(f"{check} slack line unread: {line!r}")
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"{check} slack {value} is marked {match.group(2)}")
            slacks.append(value)
    if not slacks:
        raise FlowError(f"STA reported no {check} slack")
    missing = [clock for clock in CLOCKS if clock not in groups]
    if missing:
        raise FlowError(f"no {check} path of {', '.join(missing)}")
    return min(slacks)


def parse_sta(text):
    for line in text.splitlines():
        if line.startswith(("Warning", "Error")):
            raise FlowError(f"STA: {line.strip()}")
    sections = split_sections(text)
    for name in ("annotation", "setup", "hold", "end"):
        if name not in sections:
            raise FlowError(f"STA log has no section {name}")
    counts = [line.strip() for line in sections["annotation"] if line.strip()]
    match = re.fullmatch(r"unannotated nets (\d+)", counts[0]) if len(counts) == 1 else None
    if not match:
        raise FlowError(f"STA annotation section unread: {counts!r}")
    if int(match.group(1)):
        raise FlowError(f"{match.group(1)} loaded nets have no parasitics")
    return worst_path_slack(sections["setup"], "setup"), worst_path_slack(sections["hold"], "hold")


def worst(slacks):
    if sorted(slacks) != sorted(CORNERS):
        raise FlowError(f"timed corners {sorted(slacks)}, expected {list(CORNERS)}")
    return min(slacks.values())


# stock flow

def flow_environment():
    """The environment for the flow's make, without the settings of a make that runs this script.

    Under make test, MAKEFLAGS and MAKELEVEL reach the flow's own make, which then skipped its
    floorplan rules.
    """
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES))
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKEFILES"):
        environment.pop(name, None)
    return environment


def flow_variables(work, names):
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=work, env=flow_environment(), capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"the flow's variables could not be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # the flow's own log stays out of stdout, where lines such as 'Number of violations = 39'
    # from early router iterations would read as figures
    environment = flow_environment()
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the stock flow failed (exit {result.returncode}), see {work / 'flow.log'}")


STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "section annotation"
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set unannotated 0
foreach line [split $annotation "\\n"] {{
  set name [string trim $line]
  if {{$name eq "" || [string match "Found *" $name]}} {{ continue }}
  if {{[string first / $name] < 0}} {{ incr unannotated; continue }}
  # a driver with no load needs no parasitics, such as the tree's dummy loads and a tie cell's spare output
  set net [[get_pins $name] net]
  if {{$net eq "NULL"}} {{ continue }}
  if {{[llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1}} {{
    incr unannotated
  }}
}}
puts "unannotated nets $unannotated"

puts "section setup"
report_checks -path_delay max -digits 4
puts "section hold"
report_checks -path_delay min -digits 4
puts "section end"
"""


def run_sta(work, corner, liberty, results):
    script = work / f"sta_{corner}.tcl"
    log = work / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=results / "6_final.v", design=DESIGN,
                                        sdc=SDC, spef=results / "6_final.spef"))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            cwd=work, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise FlowError(f"STA at {corner} failed (exit {result.returncode}), see {log}")
    return result.stdout + result.stderr


def main():
    if "SIGNOFF_DIR" not in os.environ or "FLOW_HOME" not in os.environ:
        raise FlowError("SIGNOFF_DIR and FLOW_HOME must be set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # corners and folders
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(work, names)
    liberty = {}
    for corner in CORNERS:
        files = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(files) != 1 or not Path(files[0]).is_file():
            raise FlowError(f"{corner} Liberty is not one readable file: {files}")
        liberty[corner] = files[0]
    results = Path(variables["RESULTS_DIR"])

    run_flow(work)

    # layout
    for name, value in layout_figures(Path(variables["REPORTS_DIR"]), Path(variables["LOG_DIR"])).items():
        print(f"{name} = {value}")

    # timing, one corner loaded at a time
    for path in (results / "6_final.v", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    setup = {}
    hold = {}
    for corner in CORNERS:
        setup[corner], hold[corner] = parse_sta(run_sta(work, corner, liberty[corner], results))
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
