#!/usr/bin/env python3
import math
import os
import re
import shutil
import signal
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN_DIR = os.path.join(ROOT, "flow", "orcvi_tap")
CONFIG = os.path.join(DESIGN_DIR, "config.mk")
SDC = os.path.join(DESIGN_DIR, "constraint.sdc")
STA_SCRIPT = os.path.join(DESIGN_DIR, "sta.tcl")

# Extraction rules of the kit for each flow corner, worst RC with the slow cells
RCX_RULES = {"slow": "max", "fast": "min"}

FLOW_TIMEOUT_S = 1200
STA_TIMEOUT_S = 300
THREADS = 2

STA_SECTIONS = ["slack", "setup check", "paths", "late derated", "early derated",
                "late plain", "early plain", "end"]


class FlowError(Exception):
    pass


# RUNNING

def run(command, log_path, timeout, env=None):
    """Run a command into its log; a failure or a time-out raises."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=env,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log_path}") from None
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log_path}")


def flow_variables(make, names):
    """Values of the flow's make variables for this design."""
    command = make + ["-s"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"no report {path}")
    with open(path) as handle:
        return handle.read()


# ROUTING REPORT

def route_violations(report, log):
    """Violations in the detailed router's final report, checked against its log."""
    count = 0
    expect = "type"
    for number, line in enumerate(report.splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:") and expect in ("type", "any"):
            count += 1
            expect = "srcs"
        elif text.startswith("srcs:") and expect == "srcs":
            expect = "bbox"
        elif re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", text) and expect in ("srcs", "bbox"):
            expect = "any"
        elif text.startswith("congestion information:") and expect == "any":
            continue
        else:
            raise FlowError(f"router report line {number} is not understood: {text!r}")
    if expect not in ("type", "any"):
        raise FlowError("the router report ends inside a violation")
    if "Complete detail routing" not in log:
        raise FlowError("the router log does not show a completed detailed route")
    finals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not finals:
        raise FlowError("the router log gives no violation count")
    if int(finals[-1]) != count:
        raise FlowError(f"the router report lists {count} violations and its log {finals[-1]}")
    return count


# TIMING REPORT

def sections(text):
    """Parts of the timing log after each '== NAME' line; every expected one must be there."""
    parts = {}
    name = None
    for line in text.splitlines():
        match = re.match(r"== (.+)$", line)
        if match:
            name = match.group(1).strip()
            if name in parts:
                raise FlowError(f"timing section {name!r} appears twice")
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    missing = [name for name in STA_SECTIONS if name not in parts]
    if missing:
        raise FlowError(f"timing log lacks {', '.join(missing)}")
    return {name: "\n".join(lines) for name, lines in parts.items()}


def worst_slacks(text):
    """Worst max (setup, recovery, output) and min (hold, removal, output) slack in ns."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.match(r"worst slack (max|min) (\S+)$", line.strip())
        if not match:
            raise FlowError(f"slack line not understood: {line!r}")
        kind, value = match.groups()
        if kind in slacks:
            raise FlowError(f"two worst {kind} slacks")
        slacks[kind] = finite(value, f"worst {kind} slack")
    if set(slacks) != {"max", "min"}:
        raise FlowError("the worst max and min slacks are not both given")
    return slacks["max"], slacks["min"]


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} {text!r} is no number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def arrival_path(text):
    """Pins of the one reported path up to its arrival time, as (pin, edge, delay in ns, cell)."""
    if text.count("Startpoint:") != 1:
        raise FlowError("the derate report does not hold exactly one path")
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.split() == ["Delay", "Time", "Description"]), None)
    if start is None:
        raise FlowError("the derate report has no Delay and Time columns")
    points = []
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields or set(line.strip()) == {"-"}:
            continue
        if fields[-3:] == ["data", "arrival", "time"]:
            break
        if len(fields) < 4:
            raise FlowError(f"derate report line not understood: {line!r}")
        if "external" in fields:
            raise FlowError("the derate path must start at a register, not at an input")
        if fields[2] == "clock":
            continue
        if fields[2] not in ("^", "v") or len(fields) != 5:
            raise FlowError(f"derate report line not understood: {line!r}")
        points.append((fields[3], fields[2], finite(fields[0], f"delay at {fields[3]}"), fields[4]))
    else:
        raise FlowError("the derate report gives no arrival time")
    if len(points) < 3:
        raise FlowError("the derate report path has fewer than three pins")
    return points


def delay_sums(points):
    """Cell and net delay along a path from the clock port, whose outside driver counts as neither."""
    if points[0][3] != "(in)":
        raise FlowError(f"the derate path starts at {points[0][0]}, not at the clock port")
    cell = 0.0
    net = 0.0
    previous = None
    for pin, _, delay, _ in points[1:]:
        instance = pin.rpartition("/")[0] if "/" in pin else None
        if instance is not None and instance == previous:
            cell += delay
        else:
            net += delay
        previous = instance
    return cell, net


def applied_derate(derated_text, plain_text, late):
    """Derate in percent that the timer applied to cells and to nets on one path."""
    derated = arrival_path(derated_text)
    plain = arrival_path(plain_text)
    if [point[:2] for point in derated] != [point[:2] for point in plain]:
        raise FlowError("the paths reported with and without the derate differ")
    derate = {}
    for kind, with_derate, without in zip(("cell", "net"), delay_sums(derated), delay_sums(plain)):
        if without <= 0:
            raise FlowError(f"the path has no {kind} delay to read a derate from")
        ratio = with_derate / without
        derate[kind] = 100.0 * (ratio - 1.0 if late else 1.0 - ratio)
    return derate


def corner_figures(log):
    """Setup and hold slack, and the derates applied, from one corner's timing log."""
    parts = sections(log)
    if parts["setup check"].strip():
        raise FlowError(f"check_setup reports: {parts['setup check'].strip()}")
    setup, hold = worst_slacks(parts["slack"])
    derates = {}
    for side, late in (("late", True), ("early", False)):
        applied = applied_derate(parts[f"{side} derated"], parts[f"{side} plain"], late)
        for kind, value in applied.items():
            derates[f"{side} {kind}"] = value
    return setup, hold, derates


def smallest(values):
    values = list(values)
    if not values:
        raise FlowError("no value to choose from")
    return min(values)


# FLOW

def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    run_dir = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    work = os.path.join(run_dir, "orfs")

    # Stale results would let make skip steps, so every run starts from an empty folder.
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]

    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    variables = flow_variables(make, names)
    corners = variables["CORNERS"].split()
    if sorted(corners) != sorted(RCX_RULES):
        raise FlowError(f"the flow's corners {corners} are not {sorted(RCX_RULES)}")
    libraries = flow_variables(make, [f"{corner.upper()}_LIB_FILES" for corner in corners])

    print("flow: synthesis to detailed route", file=sys.stderr, flush=True)
    run(make + ["route"], os.path.join(run_dir, "flow.log"), FLOW_TIMEOUT_S)

    results = variables["RESULTS_DIR"]
    violations = route_violations(read_text(os.path.join(variables["REPORTS_DIR"], "5_route_drc.rpt")),
                                  read_text(os.path.join(variables["LOG_DIR"], "5_2_route.log")))
    odb = os.path.join(results, "5_route.odb")
    if not os.path.isfile(odb):
        raise FlowError(f"no routed database {odb}")

    figures = {}
    derates = []
    for corner in ("slow", "fast"):
        library = libraries[f"{corner.upper()}_LIB_FILES"].split()
        if len(library) != 1 or not os.path.isfile(library[0]):
            raise FlowError(f"the {corner} corner needs one Liberty file, not {library}")
        rules = os.path.join(pdk_root, "sky130A", "libs.tech", "openlane",
                             f"rules.openrcx.sky130A.{RCX_RULES[corner]}.calibre")
        if not os.path.isfile(rules):
            raise FlowError(f"no extraction rules {rules}")
        env = dict(os.environ, FLOW_ODB=odb, FLOW_LIBERTY=library[0], FLOW_SDC=SDC, FLOW_RCX=rules,
                   FLOW_SPEF=os.path.join(run_dir, f"orcvi_tap_{corner}.spef"))
        log_path = os.path.join(run_dir, f"sta_{corner}.log")
        print(f"flow: timing at the {corner} corner", file=sys.stderr, flush=True)
        run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", STA_SCRIPT], log_path, STA_TIMEOUT_S, env)
        log = read_text(log_path)
        trouble = [line for line in log.splitlines() if re.match(r"\s*(\[ERROR|\[WARNING STA|Error)", line)]
        if trouble:
            raise FlowError(f"{corner} timing: {trouble[0]}")
        setup, hold, applied = corner_figures(log)
        for name, value in sorted(applied.items()):
            print(f"flow: {corner} {name} derate {value:.3f}%", file=sys.stderr)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        derates.extend(applied.values())

    # FIGURES
    print(f"setup_slack_slow_ns = {figures['setup_slack_slow_ns']:.4f}")
    print(f"hold_slack_slow_ns = {figures['hold_slack_slow_ns']:.4f}")
    print(f"setup_slack_fast_ns = {figures['setup_slack_fast_ns']:.4f}")
    print(f"hold_slack_fast_ns = {figures['hold_slack_fast_ns']:.4f}")
    print(f"route_violations = {violations}")
    # Give the derate to 0.1%. Net delays here are below a picosecond on arrivals near a
    # nanosecond, and the timer's single-precision arrivals resolve their derate to a few
    # hundredths of a percent.
    print(f"derate_pct = {smallest(derates):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
