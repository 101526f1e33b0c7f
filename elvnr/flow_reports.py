"""Readers for the reports of the OpenROAD flow and of the OpenSTA runs on its final design."""

import re
from pathlib import Path

# a slack this large means that no path was timed
UNTIMED_NS = 1e6

ROUTER_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_TOTAL = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK = re.compile(r"^(\w+)_slack_ns = (\S+)$", re.MULTILINE)
CHECKS = ("setup", "hold", "crossing")
SETUP_CHECK = re.compile(r"^check_setup begin\n(.*?)^check_setup end$", re.MULTILINE | re.DOTALL)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def router_violations(report_path, log_path):
    """Violations left by the detailed router.

    The router leaves an empty report when it is clean, so the entries of the report are counted
    and must agree with the total of the last iteration in its log.
    """
    entries = len(ROUTER_ENTRY.findall(read(report_path)))
    totals = ROUTER_TOTAL.findall(read(log_path))
    if not totals:
        raise ReportError(f"{log_path}: no violation count of the detailed router")
    total = int(totals[-1])
    if total != entries:
        raise ReportError(f"{report_path}: {entries} entries, but the router log counts {total}")
    return total


def antenna_violations(log_path):
    """Nets that break the antenna rule in the check after detailed routing, the last in its log."""
    totals = ANTENNA_TOTAL.findall(read(log_path))
    if not totals:
        raise ReportError(f"{log_path}: no antenna count")
    return int(totals[-1])


def slacks(text, source="sta output"):
    """Worst setup, hold and crossing slack printed by the timing script, in ns."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind not in CHECKS:
            raise ReportError(f"{source}: unknown slack {kind}")
        if kind in found:
            raise ReportError(f"{source}: {kind} slack printed twice")
        if not NUMBER.fullmatch(value):
            raise ReportError(f"{source}: {kind} slack {value!r} is not a number")
        slack = float(value)
        if abs(slack) >= UNTIMED_NS:
            raise ReportError(f"{source}: {kind} slack {value} means no timed path")
        found[kind] = slack
    for kind in CHECKS:
        if kind not in found:
            raise ReportError(f"{source}: no {kind} slack")
    return found


def setup_clean(text, source="sta output"):
    """check_setup between its markers must print nothing: no unclocked register, unconstrained
    endpoint, port without delay or timing loop."""
    found = SETUP_CHECK.findall(text)
    if len(found) != 1:
        raise ReportError(f"{source}: no complete check_setup")
    if found[0].strip():
        first = found[0].strip().splitlines()[0]
        raise ReportError(f"{source}: check_setup finds {first}")
