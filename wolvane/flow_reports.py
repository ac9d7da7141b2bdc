# ==============================================================================
# flow_reports.py    encoder figures from the OpenROAD flow's reports
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

from wolvane.waveform import MeasurementError, print_figures

FINISH_REPORT  = "6_finish.rpt"
DRC_REPORT     = "5_route_drc.rpt"
ANTENNA_REPORT = "drt_antennas.log"

SETUP_SECTION = "finish report_checks -path_delay max"
HOLD_SECTION  = "finish report_checks -path_delay min"

RULE_PATTERN  = re.compile(r"^(=+|-+)$")
SLACK_PATTERN = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def sections(text):
    # A title sits between a rule of equals signs and a rule of dashes.
    lines = text.splitlines()
    found = {}
    title = None
    for index, line in enumerate(lines):
        if (line.startswith("=") and RULE_PATTERN.match(line) and index + 2 < len(lines)
                and lines[index + 2].startswith("-") and RULE_PATTERN.match(lines[index + 2])):
            title = lines[index + 1].strip()
            found[title] = []
            continue
        if title is not None:
            found[title].append(line)
    for title in found:
        found[title] = found[title][2:]
    return found


def worst_path_slack(text, title, source=FINISH_REPORT):
    found = sections(text)
    if title not in found:
        raise MeasurementError(f"{source}: no section '{title}'")
    body = found[title]

    starts = sum(1 for line in body if line.startswith("Startpoint:"))
    slacks = []
    for line in body:
        if "slack (" not in line:
            continue
        match = SLACK_PATTERN.match(line)
        if not match:
            raise MeasurementError(f"{source}: unreadable slack line '{line.strip()}'")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise MeasurementError(f"{source}: slack {value} marked {match.group(2)}")
        slacks.append(value)

    if not slacks:
        raise MeasurementError(f"{source}: no path slack under '{title}'")
    if starts != len(slacks):
        raise MeasurementError(f"{source}: {starts} paths but {len(slacks)} slacks under '{title}'")
    return min(slacks)


# ------------------------------------------------------------------------------
# Routing and antenna violations
# ------------------------------------------------------------------------------
# Both reports are written empty when the routed design is clean.

def drc_violations(text, source=DRC_REPORT):
    count = 0
    boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0].isspace() and count:
            boxes += line.strip().startswith("bbox = ")
        else:
            raise MeasurementError(f"{source}: unreadable line '{line.strip()}'")
    if boxes != count:
        raise MeasurementError(f"{source}: {count} violations but {boxes} boxes")
    return count


def antenna_violations(text, source=ANTENNA_REPORT):
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("Net:") and line[4:].strip():
            count += 1
        elif not (line[0].isspace() and count):
            raise MeasurementError(f"{source}: unreadable line '{line.strip()}'")
    return count


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_report(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    return path.read_text(errors="replace")


def figures(folder):
    finish = read_report(folder, FINISH_REPORT)
    setup = worst_path_slack(finish, SETUP_SECTION)
    hold = worst_path_slack(finish, HOLD_SECTION)
    violations = (drc_violations(read_report(folder, DRC_REPORT))
                  + antenna_violations(read_report(folder, ANTENNA_REPORT)))
    return [f"setup_slack_ns = {setup:g}",
            f"hold_slack_ns = {hold:g}",
            f"violations = {violations}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow_reports")
    parser.add_argument("reports", help="the flow's reports folder for the encoder")
    options = parser.parse_args(argv)
    return print_figures(lambda: figures(options.reports))


if __name__ == "__main__":
    sys.exit(main())
