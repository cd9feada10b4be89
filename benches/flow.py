#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pulsemeas.figures import emit  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "pulse_seq"
CORNERS = ("slow", "fast")
CORES = 2
AGREEMENT_NS = 2e-4

VIOLATION = re.compile(r"violation type:\s*\S.*")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
PATH_TYPE = re.compile(r"Path Type: (max|min)")
PATH_SLACK = re.compile(r"(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)")
WORST = re.compile(r"worst slack (max|min) (\S+)")


class FlowError(Exception):
    pass


# REPORT PARSING

def count_route_violations(report):
    """Violations listed in the detailed router's DRC report; an empty report is clean."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if VIOLATION.fullmatch(line.strip()) and not line[0].isspace():
            count += 1
        elif not line[0].isspace() or count == 0:
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
    return count


def router_final_count(log):
    """Violation count that the router printed after its last iteration."""
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError("the router log gives no violation count")
    return int(counts[-1])


def worst_slacks(report):
    """Worst setup and hold slack of a timing report, in ns.

    The worst of every reported path is taken per path type, and must agree
    with the report's own worst-slack lines.
    """
    paths = {"max": [], "min": []}
    kind = None
    for line in report.splitlines():
        if match := PATH_TYPE.search(line):
            kind = match.group(1)
        elif match := PATH_SLACK.search(line):
            if kind is None:
                raise FlowError(f"a slack with no path type: {line.strip()!r}")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"slack and verdict disagree: {line.strip()!r}")
            paths[kind].append(slack)
            kind = None
    stated = {}
    for kind, value in WORST.findall(report):
        if kind in stated:
            raise FlowError(f"two worst-slack lines for {kind}")
        try:
            stated[kind] = float(value)
        except ValueError:
            raise FlowError(f"worst slack {kind} is {value!r}")
    result = []
    for kind in ("max", "min"):
        if not paths[kind]:
            raise FlowError(f"no {kind} path in the timing report")
        if kind not in stated:
            raise FlowError(f"no worst slack {kind} line in the timing report")
        worst = min(paths[kind])
        if abs(worst - stated[kind]) > AGREEMENT_NS:
            raise FlowError(f"worst {kind} path slack {worst} differs from the stated {stated[kind]}")
        result.append(worst)
    return tuple(result)


# FLOW

def run(command, log, env=None):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def platform_files(make, name, folder):
    text = run([*make, f"print-{name}"], folder / f"print_{name}.log")
    match = re.search(rf"^{name}: (.+)$", text, re.M)
    if not match or not match.group(1).split():
        raise FlowError(f"the flow gives no {name}")
    files = match.group(1).split()
    for path in files:
        if not Path(path).is_file():
            raise FlowError(f"{name} names a missing file {path}")
    return files


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not folder or not flow_home:
        sys.exit("flow: SIGNOFF_DIR and FLOW_HOME must be set; run this bench through signoff")
    folder = Path(folder).resolve()
    root = Path.cwd()
    config = root / "flow" / "config.mk"
    if not config.is_file():
        sys.exit(f"flow: missing {config}")
    work = root / "build" / "flow"
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    # Results of an earlier run must never stand in for this one.
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage / PLATFORM / DESIGN, ignore_errors=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    try:
        began = time.monotonic()
        run([*make, "finish"], folder / "orfs.log")
        print(f"flow wall time {time.monotonic() - began:.0f} s")

        drc = reports / "5_route_drc.rpt"
        router_log = logs / "5_2_route.log"
        for path in (drc, router_log):
            if not path.is_file():
                raise FlowError(f"missing {path}")
        violations = count_route_violations(drc.read_text(errors="replace"))
        if violations != router_final_count(router_log.read_text(errors="replace")):
            raise FlowError("the DRC report and the router log disagree on the violation count")

        slacks = {}
        for corner in CORNERS:
            liberty = platform_files(make, f"{corner.upper()}_LIB_FILES", folder)
            env = dict(os.environ, SEQ_RESULTS=str(results), SEQ_CORNER=corner, SEQ_LIBERTY=" ".join(liberty))
            text = run(["openroad", "-no_init", "-exit", "-threads", str(CORES), str(root / "flow" / "timing.tcl")],
                       folder / f"timing_{corner}.log", env)
            slacks[corner] = worst_slacks(text)
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")

    emit("route_violations", violations, "{:d}")
    for corner in CORNERS:
        emit(f"setup_slack_{corner}_ns", slacks[corner][0], "{:.4f}")
        emit(f"hold_slack_{corner}_ns", slacks[corner][1], "{:.4f}")


if __name__ == "__main__":
    main()
