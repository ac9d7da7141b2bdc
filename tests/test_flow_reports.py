# ==============================================================================
# test_flow_reports.py    encoder flow report reader tests
# ==============================================================================

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from wolvane.flow_reports import (ANTENNA_REPORT, DRC_REPORT, FINISH_REPORT, HOLD_SECTION,
                                  SETUP_SECTION, antenna_violations, drc_violations,
                                  worst_path_slack)
from wolvane.waveform import MeasurementError

FINISH     = (CASES / "flow_finish.rpt").read_text()
DRC        = (CASES / "flow_route_drc.rpt").read_text()
ANTENNAS   = (CASES / "flow_antennas.log").read_text()


def swap_paths(text, title):
    # Reverse the two paths of one section, leaving the rest of the report.
    head, rest = text.split(title + "\n", 1)
    rule, rest = rest.split("\n", 1)
    body, sep, tail = rest.partition("\n=====")
    first, second = body.split("Startpoint:")[1:]
    body = "Startpoint:" + second.rstrip("\n") + "\n\n" + "Startpoint:" + first
    return head + title + "\n" + rule + "\n" + body + sep + tail


def run_reader(folder):
    completed = subprocess.run([sys.executable, "-m", "wolvane.flow_reports", str(folder)],
                               cwd=ROOT, capture_output=True, text=True, timeout=60)
    return completed


@pytest.fixture
def reports(tmp_path):
    shutil.copy(CASES / "flow_finish.rpt", tmp_path / FINISH_REPORT)
    shutil.copy(CASES / "flow_route_drc.rpt", tmp_path / DRC_REPORT)
    shutil.copy(CASES / "flow_antennas.log", tmp_path / ANTENNA_REPORT)
    return tmp_path


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_known_slacks():
    assert worst_path_slack(FINISH, SETUP_SECTION) == 2.41
    assert worst_path_slack(FINISH, HOLD_SECTION) == 0.37


@pytest.mark.parametrize("title, worst", [(SETUP_SECTION, 2.41), (HOLD_SECTION, 0.37)])
def test_worst_slack_in_either_order(title, worst):
    swapped = swap_paths(FINISH, title)
    assert swapped != FINISH
    assert worst_path_slack(swapped, title) == worst


def test_violated_slack_is_negative():
    text = FINISH.replace("2.41   slack (MET)", "-0.12   slack (VIOLATED)")
    assert worst_path_slack(text, SETUP_SECTION) == -0.12


@pytest.mark.parametrize("old, new", [
    ("2.41   slack (MET)", "-2.41   slack (MET)"),
    ("2.41   slack (MET)", "2.41   slack (VIOLATED)"),
    ("2.41   slack (MET)", "2.4l   slack (MET)"),
    ("2.41   slack (MET)", ""),
])
def test_garbled_slack_fails(old, new):
    with pytest.raises(MeasurementError):
        worst_path_slack(FINISH.replace(old, new), SETUP_SECTION)


def test_missing_section_fails():
    text = FINISH.replace(HOLD_SECTION + "\n", "finish report_checks\n")
    with pytest.raises(MeasurementError, match="no section"):
        worst_path_slack(text, HOLD_SECTION)


def test_empty_section_fails():
    text = FINISH.replace(SETUP_SECTION + " reg to reg", "unread")
    with pytest.raises(MeasurementError, match="no path slack"):
        worst_path_slack(text, "unread")


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def test_known_violations():
    assert drc_violations(DRC) == 2
    assert antenna_violations(ANTENNAS) == 1


def test_clean_reports_count_zero():
    assert drc_violations("") == 0
    assert antenna_violations("\n") == 0


@pytest.mark.parametrize("text", [
    "Number of violations = 0\n",
    DRC.replace("\tbbox = ( 30.9, 8.5 ) - ( 31.05, 8.64 ) on Layer met2\n", ""),
    "\tsrcs: net:net7\n" + DRC,
])
def test_garbled_drc_fails(text):
    with pytest.raises(MeasurementError):
        drc_violations(text)


@pytest.mark.parametrize("text", ["Found 0 net violations.\n", "  Pin:   _14_/A\n" + ANTENNAS,
                                  "Net:\n"])
def test_garbled_antennas_fail(text):
    with pytest.raises(MeasurementError):
        antenna_violations(text)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_prints_figures(reports):
    completed = run_reader(reports)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines() == [
        "setup_slack_ns = 2.41", "hold_slack_ns = 0.37", "violations = 3"]


@pytest.mark.parametrize("name", [FINISH_REPORT, DRC_REPORT, ANTENNA_REPORT])
def test_command_fails_without_a_report(reports, name):
    (reports / name).unlink()
    completed = run_reader(reports)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert name in completed.stderr


def test_command_fails_on_garbled_report(reports):
    (reports / FINISH_REPORT).write_text(FINISH.replace("0.37   slack (MET)", "0.37 slack"))
    completed = run_reader(reports)
    assert completed.returncode != 0
    assert completed.stdout == ""
