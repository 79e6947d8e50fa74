#------------------------------------------------------------------------------
# run.py
# Stock OpenROAD flow of nanobias_ctrl and its figures
#------------------------------------------------------------------------------
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "nanobias_ctrl" / "config.mk"
DEFAULT_RUN = ROOT / "build" / "flow"

PLATFORM = "sky130hd"
DESIGN = "nanobias_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# The corner report rounds to 0.1 ps and the flow's metrics do not
AGREEMENT_NS = 0.001

# A corner without a constrained path reads as OpenSTA's infinity, 1e30 s
NO_PATH_NS = 1e6

LOG_TAIL = 30


class FlowError(Exception):
    """The flow failed or a report is missing or unread."""


#------------------------------------------------------------------------------
# Report parsing
#------------------------------------------------------------------------------

def parse_slack(text):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"slack {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"slack {text!r} is not finite")
    if abs(value) >= NO_PATH_NS:
        raise FlowError(f"slack {text} ns means that no path is constrained")
    return value


def parse_corner_slack(text):
    """Slack of each corner and check from 6_corner_slack.rpt, in ns."""
    slacks = {}
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "check", "slack_ns"]:
        raise FlowError("corner slack report has no header")

    for fields in lines[1:]:
        if len(fields) != 3:
            raise FlowError(f"corner slack line {' '.join(fields)!r} has {len(fields)} fields")
        corner, check, value = fields
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"corner slack line names {corner} {check}")
        if (corner, check) in slacks:
            raise FlowError(f"corner slack report gives {corner} {check} twice")
        slacks[corner, check] = parse_slack(value)

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner slack report lacks {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def parse_metrics(text, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{name} holds no metrics")
    return metrics


def metric(metrics, key):
    value = metrics.get(key)
    if value is None:
        raise FlowError(f"metric {key} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} = {value!r} is not a number")
    return value


def count(metrics, key):
    value = metric(metrics, key)
    if value < 0 or value != int(value):
        raise FlowError(f"metric {key} = {value!r} is not a count")
    return int(value)


def check_agreement(slacks, final, check):
    """The worst corner must be the slack that the flow itself reports."""
    ours = worst_slack(slacks, check)
    flows = metric(final, f"finish__timing__{check}__ws")
    if abs(ours - flows) > AGREEMENT_NS:
        raise FlowError(f"worst {check} slack {ours} ns of the corners differs from the flow's {flows} ns")
    return ours


def count_violations(route, final):
    """Detailed-routing DRC and antenna violations, then slew, load and fanout."""
    keys_route = ("detailedroute__route__drc_errors",
                  "detailedroute__antenna__violating__nets")
    keys_final = ("finish__timing__drv__max_slew",
                  "finish__timing__drv__max_cap",
                  "finish__timing__drv__max_fanout")
    return (sum(count(route, key) for key in keys_route)
            + sum(count(final, key) for key in keys_final))


#------------------------------------------------------------------------------
# Run folder
#------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def figures(run):
    """The three figures of a finished run.

    Reads reports/.../6_corner_slack.rpt (written by corner_slack.tcl in the
    final report), logs/.../5_2_route.json (detailed routing and its antenna
    check) and logs/.../6_report.json (the final report's timing and DRV).
    """
    tail = Path(PLATFORM) / DESIGN / VARIANT
    reports = Path(run) / "reports" / tail
    logs = Path(run) / "logs" / tail

    slacks = parse_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    route = parse_metrics(read_text(logs / "5_2_route.json"), "5_2_route.json")
    final = parse_metrics(read_text(logs / "6_report.json"), "6_report.json")

    return {
        "setup_slack_ns": check_agreement(slacks, final, "setup"),
        "hold_slack_ns": check_agreement(slacks, final, "hold"),
        "violations": count_violations(route, final),
    }


def format_figures(values):
    return "\n".join([
        f"setup_slack_ns = {values['setup_slack_ns']:.4f}",
        f"hold_slack_ns = {values['hold_slack_ns']:.4f}",
        f"violations = {values['violations']:d}",
    ])


def run_flow(run):
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = Path(flow_home) / "Makefile"
    if not flow_home or not makefile.is_file():
        raise FlowError(f"FLOW_HOME {flow_home!r} holds no flow Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")

    # Start clean, because the flow's make would keep stale stages
    run.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(run / folder, ignore_errors=True)

    # Run from the run folder, so that stray files stay out of FLOW_HOME. A
    # calling make's flags and variables are dropped, so the flow runs alike
    # from a make target and from signoff.
    log = run / "flow.log"
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run}"]
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=run, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = read_text(log).splitlines()[-LOG_TAIL:]
        raise FlowError(f"flow exited with {result.returncode}, see {log}:\n" + "\n".join(lines))


def main():
    run = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_RUN).resolve()
    try:
        run_flow(run)
        values = figures(run)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(format_figures(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
