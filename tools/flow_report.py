#!/usr/bin/env python3
"""Figures of a run of tools/flow.sh, read from the flow's own reports

Prints one 'name = value' line a figure. Each figure comes from one report of the run:
  route_violations              detailed route's DRC report (5_route_drc.rpt), one entry a violation,
                                which must match the router's last count in its log (5_2_route.log)
  antenna_violations            the last antenna check of detailed route (5_2_route.log, whose report
                                drt_antennas.log lists only violators and must exist), violating nets
  setup_slack_{slow,fast}_ns    corner_{slow,fast}.rpt, worst max path that is not a recovery check
  hold_slack_{slow,fast}_ns     corner_{slow,fast}.rpt, worst min path that is not a removal check
  recovery_slack_{corner}_ns    corner_{corner}.rpt, worst recovery check
  removal_slack_{corner}_ns     corner_{corner}.rpt, worst removal check
  demux_setup_slack_{corner}_ns corner_{corner}.rpt, worst setup check of a path from din or ein
  demux_hold_slack_{corner}_ns  corner_{corner}.rpt, worst hold check of a path from din or ein
  cell_count, area_um2          the final report's log (6_report.log): instances and design area, fill cells
                                left out, taps counted
  max_slew_violations, max_cap_violations, max_fanout_violations
                                the final report's metrics (6_report.json), counted over both library corners
  power_{slow,fast}_mw          the final report (6_finish.rpt), total power of each corner
  flow_cpu_s, flow_wall_s       flow_time.txt, written by tools/flow.sh
A report or section that is missing, or a line in it that can't be read, stops with a message.
"""
import json
import os
import re
import sys

CORNERS = ["slow", "fast"]
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        return handle.read()


def sections(text, path):
    """Sections of a report written by flow/report_corner.tcl, by title"""
    found = {}
    parts = re.split(r"^== (.+)$", text, flags=re.M)
    for title, body in zip(parts[1::2], parts[2::2]):
        title = title.strip()
        if title in found:
            raise ReportError(f"{path} has two sections '{title}'")
        found[title] = body
    return found


def section(found, title, path):
    if title not in found:
        raise ReportError(f"{path} has no section '{title}'")
    return found[title]


def paths(text, where):
    """Paths of an OpenSTA report_checks report: group, type, start, end, check and slack of each"""
    found = []
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    for block in blocks:
        if not block.startswith("Startpoint: "):
            if re.search(r"\bslack\b", block):
                raise ReportError(f"{where}: a slack line stands outside any path")
            continue
        start = re.match(r"Startpoint: (\S+)", block).group(1)
        # the endpoint's description may stand on the line after its name
        end = re.search(r"^Endpoint: (\S+)(.*?)^Path Group:", block, re.M | re.S)
        group = re.search(r"^Path Group: (\S+)\s*$", block, re.M)
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.M)
        if not end or not group or not kind:
            raise ReportError(f"{where}: the path from {start} lacks its Endpoint, Path Group or Path Type line")
        slack_lines = [line for line in block.splitlines() if re.search(r"\bslack\b", line)]
        if len(slack_lines) != 1:
            raise ReportError(f"{where}: the path from {start} has {len(slack_lines)} slack lines, not one")
        match = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", slack_lines[0])
        if not match:
            raise ReportError(f"{where}: can't read the slack line '{slack_lines[0].strip()}' of the path from {start}")
        slack, verdict = float(match.group(1)), match.group(2)
        if (verdict == "VIOLATED") != (slack < 0):
            raise ReportError(f"{where}: slack {slack} of the path from {start} is marked {verdict}")
        description = end.group(2)
        check = ("recovery" if "recovery check" in description else
                 "removal" if "removal check" in description else
                 "setup" if kind.group(1) == "max" else "hold")
        found.append({"group": group.group(1), "type": kind.group(1), "start": start, "end": end.group(1),
                      "check": check, "slack": slack})
    return found


def worst(found, check, where):
    chosen = [path for path in found if path["check"] == check]
    if not chosen:
        raise ReportError(f"{where}: no {check} check among its paths")
    return min(chosen, key=lambda path: path["slack"])


def corner_figures(path, corner):
    """Setup, hold, recovery and removal slack of one corner's report, and its worst setup paths"""
    text = read(path)
    found = sections(text, path)
    max_paths = paths(section(found, "max paths", path), f"{path}, max paths")
    min_paths = paths(section(found, "min paths", path), f"{path}, min paths")
    if not max_paths or not min_paths:
        raise ReportError(f"{path}: a paths section holds no path")
    if any(p["type"] != "max" for p in max_paths) or any(p["type"] != "min" for p in min_paths):
        raise ReportError(f"{path}: a path of the wrong type stands in a paths section")
    figures = {
        f"setup_slack_{corner}_ns": worst(max_paths, "setup", f"{path}, max paths")["slack"],
        f"recovery_slack_{corner}_ns": worst(max_paths, "recovery", f"{path}, max paths")["slack"],
        f"hold_slack_{corner}_ns": worst(min_paths, "hold", f"{path}, min paths")["slack"],
        f"removal_slack_{corner}_ns": worst(min_paths, "removal", f"{path}, min paths")["slack"],
    }

    # the demultiplexer's crossing into the gearbox: paths from din and ein alone
    for title, kind, check, name in (("demux inputs max", "max", "setup", "demux_setup"),
                                     ("demux inputs min", "min", "hold", "demux_hold")):
        chosen = paths(section(found, title, path), f"{path}, {title}")
        strays = [p["start"] for p in chosen if not re.fullmatch(r"(din|ein)\[\d\]", p["start"]) or p["type"] != kind]
        if strays:
            raise ReportError(f"{path}, {title}: a path starts at {strays[0]}, not at din or ein, or is not of type {kind}")
        figures[f"{name}_slack_{corner}_ns"] = worst(chosen, check, f"{path}, {title}")["slack"]

    # the timer's own worst slack must be the worst of the paths read
    totals = section(found, "worst slack", path)
    for kind, chosen in (("max", max_paths), ("min", min_paths)):
        match = re.findall(rf"^worst slack {kind} ({NUMBER})\s*$", totals, re.M)
        if len(match) != 1:
            raise ReportError(f"{path}: the worst slack section has no one 'worst slack {kind}' line")
        least = min(p["slack"] for p in chosen)
        if abs(float(match[0]) - least) > 0.00051:
            raise ReportError(f"{path}: worst slack {kind} {match[0]} is not the worst path read ({least})")
    # check_setup must find nothing unconstrained; the generated clock's warning STA-1062 is expected
    for line in section(found, "unconstrained", path).splitlines():
        if line.strip() and "STA-1062" not in line:
            raise ReportError(f"{path}: check_setup reports '{line.strip()}'")
    setup = sorted((p for p in max_paths if p["check"] == "setup"), key=lambda p: p["slack"])
    return figures, setup


def last_count(log, pattern, what):
    """The last count that a flow log printed for a check"""
    found = re.findall(pattern, read(log), re.M)
    if not found:
        raise ReportError(f"{log} prints no {what}")
    return int(found[-1])


def route_violations(report, log):
    """Entries of detailed route's DRC report, which must match the router's last count in its log"""
    count = len(re.findall(r"^\s*violation type:", read(report), re.M))
    logged = last_count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "number of violations")
    if count != logged:
        raise ReportError(f"{report} lists {count} violations but {log} ends on {logged}")
    return count


def antenna_violations(report, log):
    """Violating nets of the antenna check after detailed route; its report lists only violators"""
    read(report)
    return last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna net violations")


def cell_count_and_area(path):
    """Instances and their area from the final report's log, fill cells left out (taps counted)"""
    text = read(path)
    area = re.findall(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", text, re.M)
    if len(area) != 1:
        raise ReportError(f"{path} has no one 'Design area' line")
    usage = text.split("Cell type report:")
    if len(usage) != 2:
        raise ReportError(f"{path} has no one 'Cell type report'")
    rows = {}
    for line in usage[1].splitlines()[1:]:
        if not line.startswith("  ") and line.strip():
            break
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not match:
            raise ReportError(f"{path}: can't read the cell type line '{line.strip()}'")
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise ReportError(f"{path}: the cell type report has no Total line")
    fill = rows.get("Fill cell", (0, 0.0))
    cells = rows["Total"][0] - fill[0]
    if abs(rows["Total"][1] - fill[1] - float(area[0][0])) > 1.0:
        raise ReportError(f"{path}: the cell type report's area without fill cells is not the design area {area[0][0]}")
    return cells, float(area[0][0])


def power(path):
    """Total power of each corner in the final report's report_power section, in mW"""
    text = read(path)
    parts = text.split("finish report_power")
    if len(parts) != 2:
        raise ReportError(f"{path} has no one 'finish report_power' section")
    body = re.split(r"^={10,}$", parts[1], flags=re.M)[0]
    found = {}
    for corner, table in re.findall(r"^Corner: (\w+)\s*$(.*?)(?=^Corner: |\Z)", body, re.M | re.S):
        total = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+100\.0%\s*$", table, re.M)
        if len(total) != 1:
            raise ReportError(f"{path}: corner {corner} of report_power has no readable Total line")
        found[corner] = float(total[0]) * 1e3
    for corner in CORNERS:
        if corner not in found:
            raise ReportError(f"{path}: report_power has no corner {corner}")
    return found


DRV_METRICS = {"max_slew_violations": "finish__timing__drv__max_slew",
               "max_cap_violations": "finish__timing__drv__max_cap",
               "max_fanout_violations": "finish__timing__drv__max_fanout"}


def drv_counts(path):
    """Slew, capacitance and fanout violations of the final report, whose session loads both corners"""
    try:
        metrics = json.loads(read(path))
    except ValueError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    found = {}
    for name, key in DRV_METRICS.items():
        if key not in metrics:
            raise ReportError(f"{path} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        found[name] = value
    return found


def flow_time(path):
    text = read(path)
    found = {}
    for name in ("flow_cpu_s", "flow_wall_s"):
        match = re.findall(rf"^{name} = ({NUMBER})$", text, re.M)
        if len(match) != 1:
            raise ReportError(f"{path} has no one line '{name} = N'")
        found[name] = float(match[0])
    return found


def figures(run):
    base = os.path.join(run, "orfs")
    reports = os.path.join(base, "reports", "sky130hd", "rx_logic", "base")
    logs = os.path.join(base, "logs", "sky130hd", "rx_logic", "base")
    route_log = os.path.join(logs, "5_2_route.log")
    found = {"route_violations": route_violations(os.path.join(reports, "5_route_drc.rpt"), route_log),
             "antenna_violations": antenna_violations(os.path.join(reports, "drt_antennas.log"), route_log)}
    worst_paths = {}
    for corner in CORNERS:
        corner_found, worst_paths[corner] = corner_figures(os.path.join(run, f"corner_{corner}.rpt"), corner)
        found.update(corner_found)
    cells, area = cell_count_and_area(os.path.join(logs, "6_report.log"))
    found["cell_count"], found["area_um2"] = cells, area
    found.update(drv_counts(os.path.join(logs, "6_report.json")))
    for corner, value in power(os.path.join(reports, "6_finish.rpt")).items():
        if corner in CORNERS:
            found[f"power_{corner}_mw"] = value
    found.update(flow_time(os.path.join(run, "flow_time.txt")))
    return found, worst_paths


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: flow_report.py RUN_FOLDER")
    try:
        found, worst_paths = figures(sys.argv[1])
    except ReportError as error:
        sys.exit(f"flow_report: {error}")
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    # the worst setup paths, for the log
    for corner, chosen in worst_paths.items():
        for path in chosen[:5]:
            print(f"flow_report: {corner} setup {path['slack']:.4f} ns {path['start']} -> {path['end']} ({path['group']})",
                  file=sys.stderr)


if __name__ == "__main__":
    main()
