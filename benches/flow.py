import argparse
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

import launch_delays

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "sky130hd" / "hebsplit_ctrl" / "base"
RESULTS = WORK / "results" / "sky130hd" / "hebsplit_ctrl" / "base"
CORNERS = ("slow", "fast")
PLATES = [f"{side}[{k}]" for side in ("UP", "DN") for k in range(42)]
EDGES = ("rise", "fall")
SPREAD_NS = 0.1


class FlowError(RuntimeError):
    pass


# FLOW RUN

def run_flow():
    start = time.monotonic()
    result = subprocess.run(["bash", "flow/run.sh"], cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    wall = time.monotonic() - start
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise FlowError(f"flow/run.sh exited with {result.returncode} (build/flow/run.log)\n{tail}")
    return wall


def corner_delays():
    """Every output's clock-to-output at the macro's corners (flow/launch.tcl), as a launch table,
    and each plate line's driver input and wires, as a drivers' table."""
    out = WORK / "launch_corners.txt"
    out.unlink(missing_ok=True)
    env = dict(os.environ, RESULTS_DIR=str(RESULTS), LAUNCH_FILE=str(out))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "launch.tcl")], cwd=WORK,
                            env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (WORK / "launch_corners.log").write_text(result.stdout)
    if result.returncode != 0 or not out.is_file():
        raise FlowError("flow/launch.tcl failed (build/flow/launch_corners.log)")
    table = {name: {} for name in launch_delays.VIEWS}
    inputs = {name: {} for name in launch_delays.VIEWS}
    wires = {}
    for number, line in enumerate(out.read_text().splitlines(), 1):
        fields = line.split()
        try:
            kind, count = (fields[0], len(fields)) if fields else (None, 0)
            values = [float(field) for field in fields[{"launch": 4, "nand": 4, "wire": 2}.get(kind, count):]]
            if not values or not all(math.isfinite(value) for value in values):
                raise ValueError
            if kind == "launch" and count == 5 and fields[1] in table and fields[3] in EDGES:
                table[fields[1]].setdefault(fields[2], {})[fields[3]] = values[0]
            elif kind == "nand" and count == 6 and fields[1] in inputs and fields[3] in EDGES:
                inputs[fields[1]].setdefault(fields[2], {})[fields[3]] = tuple(values)
            elif kind == "wire" and count == 4:
                wires[fields[1]] = tuple(values)
            else:
                raise ValueError
        except ValueError:
            raise FlowError(f"unreadable line {number} of build/flow/launch_corners.txt: {line!r}")
    try:
        delays = {name: {output: (table[name][output]["rise"], table[name][output]["fall"])
                         for output in launch_delays.OUTPUTS} for name in launch_delays.VIEWS}
        drivers = {name: {line: inputs[name][line]["rise"][:1] + inputs[name][line]["fall"][:1]
                          + inputs[name][line]["rise"][1:] + inputs[name][line]["fall"][1:]
                          for line in PLATES} for name in launch_delays.VIEWS}
        drivers["wire"] = {line: wires[line] for line in PLATES}
    except KeyError as missing:
        raise FlowError(f"build/flow/launch_corners.txt lacks {missing}")
    return delays, drivers


def read_report(name):
    path = REPORTS / name
    if not path.is_file():
        raise FlowError(f"missing report {path.relative_to(ROOT)}")
    return path.read_text()


# REPORT PARSING

def route_drc_count(text):
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


def layout_drc_count(text):
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable KLayout DRC database: {error}")
    items = database.find("items")
    if items is None:
        raise FlowError("KLayout DRC database has no items section")
    return len(items.findall("item"))


def parse_signoff(text):
    slack = {}
    launches = {}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "slack" and len(fields) == 4:
                slack[(fields[1], fields[2])] = float(fields[3])
            elif fields[0] == "launch" and len(fields) == 5:
                launches[(fields[1], fields[2], fields[3])] = float(fields[4])
            elif fields[0] in ("unrouted_nets", "antenna_violations") and len(fields) == 2:
                counts[fields[0]] = int(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise FlowError(f"unreadable line {number} of the flow's report: {line!r}")
    for value in list(slack.values()) + list(launches.values()):
        if not math.isfinite(value):
            raise FlowError("a slack or delay in the flow's report is not finite")

    missing = [f"slack {check} {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slack]
    missing += [f"launch {corner} {port} {edge}" for corner in CORNERS for port in PLATES
                for edge in EDGES if (corner, port, edge) not in launches]
    missing += [name for name in ("unrouted_nets", "antenna_violations") if name not in counts]
    if missing:
        raise FlowError(f"the flow's report lacks {len(missing)} entries, first {missing[0]}")
    return slack, launches, counts


def worst_slack(slack, check):
    return min(slack[(check, corner)] for corner in CORNERS)


def launch_spread(launches, corner):
    delays = [launches[(corner, port, edge)] for port in PLATES for edge in EDGES]
    return max(delays) - min(delays)


# FIGURES

def main():
    parser = argparse.ArgumentParser(description="The controller through the stock OpenROAD flow.")
    parser.add_argument("--write", action="store_true",
                        help="rewrite flow/launch_delays.txt and flow/plate_drivers.txt instead of checking them")
    args = parser.parse_args()

    wall = run_flow()

    slack, launches, counts = parse_signoff(read_report("hebsplit_signoff.txt"))
    route_drc = route_drc_count(read_report("5_route_drc.rpt"))
    layout_drc = layout_drc_count(read_report("6_drc.lyrdb"))

    corners, drivers = corner_delays()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    delays = {corner: {port: {edge: launches[(corner, port, edge)] for edge in EDGES}
                       for port in PLATES} for corner in CORNERS}
    spreads = {corner: launch_spread(launches, corner) for corner in CORNERS}
    (WORK / "launch_delays.json").write_text(json.dumps(
        {"unit": "ns", "reference": "CLK pin, propagated clock, routed parasitics, no derate",
         "delays": delays, "spread": spreads}, indent=1) + "\n")

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[('setup', corner)]:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[('hold', corner)]:.4f}")
        print(f"launch_spread_{corner}_ns = {spreads[corner]:.4f}")
    print(f"route_drc = {route_drc}")
    print(f"layout_drc = {layout_drc}")
    print(f"antenna_violations = {counts['antenna_violations']}")
    print(f"unrouted_nets = {counts['unrouted_nets']}")
    print(f"violations = {route_drc + layout_drc + counts['antenna_violations'] + counts['unrouted_nets']}")
    print(f"setup_slack_ns = {worst_slack(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slack, 'hold'):.4f}")
    print(f"launch_spread_ns = {max(spreads.values()):.4f}")
    for name in launch_delays.VIEWS:
        print(f"launch_spread_{name}_ns = {launch_delays.spread(corners, name):.4f}")

    # The committed tables are what the transients read, so a run that moves them must fail here.
    if args.write:
        launch_delays.write_table(corners)
        launch_delays.write_drivers(drivers)
        print(f"wrote {launch_delays.TABLE.relative_to(ROOT)} and {launch_delays.DRIVERS.relative_to(ROOT)}")
        drift = None
    else:
        try:
            committed = launch_delays.read_table()
            committed_drivers = launch_delays.read_drivers()
        except launch_delays.LaunchError as error:
            raise FlowError(str(error))
        drift, output, name = launch_delays.largest_change(corners, committed)
        (input_drift, input_line, input_name), (wire_drift, wire_line) = launch_delays.drivers_change(
            drivers, committed_drivers)
        print(f"launch_drift_ns = {drift:.4f}")
        print(f"driver_input_drift_ns = {input_drift:.4f}")
        print(f"driver_wire_drift_ff = {wire_drift:.3f}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")

    wide = [corner for corner in CORNERS if spreads[corner] > SPREAD_NS]
    if wide:
        raise FlowError("launch spread over the plates is " + ", ".join(
            f"{spreads[corner]:.4f} ns at {corner}" for corner in wide) + f", against {SPREAD_NS} ns")
    if drift is not None and drift > launch_delays.TOLERANCE_NS:
        raise FlowError(f"flow/launch_delays.txt is stale: {output} at {name} moved by {drift:.4f} ns "
                        f"(over {launch_delays.TOLERANCE_NS} ns); run make flow and commit the file")
    if drift is not None and input_drift > launch_delays.TOLERANCE_NS:
        raise FlowError(f"flow/plate_drivers.txt is stale: {input_line} at {input_name} moved by "
                        f"{input_drift:.4f} ns (over {launch_delays.TOLERANCE_NS} ns); run make flow and "
                        "commit the file")
    if drift is not None and wire_drift > launch_delays.TOLERANCE_FF:
        raise FlowError(f"flow/plate_drivers.txt is stale: the wire of {wire_line} moved by {wire_drift:.3f} fF "
                        f"(over {launch_delays.TOLERANCE_FF} fF); run make flow and commit the file")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
