#!/usr/bin/env python3
"""Run the stock OpenROAD flow on the sequencer and print its slack and violation figures.

violations is the detailed router's DRC count in the final routing. Timing and electrical
violations are printed apart. Exits 1 when a tool, a report or a report section is missing or the
flow fails."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "seq" / "config.mk"
DEFAULT_OUT = ROOT / "build" / "seq_flow"
SIGNOFF_OUT = "flow"  # under $SIGNOFF_DIR
PLATFORM = "ihp-sg13g2"
DESIGN = "nelka_seq"
VARIANT = "base"
CORNERS = ("slow", "fast")
WORK_ENTRIES = {"logs", "objects", "reports", "results", "flow.log"}  # what a run leaves in its folder
LOG_TAIL = 30

# Report section and line that give each violation count, in the order printed.
COUNTS = (
    ("setup", "setup_violation_count", "setup violation count"),
    ("hold", "hold_violation_count", "hold violation count"),
    ("max slew", "max_slew_violation_count", "max slew violation count"),
    ("max cap", "max_cap_violation_count", "max cap violation count"),
    ("max fanout", "max_fanout_violation_count", "max fanout violation count"),
)
TIMING = ("setup", "hold")
ROUTE_METRIC = "detailedroute__route__drc_errors"

SECTION = re.compile(r"^=+\n(finish [^\n]*)\n-+\n", re.MULTILINE)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


# FINISH REPORT

def split_sections(text):
    parts = SECTION.split(text)
    if len(parts) < 3:
        raise FlowError("no 'finish' section headers found, so this is not a finish report")
    sections = {}
    for title, body in zip(parts[1::2], parts[2::2]):
        if title in sections:
            raise FlowError(f"section '{title}' appears twice")
        sections[title] = body
    return sections


def section(sections, name):
    title = f"finish {name}"
    if title not in sections:
        raise FlowError(f"section '{title}' is missing")
    return sections[title]


def worst_slack(sections, name):
    body = section(sections, name)
    if "No paths found." in body:
        raise FlowError(f"section 'finish {name}' has no constrained path")
    slacks = []
    for match in SLACK.finditer(body):
        value, verdict = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"section 'finish {name}': slack '{value}' is not a number") from None
        if (slack < 0) != (verdict == "VIOLATED"):
            raise FlowError(f"section 'finish {name}': slack {value} is marked {verdict}")
        slacks.append(slack)
    paths = body.count("Startpoint:")
    if not slacks or len(slacks) != paths:
        raise FlowError(f"section 'finish {name}': {paths} paths but {len(slacks)} slack lines")
    return min(slacks)


def violation_count(sections, name, label):
    body = section(sections, name).strip()
    match = re.fullmatch(rf"{re.escape(label)} (\d+)", body)
    if not match:
        raise FlowError(f"section 'finish {name}' does not read '{label} N'")
    return int(match.group(1))


def check_corners(sections):
    body = section(sections, "report_power")
    found = re.findall(r"^Corner: (\S+)$", body, re.MULTILINE)
    if sorted(found) != sorted(CORNERS):
        listed = ", ".join(found) or "none"
        raise FlowError(f"the report covers the corners {listed}, not {', '.join(CORNERS)}")


def parse_finish_report(text):
    sections = split_sections(text)
    check_corners(sections)
    counts = {kind: violation_count(sections, name, label) for kind, name, label in COUNTS}
    return {
        "setup_slack_ns": worst_slack(sections, "report_checks -path_delay max"),
        "hold_slack_ns": worst_slack(sections, "report_checks -path_delay min"),
        "timing_violations": sum(count for kind, count in counts.items() if kind in TIMING),
        "electrical_violations": sum(count for kind, count in counts.items() if kind not in TIMING),
        "counts": counts,
    }


# DETAILED ROUTING DRC
# The router leaves its DRC report empty when the routing is clean, so its own metric of the last
# iteration must agree before an empty report counts as clean.

def parse_drc_report(text):
    count = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if text.strip() and not count:
        raise FlowError("the routing DRC report is not empty but lists no 'violation type:' entry")
    return count


def parse_route_metric(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not JSON ({error})") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"the routing metrics give no count {ROUTE_METRIC}")
    return value


def route_violations(report_text, metric_text):
    listed = parse_drc_report(report_text)
    counted = parse_route_metric(metric_text)
    if listed != counted:
        raise FlowError(f"the routing DRC report lists {listed} violations and the router counted {counted}")
    return listed


# FLOW RUN

def read_report(path):
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    return path.read_text()


def clear_work_folder(out):
    if not out.exists():
        return
    if not out.is_dir():
        raise FlowError(f"{out} is not a folder")
    unknown = sorted(entry.name for entry in out.iterdir() if entry.name not in WORK_ENTRIES)
    if unknown:
        raise FlowError(f"{out} holds {', '.join(unknown)}, so it is not a flow folder; it is left as it is")
    shutil.rmtree(out)


def run_flow(out, cores):
    if shutil.which("make") is None:
        raise FlowError("make not found on PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to an OpenROAD-flow-scripts flow folder")

    # The flow's make does not notice a changed configuration, so every run starts empty.
    clear_work_folder(out)
    out.mkdir(parents=True)
    log = out / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}",
               f"NUM_CORES={cores}"]
    with log.open("w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow failed with exit status {status}; the whole log is {log}")


def report_folder(out):
    return out / "reports" / PLATFORM / DESIGN / VARIANT


def log_folder(out):
    return out / "logs" / PLATFORM / DESIGN / VARIANT


def default_out():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) / SIGNOFF_OUT if signoff_dir else DEFAULT_OUT


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="flow work folder, WORK_HOME (default $SIGNOFF_DIR/flow, "
                        "else build/seq_flow)")
    parser.add_argument("--cores", type=int, default=1, help="threads for OpenROAD")
    parser.add_argument("--parse-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    out = (args.out or default_out()).resolve()

    try:
        if not args.parse_only:
            start = time.monotonic()
            run_flow(out, args.cores)
            print(f"flow run time: {time.monotonic() - start:.0f} s", file=sys.stderr)
        reports = report_folder(out)
        figures = parse_finish_report(read_report(reports / "6_finish.rpt"))
        violations = route_violations(read_report(reports / "5_route_drc.rpt"),
                                      read_report(log_folder(out) / "5_2_route.json"))
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    breakdown = ", ".join(f"{kind} {count}" for kind, count in figures["counts"].items())
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.2f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.2f}")
    print(f"violations = {violations}")
    print(f"timing_violations = {figures['timing_violations']}")
    print(f"electrical_violations = {figures['electrical_violations']}")
    print(f"timing and electrical violations at both corners: {breakdown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
