# Control logic through the stock ORFS flow

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
sys.path.insert(0, str(FLOW_DIR))

import netlist  # noqa: E402

CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
TIMING = FLOW_DIR / "timing.tcl"
COMMITTED = ROOT / "circuit" / "suil_ctrl.sp"
CORNERS = ("slow", "fast")
NUM_CORES = 2
STAGE_DIR = "ihp-sg13g2/suil_ctrl/base"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
TOOLS = ("make", "yosys", "openroad", "klayout")

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
WORST_SLACK = re.compile(r"worst slack (max|min) (\S+)")
UNROUTED = re.compile(r"unrouted nets (\d+)")
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


class FlowError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def last_count(text, pattern, tag, what):
    """The count on the last line that carries tag, each such line fully matching pattern."""
    counts = []
    for line in text.splitlines():
        if tag not in line:
            continue
        match = pattern.search(line)
        if not match:
            raise FlowError(f"unparsed {what} line: {line.strip()!r}")
        counts.append(int(match[1]))
    if not counts:
        raise FlowError(f"the detailed-routing log has no {what} line ({tag})")
    return counts[-1]


def parse_route_log(text):
    """(DRC violations, antenna net violations) after the last detailed-routing pass."""
    return (last_count(text, ROUTE_VIOLATIONS, "DRT-0199", "violation count"),
            last_count(text, ANTENNA_NETS, "ANT-0002", "antenna count"))


def parse_drc_report(text):
    """Entries in the detailed router's DRC report, which is empty when it is clean."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError(f"unparsed DRC report line: {line.strip()!r}")
    return count


def parse_timing(text, corner):
    """(setup slack, hold slack, unrouted nets) from one timing session's output."""
    found = {}
    seen_corner = False
    for line in text.splitlines():
        line = line.strip()
        if re.match(r"(\[ERROR|Error|\[WARNING|Warning)", line):
            raise FlowError(f"timing at {corner}: {line}")
        if line == f"corner {corner}":
            seen_corner = True
        elif line.startswith("worst slack"):
            match = WORST_SLACK.fullmatch(line)
            if not match or not NUMBER.fullmatch(match[2]):
                raise FlowError(f"timing at {corner}: unparsed slack line {line!r} "
                                f"(an unconstrained design reads INF)")
            key = "setup" if match[1] == "max" else "hold"
            if key in found:
                raise FlowError(f"timing at {corner}: two {key} slack lines")
            found[key] = float(match[2])
        elif line.startswith("unrouted nets"):
            match = UNROUTED.fullmatch(line)
            if not match:
                raise FlowError(f"timing at {corner}: unparsed line {line!r}")
            found["unrouted"] = int(match[1])
    if not seen_corner:
        raise FlowError(f"timing at {corner}: the session did not report its corner")
    missing = [key for key in ("setup", "hold", "unrouted") if key not in found]
    if missing:
        raise FlowError(f"timing at {corner}: no {', '.join(missing)} line")
    if not all(math.isfinite(found[key]) and abs(found[key]) < 1e6 for key in ("setup", "hold")):
        raise FlowError(f"timing at {corner}: slack out of range, so some path is unconstrained")
    return found["setup"], found["hold"], found["unrouted"]


def environment():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home}) does not hold the ORFS flow")
    return Path(flow_home)


def make(flow_home, folder, targets, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={NUM_CORES}"] + targets
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        lines = []
        for line in process.stdout:
            output.write(line)
            lines.append(line)
            if line.startswith("Running "):
                say(line.strip())
        process.wait()
    if process.returncode != 0:
        tail = "".join(lines[-15:])
        raise FlowError(f"make {' '.join(targets) or 'all'} exited with {process.returncode} "
                        f"(log {log}):\n{tail}")
    return "".join(lines)


def corner_libraries(flow_home, folder):
    printed = make(flow_home, folder, [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS],
                   folder / "corners.log")
    libraries = {}
    for corner in CORNERS:
        match = re.search(rf"^{corner.upper()}_LIB_FILES: (.+)$", printed, re.M)
        if not match or not match[1].split():
            raise FlowError(f"the flow gives no {corner.upper()}_LIB_FILES")
        libraries[corner] = match[1].split()
    return libraries


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing flow output {path}")
    return path.read_text()


def time_corner(folder, corner, libraries):
    results = folder / "results" / STAGE_DIR
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(SDC), CORNER=corner,
               CORNER_LIBS=" ".join(libraries))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)],
                            env=env, capture_output=True, text=True)
    log = folder / f"timing_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} exited with {result.returncode} (log {log})")
    return parse_timing(result.stdout + result.stderr, corner)


def run(folder):
    flow_home = environment()
    if folder in (ROOT, flow_home) or flow_home in folder.parents:
        raise FlowError(f"{folder} is not a build folder of its own")
    folder.mkdir(parents=True, exist_ok=True)

    # Clear the last run and run the flow
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    libraries = corner_libraries(flow_home, folder)
    say(f"running the stock flow in {folder} on {NUM_CORES} cores")
    started = time.monotonic()
    make(flow_home, folder, [], folder / "flow.log")
    say(f"the flow took {time.monotonic() - started:.0f} s")

    # Read routing, DRC and antennas
    logs, reports = folder / "logs" / STAGE_DIR, folder / "reports" / STAGE_DIR
    drc, antennas = parse_route_log(read_file(logs / "5_2_route.log"))
    reported = parse_drc_report(read_file(reports / "5_route_drc.rpt"))
    if reported != drc:
        raise FlowError(f"the routing log ends on {drc} violations, but its DRC report lists {reported}")
    say(f"detailed routing: {drc} DRC violations, {antennas} antenna nets")

    # Time each corner in its own session
    setup, hold, unrouted = [], [], []
    for corner in CORNERS:
        corner_setup, corner_hold, corner_unrouted = time_corner(folder, corner, libraries[corner])
        say(f"{corner} corner: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
        setup.append(corner_setup)
        hold.append(corner_hold)
        unrouted.append(corner_unrouted)
    if unrouted[0] != unrouted[-1]:
        raise FlowError("the corners disagree on the unrouted nets")
    say(f"unrouted nets: {unrouted[0]}")

    # Compare the committed netlist with this run's
    generated = netlist.generate(folder)
    (folder / "suil_ctrl.sp").write_text(generated)
    if not COMMITTED.is_file() or COMMITTED.read_text() != generated:
        raise FlowError(f"{COMMITTED.relative_to(ROOT)} differs from this run's netlist "
                        f"({folder / 'suil_ctrl.sp'}); run make ctrl-netlist and commit it")
    say(f"{COMMITTED.relative_to(ROOT)} equals this run's netlist")

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"violations = {drc + antennas + unrouted[0]}")


def main(arguments):
    if len(arguments) > 1:
        raise FlowError("usage: run.py [FOLDER]")
    if arguments:
        folder = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "flow"
    run(folder.resolve())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FlowError, netlist.NetlistError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
