# Flow report figures

import json
import math
import re
from dataclasses import dataclass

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


SLACK_LINE = re.compile(r"^(shared|own) (\S+) (\S+)$")
FILE_LINE = re.compile(r"^(corner|rules|parasitics) (\S+)$")
FILE_KEYS = ("rules", "parasitics")
PARASITICS = ("shared", "own")


@dataclass
class CornerReport:
    """Each corner's rules, SPEF and slacks, own slacks first."""
    slacks: dict
    shared: dict
    rules: dict
    parasitics: dict


def slack_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: slack '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: no constrained path ({text})")
    return value


def corner_report(path):
    """Sections of the per-corner report, one for each timed corner, in ns."""
    sections = {}
    corner = None
    for number, raw in enumerate(read_text(path).splitlines(), start=1):
        line = raw.strip()
        where = f"{path}:{number}"
        if not line:
            continue

        # Open a corner's section
        file_match = FILE_LINE.match(line)
        if file_match and file_match.group(1) == "corner":
            corner = file_match.group(2)
            if corner not in CORNERS:
                raise ReportError(f"{where}: unknown corner in '{line}'")
            if corner in sections:
                raise ReportError(f"{where}: section {corner} given twice")
            sections[corner] = {}
            continue
        if corner is None:
            raise ReportError(f"{where}: '{line}' comes before the first corner section")
        section = sections[corner]

        # Keep the rules and SPEF named for the corner
        if file_match:
            key = file_match.group(1)
            if key in section:
                raise ReportError(f"{where}: {corner} {key} given twice")
            section[key] = file_match.group(2)
            continue

        # Keep each slack under its parasitics
        slack_match = SLACK_LINE.match(line)
        if not slack_match:
            raise ReportError(f"{where}: cannot parse '{line}'")
        parasitics, check, text = slack_match.groups()
        if check not in CHECKS:
            raise ReportError(f"{where}: unknown check in '{line}'")
        if (parasitics, check) in section:
            raise ReportError(f"{where}: {corner} {parasitics} {check} given twice")
        section[(parasitics, check)] = slack_value(text, where)

    # Check every section is whole
    missing = [corner for corner in CORNERS if corner not in sections]
    if missing:
        raise ReportError(f"{path} has no section for {', '.join(missing)}")
    for corner, section in sections.items():
        wanted = list(FILE_KEYS) + [(parasitics, check) for parasitics in PARASITICS for check in CHECKS]
        absent = [key if isinstance(key, str) else " ".join(key) for key in wanted if key not in section]
        if absent:
            raise ReportError(f"{path}: section {corner} has no {', '.join(absent)}")

    # Refuse a SPEF that serves two corners
    owners = {}
    for corner in CORNERS:
        spef = sections[corner]["parasitics"]
        if spef in owners:
            raise ReportError(f"{path}: {corner} and {owners[spef]} read the same SPEF {spef}")
        owners[spef] = corner

    return CornerReport(
        slacks={(corner, check): sections[corner][("own", check)] for corner in CORNERS for check in CHECKS},
        shared={(corner, check): sections[corner][("shared", check)] for corner in CORNERS for check in CHECKS},
        rules={corner: sections[corner]["rules"] for corner in CORNERS},
        parasitics={corner: sections[corner]["parasitics"] for corner in CORNERS},
    )


def corner_slacks(path):
    """Worst setup and hold slack of each corner with its own parasitics, in ns."""
    return corner_report(path).slacks


def check_parasitics(report, design):
    """Each corner's SPEF must exist, name the design and hold its nets."""
    for corner in CORNERS:
        path = report.parasitics[corner]
        text = read_text(path)
        if not re.search(rf'^\*DESIGN "{re.escape(design)}"', text, re.MULTILINE):
            raise ReportError(f"{path}, the SPEF of {corner}, does not name the design {design}")
        if not re.search(r"^\*D_NET ", text, re.MULTILINE):
            raise ReportError(f"{path}, the SPEF of {corner}, holds no nets")


def reported_slacks(slacks):
    """Worst setup and hold slack of each reported corner, the worse of its timed corners."""
    return {
        (reported, check): min(slacks[(corner, check)] for corner in timed)
        for reported, timed in REPORTED.items()
        for check in CHECKS
    }


def check_against_metrics(slacks, metrics_path):
    """With the final report's shared SPEF, the worse corner of each check must be the flow's own worst slack."""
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
