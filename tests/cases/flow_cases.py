#!/usr/bin/env python3
"""Writes the flow bench's test reports in the form of the flow's corners' report, with slacks
chosen by hand."""

import json
import pathlib

CASES = pathlib.Path(__file__).resolve().parent
NOTE = "Written by tests/cases/flow_cases.py, with slacks chosen by hand.\n"
RULE = "-" * 61
LATENCY = 0.3609

# group: (startpoint, endpoint, pin, setup check, hold check)
GROUPS = {
    "clk": ("code_in[7] (input port clocked by clk)", "trim_code[7]$_DFFE_PN0P_", "D",
            "library setup time", "library hold time"),
    "asynchronous": ("rst_n (input port clocked by clk)", "reset_sync[1]$_DFF_PN0_", "RESET_B",
                     "library recovery time", "library removal time"),
}


def path(corner, delay, group, slack, arrival, mark=None, sign=1):
    """One path; sign -1 gives its required time on the wrong side of the arrival time."""
    if mark is None:
        mark = "MET" if slack >= 0 else "VIOLATED"
    start, end, pin, setup, hold = GROUPS[group]
    if delay == "max":
        required, edge, check = arrival + sign * slack, 100.0, setup
    else:
        required, edge, check = arrival - sign * slack, 0.0, hold
    return [
        f"Startpoint: {start}",
        f"Endpoint: {end}",
        f"Path Group: {group}",
        f"Path Type: {delay}",
        f"Corner: {corner}",
        "",
        "    Delay      Time   Description",
        RULE,
        "   0.0000    0.0000   clock clk (rise edge)",
        "   0.0000    0.0000   clock network delay (propagated)",
        f"{arrival:9.4f} {arrival:9.4f} ^ {end}/{pin} (sg13g2_dfrbpq_1)",
        f"          {arrival:9.4f}   data arrival time",
        "",
        f"{edge:9.4f} {edge:9.4f}   clock clk (rise edge)",
        f"{LATENCY:9.4f} {edge + LATENCY:9.4f}   clock network delay (propagated)",
        f"{required - edge - LATENCY:9.4f} {required:9.4f}   {check}",
        f"          {required:9.4f}   data required time",
        RULE,
        f"          {required:9.4f}   data required time",
        f"          {-arrival:9.4f}   data arrival time",
        RULE,
        f"          {slack:9.4f}   slack ({mark})",
        "",
        "",
    ]


def report(sections):
    lines = [NOTE]
    for (corner, delay), paths in sections:
        lines += ["", "=" * 74, f"finish corner {corner} report_checks -path_delay {delay}",
                  "-" * 74]
        if paths is None:
            lines.append("No paths found.")
            continue
        for entry in paths:
            lines += path(corner, delay, *entry)
    return "\n".join(lines) + "\n"


def write(name, sections, route):
    folder = CASES / f"flow_{name}"
    folder.mkdir(exist_ok=True)
    if sections is not None:
        (folder / "6_finish_corners.rpt").write_text(report(sections))
    if route is not None:
        text = route if isinstance(route, str) else json.dumps(route, indent=1) + "\n"
        (folder / "5_2_route.json").write_text(text)


ROUTE_CLEAN = {"detailedroute__route__drc_errors__iter:0": 83,
               "detailedroute__route__drc_errors__iter:1": 20,
               "detailedroute__route__drc_errors": 0}
ROUTE_THREE = dict(ROUTE_CLEAN, detailedroute__route__drc_errors=3)

# slow worst at setup, fast worst at hold, neither first in its section
KNOWN = [
    (("slow", "max"), [("asynchronous", 79.2151, 20.7267), ("clk", 77.6107, 22.3311)]),
    (("slow", "min"), [("asynchronous", 0.3882, 0.6650), ("clk", 0.3864, 0.7596)]),
    (("fast", "max"), [("asynchronous", 79.5500, 20.3151), ("clk", 78.8913, 20.9810)]),
    (("fast", "min"), [("asynchronous", 0.1389, 0.2851), ("clk", 0.1296, 0.5060)]),
]

# fast worst at setup, slow worst at hold
FAST_SETUP = [
    (("slow", "max"), [("clk", 78.1200, 21.8000)]),
    (("slow", "min"), [("clk", 0.0870, 0.4100)]),
    (("fast", "max"), [("clk", 76.5400, 23.3800)]),
    (("fast", "min"), [("clk", 0.2040, 0.3300)]),
]

# fast first, and slow missing both checks
VIOLATED = [
    (("fast", "max"), [("clk", 80.3000, 19.6000)]),
    (("fast", "min"), [("clk", 0.1100, 0.3300)]),
    (("slow", "max"), [("clk", -1.2500, 101.0000)]),
    (("slow", "min"), [("asynchronous", -0.0512, 0.2100), ("clk", 0.0400, 0.3100)]),
]


def main():
    write("known", KNOWN, ROUTE_THREE)
    write("fast_setup_slow_hold", FAST_SETUP, ROUTE_CLEAN)
    write("violated", VIOLATED, ROUTE_CLEAN)
    write("missing_corner", KNOWN[:3], ROUTE_CLEAN)
    write("no_paths", KNOWN[:3] + [(("fast", "min"), None)], ROUTE_CLEAN)
    write("wrong_mark", KNOWN[:3] + [(("fast", "min"), [("clk", -0.1296, 0.5060, "MET")])],
          ROUTE_CLEAN)
    write("swapped_sign", KNOWN[:3] + [(("fast", "min"), [("clk", 0.1296, 0.5060, "MET", -1)])],
          ROUTE_CLEAN)
    write("missing_report", None, ROUTE_CLEAN)
    write("missing_route", KNOWN, None)
    write("route_not_json", KNOWN, "{\"detailedroute__route__drc_errors\": 0,\n")
    write("route_no_count", KNOWN, {"detailedroute__route__drc_errors__iter:0": 83})
    write("route_fraction", KNOWN, {"detailedroute__route__drc_errors": 2.5})

    # a fast setup section whose path is at slow
    write("wrong_corner", KNOWN, ROUTE_CLEAN)
    wrong = CASES / "flow_wrong_corner" / "6_finish_corners.rpt"
    head, header, rest = wrong.read_text().partition(
        "finish corner fast report_checks -path_delay max")
    wrong.write_text(head + header + rest.replace("Corner: fast", "Corner: slow", 1))


if __name__ == "__main__":
    main()
