import argparse
import itertools
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# Worst slacks of the two corners and of report_worst_slack agree to the printed digits.
AGREEMENT_NS = 2e-4


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def only(matches, what):
    if len(matches) != 1:
        raise ReportError(f"expected one {what}, found {len(matches)}")
    return matches[0]


# SLACK
def group_slacks(text):
    """Worst slack of each path group from report_checks -format slack_only."""
    slacks = {}
    header = False
    for line in text.splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"-+", line):
            continue
        if re.fullmatch(r"Group\s+Slack", line):
            header = True
            continue
        match = re.fullmatch(rf"(\S+)\s+({NUMBER})", line)
        if not header or not match:
            raise ReportError(f"unparsed slack line: {line!r}")
        if match[1] in slacks:
            raise ReportError(f"path group {match[1]} appears twice")
        slacks[match[1]] = float(match[2])
    if not slacks:
        raise ReportError("no path group in a slack report")
    return slacks


def worst_slacks(text):
    """Setup and hold slack over every corner, from report_worst_slack -max and -min."""
    found = {"max": [], "min": []}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line.strip())
        if not match:
            raise ReportError(f"unparsed worst slack line: {line!r}")
        found[match[1]].append(float(match[2]))
    return only(found["max"], "worst setup slack"), only(found["min"], "worst hold slack")


def latest_output(text):
    """Latest output arrival from the clock's edge, from report_checks -format end."""
    arrivals = []
    for line in text.splitlines():
        line = line.strip()
        if (not line or re.fullmatch(r"-+", line) or re.fullmatch(r"max_delay/setup group \S+", line)
                or re.fullmatch(r"Required\s+Actual", line) or re.fullmatch(r"Endpoint\s+Delay\s+Delay\s+Slack", line)):
            continue
        match = re.fullmatch(rf"\S+ \(output\)\s+{NUMBER}\s+({NUMBER})\s+{NUMBER} \((?:MET|VIOLATED)\)", line)
        if not match:
            raise ReportError(f"unparsed output line: {line!r}")
        arrivals.append(float(match[1]))
    if not arrivals:
        raise ReportError("no output path in the output report")
    return max(arrivals)


# DERATE
def chosen(flags, choices):
    return tuple(choice for choice in choices if f"-{choice}" in flags)


def derate_pct(text):
    """Least derate, in percent, over cell and net delays, early and late, from the timer's write_sdc."""
    if not re.search(r"^create_clock ", text, re.M):
        raise ReportError("the timer's SDC holds no clock")
    factors = {key: 1.0 for key in itertools.product(("cell_delay", "net_delay"), ("early", "late"),
                                                    ("clock", "data"), ("rise", "fall"))}
    local = []
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(rf"set_timing_derate((?: -[a-z_]+)*) ({NUMBER})( \[.*\])?", line.strip())
        if not match:
            raise ReportError(f"unparsed derate line: {line!r}")
        flags = match[1].split()
        unknown = set(flags) - {"-cell_delay", "-net_delay", "-cell_check", "-early", "-late",
                                "-clock", "-data", "-rise", "-fall"}
        if unknown:
            raise ReportError(f"unknown derate option in {line!r}")

        # A line without a kind covers cell and net delays, as write_sdc folds them.
        kinds = chosen(flags, ("cell_delay", "net_delay", "cell_check")) or ("cell_delay", "net_delay")
        sides = chosen(flags, ("early", "late")) or ("early", "late")
        paths = chosen(flags, ("clock", "data")) or ("clock", "data")
        edges = chosen(flags, ("rise", "fall")) or ("rise", "fall")
        factor = float(match[2])
        for key in itertools.product(kinds, sides, paths, edges):
            if key[0] == "cell_check":
                continue
            if match[3]:
                local.append((key[1], factor))
            else:
                factors[key] = factor
    margins = [(1.0 - factor if side == "early" else factor - 1.0) * 100.0
               for (_, side, _, _), factor in factors.items()]
    margins += [(1.0 - factor if side == "early" else factor - 1.0) * 100.0 for side, factor in local]
    return min(margins)


# ROUTING
def drc_violations(route_log, drc_report):
    """The detailed router's last count, checked against the entries of its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the route log holds no violation count")
    entries = 0
    for line in drc_report.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"unparsed DRC report line: {line!r}")
    if entries != int(counts[-1]):
        raise ReportError(f"the route log counts {counts[-1]} violations and its report {entries}")
    return entries


def antenna_violations(session_log):
    nets = only(re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", session_log), "antenna net count")
    pins = only(re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", session_log), "antenna pin count")
    return int(nets), int(pins)


# SIZE
def cell_count(session_log):
    """Placed cells from report_cell_usage, without fill and tap cells."""
    rows = dict(re.findall(r"^  (\S(?:.*\S)?)\s+(\d+)\s+" + NUMBER + r"$", session_log, re.M))
    if "Total" not in rows:
        raise ReportError("no cell usage total in the session log")
    return int(rows["Total"]) - int(rows.get("Fill cell", 0)) - int(rows.get("Tap cell", 0))


def die_area_um2(def_text):
    units = only(re.findall(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M), "DEF unit line")
    box = only(re.findall(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", def_text, re.M), "DEF die box")
    x0, y0, x1, y1 = (int(value) / int(units) for value in box)
    return (x1 - x0) * (y1 - y0)


# FIGURES
def figures(report, results, route_log, drc_report):
    report = Path(report)
    slacks = {(check, corner): min(group_slacks(read(report / f"{check}_{corner}.rpt")).values())
              for check in ("setup", "hold") for corner in CORNERS}
    setup = min(slacks["setup", corner] for corner in CORNERS)
    hold = min(slacks["hold", corner] for corner in CORNERS)
    timer_setup, timer_hold = worst_slacks(read(report / "worst.rpt"))
    if abs(setup - timer_setup) > AGREEMENT_NS or abs(hold - timer_hold) > AGREEMENT_NS:
        raise ReportError(f"corner slacks {setup}, {hold} disagree with the timer's worst {timer_setup}, {timer_hold}")

    session = read(report / "session.rpt")
    if re.search(r"^\[ERROR", session, re.M):
        raise ReportError("the timing session reported an error")
    drc = drc_violations(read(route_log), read(drc_report))
    antenna_nets, _ = antenna_violations(session)

    return {
        "setup_slack_ns": round(setup, 4),
        "hold_slack_ns": round(hold, 4),
        "route_violations": drc + antenna_nets,
        "derate_pct": round(derate_pct(read(report / "timer.sdc")), 3),
        "setup_slow_ns": slacks["setup", "slow"],
        "setup_fast_ns": slacks["setup", "fast"],
        "hold_slow_ns": slacks["hold", "slow"],
        "hold_fast_ns": slacks["hold", "fast"],
        "output_arrival_slow_ns": latest_output(read(report / "outputs_slow.rpt")),
        "cells": cell_count(session),
        "die_area_um2": round(die_area_um2(read(Path(results) / "6_final.def")), 1),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the decoder's routed flow")
    parser.add_argument("--report", required=True)
    parser.add_argument("--results", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    args = parser.parse_args(argv)
    try:
        found = figures(args.report, args.results, args.route_log, args.drc)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
