"""Readers for the reports of the ORFS flow and of the one-corner OpenSTA runs."""

import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNIT_SECONDS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}


class ReportError(RuntimeError):
    pass


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None


def time_unit_s(report):
    """Seconds in one time unit of the session, from report_units."""
    found = re.findall(r"^\s*time\s+(\S+)\s*$", report, re.MULTILINE)
    if not found:
        raise ReportError("report_units: no time unit")
    units = set(found)
    if len(units) != 1:
        raise ReportError(f"report_units: several time units {sorted(units)}")
    match = re.fullmatch(r"(\d*)(fs|ps|ns|us)", found[0])
    if not match:
        raise ReportError(f"report_units: time unit '{found[0]}' not understood")
    return int(match.group(1) or 1) * UNIT_SECONDS[match.group(2)]


def worst_slack(report, side):
    """Worst of the 'worst slack max|min X' lines, in the session's unit."""
    lines = re.findall(rf"^\s*worst slack {side}\b(.*)$", report, re.MULTILINE)
    if not lines:
        raise ReportError(f"no 'worst slack {side}' line")
    return min(_number(line.strip(), f"worst slack {side}") for line in lines)


def paths(report):
    """Each report_checks path: endpoint, type, launch clock latency, arrival, slack.

    A path under set_max_delay -ignore_clock_latency has no clock latency (None).
    """
    found = []
    for block in re.split(r"^Startpoint: ", report, flags=re.MULTILINE)[1:]:
        endpoint = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.MULTILINE)
        arrival = re.search(rf"^\s*({NUMBER})\s+data arrival time\s*$", block, re.MULTILINE)
        slack = re.search(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", block, re.MULTILINE)
        latency = re.search(
            rf"^\s*({NUMBER})\s+({NUMBER})\s+clock network delay \((propagated|ideal)\)\s*$",
            block, re.MULTILINE)
        if not (endpoint and kind and arrival and slack):
            head = block.splitlines()[0] if block.strip() else "(empty)"
            raise ReportError(f"path from {head}: a line of the path report is missing or garbled")
        found.append({
            "endpoint": endpoint.group(1),
            "type": kind.group(1),
            "latency": _number(latency.group(1), "clock network delay") if latency else None,
            "propagated": bool(latency) and latency.group(3) == "propagated",
            "arrival": _number(arrival.group(1), "data arrival time"),
            "slack": _number(slack.group(1), "slack"),
        })
    return found


def port_arrivals(report, port, width):
    """Latest and earliest arrival of each bit of an output port, and the launch clock latencies.

    Where one bit has several paths of one type, the latest max and the earliest min arrival are
    kept, with the clock latency of that path.
    """
    latest = [None] * width
    earliest = [None] * width
    for path in paths(report):
        match = re.fullmatch(rf"{re.escape(port)}\[(\d+)\]", path["endpoint"])
        if not match:
            continue
        bit = int(match.group(1))
        if bit >= width:
            raise ReportError(f"{path['endpoint']} is outside {port}[{width - 1}:0]")
        if path["latency"] is None or not path["propagated"]:
            raise ReportError(f"{path['endpoint']}: no propagated clock latency, no tree was timed")
        table, better = (latest, max) if path["type"] == "max" else (earliest, min)
        if table[bit] is None or better(path["arrival"], table[bit][0]) != table[bit][0]:
            table[bit] = (path["arrival"], path["latency"])
    for name, table in (("max", latest), ("min", earliest)):
        missing = [bit for bit, value in enumerate(table) if value is None]
        if missing:
            raise ReportError(f"no {name} path to {port} bits {missing}")
    return latest, earliest


def design_area_um2(report):
    found = re.findall(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization", report,
                       re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one 'Design area' line, found {len(found)}")
    return _number(found[0][0], "design area")


def cell_count(report):
    """Cells of report_cell_usage, less the fill and tap cells."""
    section = re.search(r"^Cell type report:.*?$(.*?)^\s*Total\s+(\d+)\s+(" + NUMBER + r")\s*$",
                        report, re.MULTILINE | re.DOTALL)
    if not section:
        raise ReportError("no cell type report with a total")
    total = int(section.group(2))
    physical = 0
    for name in ("Fill cell", "Tap cell"):
        row = re.search(rf"^\s*{name}\s+(\d+)\s+{NUMBER}\s*$", section.group(1), re.MULTILINE)
        if row:
            physical += int(row.group(1))
    return total - physical


def total_power_w(report):
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\S+\s*$",
                      report, re.MULTILINE)
    if len(rows) != 1:
        raise ReportError(f"expected one Total row of report_power, found {len(rows)}")
    return _number(rows[0][3], "total power")


def route_violations(drc_report):
    """Violations in the detailed router's DRC report; an empty report has none."""
    if not drc_report.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:\s*\S", drc_report, re.MULTILINE))
    bounds = len(re.findall(r"^\s*bbox = ", drc_report, re.MULTILINE))
    if count == 0 or count != bounds:
        raise ReportError(f"DRC report not understood: {count} violation types, {bounds} boxes")
    return count


def router_final_count(log):
    """The last violation count that the detailed router logged."""
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise ReportError("the detailed router logged no violation count")
    if not counts[-1].isdigit():
        raise ReportError(f"violation count '{counts[-1]}' is not a whole number")
    return int(counts[-1])


def derate_pct(sdc):
    """The least global timing derate of a written SDC, in percent, early and late.

    Every combination of early and late, cell and net delay, clock and data paths must be covered
    by a derate without an object list.
    """
    cover = {}
    for line in re.findall(r"^\s*set_timing_derate\b(.*)$", sdc, re.MULTILINE):
        words = line.split()
        flags = {word for word in words if word.startswith("-")}
        values = [word for word in words if not word.startswith("-")]
        if not values:
            raise ReportError(f"set_timing_derate{line}: no value")
        if len(values) > 1:
            continue
        value = _number(values[0], "set_timing_derate")
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        if len(sides) != 1:
            raise ReportError(f"set_timing_derate{line}: needs one of -early and -late")
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        paths_of = [kind for kind in ("clock", "data") if f"-{kind}" in flags]
        for kind in kinds or ("cell_delay", "net_delay"):
            for path in paths_of or ("clock", "data"):
                cover[(sides[0], kind, path)] = value
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("clock", "data"):
                if (side, kind, path) not in cover:
                    raise ReportError(f"no global {side} derate of {kind} on {path} paths")
                value = cover[(side, kind, path)]
                margins.append(1.0 - value if side == "early" else value - 1.0)
    return 100.0 * min(margins)


def clock_period(sdc, port):
    """Period of the clock created on a port, in the SDC's unit."""
    found = []
    for line in re.findall(r"^\s*create_clock\b(.*)$", sdc, re.MULTILINE):
        period = re.search(rf"-period\s+({NUMBER})", line)
        if re.search(rf"get_ports\s+\{{?\s*{re.escape(port)}\s*\}}?\]", line):
            if not period:
                raise ReportError(f"create_clock{line}: no period")
            found.append(_number(period.group(1), "period"))
    if len(found) != 1:
        raise ReportError(f"expected one clock on {port}, found {len(found)}")
    return found[0]


def check_setup(report):
    """Warnings of check_setup between its markers, each with the items listed under it."""
    section = re.search(r"^check_setup begin\s*$(.*?)^check_setup end\s*$", report,
                        re.MULTILINE | re.DOTALL)
    if not section:
        raise ReportError("no check_setup section")
    findings = {}
    current = None
    for line in section.group(1).splitlines():
        if not line.strip():
            continue
        warning = re.fullmatch(r"Warning: (.*?)\.?\s*", line)
        if warning:
            current = re.sub(r"\b\d+\b", "N", warning.group(1))
            findings[current] = []
        elif line.startswith(" ") and current:
            findings[current].append(line.strip())
        else:
            raise ReportError(f"check_setup: line not understood: {line.strip()}")
    return findings
