import json
import math
import pathlib
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "sky130hd" / "hebsplit_ctrl" / "base"
CORNERS = ("slow", "fast")
PLATES = [f"{side}[{k}]" for side in ("UP", "DN") for k in range(42)]
EDGES = ("rise", "fall")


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
    launch = {}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "slack" and len(fields) == 4:
                slack[(fields[1], fields[2])] = float(fields[3])
            elif fields[0] == "launch" and len(fields) == 5:
                launch[(fields[1], fields[2], fields[3])] = float(fields[4])
            elif fields[0] in ("unrouted_nets", "antenna_violations") and len(fields) == 2:
                counts[fields[0]] = int(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise FlowError(f"unreadable line {number} of the flow's report: {line!r}")
    for value in list(slack.values()) + list(launch.values()):
        if not math.isfinite(value):
            raise FlowError("a slack or delay in the flow's report is not finite")

    missing = [f"slack {check} {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slack]
    missing += [f"launch {corner} {port} {edge}" for corner in CORNERS for port in PLATES
                for edge in EDGES if (corner, port, edge) not in launch]
    missing += [name for name in ("unrouted_nets", "antenna_violations") if name not in counts]
    if missing:
        raise FlowError(f"the flow's report lacks {len(missing)} entries, first {missing[0]}")
    return slack, launch, counts


def worst_slack(slack, check):
    return min(slack[(check, corner)] for corner in CORNERS)


def launch_spread(launch, corner):
    delays = [launch[(corner, port, edge)] for port in PLATES for edge in EDGES]
    return max(delays) - min(delays)


# FIGURES

def main():
    wall = run_flow()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    slack, launch, counts = parse_signoff(read_report("hebsplit_signoff.txt"))
    route_drc = route_drc_count(read_report("5_route_drc.rpt"))
    layout_drc = layout_drc_count(read_report("6_drc.lyrdb"))

    delays = {corner: {port: {edge: launch[(corner, port, edge)] for edge in EDGES}
                       for port in PLATES} for corner in CORNERS}
    spreads = {corner: launch_spread(launch, corner) for corner in CORNERS}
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
    print(f"flow_wall_s = {wall:.1f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
