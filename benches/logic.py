# Control logic testbench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "logic" / "suil_ctrl.sv", ROOT / "logic" / "suil_ctrl_tb.sv"]
COMPILE = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "suil_ctrl_tb.vvp"]

PROGRESS = re.compile(r"testbench: \S.*")
FAILURE = re.compile(r"FAIL \S.*")
UNKNOWN = re.compile(r"UNKNOWN \S.*")
SUMMARY = re.compile(r"summary: failures (\d+) unknowns (\d+)")


class BenchError(Exception):
    pass


def say(text):
    print(f"logic: {text}", flush=True)


def parse(text):
    """Return (failures, unknowns) from the testbench's output, checked against its summary."""
    failures = unknowns = 0
    summary = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if summary is not None:
            raise BenchError(f"line {number} follows the summary: {line!r}")
        if FAILURE.fullmatch(line):
            failures += 1
        elif UNKNOWN.fullmatch(line):
            unknowns += 1
        elif PROGRESS.fullmatch(line):
            pass
        elif match := SUMMARY.fullmatch(line):
            summary = int(match[1]), int(match[2])
        else:
            raise BenchError(f"unparsed line {number}: {line!r}")
    if summary is None:
        raise BenchError("the testbench printed no summary line")
    if summary != (failures, unknowns):
        raise BenchError(f"the summary gives {summary[0]} failures and {summary[1]} unknowns, "
                         f"but {failures} and {unknowns} were listed")
    return failures, unknowns


def run_tool(command, folder, log_name):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not on the PATH")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n"
                         f"{(result.stdout + result.stderr).strip()}")
    if result.stderr.strip():
        raise BenchError(f"{command[0]} wrote to stderr:\n{result.stderr.strip()}")
    return result.stdout


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"missing source {source}")

    # Compile and simulate
    say(f"compiling {', '.join(source.name for source in SOURCES)} in {folder}")
    run_tool(COMPILE + [str(source) for source in SOURCES], folder, "compile.log")
    say("running vvp")
    output = run_tool(["vvp", "-n", "suil_ctrl_tb.vvp"], folder, "sim.log")

    # Show the testbench's own lines, then count them
    for line in output.splitlines():
        if line.strip():
            print(f"  | {line}", flush=True)
    return parse(output)


def main(arguments):
    if len(arguments) > 1:
        raise BenchError("usage: logic.py [FOLDER]")
    if arguments:
        folder = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "logic"
    failures, unknowns = run(folder.resolve())
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        sys.exit(1)
