import math
import re


class ReportError(ValueError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text} is not finite, so nothing was timed")
    return value


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: found {len(found)} times, expected once")
    return found[0]


# DETAILED ROUTING
# A record opens with an unindented 'violation type:' line, and its details (srcs, bbox) are indented.
# Any other unindented line means the report is not the router's, so it is refused rather than read as zero.
def drc_violations(text):
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise ReportError(f"DRC report line {number} is not part of a violation record: {line.strip()}")
    return count


# OPENSTA
def worst_slacks(text):
    setup = _number(_one(r"^worst slack max (\S+)\s*$", text, "worst setup slack"), "worst setup slack")
    hold = _number(_one(r"^worst slack min (\S+)\s*$", text, "worst hold slack"), "worst hold slack")
    return setup, hold


def check_setup_clean(text):
    if text.strip():
        first = text.strip().splitlines()[0]
        raise ReportError(f"the constraints leave paths untimed: {first}")


def worst_over_corners(slacks):
    if not slacks:
        raise ReportError("no corner was timed")
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())
    return setup, hold


# OPENROAD CHECKS
def antenna_violations(log):
    return int(_one(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log, "antenna net count"))


def unrouted_nets(log):
    return int(_one(r"^unrouted nets: (\d+)\s*$", log, "unrouted net count"))
