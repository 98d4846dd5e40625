"""Figures from the OpenROAD flow's reports."""

import re
from pathlib import Path

from mast_quiet.measure import MeasurementError

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^(setup|hold) ({NUMBER})$")
CORNER_LINE = re.compile(r"^corner (\S+)$")
VIOLATION_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay"}


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: report missing")
    return path.read_text()


def corner_slack(path):
    """Worst setup and hold slack in ns for each corner, from the flow's corner report.

    The numbers come first, one corner after another; the path listing that follows them is ignored.
    """
    slack = {}
    corner = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        found = CORNER_LINE.match(line)
        if found:
            corner = found.group(1)
            if corner in slack:
                raise MeasurementError(f"{path}:{number}: corner {corner} given twice")
            slack[corner] = {}
            continue
        found = SLACK_LINE.match(line)
        if found and corner is not None:
            slack[corner][found.group(1)] = float(found.group(2))
            continue
        if corner is not None and len(slack[corner]) == 2:
            break
        raise MeasurementError(f"{path}:{number}: unexpected line {line!r}")

    if not slack:
        raise MeasurementError(f"{path}: no corner")
    for corner, values in slack.items():
        if set(values) != {"setup", "hold"}:
            raise MeasurementError(f"{path}: corner {corner} lacks setup or hold slack")
    return slack


def worst_slack(path, corner):
    """The smaller of setup and hold slack at one corner, in ns."""
    slack = corner_slack(path)
    if corner not in slack:
        raise MeasurementError(f"{path}: no corner {corner}, only {', '.join(slack)}")
    return min(slack[corner].values())


def route_violations(drc_report, route_log):
    """Violations left after detailed routing; the report and the router's log must agree."""
    listed = sum(1 for line in read_text(drc_report).splitlines() if line.startswith("violation type:"))
    totals = VIOLATION_TOTAL.findall(read_text(route_log))
    if not totals:
        raise MeasurementError(f"{route_log}: no violation count from the detailed router")
    final = int(totals[-1])
    if final != listed:
        raise MeasurementError(f"{drc_report} lists {listed} violations, {route_log} counts {final}")
    return final


def derate_pct(sdc_path):
    """The smallest timing derate in percent over early and late, cells and nets, from a written SDC."""
    factors = {}
    for number, line in enumerate(read_text(sdc_path).splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        unknown = set(flags) - DERATE_FLAGS
        if unknown or len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise MeasurementError(f"{sdc_path}:{number}: derate not understood: {line.strip()}")
        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        for side in sides:
            for kind in kinds:
                factors[side, kind] = float(values[0])

    missing = [f"{side} {kind}" for side in ("early", "late") for kind in ("cell", "net")
               if (side, kind) not in factors]
    if missing:
        raise MeasurementError(f"{sdc_path}: no derate on {', '.join(missing)} delays")
    margins = [100 * (1 - factor) if side == "early" else 100 * (factor - 1)
               for (side, kind), factor in factors.items()]
    return min(margins)
