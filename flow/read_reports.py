import argparse
import json
import math
import re
import sys

STA_SECTIONS = ("parasitics", "constraints", "derate", "setup", "hold", "end")
DERATE = ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
BBOX = re.compile(r"^\tbbox = \(.+\) - \(.+\) on Layer \S+$")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$", re.MULTILINE)

# the kit's cell models give every ifnone edge path a zero delay, which icarus drops
ICARUS_SORRY = re.compile(r"^\S*sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")

# the clock tree's dummy loads leave their outputs open, so there is no net to annotate
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")


def route_violations(drc_text, metrics_text):
    count = 0
    boxed = True
    for line in drc_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            if not boxed:
                raise ValueError(f"violation {count} has no bbox")
            count += 1
            boxed = False
        elif count and line.startswith(("\tsrcs:", "\tcomment:")):
            continue
        elif count and BBOX.match(line):
            boxed = True
        else:
            raise ValueError(f"drc report: unexpected line: {line!r}")
    if not boxed:
        raise ValueError(f"violation {count} has no bbox")

    metrics = json.loads(metrics_text)
    if not isinstance(metrics, dict):
        raise ValueError("route metrics: not a json object")
    reported = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(reported, int) or isinstance(reported, bool):
        raise ValueError("route metrics: no integer detailedroute__route__drc_errors")
    if reported != count:
        raise ValueError(f"drc report lists {count} violations, route metrics {reported}")
    return count


def sta_sections(text):
    sections = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in sections or name not in STA_SECTIONS:
                raise ValueError(f"sta report: unexpected section {name!r}")
            sections[name] = []
        elif name is None:
            if line.strip():
                raise ValueError(f"sta report: text before the first section: {line!r}")
        else:
            sections[name].append(line)
    if tuple(sections) != STA_SECTIONS:
        raise ValueError(f"sta report: sections {list(sections)}, expected {list(STA_SECTIONS)}")
    return sections


def check_annotation(lines):
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise ValueError("parasitics: report incomplete")
    first = UNANNOTATED.match(lines[0])
    last = PARTIAL.match(lines[-1])
    if not first or not last:
        raise ValueError("parasitics: report not understood")
    pins = [line.strip() for line in lines[1:-1]]
    if len(pins) != int(first.group(1)):
        raise ValueError(f"parasitics: {first.group(1)} unannotated drivers but {len(pins)} listed")
    missing = [pin for pin in pins if not DUMMY_LOAD.match(pin)]
    if missing:
        raise ValueError(f"parasitics: unannotated drivers {missing}")
    if int(last.group(1)):
        raise ValueError(f"parasitics: {last.group(1)} partially unannotated drivers")


def worst_slack(lines, path_type):
    text = "\n".join(lines)
    if "No paths found" in text:
        raise ValueError(f"{path_type} paths: none found")
    chunks = re.split(r"^Startpoint:", text, flags=re.MULTILINE)
    if chunks[0].strip():
        raise ValueError(f"{path_type} paths: text before the first path")
    paths = chunks[1:]
    if not paths:
        raise ValueError(f"{path_type} paths: none reported")

    slacks = []
    for path in paths:
        types = [m.group(1) for m in map(PATH_TYPE.match, path.splitlines()) if m]
        found = [m for m in map(SLACK.match, path.splitlines()) if m]
        if types != [path_type] or len(found) != 1:
            raise ValueError(f"{path_type} paths: path not understood: {path.splitlines()[0]!r}")
        value = float(found[0].group(1))
        if not math.isfinite(value) or (value < 0) != (found[0].group(2) == "VIOLATED"):
            raise ValueError(f"{path_type} paths: slack and verdict disagree: {found[0].group(0)!r}")
        slacks.append(value)
    return min(slacks)


def timing(text):
    sections = sta_sections(text)
    check_annotation(sections["parasitics"])
    loose = [line for line in sections["constraints"] if line.strip()]
    if loose:
        raise ValueError(f"check_setup: {loose}")
    derate = sorted(line.strip() for line in sections["derate"] if line.strip())
    if derate != DERATE:
        raise ValueError(f"derate as loaded: {derate}, expected {DERATE}")
    return worst_slack(sections["setup"], "max"), worst_slack(sections["hold"], "min")


def reset_unknowns(sim_text, compile_text):
    for line in compile_text.splitlines():
        if line.strip() and not ICARUS_SORRY.match(line):
            raise ValueError(f"iverilog: {line}")
    found = UNKNOWNS.findall(sim_text)
    if len(found) != 1:
        raise ValueError(f"simulation: expected one reset_unknowns line, found {len(found)}")
    return int(found[0])


def read(path):
    with open(path) as report:
        return report.read()


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    route = commands.add_parser("route")
    route.add_argument("drc_report")
    route.add_argument("metrics")
    sta = commands.add_parser("timing")
    sta.add_argument("corner")
    sta.add_argument("report")
    gate = commands.add_parser("unknowns")
    gate.add_argument("simulation_log")
    gate.add_argument("compile_log")
    args = parser.parse_args()

    if args.command == "route":
        print(f"route_violations = {route_violations(read(args.drc_report), read(args.metrics))}")
    elif args.command == "timing":
        setup, hold = timing(read(args.report))
        print(f"setup_slack_{args.corner}_ns = {setup:.3f}")
        print(f"hold_slack_{args.corner}_ns = {hold:.3f}")
    else:
        count = reset_unknowns(read(args.simulation_log), read(args.compile_log))
        print(f"gate_reset_unknowns = {count}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"read_reports: {error}", file=sys.stderr)
        sys.exit(1)
