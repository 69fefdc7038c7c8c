"""Run from the project root as `python3 tools/seq_flow.py`.

The flow works in $SIGNOFF_DIR when signoff runs it, and in build/seq_flow
otherwise.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_CONFIG = ROOT / "flow" / "alcove_seq" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "alcove_seq" / "timing.tcl"
THREADS = 2
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
FLOW_VARIABLES = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE",
                  "SLOW_LIB_FILES", "FAST_LIB_FILES", "SLOW_RCX_RULES", "FAST_RCX_RULES")

# OpenSTA prints a slack of about 1e39 ns when no path is timed.
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


# SLACK
SLACK_LINE = re.compile(r"^(?P<corner>\w+) (?P<check>setup|hold)_slack_ns = (?P<value>\S+)$",
                        re.MULTILINE)


def read_slacks(text, corner):
    """Setup and hold slack in ns from one corner's timing log."""
    slacks = {}
    for match in SLACK_LINE.finditer(text):
        if match["corner"] != corner:
            continue
        check = match["check"]
        if check in slacks:
            raise FlowError(f"{corner}: {check} slack is printed twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise FlowError(f"{corner}: {check} slack '{match['value']}' is not a number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{corner}: no {check} path was timed ({match['value']})")
        slacks[check] = value
    missing = [check for check in CHECKS if check not in slacks]
    if missing:
        raise FlowError(f"{corner}: no {' or '.join(missing)} slack in the timing log")
    return slacks


def worst_slack(slacks):
    """Smallest slack over {corner: {check: ns}}, which must hold every corner and check."""
    values = []
    for corner in CORNERS:
        for check in CHECKS:
            try:
                values.append(slacks[corner][check])
            except KeyError:
                raise FlowError(f"no {check} slack at the {corner} corner") from None
    return min(values)


# ROUTING VIOLATIONS
# The detailed router's report has one entry a violation, a "violation type:"
# line followed by indented lines that include its box.
DRC_METRIC = "detailedroute__route__drc_errors"
NUMBER = r"-?\d+(?:\.\d+)?"
DRC_BOX = re.compile(rf"bbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+")


def count_drc_entries(text):
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            entries.append([])
        elif line[0].isspace() and entries:
            entries[-1].append(line.strip())
        else:
            raise FlowError(f"DRC report line {number} is not part of an entry: {line!r}")
    for index, entry in enumerate(entries, 1):
        if not any(DRC_BOX.fullmatch(line) for line in entry):
            raise FlowError(f"DRC report entry {index} has no box")
    return len(entries)


def route_violations(metrics_path, report_path):
    """Violations after detailed routing, from the flow's metrics, checked against its report."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    count = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise FlowError(f"{metrics_path}: no count under {DRC_METRIC}")
    try:
        report = Path(report_path).read_text()
    except OSError as error:
        raise FlowError(f"DRC report unreadable: {error}") from None
    listed = count_drc_entries(report)
    if listed != count:
        raise FlowError(f"the metrics give {count} violations and the DRC report lists {listed}")
    return count


# TOOLS
def run(command, log, env=None):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    except OSError as error:
        raise FlowError(f"{command[0]}: {error}") from None
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text().splitlines()[-15:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return Path(log).read_text()


def make_command(flow_home, work, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN_CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]


def flow_variables(flow_home, work):
    text = run(make_command(flow_home, work, "-s", *(f"print-{name}" for name in FLOW_VARIABLES)),
               work / "variables.log")
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_VARIABLES:
            values[name] = value.split()
    empty = [name for name in FLOW_VARIABLES if not values.get(name)]
    if empty:
        raise FlowError(f"the flow sets no {', '.join(empty)}")
    return values


def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return Path(value)


# FLOW AND TIMING
def main():
    flow_home = environment("FLOW_HOME")
    environment("PDK_ROOT")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Make rebuilds only what is older than its inputs, so every run starts empty.
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    variables = flow_variables(flow_home, work)
    results = Path(variables["RESULTS_DIR"][0])
    reports = Path(variables["REPORTS_DIR"][0])
    logs = Path(variables["LOG_DIR"][0])

    run(make_command(flow_home, work, "route"), work / "flow.log")
    violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")

    slacks = {}
    for corner in CORNERS:
        prefix = corner.upper()
        env = dict(os.environ,
                   TIMING_CORNER=corner,
                   TIMING_LIBERTY=" ".join(variables[f"{prefix}_LIB_FILES"]),
                   TIMING_RCX_RULES=variables[f"{prefix}_RCX_RULES"][0],
                   TIMING_ODB=str(results / "5_route.odb"),
                   TIMING_SDC=variables["SDC_FILE"][0],
                   TIMING_SPEF=str(work / f"timing_{corner}.spef"))
        text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                    str(TIMING_SCRIPT)], work / f"timing_{corner}.log", env=env)
        slacks[corner] = read_slacks(text, corner)

    for corner in CORNERS:
        for check in CHECKS:
            print(f"{corner}_{check}_slack_ns = {slacks[corner][check]:.4f}")
    print(f"worst_slack_ns = {worst_slack(slacks):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
