# Flow report figures

import json
import math
import re

CHECKS = ("setup", "hold")
CORNERS = ("slow_hot", "slow_cold", "fast")

# Each reported corner is the worse of these timed corners
REPORTED = {"slow": ("slow_hot", "slow_cold"), "fast": ("fast",)}

DRC_METRIC = "detailedroute__route__drc_errors"
WORST_METRICS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}

# The per-corner report and the flow's metrics print to 4 and 6 digits
AGREEMENT_NS = 1e-3


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics table")
    return metrics


def metric_number(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    return value


def drc_violations(metrics_path, drc_report_path):
    """Detailed routing violations, from the route metrics and the router's own report."""
    count = metric_number(read_metrics(metrics_path), DRC_METRIC, metrics_path)
    if count != int(count) or count < 0:
        raise ReportError(f"{metrics_path}: {DRC_METRIC} is {count}, not a count")

    # Count the violations the router listed
    listed = 0
    for line in read_text(drc_report_path).splitlines():
        if line.strip().startswith("violation type:"):
            listed += 1
    if listed != count:
        raise ReportError(f"{drc_report_path} lists {listed} violations, the metrics give {int(count)}")
    return int(count)


LINE = re.compile(r"^(\S+) (\S+) (\S+)$")


def corner_slacks(path):
    """Worst setup and hold slack of each corner, in ns, from the per-corner report."""
    slacks = {}
    for number, raw in enumerate(read_text(path).splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            raise ReportError(f"{path}:{number}: cannot parse '{line}'")
        corner, check, text = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise ReportError(f"{path}:{number}: unknown corner or check in '{line}'")
        if (corner, check) in slacks:
            raise ReportError(f"{path}:{number}: {corner} {check} given twice")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: slack '{text}' is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: no constrained path ({text})")
        slacks[(corner, check)] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path} has no slack for {', '.join(missing)}")
    return slacks


def reported_slacks(slacks):
    """Worst setup and hold slack of each reported corner, the worse of its timed corners."""
    return {
        (reported, check): min(slacks[(corner, check)] for corner in timed)
        for reported, timed in REPORTED.items()
        for check in CHECKS
    }


def check_against_metrics(slacks, metrics_path):
    """The worse corner of each check must be the flow's own worst slack."""
    metrics = read_metrics(metrics_path)
    for check in CHECKS:
        flow_worst = metric_number(metrics, WORST_METRICS[check], metrics_path)
        worst = min(slacks[(corner, check)] for corner in CORNERS)
        if abs(worst - flow_worst) > AGREEMENT_NS:
            raise ReportError(
                f"worst {check} slack over the corners is {worst} ns, the flow's metrics give {flow_worst} ns"
            )


def design_size(metrics_path):
    """Standard cell count and area of the finished design."""
    metrics = read_metrics(metrics_path)
    count = metric_number(metrics, "finish__design__instance__count__stdcell", metrics_path)
    area = metric_number(metrics, "finish__design__instance__area__stdcell", metrics_path)
    return int(count), area
