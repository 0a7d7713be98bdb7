#!/usr/bin/python3
# ============================================================================
# sequencer_flow.py  Sequencer through the stock OpenROAD flow, timed
# ============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sequencer.sdc"
CORES = 2

# One Liberty a session, so that a generated clock's latency stays in one corner
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The final database is timed on the flow's own OpenRCX extraction (6_final.spef,
# the platform's rcx_patterns.rules), read again after the SDC so that its loads count.
STA_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
set ::clocks_propagated 1
read_sdc {sdc}
read_spef {results}/6_final.spef
report_units
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "endpoints [llength [sta::endpoints]]"
check_setup -verbose -unconstrained_endpoints
set untimed 0
foreach pin [sta::endpoints] {{
    set name [get_full_name $pin]
    if {{[string first / $name] >= 0 && [get_property $pin direction] == "output"}} continue
    if {{[llength [get_property $pin clocks]] > 0}} continue
    if {{[get_property $pin slack_max] == "INF" || [get_property $pin slack_min] == "INF"}} {{
        incr untimed
        puts "untimed endpoint $name"
    }}
}}
puts "untimed endpoints $untimed"
foreach port {{clk rst_n req wr din sel}} {{
    puts "pin begin $port"
    if {{$port ne "clk"}} {{
        report_checks -from [get_ports $port] -path_delay max -group_path_count 50 -endpoint_path_count 1 -format full_clock_expanded -digits 4
        report_checks -from [get_ports $port] -path_delay min -group_path_count 50 -endpoint_path_count 1 -format full_clock_expanded -digits 4
    }}
    report_net -digits 4 $port
    puts "pin end $port"
}}
puts "pin begin dout_q"
report_checks -to [get_ports dout_q] -path_delay max -format full_clock_expanded -digits 4
report_checks -to [get_ports dout_q] -path_delay min -format full_clock_expanded -digits 4
puts "pin end dout_q"
puts "sta done"
"""

# Inputs timed at the pins, and the output taken from clk
INPUTS = ["rst_n", "req", "wr", "din", "sel"]
PINS   = ["clk", *INPUTS]


class FlowError(Exception):
    pass


def fail(message):
    raise FlowError(message)


def run(command, cwd, log):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def last_number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        fail(f"no {what} in the flow's reports")
    return found[-1]


# ---- Routing violations ------------------------------------------------------

def routing_violations(logs, reports):
    # Sum of the detailed router's last count (5_2_route.log, checked against the
    # entries of 5_route_drc.rpt) and the antenna nets of its check_antennas.
    route_log = (logs / "5_2_route.log").read_text()
    drc = int(last_number(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)",
                          "detailed-route violation count"))
    listed = len(re.findall(r"^\s*violation type:", (reports / "5_route_drc.rpt").read_text(),
                            re.MULTILINE))
    if listed != drc:
        fail(f"5_route_drc.rpt lists {listed} violations, the router counted {drc}")
    antenna = int(last_number(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations",
                              "antenna check after detailed routing"))
    return drc + antenna


def design_size(logs):
    # Cells without fill, and the core area, which the fill cells complete
    text = (logs / "6_report.log").read_text()
    match = re.search(r"Cell type report:.*?\n(.*?)\n\s*Total\s+(\d+)\s+([\d.]+)", text, re.DOTALL)
    if not match:
        fail("no cell type report in 6_report.log")
    fill = re.search(r"Fill cell\s+(\d+)", match.group(1))
    cells = int(match.group(2)) - (int(fill.group(1)) if fill else 0)
    return cells, float(match.group(3))


# ---- Timing at one corner ----------------------------------------------------

def corner_timing(work, results, corner, liberty):
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, results=results, sdc=SDC))
    log = work / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-exit", str(script)], work, log)
    text = log.read_text()

    if "sta done" not in text:
        fail(f"timing at {corner} stopped early, see {log}")
    if re.search(r"^\[?(ERROR|Error)", text, re.MULTILINE):
        fail(f"timing at {corner} reported an error, see {log}")
    if not re.search(r"^\s*time\s+1ns\s*$", text, re.MULTILINE):
        fail(f"timing at {corner} is not in ns, see {log}")

    setup = float(last_number(text, r"worst slack max (-?[\d.]+)",
                              f"setup slack at {corner}"))
    hold = float(last_number(text, r"worst slack min (-?[\d.]+)", f"hold slack at {corner}"))
    endpoints = int(last_number(text, r"^endpoints (\d+)", f"endpoint count at {corner}"))
    if endpoints == 0:
        fail(f"no timing endpoints at {corner}")

    # check_setup prints nothing when every endpoint is constrained, and
    # leaves out the enables of the clock gates, so every endpoint is also
    # asked for its slack. An unloaded cell output and a pin that carries a
    # clock, such as a gate's clk input, end no data path and are not counted.
    match = re.search(r"There (?:is|are) (\d+) unconstrained endpoints?", text)
    unconstrained = int(match.group(1)) if match else 0
    untimed = int(last_number(text, r"^untimed endpoints (\d+)", f"untimed endpoint count at {corner}"))
    return setup, hold, max(unconstrained, untimed), pin_timing(text)


# ---- Pin timing at one corner ---------------------------------------------------

def section(text, name):
    match = re.search(rf"^pin begin {name}$(.*?)^pin end {name}$", text, re.MULTILINE | re.DOTALL)
    if not match:
        fail(f"no timing section for {name}")
    return match.group(1)


def edge_at(lines, pattern, what):
    """(time, 'rise' or 'fall') of the first point that matches."""
    for line in lines:
        found = re.match(rf"^\s*-?[\d.]+\s+(-?[\d.]+)\s+([v^])\s+{pattern}\s*$", line)
        if found:
            return float(found.group(1)), "rise" if found.group(2) == "^" else "fall"
    fail(f"no {what} in a timing path")


def time_at(lines, pattern, what):
    return edge_at(lines, pattern, what)[0]


def paths(text, registers=False):
    """(kind, arrival lines, required lines, slack) of each path in a report, to registers alone if asked."""
    found = []
    for block in re.split(r"^Startpoint:", text, flags=re.MULTILINE)[1:]:
        if registers and re.search(r"^Endpoint:.*\((output port|internal path endpoint)", block, re.MULTILINE):
            continue
        kind = re.search(r"^Path Type: (max|min)", block, re.MULTILINE)
        slack = re.search(r"^\s*(-?[\d.]+)\s+slack", block, re.MULTILINE)
        if not kind or not slack or "data arrival time" not in block:
            fail("a timing path without its type, arrival or slack")
        arrival, required = block.split("data arrival time", 1)
        found.append((kind.group(1), arrival.splitlines(), required.splitlines(), float(slack.group(1))))
    return found


def pin_timing(text):
    """Setup and hold of each input at its pin against clk at its pin, clk to dout_q, pin capacitance.

    rst_n's figures are its recovery and removal at the registers. Its paths
    to sae and to the sense hold are no register checks and are left out.
    """
    figures = {}
    for port in INPUTS:
        found = {}
        for kind, arrival, required, slack in paths(section(text, port), registers=True):
            at_pin = time_at(arrival, rf"{port} \(in\)", f"{port} pin time")
            edge, sense = edge_at(required, r"clk \(in\)", "capturing clk edge")
            check, value = ("setup", edge - (at_pin + slack)) if kind == "max" else ("hold", (at_pin - slack) - edge)
            key = f"{check}_{port}_{sense}"
            found[key] = max(found.get(key, value), value)
        if not any(key.startswith("setup") for key in found) or not any(key.startswith("hold") for key in found):
            fail(f"{port} has no setup or no hold path")
        figures.update(sorted(found.items()))

    out = {}
    for kind, arrival, _, _ in paths(section(text, "dout_q")):
        out[kind] = time_at(arrival, r"dout_q \(out\)", "dout_q pin time") - time_at(arrival, r"clk \(in\)", "launching clk edge")
    if set(out) != {"max", "min"}:
        fail("clk to dout_q lacks its max or min path")
    figures["clk_to_dout_q_max"], figures["clk_to_dout_q_min"] = out["max"], out["min"]

    for port in PINS:
        total = re.search(r"^\s*Total capacitance:\s*([\d.]+)(?:-([\d.]+))?", section(text, port), re.MULTILINE)
        if not total:
            fail(f"no capacitance of {port}")
        figures[f"cap_{port}"] = float(total.group(2) or total.group(1)) * 1000
    return figures


# ---- Main ----------------------------------------------------------------------

def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        fail(f"no ORFS Makefile under {flow_home}")
    platform = flow_home / "platforms" / "ihp-sg13g2"

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = (base / "sequencer_orfs").resolve()
    if flow_home.resolve() in [work, *work.parents]:
        fail(f"work folder {work} lies inside {flow_home}")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Flow, run from the work folder because some steps write to the current folder
    start = time.monotonic()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", f"NUM_CORES={CORES}", "finish"],
        work, work / "flow.log")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    tail = Path("ihp-sg13g2") / "sequencer" / "base"
    results, logs, reports = work / "results" / tail, work / "logs" / tail, work / "reports" / tail
    for needed in (results / "6_final.odb", results / "6_final.spef", reports / "5_route_drc.rpt"):
        if not needed.is_file():
            fail(f"the flow left no {needed}")

    violations = routing_violations(logs, reports)
    cells, area = design_size(logs)

    timing = {}
    for corner, liberty in CORNERS.items():
        timing[corner] = corner_timing(work, results, corner, platform / "lib" / liberty)
    unconstrained = max(found[2] for found in timing.values())

    print(f"violations = {violations}")
    for corner in CORNERS:
        setup, hold, _, _ = timing[corner]
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")
    for corner in CORNERS:
        setup, hold, _, _ = timing[corner]
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"unconstrained_endpoints = {unconstrained}")

    # pin table, setup and hold against each clk edge (rise or fall) that takes the input
    for corner in CORNERS:
        for name, value in timing[corner][3].items():
            unit = "ff" if name.startswith("cap_") else "ns"
            print(f"pin_{name}_{corner}_{unit} = {value:.4f}")
    print(f"note: {cells} cells, core area {area:.1f} um^2, flow {wall:.0f} s wall, "
          f"{cpu:.0f} s CPU, work folder {work}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError, ValueError) as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        sys.exit(1)
