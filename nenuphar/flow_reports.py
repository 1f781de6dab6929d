"""Stock flow report figures"""

import json
import re
from pathlib import Path

TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

UNIT_LINE = re.compile(r"^\s*time\s+(?P<scale>[0-9.]+)?(?P<unit>fs|ps|ns|us)\s*$")
OTHER_UNIT_LINE = re.compile(r"^\s*(capacitance|resistance|voltage|current|power|distance)\s+\S+\s*$")
CORNER_LINE = re.compile(r"^corner\s+(?P<corner>\S+)\s*$")
CHECK_LINE = re.compile(r"^(?P<check>setup|hold)\s*$")
GROUP_HEADER = re.compile(r"^Group\s+Slack\s*$")
RULE_LINE = re.compile(r"^-+\s*$")
GROUP_LINE = re.compile(r"^(?P<group>\S+)\s+(?P<slack>\S+)\s*$")
DERATE_LINE = re.compile(r"^set_timing_derate\b(?P<options>.*)$")
DERATE_FACTOR = re.compile(r"^[0-9]+(\.[0-9]+)?$")
DERATE_FLAGS = {"-cell_delay", "-cell_check", "-net_delay", "-data", "-clock", "-rise", "-fall"}

ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowReportError(RuntimeError):
    """A flow report is missing, empty or holds a line that is not understood."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise FlowReportError(f"{path}: empty")
    return text


def _number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{path}: not a number in {line!r}") from None
    if value != value or abs(value) == float("inf"):
        raise FlowReportError(f"{path}: not a finite number in {line!r}")
    return value


def read_corner_slacks(path):
    """Worst setup and hold slack (ns) of each corner, over its path groups, in the corner report."""
    scale = None
    corner = None
    check = None
    slacks = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        if not line.strip() or GROUP_HEADER.match(line) or RULE_LINE.match(line):
            continue
        where = f"{path}: line {number} ({line.strip()})"

        # Take the time unit from the report itself
        match = UNIT_LINE.match(line)
        if match:
            scale = float(match["scale"] or 1) * TIME_UNITS_NS[match["unit"]]
            continue
        if OTHER_UNIT_LINE.match(line):
            continue

        # Open a corner, then a check
        match = CORNER_LINE.match(line)
        if match:
            corner, check = match["corner"], None
            if corner in slacks:
                raise FlowReportError(f"{where}: corner {corner} twice")
            slacks[corner] = {}
            continue
        match = CHECK_LINE.match(line)
        if match:
            if corner is None:
                raise FlowReportError(f"{where}: a check before any corner")
            check = match["check"]
            if check in slacks[corner]:
                raise FlowReportError(f"{where}: {check} twice at corner {corner}")
            slacks[corner][check] = []
            continue

        # Read one path group's slack
        match = GROUP_LINE.match(line)
        if not match:
            raise FlowReportError(f"{where}: not understood")
        if check is None:
            raise FlowReportError(f"{where}: a slack outside a check")
        if scale is None:
            raise FlowReportError(f"{where}: a slack before the time unit")
        slacks[corner][check].append(_number(match["slack"], path, line) * scale)

    if not slacks:
        raise FlowReportError(f"{path}: no corner")
    worst = {}
    for name, checks in slacks.items():
        for wanted in ("setup", "hold"):
            if not checks.get(wanted):
                raise FlowReportError(f"{path}: no {wanted} slack at corner {name}")
        worst[name] = {wanted: min(values) for wanted, values in checks.items()}
    return worst


def worst_slack(slacks, corner):
    """The worse of setup and hold slack at one corner, with the check that sets it."""
    if corner not in slacks:
        raise FlowReportError(f"corner {corner} not in the corner report")
    check = min(slacks[corner], key=slacks[corner].get)
    return slacks[corner][check], check


def read_derate_pct(path):
    """Smallest early or late derate (%) among the set_timing_derate lines of a written SDC."""
    early = []
    late = []
    for number, line in enumerate(_text(path).splitlines(), 1):
        match = DERATE_LINE.match(line.strip())
        if not match:
            continue
        words = match["options"].split()
        sides = [word for word in words if word in ("-early", "-late")]
        factors = [word for word in words if not word.startswith("-")]
        unknown = [word for word in words if word.startswith("-") and word not in DERATE_FLAGS
                   and word not in ("-early", "-late")]
        if len(sides) != 1 or len(factors) != 1 or unknown or not DERATE_FACTOR.match(factors[0]):
            raise FlowReportError(f"{path}: line {number} not understood: {line.strip()}")
        factor = _number(factors[0], path, line)
        if sides[0] == "-early":
            early.append((1.0 - factor) * 100.0)
        else:
            late.append((factor - 1.0) * 100.0)
    if not early or not late:
        raise FlowReportError(f"{path}: no early and late derate")
    return min(early + late)


def read_route_violations(path):
    """Violations left after detailed routing, from the route step's metrics."""
    text = _text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowReportError(f"{path}: no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
        raise FlowReportError(f"{path}: {ROUTE_METRIC} is {value!r}")
    return int(value)


def flow_figures(reports, results, logs, slow="slow", fast="fast"):
    """The flow bench's figures from one run's report, result and log folders."""
    slacks = read_corner_slacks(Path(reports) / "6_corners.rpt")
    slow_slack, slow_check = worst_slack(slacks, slow)
    fast_slack, fast_check = worst_slack(slacks, fast)
    return {
        "route_violations": read_route_violations(Path(logs) / "5_2_route.json"),
        "slack_slow_ns": round(slow_slack, 4),
        "slack_fast_ns": round(fast_slack, 4),
        "derate_pct": round(read_derate_pct(Path(results) / "6_final.sdc"), 3),
    }, {"slow": slow_check, "fast": fast_check}
